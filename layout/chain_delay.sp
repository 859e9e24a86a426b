* Stage delay of the drawn three-slice chain against its schematic, slow-chain bias
.include build/corners/tt.spice
.include cir/orata_dcell.sp
.include layout/orata_tda_slice.sp
.include build/layout/orata_tda_chain_drawn.spice

vdd vdd 0 {vdd}

* LINES
* Each chain has a line of its own, the slow chain's five strings of four units at Is/3,
* so that the drawn chain's coupling into its line does not reach the schematic's.
isch vdd nbs 15.6u
idrawn vdd nbd 15.6u
xls00 nbs nbs ls01 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xls01 ls01 nbs ls02 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xls02 ls02 nbs ls03 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xls03 ls03 nbs 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xls10 nbs nbs ls11 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xls11 ls11 nbs ls12 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xls12 ls12 nbs ls13 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xls13 ls13 nbs 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xls20 nbs nbs ls21 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xls21 ls21 nbs ls22 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xls22 ls22 nbs ls23 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xls23 ls23 nbs 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xls30 nbs nbs ls31 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xls31 ls31 nbs ls32 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xls32 ls32 nbs ls33 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xls33 ls33 nbs 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xls40 nbs nbs ls41 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xls41 ls41 nbs ls42 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xls42 ls42 nbs ls43 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xls43 ls43 nbs 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xld00 nbd nbd ld01 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xld01 ld01 nbd ld02 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xld02 ld02 nbd ld03 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xld03 ld03 nbd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xld10 nbd nbd ld11 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xld11 ld11 nbd ld12 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xld12 ld12 nbd ld13 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xld13 ld13 nbd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xld20 nbd nbd ld21 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xld21 ld21 nbd ld22 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xld22 ld22 nbd ld23 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xld23 ld23 nbd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xld30 nbd nbd ld31 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xld31 ld31 nbd ld32 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xld32 ld32 nbd ld33 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xld33 ld33 nbd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xld40 nbd nbd ld41 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xld41 ld41 nbd ld42 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xld42 ld42 nbd ld43 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xld43 ld43 nbd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* CHAINS
vhold hold 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
vinp inp 0 pwl(0 0 3n 0 3.05n {vdd})
vinn inn 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
xsch vdd 0 nbs hold inp inn sop son qs1 qs2 qs3 qs4 qs5 qs6 orata_tda_chain
xdrawn vdd 0 nbd hold inp inn dop don qd1 qd2 qd3 qd4 qd5 qd6 orata_tda_chain_drawn

.save v(xsch.s1n) v(xsch.s2n) v(xdrawn.s1n) v(xdrawn.s2n) v(nbs) v(nbd)
.control
set num_threads=1
tran 1p 5n
meas tran sch_s1 when v(xsch.s1n)=0.9 fall=1 td=2.9n
meas tran sch_s2 when v(xsch.s2n)=0.9 fall=1 td=2.9n
meas tran drawn_s1 when v(xdrawn.s1n)=0.9 fall=1 td=2.9n
meas tran drawn_s2 when v(xdrawn.s2n)=0.9 fall=1 td=2.9n
meas tran nb_sch find v(nbs) at=2.9n
meas tran nb_drawn find v(nbd) at=2.9n
let stage_sch_ps = (sch_s2 - sch_s1) * 1e12
let stage_drawn_ps = (drawn_s2 - drawn_s1) * 1e12
echo "stage_schematic_ps = $&stage_sch_ps"
echo "stage_drawn_ps = $&stage_drawn_ps"
.endc
.end
