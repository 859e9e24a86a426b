ORATA single-shot jitter, an estimate from .noise of one delay cell and of the bias lines

* The figure is an estimate from .noise: ngspice has no periodic noise analysis
* and its devices are silent in a transient. The output noise of one cell held
* at its switching point is divided by the edge slew, then summed over stages.
* The noise of each gate line, from NB and its own mirror leg, moves every cell
* on that line alike, so it is taken through the delay's sensitivity to the line
* and accumulated over the time that the line's cells take in a conversion.

.include ../cir/orata_dcell.sp
.include ../cir/orata_bias.sp
.include ../cir/orata_tda_core.sp

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
xen high 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbias vdd 0 en nb ready orata_bias
xtda vdd 0 nb 0 0 0 start2 stop2 end 0 nbs nbv orata_tda_core

* GATE COPIES
* Noiseless copies, so that each cell's .noise run sees that cell alone. A source
* in series with each copy moves it by 2 mV for the delays' sensitivity to the line.
egate_slow gate_slow shift_slow nbs 0 1
vshift_slow shift_slow 0 0
egate_fast gate_fast shift_fast xtda.nbf 0 1
vshift_fast shift_fast 0 0
egate_vco gate_vco shift_vco nbv 0 1
vshift_vco shift_vco 0 0

* LINE DIFFERENCE
* The slow chain's line (nbc) and the fast one both carry NB's noise, so their
* difference is taken too, for the correlation of the two.
eline_difference line_difference 0 xtda.nbc xtda.nbf 1

* CELLS AT THE SWITCHING POINT
* A loop sets INP so that OUTN sits at vdd/2, the timing threshold, with INN low
* and OUTP high as during a starved falling edge. The loop filter has a 1 s time
* constant and a noiseless resistor, so INP is quiet in the noise band.
vmid mid 0 {vdd/2}
vreference reference 0 dc 0 ac 1 $ input of the .noise runs, connected to nothing
xhold_slow vdd 0 gate_slow in_slow 0 outp_slow outn_slow 0 orata_dcell
xnext_slow vdd 0 gate_slow outp_slow outn_slow nextp_slow nextn_slow 0 orata_dcell
xprobe_outp_slow vdd 0 outp_slow load_outp_slow orata_probe
xprobe_outn_slow vdd 0 outn_slow load_outn_slow orata_probe
xprobe_nextp_slow vdd 0 nextp_slow load_nextp_slow orata_probe
xprobe_nextn_slow vdd 0 nextn_slow load_nextn_slow orata_probe
eloop_slow loop_slow mid outn_slow mid 1000
rloop_slow loop_slow in_slow 1meg noisy=0
cloop_slow in_slow 0 1u

xhold_fast vdd 0 gate_fast in_fast 0 outp_fast outn_fast 0 orata_dcell
xnext_fast vdd 0 gate_fast outp_fast outn_fast nextp_fast nextn_fast 0 orata_dcell
xprobe_outp_fast vdd 0 outp_fast load_outp_fast orata_probe
xprobe_outn_fast vdd 0 outn_fast load_outn_fast orata_probe
xprobe_nextp_fast vdd 0 nextp_fast load_nextp_fast orata_probe
xprobe_nextn_fast vdd 0 nextn_fast load_nextn_fast orata_probe
eloop_fast loop_fast mid outn_fast mid 1000
rloop_fast loop_fast in_fast 1meg noisy=0
cloop_fast in_fast 0 1u

xhold_vco vdd 0 gate_vco in_vco 0 outp_vco outn_vco 0 orata_dcell
xnext_vco vdd 0 gate_vco outp_vco outn_vco nextp_vco nextn_vco 0 orata_dcell
xprobe_outp_vco vdd 0 outp_vco load_outp_vco orata_probe
xprobe_outn_vco vdd 0 outn_vco load_outn_vco orata_probe
xprobe_nextp_vco vdd 0 nextp_vco load_nextp_vco orata_probe
xprobe_nextn_vco vdd 0 nextn_vco load_nextn_vco orata_probe
eloop_vco loop_vco mid outn_vco mid 1000
rloop_vco loop_vco in_vco 1meg noisy=0
cloop_vco in_vco 0 1u

