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
* 1 ns. The first 20 ns conversion starts at 56 ns, and the second, 20 ns after the
* first one's read, gives the code that the same interval has with the bias settled.
* Each conversion is read 10 ns after STOP, where CLR rises.
vspad spad 0 pwl(0 0 56n 0 56.1n {vdd} 86n {vdd} 86.1n 0 106n 0 106.1n {vdd} 136n {vdd} 136.1n 0)
rspad spad start 2k
ven en0 0 pwl(0 0 1n 0 1.06n {vdd})
xen en0 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
vstop stop0 0 pwl(0 0 76n 0 76.06n {vdd} 86n {vdd} 86.06n 0 126n 0 126.06n {vdd} 136n {vdd} 136.06n 0)
xstop stop0 0 0 vdd vdd stop sky130_fd_sc_hd__buf_2
vclr clr0 0 pwl(0 0 0.1n 0 0.16n {vdd} 1.3n {vdd} 1.36n 0 86n 0 86.06n {vdd} 87.5n {vdd} 87.56n 0 136n 0 136.06n {vdd} 137.5n {vdd} 137.56n 0)
xclr clr0 0 0 vdd vdd clr sky130_fd_sc_hd__buf_2
vrange range0 0 0
xrange range0 0 0 vdd vdd range sky130_fd_sc_hd__buf_2

* CHANNEL AND ONE GATE ON EACH OUTPUT
xdut vchannel 0 en start stop range clr c1a0 c1a1 c1a2 c1a3 c1a4 c1a5 c1a6 c1a7 c1a8 c1a9 c1b0 c1b1 c1b2 c1b3 c1b4 c1b5 c1b6 c1b7 c1b8 c1b9 p10 p11 p12 p13 c2a0 c2a1 c2a2 c2b0 c2b1 c2b2 p20 p21 p22 p23 done hit ovf orata_channel
xlc1a0 c1a0 0 0 vdd vdd ncc1a0 sky130_fd_sc_hd__inv_1
xlc1a1 c1a1 0 0 vdd vdd ncc1a1 sky130_fd_sc_hd__inv_1
xlc1a2 c1a2 0 0 vdd vdd ncc1a2 sky130_fd_sc_hd__inv_1
xlc1a3 c1a3 0 0 vdd vdd ncc1a3 sky130_fd_sc_hd__inv_1
xlc1a4 c1a4 0 0 vdd vdd ncc1a4 sky130_fd_sc_hd__inv_1
xlc1a5 c1a5 0 0 vdd vdd ncc1a5 sky130_fd_sc_hd__inv_1
xlc1a6 c1a6 0 0 vdd vdd ncc1a6 sky130_fd_sc_hd__inv_1
xlc1a7 c1a7 0 0 vdd vdd ncc1a7 sky130_fd_sc_hd__inv_1
xlc1a8 c1a8 0 0 vdd vdd ncc1a8 sky130_fd_sc_hd__inv_1
xlc1a9 c1a9 0 0 vdd vdd ncc1a9 sky130_fd_sc_hd__inv_1
xlc1b0 c1b0 0 0 vdd vdd ncc1b0 sky130_fd_sc_hd__inv_1
xlc1b1 c1b1 0 0 vdd vdd ncc1b1 sky130_fd_sc_hd__inv_1
xlc1b2 c1b2 0 0 vdd vdd ncc1b2 sky130_fd_sc_hd__inv_1
xlc1b3 c1b3 0 0 vdd vdd ncc1b3 sky130_fd_sc_hd__inv_1
xlc1b4 c1b4 0 0 vdd vdd ncc1b4 sky130_fd_sc_hd__inv_1
xlc1b5 c1b5 0 0 vdd vdd ncc1b5 sky130_fd_sc_hd__inv_1
xlc1b6 c1b6 0 0 vdd vdd ncc1b6 sky130_fd_sc_hd__inv_1
xlc1b7 c1b7 0 0 vdd vdd ncc1b7 sky130_fd_sc_hd__inv_1
xlc1b8 c1b8 0 0 vdd vdd ncc1b8 sky130_fd_sc_hd__inv_1
xlc1b9 c1b9 0 0 vdd vdd ncc1b9 sky130_fd_sc_hd__inv_1
xlp10 p10 0 0 vdd vdd ncp10 sky130_fd_sc_hd__inv_1
xlp11 p11 0 0 vdd vdd ncp11 sky130_fd_sc_hd__inv_1
xlp12 p12 0 0 vdd vdd ncp12 sky130_fd_sc_hd__inv_1
xlp13 p13 0 0 vdd vdd ncp13 sky130_fd_sc_hd__inv_1
xlc2a0 c2a0 0 0 vdd vdd ncc2a0 sky130_fd_sc_hd__inv_1
xlc2a1 c2a1 0 0 vdd vdd ncc2a1 sky130_fd_sc_hd__inv_1
xlc2a2 c2a2 0 0 vdd vdd ncc2a2 sky130_fd_sc_hd__inv_1
xlc2b0 c2b0 0 0 vdd vdd ncc2b0 sky130_fd_sc_hd__inv_1
xlc2b1 c2b1 0 0 vdd vdd ncc2b1 sky130_fd_sc_hd__inv_1
xlc2b2 c2b2 0 0 vdd vdd ncc2b2 sky130_fd_sc_hd__inv_1
xlp20 p20 0 0 vdd vdd ncp20 sky130_fd_sc_hd__inv_1
xlp21 p21 0 0 vdd vdd ncp21 sky130_fd_sc_hd__inv_1
xlp22 p22 0 0 vdd vdd ncp22 sky130_fd_sc_hd__inv_1
xlp23 p23 0 0 vdd vdd ncp23 sky130_fd_sc_hd__inv_1
xldone done 0 0 vdd vdd ncdone sky130_fd_sc_hd__inv_1
xlhit hit 0 0 vdd vdd nchit sky130_fd_sc_hd__inv_1
xlovf ovf 0 0 vdd vdd ncovf sky130_fd_sc_hd__inv_1

