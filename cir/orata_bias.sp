.subckt orata_bias VDD VSS EN NB READY

* ENABLE INVERTER
xenb_p enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, drives five switch gates
xenb_n enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum

* CORE
* The eight resistor-leg devices keep their bulk at VSS, so the leg current is
* UT*ln(8)/R with no slope factor, and it follows T/R over the corners.
xm1 ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.5 as=4.06 ad=4.06 ps=28.58 pd=28.58 ; 10 uA at gm/ID 20, fT 1.0 GHz, sets the 5 ns loop time constant
xm2_1 leg_drain ngate leg_source VSS sky130_fd_pr__nfet_01v8 w=14 l=0.5 as=4.06 ad=4.06 ps=28.58 pd=28.58 ; copy of xm1, K = 8, gm/ID 23 at 1.25 uA
xm2_2 leg_drain ngate leg_source VSS sky130_fd_pr__nfet_01v8 w=14 l=0.5 as=4.06 ad=4.06 ps=28.58 pd=28.58 ; copy of xm1
xm2_3 leg_drain ngate leg_source VSS sky130_fd_pr__nfet_01v8 w=14 l=0.5 as=4.06 ad=4.06 ps=28.58 pd=28.58 ; copy of xm1
xm2_4 leg_drain ngate leg_source VSS sky130_fd_pr__nfet_01v8 w=14 l=0.5 as=4.06 ad=4.06 ps=28.58 pd=28.58 ; copy of xm1
xm2_5 leg_drain ngate leg_source VSS sky130_fd_pr__nfet_01v8 w=14 l=0.5 as=4.06 ad=4.06 ps=28.58 pd=28.58 ; copy of xm1
xm2_6 leg_drain ngate leg_source VSS sky130_fd_pr__nfet_01v8 w=14 l=0.5 as=4.06 ad=4.06 ps=28.58 pd=28.58 ; copy of xm1
xm2_7 leg_drain ngate leg_source VSS sky130_fd_pr__nfet_01v8 w=14 l=0.5 as=4.06 ad=4.06 ps=28.58 pd=28.58 ; copy of xm1
xm2_8 leg_drain ngate leg_source VSS sky130_fd_pr__nfet_01v8 w=14 l=0.5 as=4.06 ad=4.06 ps=28.58 pd=28.58 ; copy of xm1
xr leg_source VSS VSS sky130_fd_pr__res_high_po_1p41 l=28.4 ; 6.8 kohm for 10 uA at tt, 1.41 um keeps the head under 4 % of R

* Hold the leg drains near 0.13 V, because DIBL of the leg devices is
* multiplied by 1/(I*R) and doubled the VDD sensitivity without this device.
xcas pgate ngate leg_drain VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58 ; lvt at 10 uA sits 0.15 V below xm1, leaves 2 to 3 UT across the legs

* The core runs 10 uA a branch on 0.7 um PMOS units, because xp1/xp2 mismatch
* set most of the IOUT spread. A 100-sample mismatch run at tt gives a 4.7 %
* sigma, against 10.7 % with 5 uA branches on 0.5 um units.
xp1_1 ngate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2.8 l=0.7 as=0.812 ad=0.812 ps=6.18 pd=6.18 ; 5 uA unit at gm/ID 9.6, VSG 1.26 V at ss_cold
xp1_2 ngate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2.8 l=0.7 as=0.812 ad=0.812 ps=6.18 pd=6.18 ; unit
xp2_1 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2.8 l=0.7 as=0.812 ad=0.812 ps=6.18 pd=6.18 ; unit
xp2_2 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2.8 l=0.7 as=0.812 ad=0.812 ps=6.18 pd=6.18 ; unit

* OUTPUT
* Two units, 10 uA at tt, into the one diode that sets NB for the amplifier's
* reference unit.
xout1 NB pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2.8 l=0.7 as=0.812 ad=0.812 ps=6.18 pd=6.18 ; unit
xout2 NB pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2.8 l=0.7 as=0.812 ad=0.812 ps=6.18 pd=6.18 ; unit
xnb NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; reference diode, gm/ID 9 at 10 uA, same unit as the amplifier's

* READY TIMER
* One unit charges a MIM capacitor once the start-up kick has ended, so the delay goes as
* C/I and follows the lines, whose settling time goes as C/gm. The switch waits for kick
* to fall, because pgate is pulled near VSS during the kick and the unit then charged the
* capacitor past the threshold within 4 ns. Once the capacitor reaches VDD the unit
* carries no current.
xready_p ready_src pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2.8 l=0.7 as=0.812 ad=0.812 ps=6.18 pd=6.18 ; unit
xready_s ramp kick ready_src VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, off while kick is high
xready_c ramp VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 ; READY 23 ns after EN at tt, 36 ns at ss_cold and 15 ns at ff_hot
xready_r ramp enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, empties the capacitor while EN is low
xready_i ramp VSS VSS VDD VDD readyb sky130_fd_sc_hd__inv_1 ; _1: the slow ramp crosses it once a shot
xready_o readyb VSS VSS VDD VDD READY sky130_fd_sc_hd__inv_2 ; _2: the control's EARLY flop and the port

* SHUTDOWN
xoff_p pgate EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, only holds the PMOS gates at VDD
xoff_n ngate enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
xoff_nb NB enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, empties NB in under 1 ns

* Clamp the leg drains at shutdown. Left floating, they are pulled to -0.17 V
* through the gate capacitance when ngate falls, which opens xcas and drew
* about 1 uA for several microseconds after EN fell.
xoff_leg leg_drain enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum

* START-UP
* kick is precharged while EN is low, so the core is pulled on at the EN edge.
* The keeper covers a supply ramp with EN already high. Its gate is tied to VSS,
* because a gate that swings with EN couples the long channel onto kick and
* pulls it below VSS.
xpre kick EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
xkeep_en keeper enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
xkeep kick VSS keeper VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; 0.7 uA, the only start-up current once running
xsense kick ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 3.0 uA at the core gate, over 3x the keeper at every corner
xkick pgate kick kick_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 290 uA pair, a strong kick settles sooner than a soft one
xkick_en kick_mid EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; cuts the kick path while EN is low

.ends orata_bias
