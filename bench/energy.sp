ORATA supply energy of one shot, EN up to EN down with a 50 ns conversion

.include ../cir/orata_dcell.sp
.include ../cir/orata_vco.sp
.include ../cir/orata_tda_core.sp
.include ../cir/orata_channel.sp

* SUPPLIES
* The channel has a supply of its own, so that its energy leaves out the drivers and loads.
vdd vdd 0 {vdd}
vchannel vchannel 0 {vdd}
vhalf half 0 {vdd/2}

* EN, START, STOP, CLR AND RANGE
* START comes from the SPAD front-end model, a 100 ps edge through 2 kohm. EN rises at
* 1 ns and START at 56 ns, with the bias settled. The conversion is read 7 ns
* after STOP, where CLR rises, and EN falls 30 ns later, three 10 ns clocks after DONE.
vspad spad 0 pwl(0 0 56n 0 56.1n {vdd} 113n {vdd} 113.1n 0)
rspad spad start 2k
ven en0 0 pwl(0 0 1n 0 1.06n {vdd} 143n {vdd} 143.06n 0)
xen en0 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
vstop stop0 0 pwl(0 0 106n 0 106.06n {vdd} 113n {vdd} 113.06n 0)
xstop stop0 0 0 vdd vdd stop sky130_fd_sc_hd__buf_2
vclr clr0 0 pwl(0 0 0.1n 0 0.16n {vdd} 1.3n {vdd} 1.36n 0 113n 0 113.06n {vdd} 114.5n {vdd} 114.56n 0)
xclr clr0 0 0 vdd vdd clr sky130_fd_sc_hd__buf_2
vrange range0 0 0
xrange range0 0 0 vdd vdd range sky130_fd_sc_hd__buf_2

* CHANNEL AND ONE GATE ON EACH OUTPUT
.include channel_loads.sp

.options klu

.control
save v(half) v(vdd) v(start) v(en) v(done) v(hit) i(vchannel)
tran 20p 145n

* EDGES
meas tran t_on when v(en)=v(half) rise=1 from=0.5n
meas tran t_off when v(en)=v(half) fall=1 from=$&t_on
meas tran t_start when v(start)=v(half) rise=1 from=55.9n
meas tran t_done when v(done)=v(half) rise=1 from=56n to=113n
meas tran hit_read find v(hit) at=112.95n

* CHARGE FROM THE CHANNEL SUPPLY
* The shot ends 1 ns after EN falls, once the channel's nodes have discharged. Waiting
* power is taken from 40 ns after EN, with the bias settled, to just before START.
let shot_end = t_off + 1n
let wait_start = t_on + 40n
let wait_end = t_start - 0.2n
meas tran q_shot integ i(vchannel) from=$&t_on to=$&shot_end
meas tran q_conversion integ i(vchannel) from=$&t_start to=$&t_done
meas tran q_waiting integ i(vchannel) from=$&wait_start to=$&wait_end

* RESULTS
let supply = v(vdd)[0]
let e_conv_pj = -supply * q_shot * 1e12
let e_start_done_pj = -supply * q_conversion * 1e12
let p_waiting_uw = -supply * q_waiting / (wait_end - wait_start) * 1e6
if hit_read lt v(half)[0]
  echo "Error: the 50 ns conversion gave no HIT"
else
  print e_conv_pj e_start_done_pj p_waiting_uw
end
.endc

.end
