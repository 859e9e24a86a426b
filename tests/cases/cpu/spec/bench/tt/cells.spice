* two cells, the inverter defined twice as the kit and the project may
.subckt pair a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
.ends
.subckt quad a y vdd vss
x1 a m vdd vss pair
x2 m y vdd vss pair
xr y vss sky130_fd_pr__res_high_po_1p41 l=2
.ends
.subckt pair a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
