* orata_ctrl cell delays, pin loads and delay-cell options
.include build/corners/tt.spice

vdd vdd 0 {vdd}
vss vss 0 0
vin src 0 pulse(0 {vdd} 1n 60p 60p 1.94n 4n)
vrst rstn 0 pulse(0 {vdd} 0.3n 60p 60p 10n 20n)

* DRIVERS, ONE PER CELL UNDER TEST
.subckt drvp src vdd vss out
x1 src vss vss vdd vdd out sky130_fd_sc_hd__buf_2
.ends
.subckt drvn src vdd vss out
x1 src vss vss vdd vdd out sky130_fd_sc_hd__clkinv_2
.ends

* FO4 INVERTER
xdfo src vdd vss info drvp
xi0 info vss vss vdd vdd fo sky130_fd_sc_hd__inv_1
xi1 fo vss vss vdd vdd l1 sky130_fd_sc_hd__inv_1
xi2 fo vss vss vdd vdd l2 sky130_fd_sc_hd__inv_1
xi3 fo vss vss vdd vdd l3 sky130_fd_sc_hd__inv_1
xi4 fo vss vss vdd vdd l4 sky130_fd_sc_hd__inv_1

* AND3 PER PIN INTO A FLIP-FLOP CLOCK, THEN CLOCK TO Q_N INTO NAND2
xda src vdd vss ina drvp
xdb src vdd vss inb drvp
xdc src vdd vss inc drvp
xa3a ina vdd vdd vss vss vdd vdd a3a sky130_fd_sc_hd__and3_1
xa3b vdd inb vdd vss vss vdd vdd a3b sky130_fd_sc_hd__and3_1
xa3c vdd vdd inc vss vss vdd vdd a3c sky130_fd_sc_hd__and3_1
xfa a3a vdd rstn vss vss vdd vdd qa qna sky130_fd_sc_hd__dfrbp_1
xfb a3b vdd rstn vss vss vdd vdd qb qnb sky130_fd_sc_hd__dfrbp_1
xfc a3c vdd rstn vss vss vdd vdd qc qnc sky130_fd_sc_hd__dfrbp_1
xga qna vdd vss vss vdd vdd ga sky130_fd_sc_hd__nand2_1
xgb qnb vdd vss vss vdd vdd gb sky130_fd_sc_hd__nand2_1
xgc qnc vdd vss vss vdd vdd gc sky130_fd_sc_hd__nand2_1

* OR TREE GATES PER PIN, ACTIVE EDGES, EQUAL LOADS
xdn1 src vdd vss tn1 drvn
xdn2 src vdd vss tn2 drvn
xn2a tn1 vdd vss vss vdd vdd n2a sky130_fd_sc_hd__nand2_1
xn2b vdd tn2 vss vss vdd vdd n2b sky130_fd_sc_hd__nand2_1
xln2a n2a vss vss vss vdd vdd z1 sky130_fd_sc_hd__nor2_1
xln2b n2b vss vss vss vdd vdd z2 sky130_fd_sc_hd__nor2_1
xdp1 src vdd vss tp1 drvp
xdp2 src vdd vss tp2 drvp
xr2a tp1 vss vss vss vdd vdd r2a sky130_fd_sc_hd__nor2_1
xr2b vss tp2 vss vss vdd vdd r2b sky130_fd_sc_hd__nor2_1
xlr2a r2a vdd vss vss vdd vdd z3 sky130_fd_sc_hd__nand2_2
xlr2b r2b vdd vss vss vdd vdd z4 sky130_fd_sc_hd__nand2_2
xdn3 src vdd vss tn3 drvn
xdn4 src vdd vss tn4 drvn
xn22a tn3 vdd vss vss vdd vdd n22a sky130_fd_sc_hd__nand2_2
xn22b vdd tn4 vss vss vdd vdd n22b sky130_fd_sc_hd__nand2_2
xcn22a n22a vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xcn22b n22b vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xln22a n22a vss vss vdd vdd z5 sky130_fd_sc_hd__inv_1
xln22b n22b vss vss vdd vdd z6 sky130_fd_sc_hd__inv_1
xmn22a n22a vss vss vdd vdd z7 sky130_fd_sc_hd__dlygate4sd1_1
xmn22b n22b vss vss vdd vdd z8 sky130_fd_sc_hd__dlygate4sd1_1

