.subckt orata_pd VDD VSS CLK INP INN Q QB DEC

* STRONGARM CORE
* out_p falls when INP is above INN and out_n when it is below.
xtail tail CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ lvt conducts early in the slow CLK edge, 5 um keeps buf_4 near 160 ps with four loads
xinp drain_p INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ lvt for gm at 0.85 V input at ss_cold, 8 um balances decision time against kickback
xinn drain_n INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matched to xinp
xcross_np out_p out_n drain_p VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=0.15 as=0.493 ad=0.493 ps=3.98 pd=3.98 $ lvt keeps regeneration alive near mid-rail, wider only adds out_p load
xcross_nn out_n out_p drain_n VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=0.15 as=0.493 ad=0.493 ps=3.98 pd=3.98 $ matched to xcross_np
xcross_pp out_p out_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ near minimum, wider slows the common-mode fall more than it speeds regeneration
xcross_pn out_n out_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ matched to xcross_pp

* DRAIN SHORT
* The input pair samples phases that swing rail to rail. When a phase edge passes while
* the latch regenerates, the input device on the side that was winning turns off, its
* drain floats and both outputs stall part way down: at ss_cold a 4 ps band of offsets
* gave no decision within 2 ns (char/pd_boundary.sp). The two drains are shorted once
* the delayed clock rises, so the cross-coupled pair then regenerates through whichever
* input device is on.
xck1_p ckb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, two inverters delay the short by about 60 ps at ss_cold
xck1_n ckb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xck2_p ckd ckb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xck2_n ckd ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xshort drain_p ckd drain_n VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ worst decision 750 ps at 0.05 ps from the flip at ss_cold; with l = 0.35 clock inverters 725 ps at 1 ps against 654 ps

* PRECHARGE
* The input drains are precharged too. Without them at ss_cold a 1 mV decision follows the previous one.
xpre_p out_p CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ restores out_p in under 100 ps, small CLK load
xpre_n out_n CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ matched to xpre_p
xpre_dp drain_p CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, clears the previous decision
xpre_dn drain_n CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ matched to xpre_dp

* ISOLATING INVERTERS
* out_p and out_n see only these inverters, whose load does not depend on the stored state.
* A latch gate on out_p directly gave an input hysteresis above 0.5 mV.
* Every PMOS that holds off the full supply with CLK low is hvt, because the regular pfet
* at L = 0.15 leaks about 80 nA/um at ff_hot.
xset_p set out_p VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.8 l=0.15 as=0.812 ad=0.812 ps=6.18 pd=6.18 $ strong pull-up sets a high threshold, so set rises early in the out_p fall
xset_n set out_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, only resets set during precharge
xreset_p reset out_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.8 l=0.15 as=0.812 ad=0.812 ps=6.18 pd=6.18 $ matched to xset_p
xreset_n reset out_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ matched to xset_n
xset_bp set_b set VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ only restores set_b during precharge
xset_bn set_b set VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ fast fall into the 5.3 um pull-up gate
xreset_bp reset_b reset VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ matched to xset_bp
xreset_bn reset_b reset VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matched to xset_bn

* SR LATCH
* Drivers switch Q and QB together, and a weak cross-coupled pair holds them through precharge.
* A cross-coupled NAND makes the second output wait for the first, 266 ps at tt against 197 ps here.
xq_up Q set_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5.3 l=0.15 as=1.537 ad=1.537 ps=11.18 pd=11.18 $ raises two nand2_1 inputs and the keeper in about 40 ps
xq_down Q reset VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pulls Q low one inverter after out_n falls, equal in time to the rise path
xqb_up QB reset_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5.3 l=0.15 as=1.537 ad=1.537 ps=11.18 pd=11.18 $ matched to xq_up
xqb_down QB set VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matched to xq_down
* The keeper PMOS is L = 0.35. At w = 0.42 and L = 0.5 the kit's hvt model leaks 47 nA at ss_cold.
xkeep_qp Q QB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak, the drivers overcome it without a visible fight
xkeep_qn Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak, as xkeep_qp
xkeep_bp QB Q VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ matched to xkeep_qp
xkeep_bn QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ matched to xkeep_qn

* DECIDED OUTPUT
* DEC is set XOR reset: low through precharge, high once exactly one side has fired, so
* a slow decision near a boundary, with both sides part way up, reads as undecided. It
* switches in step with Q and QB, whose drivers take the same nodes. The arm enable of
* the control waits for DEC of all four detectors of VCO1.
xdec_ps decp set VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ hvt: with DEC low one PMOS pair holds off the supply; two in series
xdec_pr decp reset VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ matched to xdec_ps
xdec_psb DEC set_b decp VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives one nand4 pin; in the channel DEC comes 165 to 225 ps after CLK at ff_hot and tt
xdec_prb DEC reset_b decp VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ matched to xdec_psb
xdec_ns DEC set decn1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum: both sides high is the rare path
xdec_nr decn1 reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xdec_nsb DEC set_b decn2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum: clears DEC in the precharge, which lasts a conversion
xdec_nrb decn2 reset_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
.ends
