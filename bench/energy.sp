ORATA supply energy of one shot, EN up to EN down with a 50 ns conversion started at READY

.include ../cir/orata_dcell.sp
.include ../cir/orata_vco.sp
.include ../cir/orata_tda_core.sp
.include ../cir/orata_channel.sp

* SUPPLIES
* The channel has a supply of its own, so that its energy leaves out the drivers and loads.
vdd vdd 0 {vdd}
vchannel vchannel 0 {vdd}
vhalf half 0 {vdd/2}

* START AT READY AND EN LOW AT DONE
* The bench's gates take START from READY and drop EN when DONE rises, as a system that
* converts at once and sleeps while the code is read. START comes from the SPAD front-end
* model, a gate edge through 2 kohm. STOP is START's drive through a matched 50 ns line.
ven en0 0 pwl(0 0 1n 0 1.06n {vdd})
xen done en0 0 0 vdd vdd en sky130_fd_sc_hd__and2b_2
xgo ready en0 0 0 vdd vdd spad sky130_fd_sc_hd__and2_2
rspad spad start 2k
* Left to its own breakpoints, the line held the step near 4.5 ps from its delay on, four
* times the run's cost; rel and abs at 1000 leave the step to the 20 ps cap.
tstop spad 0 stopline 0 z0=100k td=50n rel=1000 abs=1000
rstopline stopline 0 100k
xstop stopline 0 0 vdd vdd stop sky130_fd_sc_hd__buf_2
vclr clr0 0 pwl(0 0 0.1n 0 0.16n {vdd} 1.3n {vdd} 1.36n 0)
xclr clr0 0 0 vdd vdd clr sky130_fd_sc_hd__buf_2
vrange range0 0 0
xrange range0 0 0 vdd vdd range sky130_fd_sc_hd__buf_2

* CHANNEL AND ONE GATE ON EACH OUTPUT
.include channel_loads.sp

.options klu

.control
save v(half) v(vdd) v(start) v(stop) v(en) v(ready) v(done) v(hit) v(early) v(late) i(vchannel)
tran 20p 95n

* EDGES
meas tran t_on when v(en)=v(half) rise=1 from=0.5n
meas tran t_ready when v(ready)=v(half) rise=1 from=$&t_on
meas tran t_start when v(start)=v(half) rise=1 from=$&t_on
meas tran t_stop when v(stop)=v(half) rise=1 from=$&t_start
meas tran t_done when v(done)=v(half) rise=1 from=$&t_start
meas tran t_off when v(en)=v(half) fall=1 from=$&t_done
let read_at = t_off + 0.5n
meas tran hit_read find v(hit) at=$&read_at
meas tran early_read find v(early) at=$&read_at
meas tran late_read find v(late) at=$&read_at

* CHARGE FROM THE CHANNEL SUPPLY
* The shot ends 1 ns after EN falls, once the channel's nodes have discharged.
let shot_end = t_off + 1n
meas tran q_wake integ i(vchannel) from=$&t_on to=$&t_start
meas tran q_conversion integ i(vchannel) from=$&t_start to=$&t_done
meas tran q_sleep integ i(vchannel) from=$&t_done to=$&shot_end

* RESULTS
let supply = v(vdd)[0]
let e_en_ready_pj = -supply * q_wake * 1e12
let e_start_done_pj = -supply * q_conversion * 1e12
let e_done_off_pj = -supply * q_sleep * 1e12
let e_conv_pj = e_en_ready_pj + e_start_done_pj + e_done_off_pj
let ready_ns = (t_ready - t_on) * 1e9
let interval_ns = (t_stop - t_start) * 1e9
if hit_read lt v(half)[0]
  echo "Error: the 50 ns conversion gave no HIT"
else
  if early_read gt v(half)[0]
    echo "Error: the START at READY raised EARLY"
  else
    print e_conv_pj e_en_ready_pj e_start_done_pj e_done_off_pj ready_ns interval_ns
  end
end
.endc

.end
