* orata_ctrl coarse counter energy over a 50 ns conversion
.include build/corners/tt.spice
.include cir/orata_ctrl.sp
.options klu

.param tphi=95p
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vcount vcount 0 {vdd}
vss vss 0 0
vrst rstn 0 pwl(0 0 0.5n 0 0.56n {vdd})

* COARSE BANKS OVER A 50 NS CONVERSION
vph0 sph0 0 pulse(0 {vdd} 1n 60p 60p {4*tphi-60p} {8*tphi})
vph4 sph4 0 pulse({vdd} 0 1n 60p 60p {4*tphi-60p} {8*tphi})
xd0 sph0 vss vss vbench vbench ph0 sky130_fd_sc_hd__buf_2
xd4 sph4 vss vss vbench vbench ph4 sky130_fd_sc_hd__buf_2
ven en 0 pwl(0 0 0.7n 0 0.76n {vdd} 50.7n {vdd} 50.76n 0)
xden en vss vss vbench vbench counten sky130_fd_sc_hd__buf_1
vread sread 0 pwl(0 0 51n 0 51.06n {vdd})
xdread sread vss vss vbench vbench read sky130_fd_sc_hd__buf_2
xga ph0 counten vss vss vcount vcount cka sky130_fd_sc_hd__and2_1
xgb ph4 counten vss vss vcount vcount ckb sky130_fd_sc_hd__and2_1
xba vcount vss rstn cka read a0 a1 a2 a3 a4 a5 a6 a7 a8 carrya orata_ctrl_bank9
xbb vcount vss rstn ckb read b0 b1 b2 b3 b4 b5 b6 b7 b8 carryb orata_ctrl_bank9
xovf carrya vcount rstn vss vss vcount vcount ovf ovfn sky130_fd_sc_hd__dfrbp_1
xwa0 a0 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xla0 a0 vss vss vbench vbench ma0 sky130_fd_sc_hd__inv_1
xwa1 a1 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xla1 a1 vss vss vbench vbench ma1 sky130_fd_sc_hd__inv_1
xwa2 a2 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xla2 a2 vss vss vbench vbench ma2 sky130_fd_sc_hd__inv_1
xwa3 a3 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xla3 a3 vss vss vbench vbench ma3 sky130_fd_sc_hd__inv_1
xwa4 a4 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xla4 a4 vss vss vbench vbench ma4 sky130_fd_sc_hd__inv_1
xwa5 a5 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xla5 a5 vss vss vbench vbench ma5 sky130_fd_sc_hd__inv_1
xwa6 a6 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xla6 a6 vss vss vbench vbench ma6 sky130_fd_sc_hd__inv_1
xwa7 a7 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xla7 a7 vss vss vbench vbench ma7 sky130_fd_sc_hd__inv_1
xwa8 a8 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xla8 a8 vss vss vbench vbench ma8 sky130_fd_sc_hd__inv_1
xwb0 b0 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xlb0 b0 vss vss vbench vbench mb0 sky130_fd_sc_hd__inv_1
xwb1 b1 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xlb1 b1 vss vss vbench vbench mb1 sky130_fd_sc_hd__inv_1
xwb2 b2 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xlb2 b2 vss vss vbench vbench mb2 sky130_fd_sc_hd__inv_1
xwb3 b3 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xlb3 b3 vss vss vbench vbench mb3 sky130_fd_sc_hd__inv_1
xwb4 b4 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xlb4 b4 vss vss vbench vbench mb4 sky130_fd_sc_hd__inv_1
xwb5 b5 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xlb5 b5 vss vss vbench vbench mb5 sky130_fd_sc_hd__inv_1
xwb6 b6 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xlb6 b6 vss vss vbench vbench mb6 sky130_fd_sc_hd__inv_1
xwb7 b7 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xlb7 b7 vss vss vbench vbench mb7 sky130_fd_sc_hd__inv_1
xwb8 b8 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xlb8 b8 vss vss vbench vbench mb8 sky130_fd_sc_hd__inv_1

.tran 20p 53.2n
.meas tran qcount integ i(vcount) from=0.7n to=52.7n
.meas tran e_count_pj param='-qcount*vdd*1e12'
.meas tran a0_end find v(a0) at=53n
.meas tran a1_end find v(a1) at=53n
.meas tran a2_end find v(a2) at=53n
.meas tran a3_end find v(a3) at=53n
.meas tran a4_end find v(a4) at=53n
.meas tran a5_end find v(a5) at=53n
.meas tran a6_end find v(a6) at=53n
.meas tran a7_end find v(a7) at=53n
.meas tran a8_end find v(a8) at=53n
.meas tran b0_end find v(b0) at=53n
.meas tran b1_end find v(b1) at=53n
.meas tran b2_end find v(b2) at=53n
.meas tran b3_end find v(b3) at=53n
.meas tran b4_end find v(b4) at=53n
.meas tran b5_end find v(b5) at=53n
.meas tran b6_end find v(b6) at=53n
.meas tran b7_end find v(b7) at=53n
.meas tran b8_end find v(b8) at=53n
.end
.end
