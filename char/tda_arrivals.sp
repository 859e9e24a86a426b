* TDA chain arrivals: stage delays of both chains from one edge pair
.include build/corners/tt.spice
.include cir/orata_dcell.sp
.include cir/orata_tda_core.sp
.param range=0

vdd vdd 0 {vdd}
iref vdd nb 10u
xdiode nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
vrange rng 0 {range*vdd}
vclr clr 0 pulse({vdd} 0 0.2n 50p 50p 100n 200n)
vs ins0 0 pulse(0 {vdd} 1n 60p 60p 100n 200n)
xbs ins0 0 0 vdd vdd ins sky130_fd_sc_hd__buf_2
xbf ins0 0 0 vdd vdd inf sky130_fd_sc_hd__buf_2
xdut vdd 0 nb rng ins inf start2 stop2 end clr nbs nbv orata_tda_core

.control
save all
foreach rg 0 1
alterparam range=$rg
reset
tran 10p 5n
meas tran s0 when v(xdut.s0p)=0.9 rise=1
meas tran f0 when v(xdut.f0n)=0.9 fall=1
meas tran s1 when v(xdut.s1p)=0.9 rise=1
meas tran f1 when v(xdut.f1n)=0.9 fall=1
meas tran s2 when v(xdut.s2p)=0.9 rise=1
meas tran f2 when v(xdut.f2n)=0.9 fall=1
meas tran s3 when v(xdut.s3p)=0.9 rise=1
meas tran f3 when v(xdut.f3n)=0.9 fall=1
meas tran s4 when v(xdut.s4p)=0.9 rise=1
meas tran f4 when v(xdut.f4n)=0.9 fall=1
meas tran s5 when v(xdut.s5p)=0.9 rise=1
meas tran f5 when v(xdut.f5n)=0.9 fall=1
meas tran s6 when v(xdut.s6p)=0.9 rise=1
meas tran f6 when v(xdut.f6n)=0.9 fall=1
meas tran s7 when v(xdut.s7p)=0.9 rise=1
meas tran f7 when v(xdut.f7n)=0.9 fall=1
meas tran s8 when v(xdut.s8p)=0.9 rise=1
meas tran f8 when v(xdut.f8n)=0.9 fall=1
meas tran s9 when v(xdut.s9p)=0.9 rise=1
meas tran f9 when v(xdut.f9n)=0.9 fall=1
meas tran s10 when v(xdut.s10p)=0.9 rise=1
meas tran f10 when v(xdut.f10n)=0.9 fall=1
meas tran s11 when v(xdut.s11p)=0.9 rise=1
meas tran s12 when v(xdut.s12p)=0.9 rise=1
echo "range=$rg"
print nbs nbv xdut.nbf
end
.endc
.end