* DELAY CELLS INTO A BUF_2 INPUT
xd1i src vdd vss d1i drvp
xd2i src vdd vss d2i drvp
xd3i src vdd vss d3i drvp
xd4i src vdd vss d4i drvp
xd5i src vdd vss d5i drvp
xd6i src vdd vss d6i drvp
xd7i src vdd vss d7i drvp
xd8i src vdd vss d8i drvp
xd9i src vdd vss d9i drvp
xd1 d1i vss vss vdd vdd d1 sky130_fd_sc_hd__dlygate4sd1_1
xd2 d2i vss vss vdd vdd d2 sky130_fd_sc_hd__dlygate4sd2_1
xd3 d3i vss vss vdd vdd d3 sky130_fd_sc_hd__dlygate4sd3_1
xd4 d4i vss vss vdd vdd d4 sky130_fd_sc_hd__clkdlybuf4s15_1
xd5 d5i vss vss vdd vdd d5 sky130_fd_sc_hd__clkdlybuf4s18_1
xd6 d6i vss vss vdd vdd d6 sky130_fd_sc_hd__clkdlybuf4s25_1
xd7 d7i vss vss vdd vdd d7 sky130_fd_sc_hd__clkdlybuf4s50_1
xd8 d8i vss vss vdd vdd d8 sky130_fd_sc_hd__dlymetal6s2s_1
xd9 d9i vss vss vdd vdd d9 sky130_fd_sc_hd__dlymetal6s6s_1
xe1 d1 vss vss vdd vdd e1 sky130_fd_sc_hd__buf_2
xe2 d2 vss vss vdd vdd e2 sky130_fd_sc_hd__buf_2
xe3 d3 vss vss vdd vdd e3 sky130_fd_sc_hd__buf_2
xe4 d4 vss vss vdd vdd e4 sky130_fd_sc_hd__buf_2
xe5 d5 vss vss vdd vdd e5 sky130_fd_sc_hd__buf_2
xe6 d6 vss vss vdd vdd e6 sky130_fd_sc_hd__buf_2
xe7 d7 vss vss vdd vdd e7 sky130_fd_sc_hd__buf_2
xe8 d8 vss vss vdd vdd e8 sky130_fd_sc_hd__buf_2
xe9 d9 vss vss vdd vdd e9 sky130_fd_sc_hd__buf_2

* CLOCK DRIVERS INTO 4 X 10 FF PLUS 10 FF WIRE
xdk1 src vdd vss k1 drvp
xdk2 src vdd vss k2 drvn
xdk3 src vdd vss k3 drvp
xcb k1 vss vss vdd vdd pcb sky130_fd_sc_hd__clkbuf_4
xci k2 vss vss vdd vdd pci sky130_fd_sc_hd__clkinv_4
xcb2 k3 vss vss vdd vdd pcb2 sky130_fd_sc_hd__clkbuf_2
xcpcb pcb vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcpci pci vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcpcb2 pcb2 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* PORT DRIVERS INTO 10 FF WIRE AND ONE GATE
xdb1 src vdd vss b1 drvp
xdb2 src vdd vss b2 drvp
xb1 b1 vss vss vdd vdd pb1 sky130_fd_sc_hd__buf_1
xb2 b2 vss vss vdd vdd pb2 sky130_fd_sc_hd__buf_2
xcpb1 pb1 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xcpb2 pb2 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xlb1 pb1 vss vss vdd vdd w1 sky130_fd_sc_hd__inv_1
xlb2 pb2 vss vss vdd vdd w2 sky130_fd_sc_hd__inv_1

* PIN CAPACITANCE BY CHARGE, 100 PS RAMPS
vca ca 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
vcb cb 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
vcc cc 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
vcd cd 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
vce ce 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
vcf cf 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
vcg cg 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
vch ch 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
vci ci 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
xpa ca vss vss vss vdd vdd pa sky130_fd_sc_hd__and2_1
xpb cb vdd vss vss vdd vdd pb sky130_fd_sc_hd__and2_1
xpc cc vdd vdd vss vss vdd vdd pc sky130_fd_sc_hd__and3_1
xpd cd vss vdd vss vss vdd vdd pd sky130_fd_sc_hd__and3_1
xpe ce vdd vdd vss vss vdd vdd pe pen sky130_fd_sc_hd__dfrbp_1
xpf cf vss vss vdd vdd pf sky130_fd_sc_hd__clkinv_4
xpg cg vss vss vdd vdd pg sky130_fd_sc_hd__inv_1
xph ch vdd vss vss vdd vdd ph sky130_fd_sc_hd__nand2_1
xpi vss vdd ci vss vss vdd vdd pi pin sky130_fd_sc_hd__dfrbp_1

