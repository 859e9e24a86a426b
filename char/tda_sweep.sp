* TDA transfer: STOP2 - START2 against the residue
.include build/corners/tt.spice
.include cir/orata_dcell.sp
.include cir/orata_tda_core.sp
.param resid=50p range=0

vdd vdd 0 {vdd}
iref vdd nb 10u
xdiode nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
vrange rng 0 {range*vdd}
vclr clr 0 pulse({vdd} 0 0.2n 50p 50p 100n 200n)
vs ins0 0 pulse(0 {vdd} 1n 60p 60p 100n 200n)
vf inf0 0 pulse(0 {vdd} {1n+resid} 60p 60p 100n 200n)
xbs ins0 0 0 vdd vdd ins sky130_fd_sc_hd__buf_2
xbf inf0 0 0 vdd vdd inf sky130_fd_sc_hd__buf_2
xdut vdd 0 nb rng ins inf start2 stop2 end clr nbs nbv orata_tda_core
xls start2 0 0 vdd vdd ls1 sky130_fd_sc_hd__inv_4
xlp stop2 0 0 vdd vdd ls2 sky130_fd_sc_hd__inv_4

.control
save start2 stop2 end nbs nbv xdut.nbf xdut.s1p xdut.s2p xdut.f1n xdut.f2n
let k = 0
foreach r 0p 10p 20p 30p 40p 60p 80p 100p 120p 150p 180p 210p 240p
  alterparam resid=$r
  reset
  tran 2p 5n
  meas tran t1 when v(start2)=0.9 rise=1
  meas tran t2 when v(stop2)=0.9 rise=1
  meas tran t3 when v(end)=0.9 rise=1
  meas tran ts1 when v(xdut.s1p)=0.9 rise=1
  meas tran ts2 when v(xdut.s2p)=0.9 rise=1
  meas tran tf1 when v(xdut.f1n)=0.9 fall=1
  meas tran tf2 when v(xdut.f2n)=0.9 fall=1
  let out = t2-t1
  let tsl = ts2-ts1
  let tfa = tf2-tf1
  echo "r=$r"
  print out tsl tfa t3
end
print nbs nbv xdut.nbf
.endc
.end