* CHAINS
vstep_p stepp 0 pulse({vdd} 0 0.2n 50p 50p 5n 10n)
vstep_n stepn 0 pulse(0 {vdd} 0.2n 50p 50p 5n 10n)
xdrive_sp stepp 0 0 vdd vdd s0p sky130_fd_sc_hd__inv_2
xdrive_sn stepn 0 0 vdd vdd s0n sky130_fd_sc_hd__inv_2
xs1 vdd 0 gate_slow s0p s0n s1p s1n 0 orata_dcell
xs2 vdd 0 gate_slow s1p s1n s2p s2n 0 orata_dcell
xs3 vdd 0 gate_slow s2p s2n s3p s3n 0 orata_dcell
xs4 vdd 0 gate_slow s3p s3n s4p s4n 0 orata_dcell
xs5 vdd 0 gate_slow s4p s4n s5p s5n 0 orata_dcell
xs6 vdd 0 gate_slow s5p s5n s6p s6n 0 orata_dcell
xs7 vdd 0 gate_slow s6p s6n s7p s7n 0 orata_dcell
xprobe_s1p vdd 0 s1p load_s1p orata_probe
xprobe_s1n vdd 0 s1n load_s1n orata_probe
xprobe_s2p vdd 0 s2p load_s2p orata_probe
xprobe_s2n vdd 0 s2n load_s2n orata_probe
xprobe_s3p vdd 0 s3p load_s3p orata_probe
xprobe_s3n vdd 0 s3n load_s3n orata_probe
xprobe_s4p vdd 0 s4p load_s4p orata_probe
xprobe_s4n vdd 0 s4n load_s4n orata_probe
xprobe_s5p vdd 0 s5p load_s5p orata_probe
xprobe_s5n vdd 0 s5n load_s5n orata_probe
xprobe_s6p vdd 0 s6p load_s6p orata_probe
xprobe_s6n vdd 0 s6n load_s6n orata_probe
xprobe_s7p vdd 0 s7p load_s7p orata_probe
xprobe_s7n vdd 0 s7n load_s7n orata_probe

xdrive_fp stepp 0 0 vdd vdd f0p sky130_fd_sc_hd__inv_2
xdrive_fn stepn 0 0 vdd vdd f0n sky130_fd_sc_hd__inv_2
xf1 vdd 0 gate_fast f0p f0n f1p f1n 0 orata_dcell
xf2 vdd 0 gate_fast f1p f1n f2p f2n 0 orata_dcell
xf3 vdd 0 gate_fast f2p f2n f3p f3n 0 orata_dcell
xf4 vdd 0 gate_fast f3p f3n f4p f4n 0 orata_dcell
xf5 vdd 0 gate_fast f4p f4n f5p f5n 0 orata_dcell
xf6 vdd 0 gate_fast f5p f5n f6p f6n 0 orata_dcell
xf7 vdd 0 gate_fast f6p f6n f7p f7n 0 orata_dcell
xprobe_f1p vdd 0 f1p load_f1p orata_probe
xprobe_f1n vdd 0 f1n load_f1n orata_probe
xprobe_f2p vdd 0 f2p load_f2p orata_probe
xprobe_f2n vdd 0 f2n load_f2n orata_probe
xprobe_f3p vdd 0 f3p load_f3p orata_probe
xprobe_f3n vdd 0 f3n load_f3n orata_probe
xprobe_f4p vdd 0 f4p load_f4p orata_probe
xprobe_f4n vdd 0 f4n load_f4n orata_probe
xprobe_f5p vdd 0 f5p load_f5p orata_probe
xprobe_f5n vdd 0 f5n load_f5n orata_probe
xprobe_f6p vdd 0 f6p load_f6p orata_probe
xprobe_f6n vdd 0 f6n load_f6n orata_probe
xprobe_f7p vdd 0 f7p load_f7p orata_probe
xprobe_f7n vdd 0 f7n load_f7n orata_probe

