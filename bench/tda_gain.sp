ORATA amplifier gain from its stage delays, fine and wide mode

* One edge pair into each of two amplifiers, one in fine mode and one in wide
* mode, the fast input 0.6 ns behind the slow one, so that neither chain's edge
* catches the other and both run to stage 9. ts and tf are the mean stage delays
* from stage 0 to stage 9, and G = ts/(ts - tf) is the factor by which the
* amplifier stretches a residue. Each amplifier sits between its own bias and
* VCO2 with PD2 and the bank loads, as in the channel; INS and INF come from
* standard-cell drivers. VCO1 runs on NBV for 2.7 ns before the pair, with PD1 and
* the control's gates on its phases, for its phase step. RANGE is static: switched 6.5 ns before an edge pair,
* the mirror had not settled, and the slow stage came 18 % late in wide mode.

.include ../cir/orata_dcell.sp
.include ../cir/orata_bias.sp
.include ../cir/orata_vco.sp
.include ../cir/orata_tda_core.sp

* ONE AMPLIFIER WITH ITS BIAS, VCO2, PD2 AND THE BANK LOADS
.subckt orata_gain_fixture vdd range0 ins0 inf0 clr0 run0
vhigh high 0 {vdd}
xen high 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbias vdd 0 en nb ready orata_bias
xrange range0 0 0 vdd vdd range sky130_fd_sc_hd__buf_2
xins ins0 0 0 vdd vdd ins sky130_fd_sc_hd__buf_2
xinf inf0 0 0 vdd vdd inf sky130_fd_sc_hd__buf_2
xclr clr0 0 0 vdd vdd clr sky130_fd_sc_hd__buf_2
xtda vdd 0 nb range ins inf start2 stop2 end clr nbs nbv orata_tda_core
xvco2 vdd 0 nbs start2 0 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 orata_vco2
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
xrun run0 0 0 vdd vdd run1 sky130_fd_sc_hd__buf_2
xvco1 vdd 0 nbv run1 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 orata_vco
xpd10 vdd 0 0 ph0 ph4 p10 pb10 d10 orata_pd
xpd11 vdd 0 0 ph1 ph5 p11 pb11 d11 orata_pd
xpd12 vdd 0 0 ph2 ph6 p12 pb12 d12 orata_pd
xpd13 vdd 0 0 ph3 ph7 p13 pb13 d13 orata_pd
xla0 ph0 0 0 0 vdd vdd la0 sky130_fd_sc_hd__and2_1
xla1 ph1 0 0 0 vdd vdd la1 sky130_fd_sc_hd__and2_1
xla2 ph2 0 0 0 vdd vdd la2 sky130_fd_sc_hd__and2_1
xla3 ph3 0 0 0 vdd vdd la3 sky130_fd_sc_hd__and2_1
xla4 ph4 0 0 0 vdd vdd la4 sky130_fd_sc_hd__and2_1
xla5 ph5 0 0 0 vdd vdd la5 sky130_fd_sc_hd__and2_1
xla6 ph6 0 0 0 vdd vdd la6 sky130_fd_sc_hd__and2_1
xla7 ph7 0 0 0 vdd vdd la7 sky130_fd_sc_hd__and2_1
xlb0 ph0 0 0 0 vdd vdd lb0 sky130_fd_sc_hd__and2_1
xlb1 ph1 0 0 0 vdd vdd lb1 sky130_fd_sc_hd__and2_1
xlb2 ph2 0 0 0 vdd vdd lb2 sky130_fd_sc_hd__and2_1
xlb3 ph3 0 0 0 vdd vdd lb3 sky130_fd_sc_hd__and2_1
xlb4 ph4 0 0 0 vdd vdd lb4 sky130_fd_sc_hd__and2_1
xlb5 ph5 0 0 0 vdd vdd lb5 sky130_fd_sc_hd__and2_1
xlb6 ph6 0 0 0 vdd vdd lb6 sky130_fd_sc_hd__and2_1
xlb7 ph7 0 0 0 vdd vdd lb7 sky130_fd_sc_hd__and2_1
cw10 ph0 0 4f
cw11 ph1 0 4f
cw12 ph2 0 4f
cw13 ph3 0 4f
cw14 ph4 0 4f
cw15 ph5 0 4f
cw16 ph6 0 4f
cw17 ph7 0 4f
.ends

* SUPPLY AND MODES
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
vhigh high 0 {vdd}
xfine vdd 0 ins0 inf0 clr0 run0 orata_gain_fixture
xwide vdd high ins0 inf0 clr0 run0 orata_gain_fixture

* EDGES AND CLR
* The pair at 3 ns, then CLR 1.5 ns long, as the HOLD driver needs at ss_cold.
vins ins0 0 pwl(0 0 3n 0 3.06n {vdd} 8n {vdd} 8.06n 0)
vinf inf0 0 pwl(0 0 3.6n 0 3.66n {vdd} 8n {vdd} 8.06n 0)
vrun run0 0 pwl(0 0 0.2n 0 0.26n {vdd} 2.9n {vdd} 2.96n 0)
vclr clr0 0 pwl(0 0 0.1n 0 0.16n {vdd} 0.5n {vdd} 0.56n 0 8n 0 8.06n {vdd} 9.5n {vdd} 9.56n 0)


.options klu
.control
set num_threads=1
tran 20p 10n
meas tran s0_fine when v(xfine.xtda.s0p)=v(half) rise=1 from=2.5n to=8n
meas tran s9_fine when v(xfine.xtda.s9p)=v(half) rise=1 from=2.5n to=8n
meas tran f0_fine when v(xfine.xtda.f0p)=v(half) rise=1 from=2.5n to=8n
meas tran f9_fine when v(xfine.xtda.f9p)=v(half) rise=1 from=2.5n to=8n
let ts_fine = (s9_fine - s0_fine) / 9
let tf_fine = (f9_fine - f0_fine) / 9
meas tran s0_wide when v(xwide.xtda.s0p)=v(half) rise=1 from=2.5n to=8n
meas tran s9_wide when v(xwide.xtda.s9p)=v(half) rise=1 from=2.5n to=8n
meas tran f0_wide when v(xwide.xtda.f0p)=v(half) rise=1 from=2.5n to=8n
meas tran f9_wide when v(xwide.xtda.f9p)=v(half) rise=1 from=2.5n to=8n
let ts_wide = (s9_wide - s0_wide) / 9
let tf_wide = (f9_wide - f0_wide) / 9
meas tran v1_first when v(xfine.ph1)=v(half) rise=1 from=0.2n to=2.9n
meas tran v1_second when v(xfine.ph1)=v(half) rise=2 from=0.2n to=2.9n
let tphi = (v1_second - v1_first) / 8

* RESULTS
let ts_fine_ps = ts_fine * 1e12
let tf_fine_ps = tf_fine * 1e12
let ts_wide_ps = ts_wide * 1e12
let tf_wide_ps = tf_wide * 1e12
let g_fine = ts_fine / (ts_fine - tf_fine)
let g_wide = ts_wide / (ts_wide - tf_wide)
let tphi_ps = tphi * 1e12
let ts_over_tphi = ts_fine / tphi
print ts_fine_ps tf_fine_ps g_fine
print tphi_ps ts_over_tphi
print ts_wide_ps tf_wide_ps g_wide
.endc

.end
