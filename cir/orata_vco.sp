* orata_vco: VCO1, gated four-stage differential ring with eight buffered phases
.subckt orata_vco VDD VSS NB RUN FRZ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7

* START AND FREEZE
* Stage 0 is held with OUTP low and OUTN high until RUN, and again on FRZ. Every
* other node then sits at a rail, as it does in the running ring one period later.
xfrz FRZ VSS VSS VDD VDD frzb sky130_fd_sc_hd__inv_1
xhold RUN frzb VSS VSS VDD VDD hold sky130_fd_sc_hd__nand2_1
xring VDD VSS NB hold PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 p0 n0 p1 n1 p2 n2 p3 n3 orata_ring

* RELEASE
* On release stage 0's OUTP rises at once through its pull-up, but its OUTN falls only
* once the cell's hold inverter has turned its tail on and the tail has emptied the charge
* that it took while held, about 130 ps later at tt. In the running ring both outputs of a
* stage cross together, so a free release puts p0's first edge about one phase step ahead
* of the others. The replica cell is held and released with stage 0, with stage 0's
* inputs and loads, so its OUTN falls when stage 0's own would; until then xst holds p0 low.
xrep VDD VSS NB VDD VSS rp rn hold orata_dcell
xrqp VDD VSS rp rpb orata_probe
xrqn VDD VSS rn rnb orata_probe
cw_rp rp VSS 2f
cw_rn rn VSS 2f
xst p0 rn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ narrowest device, the least load on p0
* The drain on p0 alone makes the phase steps of the running ring spread by 5.0, 7.9 and
* 3.2 ps at tt, ss_cold and ff_hot, against 0.4 ps in VCO2 (char/vco_period.sp). The
* same drain on the other seven nodes would hold the steps equal but lengthens the period
* by 4 %, which moves the residue window up by seven times that change of a step, and at
* ss_cold past the last detecting stage.
.ends orata_vco

* orata_vco2: VCO2, the same ring gated by START2, with the loads of a slow-chain node
* alpha = tau2/ts holds only while VCO2's nodes carry what a chain node carries, so VCO2
* keeps the plain release of stage 0 and has no replica or equal-load drains.
.subckt orata_vco2 VDD VSS NB RUN FRZ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
xfrz FRZ VSS VSS VDD VDD frzb sky130_fd_sc_hd__inv_1
xhold RUN frzb VSS VSS VDD VDD hold sky130_fd_sc_hd__nand2_1
xring VDD VSS NB hold PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 p0 n0 p1 n1 p2 n2 p3 n3 orata_ring
.ends orata_vco2

* orata_ring: four delay cells in a ring, stage 0 held by HOLD, eight buffered phases
.subckt orata_ring VDD VSS NB HOLD PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 p0 n0 p1 n1 p2 n2 p3 n3

* RING
* The crossing at stage 0 makes the loop inverting.
xs0 VDD VSS NB n3 p3 p0 n0 HOLD orata_dcell
xs1 VDD VSS NB p0 n0 p1 n1 VSS orata_dcell
xs2 VDD VSS NB p1 n1 p2 n2 VSS orata_dcell
xs3 VDD VSS NB p2 n2 p3 n3 VSS orata_dcell

* PHASE BUFFERS
xq0 VDD VSS p0 b0 orata_probe
xq1 VDD VSS p1 b1 orata_probe
xq2 VDD VSS p2 b2 orata_probe
xq3 VDD VSS p3 b3 orata_probe
xq4 VDD VSS n0 b4 orata_probe
xq5 VDD VSS n1 b5 orata_probe
xq6 VDD VSS n2 b6 orata_probe
xq7 VDD VSS n3 b7 orata_probe
xo0 b0 VSS VSS VDD VDD PH0 sky130_fd_sc_hd__inv_2
xo1 b1 VSS VSS VDD VDD PH1 sky130_fd_sc_hd__inv_2
xo2 b2 VSS VSS VDD VDD PH2 sky130_fd_sc_hd__inv_2
xo3 b3 VSS VSS VDD VDD PH3 sky130_fd_sc_hd__inv_2
xo4 b4 VSS VSS VDD VDD PH4 sky130_fd_sc_hd__inv_2
xo5 b5 VSS VSS VDD VDD PH5 sky130_fd_sc_hd__inv_2
xo6 b6 VSS VSS VDD VDD PH6 sky130_fd_sc_hd__inv_2
xo7 b7 VSS VSS VDD VDD PH7 sky130_fd_sc_hd__inv_2

* ESTIMATED WIRE LOADS
* Wiring of a drawn chain node, 2.0 fF on each output of the extracted chain slice
* (make layout-delay, commit a8118ca), so that the ring cells see what a chain stage sees.
cw_p0 p0 VSS 2f
cw_n0 n0 VSS 2f
cw_p1 p1 VSS 2f
cw_n1 n1 VSS 2f
cw_p2 p2 VSS 2f
cw_n2 n2 VSS 2f
cw_p3 p3 VSS 2f
cw_n3 n3 VSS 2f
.ends orata_ring
