ORATA wake-up from sleep, the first conversion after EN against the same interval settled

.include ../cir/orata_dcell.sp
.include ../cir/orata_vco.sp
.include ../cir/orata_tda_core.sp
.include ../cir/orata_channel.sp

* SUPPLIES
vdd vdd 0 {vdd}
vchannel vchannel 0 {vdd}
vhalf half 0 {vdd/2}

* EN, START, STOP, CLR AND RANGE
* START comes from the SPAD front-end model, a 100 ps edge through 2 kohm. EN rises at
* 1 ns. A START 10 ns after EN, before READY, must raise EARLY and is cleared at 20 ns.
* The first 20 ns conversion starts at 56 ns, and the second, 20 ns after the first one's
* read, gives the code that the same interval has with the bias settled. Each conversion
* is read 10 ns after STOP, where CLR rises.
vspad spad 0 pwl(0 0 11n 0 11.1n {vdd} 20n {vdd} 20.1n 0 56n 0 56.1n {vdd} 86n {vdd} 86.1n 0 106n 0 106.1n {vdd} 136n {vdd} 136.1n 0)
rspad spad start 2k
ven en0 0 pwl(0 0 1n 0 1.06n {vdd})
xen en0 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
vstop stop0 0 pwl(0 0 14n 0 14.06n {vdd} 20n {vdd} 20.06n 0 76n 0 76.06n {vdd} 86n {vdd} 86.06n 0 126n 0 126.06n {vdd} 136n {vdd} 136.06n 0)
xstop stop0 0 0 vdd vdd stop sky130_fd_sc_hd__buf_2
vclr clr0 0 pwl(0 0 0.1n 0 0.16n {vdd} 1.3n {vdd} 1.36n 0 20n 0 20.06n {vdd} 21.5n {vdd} 21.56n 0 86n 0 86.06n {vdd} 87.5n {vdd} 87.56n 0 136n 0 136.06n {vdd} 137.5n {vdd} 137.56n 0)
xclr clr0 0 0 vdd vdd clr sky130_fd_sc_hd__buf_2
vrange range0 0 0
xrange range0 0 0 vdd vdd range sky130_fd_sc_hd__buf_2

* CHANNEL AND ONE GATE ON EACH OUTPUT
.include channel_loads.sp

.options klu

.control
save v(half) v(start) v(stop) v(en) v(xdut.nb) v(xdut.ph0) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3) v(xdut.ph4) v(xdut.ph5) v(xdut.ph6) v(xdut.ph7) v(c1a0) v(c1a1) v(c1a2) v(c1a3) v(c1a4) v(c1a5) v(c1a6) v(c1a7) v(c1a8) v(c1a9) v(c1b0) v(c1b1) v(c1b2) v(c1b3) v(c1b4) v(c1b5) v(c1b6) v(c1b7) v(c1b8) v(c1b9) v(p10) v(p11) v(p12) v(p13) v(c2a0) v(c2a1) v(c2a2) v(c2b0) v(c2b1) v(c2b2) v(p20) v(p21) v(p22) v(p23) v(done) v(hit) v(ovf) v(ready) v(early) v(late)
tran 20p 136.6n

* WAVES FOR THE CODES AND THE BIAS
* wake_post.py reads the raw outputs at each read and scans NB from this file.
set wr_singlescale
set wr_vecnames
wrdata wake.data v(start) v(stop) v(en) v(xdut.nb) v(c1a0) v(c1a1) v(c1a2) v(c1a3) v(c1a4) v(c1a5) v(c1a6) v(c1a7) v(c1a8) v(c1a9) v(c1b0) v(c1b1) v(c1b2) v(c1b3) v(c1b4) v(c1b5) v(c1b6) v(c1b7) v(c1b8) v(c1b9) v(p10) v(p11) v(p12) v(p13) v(c2a0) v(c2a1) v(c2a2) v(c2b0) v(c2b1) v(c2b2) v(p20) v(p21) v(p22) v(p23) v(done) v(hit) v(ovf) v(ready) v(early) v(late)

* FIRST DONE AFTER EN
meas tran t_en when v(en)=v(half) rise=1 from=0.5n
meas tran t_done when v(done)=v(half) rise=1 from=56n to=86n
let first_done_ns = (t_done - t_en) * 1e9

* READY AND EARLY
meas tran t_ready when v(ready)=v(half) rise=1 from=$&t_en
let ready_ns = (t_ready - t_en) * 1e9
meas tran early_before find v(early) at=19.9n
meas tran early_after find v(early) at=85.9n
let early_flag = early_before gt v(half)[0]
let early_at_ready = early_after gt v(half)[0]
print ready_ns early_flag early_at_ready

* FIRST VCO1 PERIOD AGAINST THE STEADY ONE
* A phase's first period lies between its first two rising edges after START. The steady
* period is the mean PH0 period from its fourth rising edge to its twelfth, 8 periods that
* end within 12 ns of START at every corner. The figure is the signed error of the phase
* whose first period is furthest from the steady one.
print first_done_ns
meas tran s4 when v(xdut.ph0)=v(half) rise=4 from=56n
meas tran s12 when v(xdut.ph0)=v(half) rise=12 from=56n
if s12 gt 76n
  echo "Error: VCO1 gave fewer than twelve edges of phase 0 between START and STOP"
else
  let steady = (s12 - s4) / 8
  let first_period_err_pct = 0
  let k = 0
  while k < 8
    meas tran e1 when v(xdut.ph$&k)=v(half) rise=1 from=56n
    meas tran e2 when v(xdut.ph$&k)=v(half) rise=2 from=56n
    let err = 100 * (e2 - e1 - steady) / steady
    echo "first_period_err_pct_ph$&k = $&err"
    if abs(err) gt abs(first_period_err_pct)
      let first_period_err_pct = err
    end
    let k = k + 1
  end
  let steady_period_ps = steady * 1e12
  print steady_period_ps first_period_err_pct
end
.endc

.end
