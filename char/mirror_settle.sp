* orata_tda_core mirror lines: time constant C/gm of each line from its impedance
.include build/corners/tt.spice
.include cir/orata_dcell.sp
.include cir/orata_bias.sp
.include cir/orata_vco.sp
.include cir/orata_tda_core.sp

* Swap the include line for ss_cold.spice or ff_hot.spice to read the other corners, and
* set wide=1 for wide mode. A small-signal current into each line in turn gives
* its impedance 1/(gm + sC), so the line's time constant is 1/(2 pi f) at the frequency
* where the impedance has fallen by 3 dB. VCO1 and VCO2 load NBV and NBS as in the channel.

vdd vdd 0 {vdd}
vrange range 0 {wide * vdd}
.param wide=0
xen vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbias vdd 0 en nb ready orata_bias
xtda vdd 0 nb range 0 0 start2 stop2 end vdd nbs nbv orata_tda_core
xvco1 vdd 0 nbv 0 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 orata_vco
xvco2 vdd 0 nbs 0 0 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 orata_vco
ipa 0 xtda.pa dc 0 ac 0
ipb 0 xtda.pb dc 0 ac 0
inbc 0 xtda.nbc dc 0 ac 0
inbf 0 xtda.nbf dc 0 ac 0
inbs 0 nbs dc 0 ac 0
inbv 0 nbv dc 0 ac 0
inby 0 xtda.nby dc 0 ac 0

.control
set num_threads=1
op
print v(xtda.pa) v(xtda.pb) v(xtda.nbc) v(xtda.nbf) v(nbs) v(nbv) v(xtda.nby)
alter @ipa[acmag] = 1
ac dec 40 1meg 10g
let z_pa = mag(v(xtda.pa))
let corner_pa = z_pa[0] / sqrt(2)
meas ac fc_pa when z_pa = corner_pa fall=1
let tau_ns_pa = 1e9 / (2 * pi * fc_pa)
let r_kohm_pa = z_pa[0] / 1e3
print tau_ns_pa r_kohm_pa
alter @ipa[acmag] = 0
alter @ipb[acmag] = 1
ac dec 40 1meg 10g
let z_pb = mag(v(xtda.pb))
let corner_pb = z_pb[0] / sqrt(2)
meas ac fc_pb when z_pb = corner_pb fall=1
let tau_ns_pb = 1e9 / (2 * pi * fc_pb)
let r_kohm_pb = z_pb[0] / 1e3
print tau_ns_pb r_kohm_pb
alter @ipb[acmag] = 0
alter @inbc[acmag] = 1
ac dec 40 1meg 10g
let z_nbc = mag(v(xtda.nbc))
let corner_nbc = z_nbc[0] / sqrt(2)
meas ac fc_nbc when z_nbc = corner_nbc fall=1
let tau_ns_nbc = 1e9 / (2 * pi * fc_nbc)
let r_kohm_nbc = z_nbc[0] / 1e3
print tau_ns_nbc r_kohm_nbc
alter @inbc[acmag] = 0
alter @inbf[acmag] = 1
ac dec 40 1meg 10g
let z_nbf = mag(v(xtda.nbf))
let corner_nbf = z_nbf[0] / sqrt(2)
meas ac fc_nbf when z_nbf = corner_nbf fall=1
let tau_ns_nbf = 1e9 / (2 * pi * fc_nbf)
let r_kohm_nbf = z_nbf[0] / 1e3
print tau_ns_nbf r_kohm_nbf
alter @inbf[acmag] = 0
alter @inbs[acmag] = 1
ac dec 40 1meg 10g
let z_nbs = mag(v(nbs))
let corner_nbs = z_nbs[0] / sqrt(2)
meas ac fc_nbs when z_nbs = corner_nbs fall=1
let tau_ns_nbs = 1e9 / (2 * pi * fc_nbs)
let r_kohm_nbs = z_nbs[0] / 1e3
print tau_ns_nbs r_kohm_nbs
alter @inbs[acmag] = 0
alter @inbv[acmag] = 1
ac dec 40 1meg 10g
let z_nbv = mag(v(nbv))
let corner_nbv = z_nbv[0] / sqrt(2)
meas ac fc_nbv when z_nbv = corner_nbv fall=1
let tau_ns_nbv = 1e9 / (2 * pi * fc_nbv)
let r_kohm_nbv = z_nbv[0] / 1e3
print tau_ns_nbv r_kohm_nbv
alter @inbv[acmag] = 0
alter @inby[acmag] = 1
ac dec 40 1meg 10g
let z_nby = mag(v(xtda.nby))
let corner_nby = z_nby[0] / sqrt(2)
meas ac fc_nby when z_nby = corner_nby fall=1
let tau_ns_nby = 1e9 / (2 * pi * fc_nby)
let r_kohm_nby = z_nby[0] / 1e3
print tau_ns_nby r_kohm_nby
alter @inby[acmag] = 0
.endc
.end
