* dcell delay against tail current, each output loaded by a probe as in the chains
.include build/corners/tt.spice
.include cir/orata_dcell.sp
.param iunit=10u

vdd vdd 0 {vdd}
iref vdd nb {iunit}
xdiode nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* CHAIN
vin in 0 pulse(0 {vdd} 1n 60p 60p 6n 20n)
rin in ind 200
xbuf ind 0 0 vdd vdd c0n sky130_fd_sc_hd__inv_2
xbuf2 c0n 0 0 vdd vdd c0p sky130_fd_sc_hd__inv_2
xc1 vdd 0 nb c0p c0n c1p c1n 0 orata_dcell
xpp1 vdd 0 c1p qp1 orata_probe
xpn1 vdd 0 c1n qn1 orata_probe
xc2 vdd 0 nb c1p c1n c2p c2n 0 orata_dcell
xpp2 vdd 0 c2p qp2 orata_probe
xpn2 vdd 0 c2n qn2 orata_probe
xc3 vdd 0 nb c2p c2n c3p c3n 0 orata_dcell
xpp3 vdd 0 c3p qp3 orata_probe
xpn3 vdd 0 c3n qn3 orata_probe
xc4 vdd 0 nb c3p c3n c4p c4n 0 orata_dcell
xpp4 vdd 0 c4p qp4 orata_probe
xpn4 vdd 0 c4n qn4 orata_probe
xc5 vdd 0 nb c4p c4n c5p c5n 0 orata_dcell
xpp5 vdd 0 c5p qp5 orata_probe
xpn5 vdd 0 c5n qn5 orata_probe
xc6 vdd 0 nb c5p c5n c6p c6n 0 orata_dcell
xpp6 vdd 0 c6p qp6 orata_probe
xpn6 vdd 0 c6n qn6 orata_probe
xc7 vdd 0 nb c6p c6n c7p c7n 0 orata_dcell
xpp7 vdd 0 c7p qp7 orata_probe
xpn7 vdd 0 c7n qn7 orata_probe
xc8 vdd 0 nb c7p c7n c8p c8n 0 orata_dcell
xpp8 vdd 0 c8p qp8 orata_probe
xpn8 vdd 0 c8n qn8 orata_probe
xc9 vdd 0 nb c8p c8n c9p c9n 0 orata_dcell
xpp9 vdd 0 c9p qp9 orata_probe
xpn9 vdd 0 c9n qn9 orata_probe
xc10 vdd 0 nb c9p c9n c10p c10n 0 orata_dcell
xpp10 vdd 0 c10p qp10 orata_probe
xpn10 vdd 0 c10n qn10 orata_probe
* RING
vrun run 0 pulse({vdd} 0 1n 60p 60p 20n 40n)
xr0 vdd 0 nb r3 q3 q0 r0 run orata_dcell
xr1 vdd 0 nb q0 r0 q1 r1 0 orata_dcell
xr2 vdd 0 nb q1 r1 q2 r2 0 orata_dcell
xr3 vdd 0 nb q2 r2 q3 r3 0 orata_dcell
xrp0 vdd 0 q0 yq0 orata_probe
xrn0 vdd 0 r0 yr0 orata_probe
xrp1 vdd 0 q1 yq1 orata_probe
xrn1 vdd 0 r1 yr1 orata_probe
xrp2 vdd 0 q2 yq2 orata_probe
xrn2 vdd 0 r2 yr2 orata_probe
xrp3 vdd 0 q3 yq3 orata_probe
xrn3 vdd 0 r3 yr3 orata_probe

.control
save v(c4p) v(c8p) v(c4n) v(c8n) v(q1) v(nb)
foreach iu 8u 12u 16u 20u 25u 30u 40u 60u
  alterparam iunit=$iu
  reset
  tran 10p 7n
  meas tran tr4 when v(c4p)=0.9 rise=1
  meas tran tr8 when v(c8p)=0.9 rise=1
  meas tran tf4 when v(c4n)=0.9 fall=1
  meas tran tf8 when v(c8n)=0.9 fall=1
  meas tran q1a when v(q1)=0.9 rise=1
  meas tran q1b when v(q1)=0.9 rise=2
  meas tran q1c when v(q1)=0.9 rise=4
  meas tran vnb find v(nb) at=0.5n
  let td = (tr8-tr4+tf8-tf4)/8
  let tphi = (q1c-q1b)/16
  let first = (q1b-q1a)/8
  echo "iu=$iu"
  print td tphi first vnb
end
.endc
.end
