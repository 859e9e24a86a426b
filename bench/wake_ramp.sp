ORATA start-up from a supply ramp with EN high, READY and a first conversion

.include ../cir/orata_dcell.sp
.include ../cir/orata_vco.sp
.include ../cir/orata_tda_core.sp
.include ../cir/orata_channel.sp

* SUPPLIES
* Every supply ramps from 0 V over 100 ns, and the run starts from zero without an
* operating point, so the bias must start from the ramp alone.
vdd vdd 0 pwl(0 0 100n {vdd})
vchannel vchannel 0 pwl(0 0 100n {vdd})
vhalf half 0 {vdd/2}

* EN, START, STOP, CLR AND RANGE
* EN is tied to the ramping supply. CLR is pulsed once the supply is up, START follows
* READY through the bench's gate, and STOP comes 5 ns later through a matched line.
xen vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
vclr clr0 0 pwl(0 0 100n 0 100.06n {vdd} 101.5n {vdd} 101.56n 0)
xclr clr0 0 0 vdd vdd clr sky130_fd_sc_hd__buf_2
vgo go0 0 pwl(0 0 102n 0 102.06n {vdd})
xgo ready go0 0 0 vdd vdd spad sky130_fd_sc_hd__and2_2
rspad spad start 2k
tstop spad 0 stopline 0 z0=100k td=5n
rstopline stopline 0 100k
xstop stopline 0 0 vdd vdd stop sky130_fd_sc_hd__buf_2
xrange 0 0 0 vdd vdd range sky130_fd_sc_hd__buf_2

* CHANNEL AND ONE GATE ON EACH OUTPUT
.include channel_loads.sp

.options klu

.control
save v(half) v(vdd) v(start) v(ready) v(done) v(hit) v(early) v(late) v(ovf)
tran 20p 175n 0 100p uic

* READY FROM THE END OF THE RAMP
meas tran t_ready when v(ready)=v(half) rise=1 from=100n
meas tran t_start when v(start)=v(half) rise=1 from=100n
meas tran t_done when v(done)=v(half) rise=1 from=$&t_start
let ready_ns = (t_ready - 100n) * 1e9
let read_at = t_done + 0.5n
meas tran hit_read find v(hit) at=$&read_at
meas tran early_read find v(early) at=$&read_at
meas tran late_read find v(late) at=$&read_at
meas tran ovf_read find v(ovf) at=$&read_at
let conversion_ok = (hit_read gt v(half)[0]) * (early_read lt v(half)[0]) * (late_read lt v(half)[0]) * (ovf_read lt v(half)[0])
let done_ns = (t_done - 100n) * 1e9
print ready_ns done_ns conversion_ok
.endc

.end