xdrive_vp stepp 0 0 vdd vdd v0p sky130_fd_sc_hd__inv_2
xdrive_vn stepn 0 0 vdd vdd v0n sky130_fd_sc_hd__inv_2
xv1 vdd 0 gate_vco v0p v0n v1p v1n 0 orata_dcell
xv2 vdd 0 gate_vco v1p v1n v2p v2n 0 orata_dcell
xv3 vdd 0 gate_vco v2p v2n v3p v3n 0 orata_dcell
xv4 vdd 0 gate_vco v3p v3n v4p v4n 0 orata_dcell
xv5 vdd 0 gate_vco v4p v4n v5p v5n 0 orata_dcell
xv6 vdd 0 gate_vco v5p v5n v6p v6n 0 orata_dcell
xv7 vdd 0 gate_vco v6p v6n v7p v7n 0 orata_dcell
xprobe_v1p vdd 0 v1p load_v1p orata_probe
xprobe_v1n vdd 0 v1n load_v1n orata_probe
xprobe_v2p vdd 0 v2p load_v2p orata_probe
xprobe_v2n vdd 0 v2n load_v2n orata_probe
xprobe_v3p vdd 0 v3p load_v3p orata_probe
xprobe_v3n vdd 0 v3n load_v3n orata_probe
xprobe_v4p vdd 0 v4p load_v4p orata_probe
xprobe_v4n vdd 0 v4n load_v4n orata_probe
xprobe_v5p vdd 0 v5p load_v5p orata_probe
xprobe_v5n vdd 0 v5n load_v5n orata_probe
xprobe_v6p vdd 0 v6p load_v6p orata_probe
xprobe_v6n vdd 0 v6n load_v6n orata_probe
xprobe_v7p vdd 0 v7p load_v7p orata_probe
xprobe_v7n vdd 0 v7n load_v7n orata_probe

.control
set num_threads=1
* SWITCHING POINTS
op
foreach name slow fast vco
  let trip = v(in_$name)
  set trip_$name = "$&trip"
end

* OUTPUT NOISE AT THE SWITCHING POINT
* The band starts at 20 MHz because slower noise stays nearly constant over one
* 50 ns conversion, and stops at 10 GHz, well above the cell bandwidth.
foreach name slow fast vco
  noise v(outn_$name) vreference dec 20 20meg 10g
  let noise = onoise_total
  set noise_$name = "$&noise"
end

* CHAIN DELAYS AND SLEW
option noinit
tran 5p 4n
let slope_s4n = deriv(v(s4n))
let slope_f4n = deriv(v(f4n))
let slope_v4n = deriv(v(v4n))
meas tran slow_rise_2 when v(s2p)=v(mid) rise=1
meas tran slow_rise_6 when v(s6p)=v(mid) rise=1
meas tran slow_fall_2 when v(s2n)=v(mid) fall=1
meas tran slow_fall_6 when v(s6n)=v(mid) fall=1
meas tran slow_slew find slope_s4n when v(s4n)=v(mid) fall=1
meas tran fast_rise_2 when v(f2p)=v(mid) rise=1
meas tran fast_rise_6 when v(f6p)=v(mid) rise=1
meas tran fast_fall_2 when v(f2n)=v(mid) fall=1
meas tran fast_fall_6 when v(f6n)=v(mid) fall=1
meas tran fast_slew find slope_f4n when v(f4n)=v(mid) fall=1
meas tran vco_rise_2 when v(v2p)=v(mid) rise=1
meas tran vco_rise_6 when v(v6p)=v(mid) rise=1
meas tran vco_fall_2 when v(v2n)=v(mid) fall=1
meas tran vco_fall_6 when v(v6n)=v(mid) fall=1
meas tran vco_slew find slope_v4n when v(v4n)=v(mid) fall=1

let ts = (slow_rise_6 - slow_rise_2 + slow_fall_6 - slow_fall_2) / 8
let tf = (fast_rise_6 - fast_rise_2 + fast_fall_6 - fast_fall_2) / 8
let tphi = (vco_rise_6 - vco_rise_2 + vco_fall_6 - vco_fall_2) / 8
let lsb = ts - tf
let gain = ts / lsb

