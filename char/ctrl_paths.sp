* orata_ctrl PDCLK1 driver and ARMEN chain options
.include build/corners/tt.spice
.options klu

vdd vdd 0 {vdd}
vss vss 0 0
vin src 0 pulse(0 {vdd} 1n 60p 60p 1.94n 4n)
vrst rstn 0 pulse(0 {vdd} 0.3n 60p 60p 10n 20n)

* STOP NET AND PDCLK1 LOAD
.subckt stopnet src vdd vss stop
x1 src vss vss vdd vdd stop sky130_fd_sc_hd__buf_2
xw stop vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xl1 stop vdd vdd vss vss vdd vdd n1 sky130_fd_sc_hd__and3_1
xl2 stop vdd vss vss vdd vdd n2 sky130_fd_sc_hd__and2_1
xl3 vss stop vss vss vdd vdd n3 sky130_fd_sc_hd__nor2_1
.ends
.subckt comparators pd vdd vss
xc pd vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xl pd vss vss vdd vdd n1 sky130_fd_sc_hd__inv_1
.ends

* PDCLK1 OPTIONS: STOP GATE AND DRIVER
xsa src vdd vss sa stopnet
xga sa vdd vss vss vdd vdd ga sky130_fd_sc_hd__nand2_1
xda ga vss vss vdd vdd pa sky130_fd_sc_hd__clkinv_4
xla ga vdd vss vss vdd vdd za sky130_fd_sc_hd__nand2_1
xca pa vdd vss comparators
xsb src vdd vss sb stopnet
xgb sb vdd vss vss vdd vdd gb sky130_fd_sc_hd__nand2_2
xdb gb vss vss vdd vdd pb sky130_fd_sc_hd__clkinv_8
xlb gb vdd vss vss vdd vdd zb sky130_fd_sc_hd__nand2_1
xcb pb vdd vss comparators
xsd src vdd vss sd stopnet
xgd sd vdd vss vss vdd vdd gd sky130_fd_sc_hd__nand2_2
xdd gd vss vss vdd vdd pd sky130_fd_sc_hd__clkinv_4
xld gd vdd vss vss vdd vdd zd sky130_fd_sc_hd__nand2_1
xcd pd vdd vss comparators
xse src vdd vss se stopnet
xge se vdd vss vss vdd vdd ge sky130_fd_sc_hd__nand2_4
xde ge vss vss vdd vdd pe sky130_fd_sc_hd__clkinv_8
xle ge vdd vss vss vdd vdd ze sky130_fd_sc_hd__nand2_1
xce pe vdd vss comparators

