* LATE against the crossover stage: STOP2 from the grants and from the backstop at the LATE flop
.include build/corners/tt.spice
.include cir/orata_dcell.sp
.include cir/orata_tda_core.sp
.param lag=0.80n

vdd vdd 0 {vdd}
iref vdd nb 10u
xdiode nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
vclr clr0 0 pulse({vdd} 0 0.2n 50p 50p 100n 200n)
vs ins0 0 pulse(0 {vdd} 1n 60p 60p 100n 200n)
vf inf0 0 pulse(0 {vdd} {1n+lag} 60p 60p 100n 200n)
xbc clr0 0 0 vdd vdd clr sky130_fd_sc_hd__buf_2
xbs ins0 0 0 vdd vdd ins sky130_fd_sc_hd__buf_2
xbf inf0 0 0 vdd vdd inf sky130_fd_sc_hd__buf_2
xdut vdd 0 nb 0 ins inf start2 stop2 end clr nbs nbv orata_tda_core

* CONTROL'S STOP2 LOADS, LATE FLOP AND DONE CHAIN
xrstn clr 0 0 vdd vdd rstn sky130_fd_sc_hd__inv_2
xstop2n stop2 0 0 vdd vdd stop2n sky130_fd_sc_hd__clkinv_1
xpdclk2 stop2n 0 0 vdd vdd pdclk2 sky130_fd_sc_hd__clkinv_4
xcount2en stop2 0 0 0 vdd vdd count2en sky130_fd_sc_hd__nor2_1
xtrig end 0 0 0 0 vdd vdd trig sky130_fd_sc_hd__or3_1
xdoned0 trig 0 0 vdd vdd doned0 sky130_fd_sc_hd__clkdlybuf4s50_1
xdoned1 doned0 0 0 vdd vdd doned1 sky130_fd_sc_hd__clkdlybuf4s50_1
xdoned2 doned1 0 0 vdd vdd doned2 sky130_fd_sc_hd__clkdlybuf4s50_1
xlate doned1 stop2n rstn 0 0 vdd vdd late sky130_fd_sc_hd__dfrtp_1
xdone doned2 vdd rstn 0 0 vdd vdd done sky130_fd_sc_hd__dfrtp_1
cw_stop2 stop2 0 8f
cw_end end 0 5f
cpd pdclk2 0 40f

.control
save stop2 end doned1 late done xdut.qs11
foreach l 0.82n 0.84n 0.86n 0.88n 0.90n 0.92n 0.94n 0.96n
  alterparam lag=$l
  reset
  tran 10p 8n
  meas tran t_end when v(xdut.qs11)=0.9 rise=1
  meas tran t_stop2 when v(stop2)=0.9 rise=1
  meas tran t_clock when v(doned1)=0.9 rise=1
  meas tran late_v find v(late) at=7.9n
  let stop2_ps = (t_stop2 - t_end) * 1e12
  let margin_ps = (t_clock - t_stop2) * 1e12
  echo "lag=$l stop2_after_stage11_ps=$&stop2_ps clock_after_stop2_ps=$&margin_ps late_v=$&late_v"
end
.endc
.end