.options klu

.control
save v(half) v(start) v(stop) v(en) v(xdut.nb) v(xdut.ph1) v(c1a0) v(c1a1) v(c1a2) v(c1a3) v(c1a4) v(c1a5) v(c1a6) v(c1a7) v(c1a8) v(c1a9) v(c1b0) v(c1b1) v(c1b2) v(c1b3) v(c1b4) v(c1b5) v(c1b6) v(c1b7) v(c1b8) v(c1b9) v(p10) v(p11) v(p12) v(p13) v(c2a0) v(c2a1) v(c2a2) v(c2b0) v(c2b1) v(c2b2) v(p20) v(p21) v(p22) v(p23) v(done) v(hit) v(ovf)
tran 20p 136.6n

* WAVES FOR THE CODES AND THE BIAS
* wake_post.py reads the raw outputs at each read and scans NB from this file.
set wr_singlescale
set wr_vecnames
wrdata wake.data v(start) v(stop) v(en) v(xdut.nb) v(c1a0) v(c1a1) v(c1a2) v(c1a3) v(c1a4) v(c1a5) v(c1a6) v(c1a7) v(c1a8) v(c1a9) v(c1b0) v(c1b1) v(c1b2) v(c1b3) v(c1b4) v(c1b5) v(c1b6) v(c1b7) v(c1b8) v(c1b9) v(p10) v(p11) v(p12) v(p13) v(c2a0) v(c2a1) v(c2a2) v(c2b0) v(c2b1) v(c2b2) v(p20) v(p21) v(p22) v(p23) v(done) v(hit) v(ovf)

* FIRST DONE AFTER EN
meas tran t_en when v(en)=v(half) rise=1 from=0.5n
meas tran t_done when v(done)=v(half) rise=1 from=56n to=86n
let first_done_ns = (t_done - t_en) * 1e9

* FIRST VCO1 PERIOD AGAINST THE STEADY ONE
* The steady period comes from the third and fifth edges of phase 1 within 6 ns of
* START, or from the second and fourth where only four come, as at ss_cold.
meas tran ph1_1 when v(xdut.ph1)=v(half) rise=1 from=56n
meas tran ph1_2 when v(xdut.ph1)=v(half) rise=2 from=56n
meas tran ph1_3 when v(xdut.ph1)=v(half) rise=3 from=56n
meas tran ph1_4 when v(xdut.ph1)=v(half) rise=4 from=56n
meas tran ph1_5 when v(xdut.ph1)=v(half) rise=5 from=56n
print first_done_ns
if ph1_4 gt 62n
  echo "Error: VCO1 gave fewer than four edges of phase 1 within 6 ns of START"
else
  if ph1_5 gt 62n
    let steady = (ph1_4 - ph1_2) / 2
  else
    let steady = (ph1_5 - ph1_3) / 2
  end
  let first_period_err_pct = 100 * (ph1_2 - ph1_1 - steady) / steady
  print first_period_err_pct
end
.endc

.end
