* orata_channel: one ORATA channel, analog blocks and control
.subckt orata_channel VDD VSS EN START STOP RANGE CLR C1A0 C1A1 C1A2 C1A3 C1A4 C1A5 C1A6 C1A7 C1A8 C1A9 C1B0 C1B1 C1B2 C1B3 C1B4 C1B5 C1B6 C1B7 C1B8 C1B9 P10 P11 P12 P13 C2A0 C2A1 C2A2 C2B0 C2B1 C2B2 P20 P21 P22 P23 DONE HIT OVF READY EARLY LATE

* BIAS AND AMPLIFIER
xbias VDD VSS EN nb READY orata_bias
xtda VDD VSS nb RANGE stopout0 sync start2 stop2 end rst nbs nbv orata_tda_core

* COARSE STAGE
xvco1 VDD VSS nbv run1 frz1 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 orata_vco
xpd10 VDD VSS pdclk1 ph0 ph4 P10 p1b0 dec10 orata_pd
xpd11 VDD VSS pdclk1 ph1 ph5 P11 p1b1 dec11 orata_pd
xpd12 VDD VSS pdclk1 ph2 ph6 P12 p1b2 dec12 orata_pd
xpd13 VDD VSS pdclk1 ph3 ph7 P13 p1b3 dec13 orata_pd

* FINE STAGE
xvco2 VDD VSS nbs start2 frz2 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 orata_vco2
xpd20 VDD VSS pdclk2 ph20 ph24 P20 p2b0 dec20 orata_pd
xpd21 VDD VSS pdclk2 ph21 ph25 P21 p2b1 dec21 orata_pd
xpd22 VDD VSS pdclk2 ph22 ph26 P22 p2b2 dec22 orata_pd
xpd23 VDD VSS pdclk2 ph23 ph27 P23 p2b3 dec23 orata_pd
* Dummy gates give every VCO2 phase the load that the fine banks put on phases 0 and 4.
xld1 ph21 VSS VSS VSS VDD VDD ld1 sky130_fd_sc_hd__and2_1
xld2 ph22 VSS VSS VSS VDD VDD ld2 sky130_fd_sc_hd__and2_1
xld3 ph23 VSS VSS VSS VDD VDD ld3 sky130_fd_sc_hd__and2_1
xld5 ph25 VSS VSS VSS VDD VDD ld5 sky130_fd_sc_hd__and2_1
xld6 ph26 VSS VSS VSS VDD VDD ld6 sky130_fd_sc_hd__and2_1
xld7 ph27 VSS VSS VSS VDD VDD ld7 sky130_fd_sc_hd__and2_1

* CONTROL AND COUNTERS
xctrl VDD VSS EN CLR START STOP ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 P10 P11 P12 P13 dec10 dec11 dec12 dec13 stop2 end ph20 ph24 run1 frz1 pdclk1 sync stopout0 rst pdclk2 HIT OVF DONE C1A0 C1A1 C1A2 C1A3 C1A4 C1A5 C1A6 C1A7 C1A8 C1A9 C1B0 C1B1 C1B2 C1B3 C1B4 C1B5 C1B6 C1B7 C1B8 C1B9 C2A0 C2A1 C2A2 C2B0 C2B1 C2B2 READY EARLY LATE frz2 orata_ctrl

* ESTIMATED WIRE LOADS
* Lengths from a floorplan of the blocks in a row: 0.1 fF/um on metal 2 and 3.
cw_ph0 ph0 VSS 4f
cw_ph20 ph20 VSS 3f
cw_ph1 ph1 VSS 4f
cw_ph21 ph21 VSS 3f
cw_ph2 ph2 VSS 4f
cw_ph22 ph22 VSS 3f
cw_ph3 ph3 VSS 4f
cw_ph23 ph23 VSS 3f
cw_ph4 ph4 VSS 4f
cw_ph24 ph24 VSS 3f
cw_ph5 ph5 VSS 4f
cw_ph25 ph25 VSS 3f
cw_ph6 ph6 VSS 4f
cw_ph26 ph26 VSS 3f
cw_ph7 ph7 VSS 4f
cw_ph27 ph27 VSS 3f
cw_pdclk1 pdclk1 VSS 8f
cw_pdclk2 pdclk2 VSS 8f
cw_sync sync VSS 6f
cw_stopout0 stopout0 VSS 6f
cw_start2 start2 VSS 5f
cw_stop2 stop2 VSS 8f
cw_end end VSS 5f
cw_nb nb VSS 20f
cw_nbv nbv VSS 15f
cw_nbs nbs VSS 15f
cw_rst rst VSS 10f
cw_run1 run1 VSS 5f
cw_frz1 frz1 VSS 5f
cw_frz2 frz2 VSS 5f
.ends orata_channel