.tran 2p 4n
.meas tran fo4r trig v(info) val={vdd/2} rise=1 targ v(fo) val={vdd/2} fall=1
.meas tran fo4f trig v(info) val={vdd/2} fall=1 targ v(fo) val={vdd/2} rise=1
.meas tran and3a trig v(ina) val={vdd/2} rise=1 targ v(a3a) val={vdd/2} rise=1
.meas tran and3b trig v(inb) val={vdd/2} rise=1 targ v(a3b) val={vdd/2} rise=1
.meas tran and3c trig v(inc) val={vdd/2} rise=1 targ v(a3c) val={vdd/2} rise=1
.meas tran ckqna trig v(a3a) val={vdd/2} rise=1 targ v(qna) val={vdd/2} fall=1
.meas tran ckqa trig v(a3a) val={vdd/2} rise=1 targ v(qa) val={vdd/2} rise=1
.meas tran nand2a trig v(tn1) val={vdd/2} fall=1 targ v(n2a) val={vdd/2} rise=1
.meas tran nand2b trig v(tn2) val={vdd/2} fall=1 targ v(n2b) val={vdd/2} rise=1
.meas tran nor2a trig v(tp1) val={vdd/2} rise=1 targ v(r2a) val={vdd/2} fall=1
.meas tran nor2b trig v(tp2) val={vdd/2} rise=1 targ v(r2b) val={vdd/2} fall=1
.meas tran nand22a trig v(tn3) val={vdd/2} fall=1 targ v(n22a) val={vdd/2} rise=1
.meas tran nand22b trig v(tn4) val={vdd/2} fall=1 targ v(n22b) val={vdd/2} rise=1
.meas tran dsd1r trig v(d1i) val={vdd/2} rise=1 targ v(d1) val={vdd/2} rise=1
.meas tran dsd2r trig v(d2i) val={vdd/2} rise=1 targ v(d2) val={vdd/2} rise=1
.meas tran dsd3r trig v(d3i) val={vdd/2} rise=1 targ v(d3) val={vdd/2} rise=1
.meas tran ds15r trig v(d4i) val={vdd/2} rise=1 targ v(d4) val={vdd/2} rise=1
.meas tran ds18r trig v(d5i) val={vdd/2} rise=1 targ v(d5) val={vdd/2} rise=1
.meas tran ds25r trig v(d6i) val={vdd/2} rise=1 targ v(d6) val={vdd/2} rise=1
.meas tran ds50r trig v(d7i) val={vdd/2} rise=1 targ v(d7) val={vdd/2} rise=1
.meas tran dm2sr trig v(d8i) val={vdd/2} rise=1 targ v(d8) val={vdd/2} rise=1
.meas tran dm6sr trig v(d9i) val={vdd/2} rise=1 targ v(d9) val={vdd/2} rise=1
.meas tran dsd1f trig v(d1i) val={vdd/2} fall=1 targ v(d1) val={vdd/2} fall=1
.meas tran dsd3f trig v(d3i) val={vdd/2} fall=1 targ v(d3) val={vdd/2} fall=1
.meas tran ds50f trig v(d7i) val={vdd/2} fall=1 targ v(d7) val={vdd/2} fall=1
.meas tran clkbuf4r trig v(k1) val={vdd/2} rise=1 targ v(pcb) val={vdd/2} rise=1
.meas tran clkinv4r trig v(k2) val={vdd/2} fall=1 targ v(pci) val={vdd/2} rise=1
.meas tran clkbuf2r trig v(k3) val={vdd/2} rise=1 targ v(pcb2) val={vdd/2} rise=1
.meas tran clkbuf4tr trig v(pcb) val={0.1*vdd} rise=1 targ v(pcb) val={0.9*vdd} rise=1
.meas tran clkinv4tr trig v(pci) val={0.1*vdd} rise=1 targ v(pci) val={0.9*vdd} rise=1
.meas tran clkbuf2tr trig v(pcb2) val={0.1*vdd} rise=1 targ v(pcb2) val={0.9*vdd} rise=1
.meas tran buf1r trig v(b1) val={vdd/2} rise=1 targ v(pb1) val={vdd/2} rise=1
.meas tran buf2r trig v(b2) val={vdd/2} rise=1 targ v(pb2) val={vdd/2} rise=1
.meas tran buf1tr trig v(pb1) val={0.1*vdd} rise=1 targ v(pb1) val={0.9*vdd} rise=1
.meas tran buf2tr trig v(pb2) val={0.1*vdd} rise=1 targ v(pb2) val={0.9*vdd} rise=1
.meas tran qca integ i(vca) from=0.9n to=1.5n
.meas tran qcb integ i(vcb) from=0.9n to=1.5n
.meas tran qcc integ i(vcc) from=0.9n to=1.5n
.meas tran qcd integ i(vcd) from=0.9n to=1.5n
.meas tran qce integ i(vce) from=0.9n to=1.5n
.meas tran qcf integ i(vcf) from=0.9n to=1.5n
.meas tran qcg integ i(vcg) from=0.9n to=1.5n
.meas tran qch integ i(vch) from=0.9n to=1.5n
.meas tran qci integ i(vci) from=0.9n to=1.5n
.meas tran cin_and2a_b0 param='-qca/vdd'
.meas tran cin_and2a_b1 param='-qcb/vdd'
.meas tran cin_and3a param='-qcc/vdd'
.meas tran cin_and3a_b0 param='-qcd/vdd'
.meas tran cin_dfrbp_clk param='-qce/vdd'
.meas tran cin_clkinv4 param='-qcf/vdd'
.meas tran cin_inv1 param='-qcg/vdd'
.meas tran cin_nand2a param='-qch/vdd'
.meas tran cin_dfrbp_rstb param='-qci/vdd'
.end
