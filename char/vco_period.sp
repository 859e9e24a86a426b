* VCO1 phase step and first period, biased by the TDA mirror
.include build/corners/tt.spice
.include cir/orata_dcell.sp
.include cir/orata_tda_core.sp
.include cir/orata_vco.sp

vdd vdd 0 {vdd}
iref vdd nb 10u
xdiode nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtda vdd 0 nb 0 0 0 start2 stop2 end vdd nbs nbv orata_tda_core
vrun run0 0 pulse(0 {vdd} 1n 100p 100p 100n 200n)
rrun run0 run 2k
xvco vdd 0 nbv run 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 orata_vco
xl0 ph0 ph0 0 0 vdd vdd y0 sky130_fd_sc_hd__nand2_1
xl1 ph1 ph1 0 0 vdd vdd y1 sky130_fd_sc_hd__nand2_1
xl2 ph2 ph2 0 0 vdd vdd y2 sky130_fd_sc_hd__nand2_1
xl3 ph3 ph3 0 0 vdd vdd y3 sky130_fd_sc_hd__nand2_1
xl4 ph4 ph4 0 0 vdd vdd y4 sky130_fd_sc_hd__nand2_1
xl5 ph5 ph5 0 0 vdd vdd y5 sky130_fd_sc_hd__nand2_1
xl6 ph6 ph6 0 0 vdd vdd y6 sky130_fd_sc_hd__nand2_1
xl7 ph7 ph7 0 0 vdd vdd y7 sky130_fd_sc_hd__nand2_1

.control
save ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 nbv
tran 10p 8n
meas tran a1 when v(ph1)=0.9 rise=1
meas tran a2 when v(ph1)=0.9 rise=2
meas tran a4 when v(ph1)=0.9 rise=4
meas tran a6 when v(ph1)=0.9 rise=6
meas tran b0 when v(ph0)=0.9 rise=3
meas tran b1 when v(ph1)=0.9 rise=3
meas tran b2 when v(ph2)=0.9 rise=3
meas tran b3 when v(ph3)=0.9 rise=3
meas tran b4 when v(ph4)=0.9 rise=3
meas tran b5 when v(ph5)=0.9 rise=3
meas tran b6 when v(ph6)=0.9 rise=3
meas tran b7 when v(ph7)=0.9 rise=3
meas tran p0 when v(ph0)=0.9 rise=1
let period = (a6-a4)/2
let tphi = period/8
let first_err_pct = 100*((a2-a1)-period)/period
print period tphi first_err_pct
print b1-b0 b2-b1 b3-b2 b4-b3 b5-b4 b6-b5 b7-b6
print p0 a1
.endc
.end
