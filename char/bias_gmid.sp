orata_bias gm/ID and operating-point figures
.include build/corners/tt.spice

* Swap the include line for ss_cold.spice or ff_hot.spice to read the other corners.
* Figures at tt, quoted in cir/orata_bias.sp:
*   core NMOS w=14 l=0.5, diode at 10 uA: gm/ID 20.2, VGS 0.63 V, fT 0.99 GHz
*   same device at 1.25 uA (one of eight in the resistor leg): gm/ID 23.3
*   PMOS unit w=2.8 l=0.7, diode at 5 uA: gm/ID 9.6, VSG 1.16 V (1.26 V at ss_cold), fT 0.74 GHz
*   lvt cascode w=40 l=0.5 at 10 uA: VGS 0.48 V, 0.15 V below the core diode (0.14 V at ss_cold)
*   NB unit w=1 l=0.5, diode at 10 uA: gm/ID 9.1, VGS 0.84 V
*   sense w=4 l=0.5 at the core gate voltage: 3.0 uA against 0.69 uA from the keeper
*   (2.65 against 0.50 uA at ss_cold, 3.29 against 0.92 uA at ff_hot)
*   kick pair w=1 l=0.15, two in series: 292 uA
* Sweep at VDS = 0.5 V (NMOS) and VSD = 0.5 V (PMOS), ID/W in uA/um and fT in GHz:
*   gm/ID   NMOS l=0.35   NMOS l=0.5   NMOS l=1     PMOS l=0.5   PMOS l=0.7   PMOS l=1
*   20      1.09  2.10    0.72  0.99   0.41  0.27   -            -            -
*   12      8.09  8.31    5.65  4.09   2.90  1.02   1.31  1.00   0.97  0.54   0.69  0.27
*   8       -             -            -            3.69  1.72   2.74  0.93   1.95  0.47
* At ff_hot the NMOS gm/ID peaks near 21, so gm/ID 20 falls at 0.014 uA/um there.

* OPERATING POINTS
vdd vdd 0 {vdd}
vlow low 0 0.1

ia vdd ga 10u
xa ga ga 0 0 sky130_fd_pr__nfet_01v8 w=14 l=0.5 as=4.06 ad=4.06 ps=28.58 pd=28.58

ib vdd gb 1.25u
xb gb gb 0 0 sky130_fd_pr__nfet_01v8 w=14 l=0.5 as=4.06 ad=4.06 ps=28.58 pd=28.58

ip gp 0 5u
xp gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.7 as=0.81 ad=0.81 ps=6.18 pd=6.18

vsrc src 0 0.05
ic vdd gc 10u
xc gc gc src 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58

in vdd gn 10u
xn gn gn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

vsense vdd sd 0
xs sd ga 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

vkeep keep low 0
xk keep 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 as=0.12 ad=0.12 ps=1.42 pd=1.42

vkick vdd kd 0
xk1 kd vdd km 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xk2 km vdd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* SWEEP
vsw gsw 0 0.5
vdsw dsw 0 0.5
vsp psw 0 1.3
xs1 dsw gsw 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.35 as=1.45 ad=1.45 ps=10.58 pd=10.58
xs2 dsw gsw 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58
xs3 dsw gsw 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xs4 psw pgsw vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58
xs5 psw pgsw vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.7 as=1.45 ad=1.45 ps=10.58 pd=10.58
xs6 psw pgsw vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
vpsw pgsw 0 1.0

.control
save all
save @m.xa.msky130_fd_pr__nfet_01v8[gm] @m.xa.msky130_fd_pr__nfet_01v8[cgg]
save @m.xb.msky130_fd_pr__nfet_01v8[gm]
save @m.xp.msky130_fd_pr__pfet_01v8[gm] @m.xp.msky130_fd_pr__pfet_01v8[cgg]
save @m.xn.msky130_fd_pr__nfet_01v8[gm]
op
let core_gmid = @m.xa.msky130_fd_pr__nfet_01v8[gm]/10u
let core_vgs = v(ga)
let core_ft_ghz = @m.xa.msky130_fd_pr__nfet_01v8[gm]/@m.xa.msky130_fd_pr__nfet_01v8[cgg]/2/pi/1e9
let leg_gmid = @m.xb.msky130_fd_pr__nfet_01v8[gm]/1.25u
let pmos_gmid = @m.xp.msky130_fd_pr__pfet_01v8[gm]/5u
let pmos_vsg = vdd - v(gp)
let pmos_ft_ghz = @m.xp.msky130_fd_pr__pfet_01v8[gm]/@m.xp.msky130_fd_pr__pfet_01v8[cgg]/2/pi/1e9
let cascode_vgs = v(gc) - v(src)
let cascode_margin = core_vgs - cascode_vgs
let nb_gmid = @m.xn.msky130_fd_pr__nfet_01v8[gm]/10u
let nb_vgs = v(gn)
let sense_ua = i(vsense)*1e6
let keeper_ua = i(vkeep)*1e6
let kick_ua = i(vkick)*1e6
print core_gmid core_vgs core_ft_ghz leg_gmid pmos_gmid pmos_vsg pmos_ft_ghz
print cascode_vgs cascode_margin nb_gmid nb_vgs sense_ua keeper_ua kick_ua

