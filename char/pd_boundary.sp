orata_pd decision time against the phase edge's offset from the clock, as PD1 sees it near a boundary
.include build/corners/tt.spice
.include cir/orata_pd.sp

* Swap the first include for ss_cold.spice or ff_hot.spice to run another corner.
.param offset=0

* SUPPLY
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}

* CLOCK
* STOP through the control's nand2_2 and clkinv_4 into the four comparators of PD1.
vstop stop0 0 pwl(0 0 1n 0 1.06n {vdd})
xstop stop0 0 0 vdd vdd stop sky130_fd_sc_hd__buf_2
xstopg stop vdd 0 0 vdd vdd stopgn sky130_fd_sc_hd__nand2_2
xclk stopgn 0 0 vdd vdd clk sky130_fd_sc_hd__clkinv_4
cw clk 0 8f

* PHASES
* A pair of phase buffers (inv_2) crossing at offset after 1.2 ns, each with the control's
* two and2 pins and its wire, and two held pairs for the other comparators.
vrise rise0 0 pwl(0 {vdd} {1.2n+offset-30p} {vdd} {1.2n+offset+30p} 0)
vfall fall0 0 pwl(0 0 {1.2n+offset-30p} 0 {1.2n+offset+30p} {vdd})
xdrise rise0 0 0 vdd vdd rise1 sky130_fd_sc_hd__inv_2
xdfall fall0 0 0 vdd vdd fall1 sky130_fd_sc_hd__inv_2
xrise rise1 0 0 vdd vdd inp sky130_fd_sc_hd__inv_2
xfall fall1 0 0 vdd vdd inn sky130_fd_sc_hd__inv_2
xla1 inp 0 0 0 vdd vdd la1 sky130_fd_sc_hd__and2_1
xlb1 inp 0 0 0 vdd vdd lb1 sky130_fd_sc_hd__and2_1
xla2 inn 0 0 0 vdd vdd la2 sky130_fd_sc_hd__and2_1
xlb2 inn 0 0 0 vdd vdd lb2 sky130_fd_sc_hd__and2_1
cwp inp 0 4f
cwn inn 0 4f

* COMPARATORS
* The one under test drives the control's decode inverter and nand4 pin.
xdut vdd 0 clk inp inn q qb dec orata_pd
xq q 0 0 vdd vdd qn sky130_fd_sc_hd__inv_1
xdec dec vdd vdd vdd 0 0 vdd vdd undec sky130_fd_sc_hd__nand4_2
xo1 vdd 0 clk vdd 0 q1 qb1 dec1 orata_pd
xo2 vdd 0 clk 0 vdd q2 qb2 dec2 orata_pd
xo3 vdd 0 clk vdd 0 q3 qb3 dec3 orata_pd

.options klu
.control
set num_threads=1
save clk dec q inp
let offsets = vector(41) * 1p - 20p
let k = 0
let delay = vector(41)
let reading = vector(41)
while k lt 41
  let value = offsets[k]
  alterparam offset = $&value
  reset
  tran 2p 4n
  meas tran t_clk when v(clk)=v(half) rise=1 from=1n
  meas tran t_dec when v(dec)=v(half) rise=1 from=1n
  meas tran q_end find v(q) at=3.9n
  let delay[k] = (t_dec - t_clk) * 1e12
  let reading[k] = q_end gt v(half)[0]
  let k = k + 1
end
print offsets delay reading
.endc
.end
