* VCO1 and VCO2 started together on the amplifier's mirror: steady period and the first period of each phase
* Also the spread of the eight phase steps of the running ring. Run from the project's root after make: ngspice -b char/vco_period.sp (tt; edit the corner file for another).
* A phase's first period lies between its first two rising edges after RUN; the steady period is the mean
* phase-0 period from its fourth rising edge to its twelfth, as in the wake bench.
.include build/corners/tt.spice
.include cir/orata_dcell.sp
.include cir/orata_tda_core.sp
.include cir/orata_vco.sp

vdd vdd 0 {vdd}
iref vdd nb 10u
xdiode nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtda vdd 0 nb 0 0 0 start2 stop2 end vdd nbs nbv orata_tda_core
vrun run0 0 pwl(0 0 2n 0 2.06n {vdd})
xrun run0 0 0 vdd vdd run sky130_fd_sc_hd__buf_2
xvco1 vdd 0 nbv run 0 a0 a1 a2 a3 a4 a5 a6 a7 orata_vco
xvco2 vdd 0 nbs run 0 b0 b1 b2 b3 b4 b5 b6 b7 orata_vco2
* one gate on each phase
xla0 a0 a0 0 0 vdd vdd ya0 sky130_fd_sc_hd__nand2_1
xla1 a1 a1 0 0 vdd vdd ya1 sky130_fd_sc_hd__nand2_1
xla2 a2 a2 0 0 vdd vdd ya2 sky130_fd_sc_hd__nand2_1
xla3 a3 a3 0 0 vdd vdd ya3 sky130_fd_sc_hd__nand2_1
xla4 a4 a4 0 0 vdd vdd ya4 sky130_fd_sc_hd__nand2_1
xla5 a5 a5 0 0 vdd vdd ya5 sky130_fd_sc_hd__nand2_1
xla6 a6 a6 0 0 vdd vdd ya6 sky130_fd_sc_hd__nand2_1
xla7 a7 a7 0 0 vdd vdd ya7 sky130_fd_sc_hd__nand2_1
xlb0 b0 b0 0 0 vdd vdd yb0 sky130_fd_sc_hd__nand2_1
xlb1 b1 b1 0 0 vdd vdd yb1 sky130_fd_sc_hd__nand2_1
xlb2 b2 b2 0 0 vdd vdd yb2 sky130_fd_sc_hd__nand2_1
xlb3 b3 b3 0 0 vdd vdd yb3 sky130_fd_sc_hd__nand2_1
xlb4 b4 b4 0 0 vdd vdd yb4 sky130_fd_sc_hd__nand2_1
xlb5 b5 b5 0 0 vdd vdd yb5 sky130_fd_sc_hd__nand2_1
xlb6 b6 b6 0 0 vdd vdd yb6 sky130_fd_sc_hd__nand2_1
xlb7 b7 b7 0 0 vdd vdd yb7 sky130_fd_sc_hd__nand2_1
.options klu

.control
save a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7
tran 10p 18n
let zero = 0
foreach vco a b
  meas tran s4 when v($vco$&zero)=0.9 rise=4 from=2n
  meas tran s12 when v($vco$&zero)=0.9 rise=12 from=2n
  let steady = (s12 - s4) / 8
  let steady_ps = steady * 1e12
  echo "$vco: steady period $&steady_ps ps"
  let k = 0
  while k < 8
    meas tran e1 when v($vco$&k)=0.9 rise=1 from=2n
    meas tran e2 when v($vco$&k)=0.9 rise=2 from=2n
    let err = 100 * (e2 - e1 - steady) / steady
    echo "$vco: phase $&k first period error $&err %"
    let k = k + 1
  end
  * steps of the running ring from phase 0's eighth rising edge through the next
  meas tran u0 when v($vco$&zero)=0.9 rise=8 from=2n
  meas tran u8 when v($vco$&zero)=0.9 rise=9 from=2n
  let last = u0
  let smin = 1
  let smax = 0
  let k = 1
  while k < 9
    if k < 8
      meas tran u when v($vco$&k)=0.9 rise=1 from=$&u0
    else
      let u = u8
    end
    let step = u - last
    let smin = min(smin, step)
    let smax = max(smax, step)
    let last = u
    let k = k + 1
  end
  let spread_ps = (smax - smin) * 1e12
  echo "$vco: steps of the running ring spread by $&spread_ps ps"
end
.endc
.end
