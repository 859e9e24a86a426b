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
