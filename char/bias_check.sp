orata_bias check at one corner
.include build/corners/tt.spice
.include cir/orata_bias.sp

* Swap the first include for ss_cold.spice or ff_hot.spice to run another corner.

* SUPPLIES
vbias vdd_bias 0 pwl(0 0 100n {vdd})
vcells vdd_cells 0 pwl(0 0 100n {vdd})
vramp vdd_ramp 0 pwl(0 0 1u {vdd})

* ENABLE
* EN stays low for 1 us after the supply ramp, rises for 600 ns, then falls for 1 us.
ven en_in 0 pwl(0 0 1100n 0 1100.05n {vdd} 1700n {vdd} 1700.05n 0)
xbuf en_in 0 0 vdd_cells vdd_cells en sky130_fd_sc_hd__buf_2
xbuf_ramp vdd_ramp 0 0 vdd_ramp vdd_ramp en_ramp sky130_fd_sc_hd__buf_2

* REFERENCE UNDER TEST
* The load is 40 consumer units with drains at their supply and 100 fF of wire.
xbias vdd_bias 0 en nb ready orata_bias
xload vdd_cells nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=40
xwire nb 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

* RAMPED COPY
* This copy starts from zero with EN already high and its supply ramping over 1 us.
xbias_ramp vdd_ramp 0 en_ramp nb_ramp ready_ramp orata_bias
xload_ramp vdd_ramp nb_ramp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=40
xwire_ramp nb_ramp 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

.control
save i(vbias) v(en) v(nb)
save @m.xbias.xnb1.msky130_fd_pr__nfet_01v8[id] @m.xbias.xnb2.msky130_fd_pr__nfet_01v8[id]
save @m.xbias.xnb3.msky130_fd_pr__nfet_01v8[id] @m.xbias.xnb4.msky130_fd_pr__nfet_01v8[id]
save @m.xbias_ramp.xnb1.msky130_fd_pr__nfet_01v8[id] @m.xbias_ramp.xnb2.msky130_fd_pr__nfet_01v8[id]
save @m.xbias_ramp.xnb3.msky130_fd_pr__nfet_01v8[id] @m.xbias_ramp.xnb4.msky130_fd_pr__nfet_01v8[id]
tran 20p 2700n 0 100p

let iout = @m.xbias.xnb1.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xnb2.msky130_fd_pr__nfet_01v8[id]
let iout = iout + @m.xbias.xnb3.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xnb4.msky130_fd_pr__nfet_01v8[id]
let iramp = @m.xbias_ramp.xnb1.msky130_fd_pr__nfet_01v8[id] + @m.xbias_ramp.xnb2.msky130_fd_pr__nfet_01v8[id]
let iramp = iramp + @m.xbias_ramp.xnb3.msky130_fd_pr__nfet_01v8[id] + @m.xbias_ramp.xnb4.msky130_fd_pr__nfet_01v8[id]
let isupply = -i(vbias)

* EN LOW
* Both windows skip the first 500 ns, where node charge still flows.
meas tran meas_powerup avg isupply from=600n to=1100n
meas tran meas_low avg isupply from=2200n to=2700n

* SETTLED
meas tran meas_final avg iout from=1600n to=1700n
meas tran meas_supply avg isupply from=1600n to=1700n
meas tran meas_nb avg v(nb) from=1600n to=1700n
meas tran meas_ramp avg iramp from=1600n to=1700n

* START-UP
meas tran meas_en when v(en)=0.9 rise=1
meas tran meas_peak max iout from=1100n to=1300n
let error = abs(iout/meas_final - 1)
let error_ramp = abs(iramp/meas_ramp - 1)
meas tran meas_t1 when error=0.01 cross=last from=1100n to=1690n
meas tran meas_t01 when error=0.001 cross=last from=1100n to=1690n
meas tran meas_ramp_t01 when error_ramp=0.001 cross=last from=500n to=1690n

let iout_ua = meas_final*1e6
let settle1_ns = (meas_t1 - meas_en)*1e9
let settle01_ns = (meas_t01 - meas_en)*1e9
let tau_ns = (meas_t01 - meas_t1)/ln(10)*1e9
let i_en_low_ua = meas_low*1e6
let i_en_low_powerup_ua = meas_powerup*1e6
let isupply_ua = meas_supply*1e6
let nb_v = meas_nb
let overshoot = meas_peak/meas_final
let ramp_iout_ua = meas_ramp*1e6
let ramp_settle01_ns = (meas_ramp_t01 - 1u)*1e9
print iout_ua settle1_ns settle01_ns tau_ns i_en_low_ua isupply_ua
print i_en_low_powerup_ua nb_v overshoot ramp_iout_ua ramp_settle01_ns
.endc
.end
