* orata_vco: gated four-stage differential ring with eight buffered phases
.subckt orata_vco VDD VSS NB RUN FRZ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7

* START AND FREEZE
* Stage 0 is held with OUTP low and OUTN high until RUN, and again on FRZ. Every
* other node then sits at a rail, as it does in the running ring one period later.
xfrz FRZ VSS VSS VDD VDD frzb sky130_fd_sc_hd__inv_1
xhold RUN frzb VSS VSS VDD VDD hold sky130_fd_sc_hd__nand2_1

* RING
* The crossing at stage 0 makes the loop inverting.
xs0 VDD VSS NB n3 p3 p0 n0 hold orata_dcell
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
.ends orata_vco
