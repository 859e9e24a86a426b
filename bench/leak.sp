ORATA supply current with EN low, averaged from a transient

.include ../cir/orata_dcell.sp
.include ../cir/orata_vco.sp
.include ../cir/orata_tda_core.sp
.include ../cir/orata_channel.sp

* SUPPLIES
* The channel has a supply of its own, so that its current leaves out the drivers and loads.
vdd vdd 0 {vdd}
vchannel vchannel 0 {vdd}

* EN, START, STOP, CLR AND RANGE
* EN, START and STOP stay low for the whole microsecond. The current is taken from a
* transient, since an operating point that fails turns silently into a transient one.
vspad spad 0 0
rspad spad start 2k
ven en0 0 0
xen en0 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
vstop stop0 0 0
xstop stop0 0 0 vdd vdd stop sky130_fd_sc_hd__buf_2
vclr clr0 0 pwl(0 0 0.1n 0 0.16n {vdd} 1.3n {vdd} 1.36n 0)
xclr clr0 0 0 vdd vdd clr sky130_fd_sc_hd__buf_2
vrange range0 0 0
xrange range0 0 0 vdd vdd range sky130_fd_sc_hd__buf_2

* CHANNEL AND ONE GATE ON EACH OUTPUT
.include channel_loads.sp

.options klu

.control
save v(en) i(vchannel)
tran 1n 1u

* MEAN CURRENT FROM 100 NS TO THE END
* The supply current rings from one time step to the next, by about 11 uA at tt
* against a mean under 0.1 uA, so the mean hangs on how the first, partial step is
* taken. It is the trapezoid of the samples, with the current at 100 ns interpolated
* between its neighbours: meas integ takes that step otherwise and read 7 % higher.
meas tran en_level find v(en) at=0.5u
let current = i(vchannel)
let charge = integ(current)
let last = length(time) - 1
let first = floor(length(time) * (1 - mean(time ge 0.1u)) + 0.5)
let i_before = current[first - 1]
let i_first = current[first]
let t_before = time[first - 1]
let t_first = time[first]
let i_start = i_before + (i_first - i_before) * (0.1u - t_before) / (t_first - t_before)
let q_leak = charge[last] - charge[first] + (t_first - 0.1u) * (i_start + i_first) / 2
let i_en_low_ua = -q_leak / (time[last] - 0.1u) * 1e6
if en_level gt 0.1
  echo "Error: EN was not low"
else
  print i_en_low_ua
end
.endc

.end