save none
save v(gsw) v(pgsw)
save @m.xs1.msky130_fd_pr__nfet_01v8[gm] @m.xs1.msky130_fd_pr__nfet_01v8[id] @m.xs1.msky130_fd_pr__nfet_01v8[cgg]
save @m.xs2.msky130_fd_pr__nfet_01v8[gm] @m.xs2.msky130_fd_pr__nfet_01v8[id] @m.xs2.msky130_fd_pr__nfet_01v8[cgg]
save @m.xs3.msky130_fd_pr__nfet_01v8[gm] @m.xs3.msky130_fd_pr__nfet_01v8[id] @m.xs3.msky130_fd_pr__nfet_01v8[cgg]
save @m.xs4.msky130_fd_pr__pfet_01v8[gm] @m.xs4.msky130_fd_pr__pfet_01v8[id] @m.xs4.msky130_fd_pr__pfet_01v8[cgg]
save @m.xs5.msky130_fd_pr__pfet_01v8[gm] @m.xs5.msky130_fd_pr__pfet_01v8[id] @m.xs5.msky130_fd_pr__pfet_01v8[cgg]
save @m.xs6.msky130_fd_pr__pfet_01v8[gm] @m.xs6.msky130_fd_pr__pfet_01v8[id] @m.xs6.msky130_fd_pr__pfet_01v8[cgg]

* NMOS, gate swept
dc vsw 0.2 1.2 2m
let gmid1 = @m.xs1.msky130_fd_pr__nfet_01v8[gm]/@m.xs1.msky130_fd_pr__nfet_01v8[id]
let gmid2 = @m.xs2.msky130_fd_pr__nfet_01v8[gm]/@m.xs2.msky130_fd_pr__nfet_01v8[id]
let gmid3 = @m.xs3.msky130_fd_pr__nfet_01v8[gm]/@m.xs3.msky130_fd_pr__nfet_01v8[id]
let idw1 = @m.xs1.msky130_fd_pr__nfet_01v8[id]/5e-6
let idw2 = @m.xs2.msky130_fd_pr__nfet_01v8[id]/5e-6
let idw3 = @m.xs3.msky130_fd_pr__nfet_01v8[id]/5e-6
let ft1 = @m.xs1.msky130_fd_pr__nfet_01v8[gm]/@m.xs1.msky130_fd_pr__nfet_01v8[cgg]/2/pi/1e9
let ft2 = @m.xs2.msky130_fd_pr__nfet_01v8[gm]/@m.xs2.msky130_fd_pr__nfet_01v8[cgg]/2/pi/1e9
let ft3 = @m.xs3.msky130_fd_pr__nfet_01v8[gm]/@m.xs3.msky130_fd_pr__nfet_01v8[cgg]/2/pi/1e9
meas dc n035_idw_20 find idw1 when gmid1=20 fall=last
meas dc n035_ft_20 find ft1 when gmid1=20 fall=last
meas dc n035_idw_12 find idw1 when gmid1=12
meas dc n035_ft_12 find ft1 when gmid1=12
meas dc n05_idw_20 find idw2 when gmid2=20 fall=last
meas dc n05_ft_20 find ft2 when gmid2=20 fall=last
meas dc n05_idw_12 find idw2 when gmid2=12
meas dc n05_ft_12 find ft2 when gmid2=12
meas dc n1_idw_20 find idw3 when gmid3=20 fall=last
meas dc n1_ft_20 find ft3 when gmid3=20 fall=last
meas dc n1_idw_12 find idw3 when gmid3=12
meas dc n1_ft_12 find ft3 when gmid3=12

* PMOS, gate swept down from VDD
dc vpsw 0 1.6 2m
let gmid4 = @m.xs4.msky130_fd_pr__pfet_01v8[gm]/abs(@m.xs4.msky130_fd_pr__pfet_01v8[id])
let idw4 = abs(@m.xs4.msky130_fd_pr__pfet_01v8[id])/5e-6
let ft4 = @m.xs4.msky130_fd_pr__pfet_01v8[gm]/@m.xs4.msky130_fd_pr__pfet_01v8[cgg]/2/pi/1e9
let gmid5 = @m.xs5.msky130_fd_pr__pfet_01v8[gm]/abs(@m.xs5.msky130_fd_pr__pfet_01v8[id])
let idw5 = abs(@m.xs5.msky130_fd_pr__pfet_01v8[id])/5e-6
let ft5 = @m.xs5.msky130_fd_pr__pfet_01v8[gm]/@m.xs5.msky130_fd_pr__pfet_01v8[cgg]/2/pi/1e9
let gmid6 = @m.xs6.msky130_fd_pr__pfet_01v8[gm]/abs(@m.xs6.msky130_fd_pr__pfet_01v8[id])
let idw6 = abs(@m.xs6.msky130_fd_pr__pfet_01v8[id])/5e-6
let ft6 = @m.xs6.msky130_fd_pr__pfet_01v8[gm]/@m.xs6.msky130_fd_pr__pfet_01v8[cgg]/2/pi/1e9
meas dc p05_idw_12 find idw4 when gmid4=12
meas dc p05_ft_12 find ft4 when gmid4=12
meas dc p05_idw_8 find idw4 when gmid4=8
meas dc p05_ft_8 find ft4 when gmid4=8
meas dc p07_idw_12 find idw5 when gmid5=12
meas dc p07_ft_12 find ft5 when gmid5=12
meas dc p07_idw_8 find idw5 when gmid5=8
meas dc p07_ft_8 find ft5 when gmid5=8
meas dc p1_idw_12 find idw6 when gmid6=12
meas dc p1_ft_12 find ft6 when gmid6=12
meas dc p1_idw_8 find idw6 when gmid6=8
meas dc p1_ft_8 find ft6 when gmid6=8
.endc
.end