* ONE CELL EDGE
let jitter_slow = $noise_slow / abs(slow_slew)
let jitter_fast = $noise_fast / abs(fast_slew)
let jitter_vco = $noise_vco / abs(vco_slew)

* ACCUMULATION OF THE CELLS' OWN NOISE
* Chain noise moves the crossover stage, so it counts at the input at full size.
* Only VCO2, which times the amplified interval, is divided by the gain.
let vco1_steps = 50e-9 / tphi
let vco1 = jitter_vco * sqrt(vco1_steps)
let race = sqrt(12 * (jitter_slow^2 + jitter_fast^2))
let vco2 = jitter_slow * sqrt(12) / gain
set results = $curplot
set ts_nominal = "$&ts"

* SENSITIVITY OF THE DELAYS TO THEIR LINES
alter vshift_slow dc = 2m
alter vshift_fast dc = 2m
alter vshift_vco dc = 2m
tran 5p 4n
meas tran slow_rise_2_up when v(s2p)=v(mid) rise=1
meas tran slow_rise_6_up when v(s6p)=v(mid) rise=1
meas tran slow_fall_2_up when v(s2n)=v(mid) fall=1
meas tran slow_fall_6_up when v(s6n)=v(mid) fall=1
meas tran fast_rise_2_up when v(f2p)=v(mid) rise=1
meas tran fast_rise_6_up when v(f6p)=v(mid) rise=1
meas tran fast_fall_2_up when v(f2n)=v(mid) fall=1
meas tran fast_fall_6_up when v(f6n)=v(mid) fall=1
meas tran vco_rise_2_up when v(v2p)=v(mid) rise=1
meas tran vco_rise_6_up when v(v6p)=v(mid) rise=1
meas tran vco_fall_2_up when v(v2n)=v(mid) fall=1
meas tran vco_fall_6_up when v(v6n)=v(mid) fall=1
let ts_up = (slow_rise_6_up - slow_rise_2_up + slow_fall_6_up - slow_fall_2_up) / 8
let tf_up = (fast_rise_6_up - fast_rise_2_up + fast_fall_6_up - fast_fall_2_up) / 8
let tphi_up = (vco_rise_6_up - vco_rise_2_up + vco_fall_6_up - vco_fall_2_up) / 8
set ts_up = "$&ts_up"
set tf_up = "$&tf_up"
set tphi_up = "$&tphi_up"
alter vshift_slow dc = 0
alter vshift_fast dc = 0
alter vshift_vco dc = 0

* LINE NOISE OVER ITS WINDOW
* A line's noise v(t) shifts the N cells that an edge passes on it within a
* window T by S N/T times the integral of v over T, where S is a cell's delay
* per volt of the line. The variance is (S N/T)^2 times the integral of the
* line's spectrum weighted by (sin(pi f T)/(pi f))^2, which tends to T^2 for
* noise slower than the window. The chains and VCO2 take up to 12 stages, so
* T = 12 ts, and VCO1 the 50 ns conversion, over the cells' band of 20 MHz to 10 GHz.
let window_chain = 12 * $ts_nominal
set window_chain = "$&window_chain"
noise v(nbv) vreference dec 20 20meg 10g
let line_noise = onoise_total
set line_noise_vco1 = "$&line_noise"
setplot previous
let windowed = integ(onoise_spectrum^2 * (sin(pi * frequency * 50e-9) / (pi * frequency))^2)
let variance = windowed[length(windowed) - 1]
set variance_vco1 = "$&variance"
noise v(nbs) vreference dec 20 20meg 10g
let line_noise = onoise_total
set line_noise_vco2 = "$&line_noise"
setplot previous
let windowed = integ(onoise_spectrum^2 * (sin(pi * frequency * $window_chain) / (pi * frequency))^2)
let variance = windowed[length(windowed) - 1]
set variance_vco2 = "$&variance"
noise v(xtda.nbc) vreference dec 20 20meg 10g
let line_noise = onoise_total
set line_noise_slow = "$&line_noise"
setplot previous
let windowed = integ(onoise_spectrum^2 * (sin(pi * frequency * $window_chain) / (pi * frequency))^2)
let variance = windowed[length(windowed) - 1]
set variance_slow = "$&variance"
noise v(xtda.nbf) vreference dec 20 20meg 10g
let line_noise = onoise_total
set line_noise_fast = "$&line_noise"
setplot previous
let windowed = integ(onoise_spectrum^2 * (sin(pi * frequency * $window_chain) / (pi * frequency))^2)
let variance = windowed[length(windowed) - 1]
set variance_fast = "$&variance"
noise v(line_difference) vreference dec 20 20meg 10g
let line_noise = onoise_total
set line_noise_difference = "$&line_noise"
setplot previous
let windowed = integ(onoise_spectrum^2 * (sin(pi * frequency * $window_chain) / (pi * frequency))^2)
let variance = windowed[length(windowed) - 1]
set variance_difference = "$&variance"
setplot $results