* ARMEN OPTIONS: STOPPED LATCH, DELAY, LAST GATE INTO EIGHT AND3 PINS
xc251s src vdd vss sc251 stopnet
xc251g sc251 vdd vss vss vdd vdd gc251 sky130_fd_sc_hd__nand2_2
xc251p gc251 vss vss vdd vdd pc251 sky130_fd_sc_hd__clkinv_4
xc251pc pc251 vdd vss comparators
xc251q gc251 qbc251 vss vss vdd vdd qc251 sky130_fd_sc_hd__nand2_1
xc251qb qc251 rstn vss vss vdd vdd qbc251 sky130_fd_sc_hd__nand2_1
xc251ce qc251 vdd vss vss vdd vdd cec251 sky130_fd_sc_hd__nor2_1
xc251d0 qc251 vss vss vdd vdd c251d0 sky130_fd_sc_hd__clkdlybuf4s25_1
xc251a c251d0 qc251 vss vss vdd vdd ac251 sky130_fd_sc_hd__and2_1
xc251c0 vss vdd ac251 vss vss vdd vdd c251o0 sky130_fd_sc_hd__and3_1
xc251c1 vss vdd ac251 vss vss vdd vdd c251o1 sky130_fd_sc_hd__and3_1
xc251c2 vss vdd ac251 vss vss vdd vdd c251o2 sky130_fd_sc_hd__and3_1
xc251c3 vss vdd ac251 vss vss vdd vdd c251o3 sky130_fd_sc_hd__and3_1
xc251c4 vss vdd ac251 vss vss vdd vdd c251o4 sky130_fd_sc_hd__and3_1
xc251c5 vss vdd ac251 vss vss vdd vdd c251o5 sky130_fd_sc_hd__and3_1
xc251c6 vss vdd ac251 vss vss vdd vdd c251o6 sky130_fd_sc_hd__and3_1
xc251c7 vss vdd ac251 vss vss vdd vdd c251o7 sky130_fd_sc_hd__and3_1
xc18151s src vdd vss sc18151 stopnet
xc18151g sc18151 vdd vss vss vdd vdd gc18151 sky130_fd_sc_hd__nand2_2
xc18151p gc18151 vss vss vdd vdd pc18151 sky130_fd_sc_hd__clkinv_4
xc18151pc pc18151 vdd vss comparators
xc18151q gc18151 qbc18151 vss vss vdd vdd qc18151 sky130_fd_sc_hd__nand2_1
xc18151qb qc18151 rstn vss vss vdd vdd qbc18151 sky130_fd_sc_hd__nand2_1
xc18151ce qc18151 vdd vss vss vdd vdd cec18151 sky130_fd_sc_hd__nor2_1
xc18151d0 qc18151 vss vss vdd vdd c18151d0 sky130_fd_sc_hd__clkdlybuf4s18_1
xc18151d1 c18151d0 vss vss vdd vdd c18151d1 sky130_fd_sc_hd__clkdlybuf4s15_1
xc18151a c18151d1 qc18151 vss vss vdd vdd ac18151 sky130_fd_sc_hd__and2_1
xc18151c0 vss vdd ac18151 vss vss vdd vdd c18151o0 sky130_fd_sc_hd__and3_1
xc18151c1 vss vdd ac18151 vss vss vdd vdd c18151o1 sky130_fd_sc_hd__and3_1
xc18151c2 vss vdd ac18151 vss vss vdd vdd c18151o2 sky130_fd_sc_hd__and3_1
xc18151c3 vss vdd ac18151 vss vss vdd vdd c18151o3 sky130_fd_sc_hd__and3_1
xc18151c4 vss vdd ac18151 vss vss vdd vdd c18151o4 sky130_fd_sc_hd__and3_1
xc18151c5 vss vdd ac18151 vss vss vdd vdd c18151o5 sky130_fd_sc_hd__and3_1
xc18151c6 vss vdd ac18151 vss vss vdd vdd c18151o6 sky130_fd_sc_hd__and3_1
xc18151c7 vss vdd ac18151 vss vss vdd vdd c18151o7 sky130_fd_sc_hd__and3_1
xc15151s src vdd vss sc15151 stopnet
xc15151g sc15151 vdd vss vss vdd vdd gc15151 sky130_fd_sc_hd__nand2_2
xc15151p gc15151 vss vss vdd vdd pc15151 sky130_fd_sc_hd__clkinv_4
xc15151pc pc15151 vdd vss comparators
xc15151q gc15151 qbc15151 vss vss vdd vdd qc15151 sky130_fd_sc_hd__nand2_1
xc15151qb qc15151 rstn vss vss vdd vdd qbc15151 sky130_fd_sc_hd__nand2_1
xc15151ce qc15151 vdd vss vss vdd vdd cec15151 sky130_fd_sc_hd__nor2_1
xc15151d0 qc15151 vss vss vdd vdd c15151d0 sky130_fd_sc_hd__clkdlybuf4s15_1
xc15151d1 c15151d0 vss vss vdd vdd c15151d1 sky130_fd_sc_hd__clkdlybuf4s15_1
xc15151a c15151d1 qc15151 vss vss vdd vdd ac15151 sky130_fd_sc_hd__and2_1
xc15151c0 vss vdd ac15151 vss vss vdd vdd c15151o0 sky130_fd_sc_hd__and3_1
xc15151c1 vss vdd ac15151 vss vss vdd vdd c15151o1 sky130_fd_sc_hd__and3_1
xc15151c2 vss vdd ac15151 vss vss vdd vdd c15151o2 sky130_fd_sc_hd__and3_1
xc15151c3 vss vdd ac15151 vss vss vdd vdd c15151o3 sky130_fd_sc_hd__and3_1
xc15151c4 vss vdd ac15151 vss vss vdd vdd c15151o4 sky130_fd_sc_hd__and3_1
xc15151c5 vss vdd ac15151 vss vss vdd vdd c15151o5 sky130_fd_sc_hd__and3_1
xc15151c6 vss vdd ac15151 vss vss vdd vdd c15151o6 sky130_fd_sc_hd__and3_1
xc15151c7 vss vdd ac15151 vss vss vdd vdd c15151o7 sky130_fd_sc_hd__and3_1
xsd1sd11s src vdd vss ssd1sd11 stopnet
xsd1sd11g ssd1sd11 vdd vss vss vdd vdd gsd1sd11 sky130_fd_sc_hd__nand2_2
xsd1sd11p gsd1sd11 vss vss vdd vdd psd1sd11 sky130_fd_sc_hd__clkinv_4
xsd1sd11pc psd1sd11 vdd vss comparators
xsd1sd11q gsd1sd11 qbsd1sd11 vss vss vdd vdd qsd1sd11 sky130_fd_sc_hd__nand2_1
xsd1sd11qb qsd1sd11 rstn vss vss vdd vdd qbsd1sd11 sky130_fd_sc_hd__nand2_1
xsd1sd11ce qsd1sd11 vdd vss vss vdd vdd cesd1sd11 sky130_fd_sc_hd__nor2_1
xsd1sd11d0 qsd1sd11 vss vss vdd vdd sd1sd11d0 sky130_fd_sc_hd__dlygate4sd1_1
xsd1sd11d1 sd1sd11d0 vss vss vdd vdd sd1sd11d1 sky130_fd_sc_hd__dlygate4sd1_1
xsd1sd11a sd1sd11d1 qsd1sd11 vss vss vdd vdd asd1sd11 sky130_fd_sc_hd__and2_1
xsd1sd11c0 vss vdd asd1sd11 vss vss vdd vdd sd1sd11o0 sky130_fd_sc_hd__and3_1
xsd1sd11c1 vss vdd asd1sd11 vss vss vdd vdd sd1sd11o1 sky130_fd_sc_hd__and3_1
xsd1sd11c2 vss vdd asd1sd11 vss vss vdd vdd sd1sd11o2 sky130_fd_sc_hd__and3_1
xsd1sd11c3 vss vdd asd1sd11 vss vss vdd vdd sd1sd11o3 sky130_fd_sc_hd__and3_1
xsd1sd11c4 vss vdd asd1sd11 vss vss vdd vdd sd1sd11o4 sky130_fd_sc_hd__and3_1
xsd1sd11c5 vss vdd asd1sd11 vss vss vdd vdd sd1sd11o5 sky130_fd_sc_hd__and3_1
xsd1sd11c6 vss vdd asd1sd11 vss vss vdd vdd sd1sd11o6 sky130_fd_sc_hd__and3_1
xsd1sd11c7 vss vdd asd1sd11 vss vss vdd vdd sd1sd11o7 sky130_fd_sc_hd__and3_1
xc252s src vdd vss sc252 stopnet
xc252g sc252 vdd vss vss vdd vdd gc252 sky130_fd_sc_hd__nand2_2
xc252p gc252 vss vss vdd vdd pc252 sky130_fd_sc_hd__clkinv_4
xc252pc pc252 vdd vss comparators
xc252q gc252 qbc252 vss vss vdd vdd qc252 sky130_fd_sc_hd__nand2_1
xc252qb qc252 rstn vss vss vdd vdd qbc252 sky130_fd_sc_hd__nand2_1
xc252ce qc252 vdd vss vss vdd vdd cec252 sky130_fd_sc_hd__nor2_1
xc252d0 qc252 vss vss vdd vdd c252d0 sky130_fd_sc_hd__clkdlybuf4s25_1
xc252a c252d0 qc252 vss vss vdd vdd ac252 sky130_fd_sc_hd__and2_2
xc252c0 vss vdd ac252 vss vss vdd vdd c252o0 sky130_fd_sc_hd__and3_1
xc252c1 vss vdd ac252 vss vss vdd vdd c252o1 sky130_fd_sc_hd__and3_1
xc252c2 vss vdd ac252 vss vss vdd vdd c252o2 sky130_fd_sc_hd__and3_1
xc252c3 vss vdd ac252 vss vss vdd vdd c252o3 sky130_fd_sc_hd__and3_1
xc252c4 vss vdd ac252 vss vss vdd vdd c252o4 sky130_fd_sc_hd__and3_1
xc252c5 vss vdd ac252 vss vss vdd vdd c252o5 sky130_fd_sc_hd__and3_1
xc252c6 vss vdd ac252 vss vss vdd vdd c252o6 sky130_fd_sc_hd__and3_1
xc252c7 vss vdd ac252 vss vss vdd vdd c252o7 sky130_fd_sc_hd__and3_1
xc18152s src vdd vss sc18152 stopnet
xc18152g sc18152 vdd vss vss vdd vdd gc18152 sky130_fd_sc_hd__nand2_2
xc18152p gc18152 vss vss vdd vdd pc18152 sky130_fd_sc_hd__clkinv_4
xc18152pc pc18152 vdd vss comparators
xc18152q gc18152 qbc18152 vss vss vdd vdd qc18152 sky130_fd_sc_hd__nand2_1
xc18152qb qc18152 rstn vss vss vdd vdd qbc18152 sky130_fd_sc_hd__nand2_1
xc18152ce qc18152 vdd vss vss vdd vdd cec18152 sky130_fd_sc_hd__nor2_1
xc18152d0 qc18152 vss vss vdd vdd c18152d0 sky130_fd_sc_hd__clkdlybuf4s18_1
xc18152d1 c18152d0 vss vss vdd vdd c18152d1 sky130_fd_sc_hd__clkdlybuf4s15_1
xc18152a c18152d1 qc18152 vss vss vdd vdd ac18152 sky130_fd_sc_hd__and2_2
xc18152c0 vss vdd ac18152 vss vss vdd vdd c18152o0 sky130_fd_sc_hd__and3_1
xc18152c1 vss vdd ac18152 vss vss vdd vdd c18152o1 sky130_fd_sc_hd__and3_1
xc18152c2 vss vdd ac18152 vss vss vdd vdd c18152o2 sky130_fd_sc_hd__and3_1
xc18152c3 vss vdd ac18152 vss vss vdd vdd c18152o3 sky130_fd_sc_hd__and3_1
xc18152c4 vss vdd ac18152 vss vss vdd vdd c18152o4 sky130_fd_sc_hd__and3_1
xc18152c5 vss vdd ac18152 vss vss vdd vdd c18152o5 sky130_fd_sc_hd__and3_1
xc18152c6 vss vdd ac18152 vss vss vdd vdd c18152o6 sky130_fd_sc_hd__and3_1
xc18152c7 vss vdd ac18152 vss vss vdd vdd c18152o7 sky130_fd_sc_hd__and3_1
xc15152s src vdd vss sc15152 stopnet
xc15152g sc15152 vdd vss vss vdd vdd gc15152 sky130_fd_sc_hd__nand2_2
xc15152p gc15152 vss vss vdd vdd pc15152 sky130_fd_sc_hd__clkinv_4
xc15152pc pc15152 vdd vss comparators
xc15152q gc15152 qbc15152 vss vss vdd vdd qc15152 sky130_fd_sc_hd__nand2_1
xc15152qb qc15152 rstn vss vss vdd vdd qbc15152 sky130_fd_sc_hd__nand2_1
xc15152ce qc15152 vdd vss vss vdd vdd cec15152 sky130_fd_sc_hd__nor2_1
xc15152d0 qc15152 vss vss vdd vdd c15152d0 sky130_fd_sc_hd__clkdlybuf4s15_1
xc15152d1 c15152d0 vss vss vdd vdd c15152d1 sky130_fd_sc_hd__clkdlybuf4s15_1
xc15152a c15152d1 qc15152 vss vss vdd vdd ac15152 sky130_fd_sc_hd__and2_2
xc15152c0 vss vdd ac15152 vss vss vdd vdd c15152o0 sky130_fd_sc_hd__and3_1
xc15152c1 vss vdd ac15152 vss vss vdd vdd c15152o1 sky130_fd_sc_hd__and3_1
xc15152c2 vss vdd ac15152 vss vss vdd vdd c15152o2 sky130_fd_sc_hd__and3_1
xc15152c3 vss vdd ac15152 vss vss vdd vdd c15152o3 sky130_fd_sc_hd__and3_1
xc15152c4 vss vdd ac15152 vss vss vdd vdd c15152o4 sky130_fd_sc_hd__and3_1
xc15152c5 vss vdd ac15152 vss vss vdd vdd c15152o5 sky130_fd_sc_hd__and3_1
xc15152c6 vss vdd ac15152 vss vss vdd vdd c15152o6 sky130_fd_sc_hd__and3_1
xc15152c7 vss vdd ac15152 vss vss vdd vdd c15152o7 sky130_fd_sc_hd__and3_1
xsd1sd12s src vdd vss ssd1sd12 stopnet
xsd1sd12g ssd1sd12 vdd vss vss vdd vdd gsd1sd12 sky130_fd_sc_hd__nand2_2
xsd1sd12p gsd1sd12 vss vss vdd vdd psd1sd12 sky130_fd_sc_hd__clkinv_4
xsd1sd12pc psd1sd12 vdd vss comparators
xsd1sd12q gsd1sd12 qbsd1sd12 vss vss vdd vdd qsd1sd12 sky130_fd_sc_hd__nand2_1
xsd1sd12qb qsd1sd12 rstn vss vss vdd vdd qbsd1sd12 sky130_fd_sc_hd__nand2_1
xsd1sd12ce qsd1sd12 vdd vss vss vdd vdd cesd1sd12 sky130_fd_sc_hd__nor2_1
xsd1sd12d0 qsd1sd12 vss vss vdd vdd sd1sd12d0 sky130_fd_sc_hd__dlygate4sd1_1
xsd1sd12d1 sd1sd12d0 vss vss vdd vdd sd1sd12d1 sky130_fd_sc_hd__dlygate4sd1_1
xsd1sd12a sd1sd12d1 qsd1sd12 vss vss vdd vdd asd1sd12 sky130_fd_sc_hd__and2_2
xsd1sd12c0 vss vdd asd1sd12 vss vss vdd vdd sd1sd12o0 sky130_fd_sc_hd__and3_1
xsd1sd12c1 vss vdd asd1sd12 vss vss vdd vdd sd1sd12o1 sky130_fd_sc_hd__and3_1
xsd1sd12c2 vss vdd asd1sd12 vss vss vdd vdd sd1sd12o2 sky130_fd_sc_hd__and3_1
xsd1sd12c3 vss vdd asd1sd12 vss vss vdd vdd sd1sd12o3 sky130_fd_sc_hd__and3_1
xsd1sd12c4 vss vdd asd1sd12 vss vss vdd vdd sd1sd12o4 sky130_fd_sc_hd__and3_1
xsd1sd12c5 vss vdd asd1sd12 vss vss vdd vdd sd1sd12o5 sky130_fd_sc_hd__and3_1
xsd1sd12c6 vss vdd asd1sd12 vss vss vdd vdd sd1sd12o6 sky130_fd_sc_hd__and3_1
xsd1sd12c7 vss vdd asd1sd12 vss vss vdd vdd sd1sd12o7 sky130_fd_sc_hd__and3_1

