ORATA supply current with EN low, from the operating point with EN low and after a conversion, averaged from a transient

.include ../cir/orata_dcell.sp
.include ../cir/orata_vco.sp
.include ../cir/orata_tda_core.sp
.include ../cir/orata_channel.sp

* SUPPLIES
* The channel has a supply of its own, so that its current leaves out the drivers and loads.
vdd vdd 0 {vdd}
vchannel vchannel 0 {vdd}
vhalf half 0 {vdd/2}

* EN, START, STOP, CLR AND RANGE
* EN stays low for the first 300 ns. It then rises, a 10 ns conversion starts 45 ns later,
* after READY at every corner, and the bench's gate drops EN when DONE rises; EN stays low
* to the end. The currents are taken from the transient, since an operating point that
* fails turns silently into a transient one.
ven en0 0 pwl(0 0 300n 0 300.06n {vdd})
xen done en0 0 0 vdd vdd en sky130_fd_sc_hd__and2b_2
vspad spad 0 pwl(0 0 345n 0 345.1n {vdd})
rspad spad start 2k
vstop stop0 0 pwl(0 0 355n 0 355.06n {vdd})
xstop stop0 0 0 vdd vdd stop sky130_fd_sc_hd__buf_2
vclr clr0 0 pwl(0 0 0.1n 0 0.16n {vdd} 1.3n {vdd} 1.36n 0)
xclr clr0 0 0 vdd vdd clr sky130_fd_sc_hd__buf_2
vrange range0 0 0
xrange range0 0 0 vdd vdd range sky130_fd_sc_hd__buf_2

* CHANNEL AND ONE GATE ON EACH OUTPUT
.include channel_loads.sp

.options klu

.control
save v(half) v(en) v(done) v(hit) i(vchannel)
tran 1n 700n

* MEAN CURRENTS
* The supply current rings from one time step to the next, by about 11 uA at tt against
* a mean under 0.1 uA, so each mean is the trapezoid of the samples over its window, with
* the current at the window's start interpolated between its neighbours: meas integ
* takes the first, partial step otherwise and read 7 % higher.
meas tran en_level find v(en) at=250n
meas tran t_done when v(done)=v(half) rise=1 from=300n
meas tran t_off when v(en)=v(half) fall=1 from=300n
let current = i(vchannel)
let charge = integ(current)
let windows = vector(4)
let windows[0] = 0.1u
let windows[1] = 0.29u
let windows[2] = 0.45u
let windows[3] = time[length(time) - 1]
let means = vector(2)
let k = 0
while k lt 2
  let w_from = windows[2 * k]
  let w_to = windows[2 * k + 1]
  let first = floor(length(time) * (1 - mean(time ge w_from)) + 0.5)
  let final = length(time) - 1 - floor(length(time) * mean(time gt w_to) + 0.5)
  let i_before = current[first - 1]
  let i_first = current[first]
  let t_before = time[first - 1]
  let t_first = time[first]
  let i_start = i_before + (i_first - i_before) * (w_from - t_before) / (t_first - t_before)
  let q_leak = charge[final] - charge[first] + (t_first - w_from) * (i_start + i_first) / 2
  let means[k] = -q_leak / (time[final] - w_from) * 1e6
  let k = k + 1
end
let i_en_low_op_ua = means[0]
let i_en_low_after_ua = means[1]
let i_en_low_ua = vecmax(means)
if en_level gt 0.1
  echo "Error: EN was not low"
else
  if t_off gt 0.4u
    echo "Error: EN did not fall at DONE within 100 ns of EN rising"
  else
    print i_en_low_ua i_en_low_op_ua i_en_low_after_ua
  end
end
.endc

.end
