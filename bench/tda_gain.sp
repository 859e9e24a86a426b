ORATA amplifier gain from its stage delays, fine and wide mode

* One edge pair into each of two amplifiers, one in fine mode and one in wide
* mode, the fast input 0.6 ns behind the slow one, so that neither chain's edge
* catches the other and both run to stage 12. ts and tf are the mean stage delays
* from stage 0 to stage 12, and G = ts/(ts - tf) is the factor by which the
* amplifier stretches a residue. Each amplifier sits between its own bias and
* VCO2 with PD2 and the bank loads, as in the channel; INS and INF come from
* standard-cell drivers. RANGE is static: switched 6.5 ns before an edge pair,
* the mirror had not settled, and the slow stage came 18 % late in wide mode.

.include ../cir/orata_dcell.sp
.include ../cir/orata_bias.sp
.include ../cir/orata_vco.sp
.include ../cir/orata_tda_core.sp

* ONE AMPLIFIER WITH ITS BIAS, VCO2, PD2 AND THE BANK LOADS
.subckt orata_gain_fixture vdd range0 ins0 inf0 clr0
vhigh high 0 {vdd}
xen high 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbias vdd 0 en nb orata_bias
xrange range0 0 0 vdd vdd range sky130_fd_sc_hd__buf_2
xins ins0 0 0 vdd vdd ins sky130_fd_sc_hd__buf_2
xinf inf0 0 0 vdd vdd inf sky130_fd_sc_hd__buf_2
xclr clr0 0 0 vdd vdd clr sky130_fd_sc_hd__buf_2
xtda vdd 0 nb range ins inf start2 stop2 end clr nbs nbv orata_tda_core
xvco2 vdd 0 nbs start2 0 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 orata_vco
xck2 stop2 0 0 vdd vdd pdclk2 sky130_fd_sc_hd__buf_4
xpd20 vdd 0 pdclk2 ph20 ph24 p20 pb20 d20 orata_pd
xpd21 vdd 0 pdclk2 ph21 ph25 p21 pb21 d21 orata_pd
xpd22 vdd 0 pdclk2 ph22 ph26 p22 pb22 d22 orata_pd
xpd23 vdd 0 pdclk2 ph23 ph27 p23 pb23 d23 orata_pd
xl20 ph20 0 0 0 vdd vdd l20 sky130_fd_sc_hd__and2_1
xl21 ph21 0 0 0 vdd vdd l21 sky130_fd_sc_hd__and2_1
xl22 ph22 0 0 0 vdd vdd l22 sky130_fd_sc_hd__and2_1
xl23 ph23 0 0 0 vdd vdd l23 sky130_fd_sc_hd__and2_1
xl24 ph24 0 0 0 vdd vdd l24 sky130_fd_sc_hd__and2_1
xl25 ph25 0 0 0 vdd vdd l25 sky130_fd_sc_hd__and2_1
xl26 ph26 0 0 0 vdd vdd l26 sky130_fd_sc_hd__and2_1
xl27 ph27 0 0 0 vdd vdd l27 sky130_fd_sc_hd__and2_1
cw20 ph20 0 3f
cw21 ph21 0 3f
cw22 ph22 0 3f
cw23 ph23 0 3f
cw24 ph24 0 3f
cw25 ph25 0 3f
cw26 ph26 0 3f
cw27 ph27 0 3f
.ends

* SUPPLY AND MODES
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
vhigh high 0 {vdd}
xfine vdd 0 ins0 inf0 clr0 orata_gain_fixture
xwide vdd high ins0 inf0 clr0 orata_gain_fixture

* EDGES AND CLR
* The pair at 3 ns, then CLR 1.5 ns long, as the HOLD driver needs at ss_cold.
vins ins0 0 pwl(0 0 3n 0 3.06n {vdd} 8n {vdd} 8.06n 0)
vinf inf0 0 pwl(0 0 3.6n 0 3.66n {vdd} 8n {vdd} 8.06n 0)
vclr clr0 0 pwl(0 0 0.1n 0 0.16n {vdd} 0.5n {vdd} 0.56n 0 8n 0 8.06n {vdd} 9.5n {vdd} 9.56n 0)

.control
set num_threads=1
tran 20p 10n
meas tran s0_fine when v(xfine.xtda.s0p)=v(half) rise=1 from=2.5n to=8n
meas tran s12_fine when v(xfine.xtda.s12p)=v(half) rise=1 from=2.5n to=8n
meas tran f0_fine when v(xfine.xtda.f0p)=v(half) rise=1 from=2.5n to=8n
meas tran f12_fine when v(xfine.xtda.f12p)=v(half) rise=1 from=2.5n to=8n
let ts_fine = (s12_fine - s0_fine) / 12
let tf_fine = (f12_fine - f0_fine) / 12
meas tran s0_wide when v(xwide.xtda.s0p)=v(half) rise=1 from=2.5n to=8n
meas tran s12_wide when v(xwide.xtda.s12p)=v(half) rise=1 from=2.5n to=8n
meas tran f0_wide when v(xwide.xtda.f0p)=v(half) rise=1 from=2.5n to=8n
meas tran f12_wide when v(xwide.xtda.f12p)=v(half) rise=1 from=2.5n to=8n
let ts_wide = (s12_wide - s0_wide) / 12
let tf_wide = (f12_wide - f0_wide) / 12

* RESULTS
let ts_fine_ps = ts_fine * 1e12
let tf_fine_ps = tf_fine * 1e12
let ts_wide_ps = ts_wide * 1e12
let tf_wide_ps = tf_wide * 1e12
let g_fine = ts_fine / (ts_fine - tf_fine)
let g_wide = ts_wide / (ts_wide - tf_wide)
print ts_fine_ps tf_fine_ps g_fine
print ts_wide_ps tf_wide_ps g_wide
.endc

.end