* ACCUMULATION OF THE LINE NOISE
* NB's share of the slow and fast lines moves both chains, and partly cancels in the
* race: the covariance of the two lines is half the sum of their variances less
* that of their difference.
let sens_slow = ($ts_up - ts) / 2m
let sens_fast = ($tf_up - tf) / 2m
let sens_vco = ($tphi_up - tphi) / 2m
let covariance = ($variance_slow + $variance_fast - $variance_difference) / 2
let line_vco1 = abs(sens_vco) / tphi * sqrt($variance_vco1)
let line_race = sqrt(sens_slow^2 * $variance_slow + sens_fast^2 * $variance_fast - 2 * sens_slow * sens_fast * covariance) / ts
let line_vco2 = abs(sens_slow) / ts * sqrt($variance_vco2) / gain
let total = sqrt(vco1^2 + race^2 + vco2^2 + line_vco1^2 + line_race^2 + line_vco2^2)

* RESULTS
let ts_ps = ts * 1e12
let tf_ps = tf * 1e12
let tphi_ps = tphi * 1e12
let lsb_ps = lsb * 1e12
let noise_slow_mv = $noise_slow * 1e3
let noise_fast_mv = $noise_fast * 1e3
let noise_vco_mv = $noise_vco * 1e3
let slew_slow_v_ns = abs(slow_slew) * 1e-9
let slew_fast_v_ns = abs(fast_slew) * 1e-9
let slew_vco_v_ns = abs(vco_slew) * 1e-9
let cell_jitter_slow_fs = jitter_slow * 1e15
let cell_jitter_fast_fs = jitter_fast * 1e15
let cell_jitter_vco_fs = jitter_vco * 1e15
let line_nbv_uv = $line_noise_vco1 * 1e6
let line_nbs_uv = $line_noise_vco2 * 1e6
let line_nbc_uv = $line_noise_slow * 1e6
let line_nbf_uv = $line_noise_fast * 1e6
let sens_slow_ps_mv = sens_slow * 1e9
let sens_fast_ps_mv = sens_fast * 1e9
let sens_vco_ps_mv = sens_vco * 1e9
let vco1_ps = vco1 * 1e12
let race_ps = race * 1e12
let vco2_ps = vco2 * 1e12
let line_vco1_ps = line_vco1 * 1e12
let line_race_ps = line_race * 1e12
let line_vco2_ps = line_vco2 * 1e12
let total_ps = total * 1e12
let rms_lsb = total / lsb
let trip_slow_v = $trip_slow
let trip_fast_v = $trip_fast
let trip_vco_v = $trip_vco
echo "jitter: an estimate from .noise, of each cell at its switching point and of the gate lines over their windows"
print trip_slow_v trip_fast_v trip_vco_v
print ts_ps tf_ps tphi_ps lsb_ps gain vco1_steps
print noise_slow_mv noise_fast_mv noise_vco_mv slew_slow_v_ns slew_fast_v_ns slew_vco_v_ns
print cell_jitter_slow_fs cell_jitter_fast_fs cell_jitter_vco_fs
print line_nbv_uv line_nbs_uv line_nbc_uv line_nbf_uv sens_slow_ps_mv sens_fast_ps_mv sens_vco_ps_mv
print vco1_ps race_ps vco2_ps line_vco1_ps line_race_ps line_vco2_ps total_ps rms_lsb
.endc

.end
