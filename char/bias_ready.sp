orata_bias line settling and READY from EN and from a supply ramp
.include build/corners/tt.spice
.include cir/orata_dcell.sp
.include cir/orata_bias.sp
.include cir/orata_tda_core.sp

* Swap the first include for ss_cold.spice or ff_hot.spice to run another corner.

* SUPPLIES
* The EN copy has its supply up from the start, the ramped copy ramps its supply over
* 100 ns with EN already high.
vdd vdd 0 {vdd}
vramp vdd_ramp 0 pwl(0 0 100n {vdd})
vhalf half 0 {vdd/2}

* ENABLE AND CLR
ven en0 0 pwl(0 0 5n 0 5.06n {vdd})
xen en0 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbias vdd 0 en nb ready orata_bias
xtda vdd 0 nb 0 0 0 start2 stop2 end vdd nbs nbv orata_tda_core
cw nb 0 20f
xbias_ramp vdd_ramp 0 vdd_ramp nb_ramp ready_ramp orata_bias
xtda_ramp vdd_ramp 0 nb_ramp 0 0 0 start2_ramp stop2_ramp end_ramp vdd_ramp nbs_ramp nbv_ramp orata_tda_core
cw_ramp nb_ramp 0 20f

* LINE CURRENT SENSES
* One unit on each line, its drain current read through a zero source.
vsv sv 0 {vdd}
vss2 ss 0 {vdd}
vsf sf 0 {vdd}
vsc sc 0 {vdd}
xsv sv nbv 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xss ss nbs 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsf sf xtda.nbf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsc sc xtda.nbc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
vsvr svr 0 {vdd}
vssr ssr 0 {vdd}
xsvr svr nbv_ramp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xssr ssr nbs_ramp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

.options klu
.control
set num_threads=1
save v(en) v(ready) v(ready_ramp) v(vdd_ramp) v(half) i(vsv) i(vss2) i(vsf) i(vsc) i(vsvr) i(vssr) i(vdd) i(vramp)
tran 50p 300n 0 50p
meas tran t_en when v(en)=v(half) rise=1
meas tran t_ready when v(ready)=v(half) rise=1
meas tran t_ready_ramp when v(ready_ramp)=v(half) rise=1
let ready_ns = (t_ready - t_en) * 1e9
let ready_ramp_ns = t_ready_ramp * 1e9
print ready_ns ready_ramp_ns
* SETTLING TO 0.1 PERCENT
* The last time each line current leaves 0.1 % of its value at 280 ns.
let names = 0
foreach line vsv vss2 vsf vsc
  let cur = i($line)
  meas tran final_$line avg i($line) from=270n to=290n
  let dev = abs(cur / final_$line - 1)
  let late = time * (dev gt 0.001)
  let settle_$line = (vecmax(late) - t_en) * 1e9
  print settle_$line
end
foreach line vsvr vssr
  let cur = i($line)
  meas tran final_$line avg i($line) from=270n to=290n
  let dev = abs(cur / final_$line - 1)
  let late = time * (dev gt 0.001)
  let settle_$line = vecmax(late) * 1e9
  print settle_$line
end
meas tran i_on avg i(vdd) from=250n to=290n
print i_on
.endc
.end
