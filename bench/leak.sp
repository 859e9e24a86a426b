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
