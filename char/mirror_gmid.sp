* orata_tda_core mirror units: gm/ID, gate voltage and gate capacitance against current
.include build/corners/tt.spice

* Swap the include line for ss_cold.spice or ff_hot.spice to read the other corners.
* Figures quoted in cir/orata_tda_core.sp:
*   PMOS unit w=0.5 l=2.5, diode: at tt 1.0 uA gives gm/ID 5.07 and VSG 1.29 V, 1.25 uA
*   gives 4.57 and 1.34 V; at ss_cold 1.25 uA gives 4.95 and 1.42 V
*   NMOS string of eight units w=1 l=0.5, diode: at tt 2.5 uA gives gm/ID 6.13 and
*   VGS 0.95 V, 3.5 uA gives 5.23 and 1.01 V; at ss_cold 2.5 uA gives 7.05 and 0.98 V
*   delay-cell tail w=3 l=0.5 at the string's gate voltage and 0.3 V: 28 to 30 times the
*   string's current at tt

* PMOS UNIT, DIODE AT 0.5 TO 3 UA
vdd vdd 0 {vdd}
vdp vdd sp 0
ip gp 0 1u
xp gp gp sp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2.5 as=0.145 ad=0.145 ps=1.58 pd=1.58

* NMOS STRING OF EIGHT UNITS, DIODE
vdn vdd sn 0
in sn gn 2u
xn0 gn gn n1 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn1 n1 gn n2 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn2 n2 gn n3 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn3 n3 gn n4 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn4 n4 gn n5 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn5 n5 gn n6 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn6 n6 gn n7 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn7 n7 gn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* TAIL OF THE DELAY CELL AT THE STRING'S GATE VOLTAGE
vtd td 0 0.3
xt td gn 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58

.control
set num_threads=1
dc ip 0.5u 4u 0.25u
let id = -i(vdp)
let vsg = v(vdd) - v(gp)
let gmid = deriv(id) / (id * deriv(vsg))
print id vsg gmid
dc in 1u 6u 0.5u
let idn = -i(vdn)
let gmidn = deriv(idn) / (idn * deriv(v(gn)))
let ratio = -i(vtd) / idn
print idn v(gn) gmidn ratio
.endc
.end