.tran 2p 4n
.meas tran pd_nand2_1_clkinv_4 trig v(sa) val={vdd/2} rise=1 targ v(pa) val={vdd/2} rise=1
.meas tran pd_nand2_2_clkinv_8 trig v(sb) val={vdd/2} rise=1 targ v(pb) val={vdd/2} rise=1
.meas tran pd_nand2_2_clkinv_4 trig v(sd) val={vdd/2} rise=1 targ v(pd) val={vdd/2} rise=1
.meas tran pd_nand2_4_clkinv_8 trig v(se) val={vdd/2} rise=1 targ v(pe) val={vdd/2} rise=1
.meas tran pd_edge_nand2_2_clkinv_4 trig v(pd) val={0.1*vdd} rise=1 targ v(pd) val={0.9*vdd} rise=1
.meas tran armen_c25_and2_1 trig v(pc251) val={vdd/2} rise=1 targ v(ac251) val={vdd/2} rise=1
.meas tran armen_c1815_and2_1 trig v(pc18151) val={vdd/2} rise=1 targ v(ac18151) val={vdd/2} rise=1
.meas tran armen_c1515_and2_1 trig v(pc15151) val={vdd/2} rise=1 targ v(ac15151) val={vdd/2} rise=1
.meas tran armen_sd1sd1_and2_1 trig v(psd1sd11) val={vdd/2} rise=1 targ v(asd1sd11) val={vdd/2} rise=1
.meas tran armen_c25_and2_2 trig v(pc252) val={vdd/2} rise=1 targ v(ac252) val={vdd/2} rise=1
.meas tran armen_c1815_and2_2 trig v(pc18152) val={vdd/2} rise=1 targ v(ac18152) val={vdd/2} rise=1
.meas tran armen_c1515_and2_2 trig v(pc15152) val={vdd/2} rise=1 targ v(ac15152) val={vdd/2} rise=1
.meas tran armen_sd1sd1_and2_2 trig v(psd1sd12) val={vdd/2} rise=1 targ v(asd1sd12) val={vdd/2} rise=1
.end
