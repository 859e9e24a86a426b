orata_pd sizing figures: gm/ID, drive, leakage and the regeneration time constant

.include ../build/corners/tt.spice
.include ../cir/orata_pd.sp

* ONE DEVICE OF EACH TYPE
* 2 um wide at L = 0.15, drains at half supply, figures quoted per micron.
vdd vdd 0 {vdd}
vn_gate n_gate 0 {vdd/2}
vp_gate p_gate 0 {vdd/2}
vn_drain n_drain 0 {vdd/2}
vp_drain p_drain 0 {vdd/2}
xnlvt n_drain n_gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn n_drain n_gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp p_drain p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xphvt p_drain p_gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* COMPARATOR HELD AT ITS BALANCE POINT
* CLK high with equal inputs leaves out_p and out_n at the metastable point.
vclk clk 0 {vdd}
vin input 0 {vdd/2}
xdut vdd 0 clk input input q qb xdut_dec orata_pd
.control
op
let vdd_v = v(vdd)
let value = vdd_v/2
set half = "$&value"
set full = "$&vdd_v"

* GM/ID AT HALF SUPPLY
* The input pair samples near mid-rail and the cross-coupled pair regenerates there.
let n_lvt_gm_id = @m.xnlvt.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xnlvt.msky130_fd_pr__nfet_01v8_lvt[id]
let n_lvt_id_ua_um = 1e6*@m.xnlvt.msky130_fd_pr__nfet_01v8_lvt[id]/2
let n_lvt_ft_ghz = 1e-9*@m.xnlvt.msky130_fd_pr__nfet_01v8_lvt[gm]/(2*pi*@m.xnlvt.msky130_fd_pr__nfet_01v8_lvt[cgg])
let n_gm_id = @m.xn.msky130_fd_pr__nfet_01v8[gm]/@m.xn.msky130_fd_pr__nfet_01v8[id]
let n_id_ua_um = 1e6*@m.xn.msky130_fd_pr__nfet_01v8[id]/2
let p_gm_id = @m.xp.msky130_fd_pr__pfet_01v8[gm]/abs(@m.xp.msky130_fd_pr__pfet_01v8[id])
let p_id_ua_um = 1e6*abs(@m.xp.msky130_fd_pr__pfet_01v8[id])/2
echo n_lvt_gm_id = $&n_lvt_gm_id
echo n_lvt_id_ua_um = $&n_lvt_id_ua_um
echo n_lvt_ft_ghz = $&n_lvt_ft_ghz
echo n_gm_id = $&n_gm_id
echo n_id_ua_um = $&n_id_ua_um
echo p_gm_id = $&p_gm_id
echo p_id_ua_um = $&p_id_ua_um

* REGENERATION
* out_p carries the drains of the cross pair and its precharge device and the gates of
* the other cross pair and the isolating inverter. tau is that load over the pair's gm.
let out_p = v(xdut.out_p)
let drain_p = v(xdut.drain_p)
let gm_pair = @m.xdut.xcross_nn.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xcross_pn.msky130_fd_pr__pfet_01v8[gm]
let drains = @m.xdut.xcross_np.msky130_fd_pr__nfet_01v8_lvt[cgdo] + @m.xdut.xcross_np.msky130_fd_pr__nfet_01v8_lvt[capbd]
let drains = drains + @m.xdut.xcross_pp.msky130_fd_pr__pfet_01v8[cgdo] + @m.xdut.xcross_pp.msky130_fd_pr__pfet_01v8[capbd]
let drains = drains + @m.xdut.xpre_p.msky130_fd_pr__pfet_01v8[cgdo] + @m.xdut.xpre_p.msky130_fd_pr__pfet_01v8[capbd]
let gates = @m.xdut.xcross_nn.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xcross_pn.msky130_fd_pr__pfet_01v8[cgg]
let gates = gates + @m.xdut.xset_p.msky130_fd_pr__pfet_01v8_hvt[cgg] + @m.xdut.xset_n.msky130_fd_pr__nfet_01v8[cgg]
let out_load_ff = 1e15*(drains + gates)
let tau_estimate_ps = 1e12*(drains + gates)/gm_pair
let input_cap_ff = 1e15*@m.xdut.xinp.msky130_fd_pr__nfet_01v8_lvt[cgg]
echo balance_out_v = $&out_p
echo balance_drain_v = $&drain_p
echo out_load_ff = $&out_load_ff
let pair_gm_us = 1e6*gm_pair
echo pair_gm_us = $&pair_gm_us
echo tau_estimate_ps = $&tau_estimate_ps
echo input_cap_ff = $&input_cap_ff

* DRIVE AND LEAKAGE
* Full gate drive for the latch drivers, and the off current with CLK low per micron.
alter vn_gate dc = $full
alter vp_gate dc = 0
alter vn_drain dc = $full
alter vp_drain dc = 0
op
let n_drive_ua_um = 1e6*@m.xn.msky130_fd_pr__nfet_01v8[id]/2
let p_drive_ua_um = 1e6*abs(@m.xp.msky130_fd_pr__pfet_01v8[id])/2
let p_hvt_drive_ua_um = 1e6*abs(@m.xphvt.msky130_fd_pr__pfet_01v8_hvt[id])/2
echo n_drive_ua_um = $&n_drive_ua_um
echo p_drive_ua_um = $&p_drive_ua_um
echo p_hvt_drive_ua_um = $&p_hvt_drive_ua_um
alter vn_gate dc = 0
alter vp_gate dc = $full
op
let n_lvt_off_na_um = 1e9*@m.xnlvt.msky130_fd_pr__nfet_01v8_lvt[id]/2
let n_off_na_um = 1e9*@m.xn.msky130_fd_pr__nfet_01v8[id]/2
let p_off_na_um = 1e9*abs(@m.xp.msky130_fd_pr__pfet_01v8[id])/2
let p_hvt_off_na_um = 1e9*abs(@m.xphvt.msky130_fd_pr__pfet_01v8_hvt[id])/2
echo n_lvt_off_na_um = $&n_lvt_off_na_um
echo n_off_na_um = $&n_off_na_um
echo p_off_na_um = $&p_off_na_um
echo p_hvt_off_na_um = $&p_hvt_off_na_um
.endc
.end
