* orata_ctrl first counter stage toggle limit
.include build/corners/tt.spice
.include cir/orata_ctrl.sp
.options klu

vdd vdd 0 {vdd}
vss vss 0 0
vrst rstn 0 pwl(0 0 0.5n 0 0.56n {vdd})

* TOGGLE TEST
* Each clock runs freely. Bit 0 must divide it by two and bit 1 by four.
.subckt stage src vdd vss rstn q0 q1
xdrv src vss vss vdd vdd ph sky130_fd_sc_hd__buf_2
xwire ph vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xgate ph vdd vss vss vdd vdd ck sky130_fd_sc_hd__and2_1
x0 ck qn0 rstn vss vss vdd vdd q0 qn0 sky130_fd_sc_hd__dfrbp_1
x1 qn0 qn1 rstn vss vss vdd vdd q1 qn1 sky130_fd_sc_hd__dfrbp_1
xw0 q0 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xl0 q0 vss vss vdd vdd n0 sky130_fd_sc_hd__inv_1
xw1 q1 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xl1 q1 vss vss vdd vdd n1 sky130_fd_sc_hd__inv_1
.ends
vck10 ck10 0 pulse(0 {vdd} 1n 60p 60p 440.0p 1000.0p)
xs10 ck10 vdd vss rstn q0_10 q1_10 stage
vck15 ck15 0 pulse(0 {vdd} 1n 60p 60p 273.3p 666.7p)
xs15 ck15 vdd vss rstn q0_15 q1_15 stage
vck20 ck20 0 pulse(0 {vdd} 1n 60p 60p 190.0p 500.0p)
xs20 ck20 vdd vss rstn q0_20 q1_20 stage
vck25 ck25 0 pulse(0 {vdd} 1n 60p 60p 140.0p 400.0p)
xs25 ck25 vdd vss rstn q0_25 q1_25 stage
vck30 ck30 0 pulse(0 {vdd} 1n 60p 60p 106.7p 333.3p)
xs30 ck30 vdd vss rstn q0_30 q1_30 stage
vck35 ck35 0 pulse(0 {vdd} 1n 60p 60p 82.9p 285.7p)
xs35 ck35 vdd vss rstn q0_35 q1_35 stage
vck40 ck40 0 pulse(0 {vdd} 1n 60p 60p 65.0p 250.0p)
xs40 ck40 vdd vss rstn q0_40 q1_40 stage
vck45 ck45 0 pulse(0 {vdd} 1n 60p 60p 51.1p 222.2p)
xs45 ck45 vdd vss rstn q0_45 q1_45 stage
vck50 ck50 0 pulse(0 {vdd} 1n 60p 60p 40.0p 200.0p)
xs50 ck50 vdd vss rstn q0_50 q1_50 stage

.tran 5p 16n
.meas tran per0_10 trig v(q0_10) val={vdd/2} rise=6 targ v(q0_10) val={vdd/2} rise=7
.meas tran per1_10 trig v(q1_10) val={vdd/2} rise=2 targ v(q1_10) val={vdd/2} rise=3
.meas tran div0_10 param='per0_10*1.0e9'
.meas tran div1_10 param='per1_10*1.0e9'
.meas tran per0_15 trig v(q0_15) val={vdd/2} rise=6 targ v(q0_15) val={vdd/2} rise=7
.meas tran per1_15 trig v(q1_15) val={vdd/2} rise=2 targ v(q1_15) val={vdd/2} rise=3
.meas tran div0_15 param='per0_15*1.5e9'
.meas tran div1_15 param='per1_15*1.5e9'
.meas tran per0_20 trig v(q0_20) val={vdd/2} rise=6 targ v(q0_20) val={vdd/2} rise=7
.meas tran per1_20 trig v(q1_20) val={vdd/2} rise=2 targ v(q1_20) val={vdd/2} rise=3
.meas tran div0_20 param='per0_20*2.0e9'
.meas tran div1_20 param='per1_20*2.0e9'
.meas tran per0_25 trig v(q0_25) val={vdd/2} rise=6 targ v(q0_25) val={vdd/2} rise=7
.meas tran per1_25 trig v(q1_25) val={vdd/2} rise=2 targ v(q1_25) val={vdd/2} rise=3
.meas tran div0_25 param='per0_25*2.5e9'
.meas tran div1_25 param='per1_25*2.5e9'
.meas tran per0_30 trig v(q0_30) val={vdd/2} rise=6 targ v(q0_30) val={vdd/2} rise=7
.meas tran per1_30 trig v(q1_30) val={vdd/2} rise=2 targ v(q1_30) val={vdd/2} rise=3
.meas tran div0_30 param='per0_30*3.0e9'
.meas tran div1_30 param='per1_30*3.0e9'
.meas tran per0_35 trig v(q0_35) val={vdd/2} rise=6 targ v(q0_35) val={vdd/2} rise=7
.meas tran per1_35 trig v(q1_35) val={vdd/2} rise=2 targ v(q1_35) val={vdd/2} rise=3
.meas tran div0_35 param='per0_35*3.5e9'
.meas tran div1_35 param='per1_35*3.5e9'
.meas tran per0_40 trig v(q0_40) val={vdd/2} rise=6 targ v(q0_40) val={vdd/2} rise=7
.meas tran per1_40 trig v(q1_40) val={vdd/2} rise=2 targ v(q1_40) val={vdd/2} rise=3
.meas tran div0_40 param='per0_40*4.0e9'
.meas tran div1_40 param='per1_40*4.0e9'
.meas tran per0_45 trig v(q0_45) val={vdd/2} rise=6 targ v(q0_45) val={vdd/2} rise=7
.meas tran per1_45 trig v(q1_45) val={vdd/2} rise=2 targ v(q1_45) val={vdd/2} rise=3
.meas tran div0_45 param='per0_45*4.5e9'
.meas tran div1_45 param='per1_45*4.5e9'
.meas tran per0_50 trig v(q0_50) val={vdd/2} rise=6 targ v(q0_50) val={vdd/2} rise=7
.meas tran per1_50 trig v(q1_50) val={vdd/2} rise=2 targ v(q1_50) val={vdd/2} rise=3
.meas tran div0_50 param='per0_50*5.0e9'
.meas tran div1_50 param='per1_50*5.0e9'
.end
