xdut vchannel 0 en start stop range clr c1a0 c1a1 c1a2 c1a3 c1a4 c1a5 c1a6 c1a7 c1a8 c1a9 c1b0 c1b1 c1b2 c1b3 c1b4 c1b5 c1b6 c1b7 c1b8 c1b9 p10 p11 p12 p13 c2a0 c2a1 c2a2 c2b0 c2b1 c2b2 p20 p21 p22 p23 done hit ovf ready early late orata_channel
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
xlready ready 0 0 vdd vdd ncready sky130_fd_sc_hd__inv_1
xlearly early 0 0 vdd vdd ncearly sky130_fd_sc_hd__inv_1
xllate late 0 0 vdd vdd nclate sky130_fd_sc_hd__inv_1
