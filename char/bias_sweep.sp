orata_bias current against temperature and supply, tt process
.include build/corners/tt.spice
.include cir/orata_bias.sp

* The supply ramps from zero with EN following it, and IOUT is read 200 ns later.

vsupply vdd_bias 0 pwl(0 0 100n {vdd})
xbuf vdd_bias 0 0 vdd_bias vdd_bias en sky130_fd_sc_hd__buf_2
xbias vdd_bias 0 en nb ready orata_bias
xload vdd_bias nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=40
xwire nb 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

.control
save @m.xbias.xnb1.msky130_fd_pr__nfet_01v8[id] @m.xbias.xnb2.msky130_fd_pr__nfet_01v8[id]
save @m.xbias.xnb3.msky130_fd_pr__nfet_01v8[id] @m.xbias.xnb4.msky130_fd_pr__nfet_01v8[id]

* TEMPERATURE
option temp=-40
tran 50p 300n 0 1n
let iout = @m.xbias.xnb1.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xnb2.msky130_fd_pr__nfet_01v8[id]
let iout = iout + @m.xbias.xnb3.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xnb4.msky130_fd_pr__nfet_01v8[id]
meas tran meas_cold avg iout from=250n to=300n
let iout_m40c_ua = meas_cold*1e6
print iout_m40c_ua
option temp=25
tran 50p 300n 0 1n
let iout = @m.xbias.xnb1.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xnb2.msky130_fd_pr__nfet_01v8[id]
let iout = iout + @m.xbias.xnb3.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xnb4.msky130_fd_pr__nfet_01v8[id]
meas tran meas_room avg iout from=250n to=300n
let iout_25c_ua = meas_room*1e6
print iout_25c_ua
option temp=105
tran 50p 300n 0 1n
let iout = @m.xbias.xnb1.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xnb2.msky130_fd_pr__nfet_01v8[id]
let iout = iout + @m.xbias.xnb3.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xnb4.msky130_fd_pr__nfet_01v8[id]
meas tran meas_hot avg iout from=250n to=300n
let iout_105c_ua = meas_hot*1e6
print iout_105c_ua

* SUPPLY
* A reset drops the save list, so it is given again after each one.
option temp=25
alterparam vdd=1.7
reset
save @m.xbias.xnb1.msky130_fd_pr__nfet_01v8[id] @m.xbias.xnb2.msky130_fd_pr__nfet_01v8[id]
save @m.xbias.xnb3.msky130_fd_pr__nfet_01v8[id] @m.xbias.xnb4.msky130_fd_pr__nfet_01v8[id]
tran 50p 300n 0 1n
let iout = @m.xbias.xnb1.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xnb2.msky130_fd_pr__nfet_01v8[id]
let iout = iout + @m.xbias.xnb3.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xnb4.msky130_fd_pr__nfet_01v8[id]
meas tran meas_low avg iout from=250n to=300n
let iout_1v7_ua = meas_low*1e6
print iout_1v7_ua
set low = $&meas_low
alterparam vdd=1.9
reset
save @m.xbias.xnb1.msky130_fd_pr__nfet_01v8[id] @m.xbias.xnb2.msky130_fd_pr__nfet_01v8[id]
save @m.xbias.xnb3.msky130_fd_pr__nfet_01v8[id] @m.xbias.xnb4.msky130_fd_pr__nfet_01v8[id]
tran 50p 300n 0 1n
let iout = @m.xbias.xnb1.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xnb2.msky130_fd_pr__nfet_01v8[id]
let iout = iout + @m.xbias.xnb3.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xnb4.msky130_fd_pr__nfet_01v8[id]
meas tran meas_high avg iout from=250n to=300n
let iout_1v9_ua = meas_high*1e6
print iout_1v9_ua
let vdd_sens_pct_per_v = (meas_high - $low)/(meas_high + $low)*2/0.2*100
print vdd_sens_pct_per_v
.endc
.end
