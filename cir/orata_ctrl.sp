* orata_ctrl

* PHASE SLICE
* Every VCO1 phase, and STOP for the replica, loads one and2_1 pin A twice, so the eight
* phases carry identical loads. The count gate is a dummy (COUNT_EN tied low) except on
* PH0 and PH4.
* The flop's clock passes a clock-gate latch that is transparent only while the selected
* phase is low, so an ARMEN that comes while the armed phase is high waits for its next
* rising edge and never clocks the flop itself. Selecting the phase ahead of the latch
* keeps the latch of the seven unarmed slices still.
* Two delay gates ahead of the latch give ARMEN that much more time after the armed edge.
* SYNC and STOPOUT0 both pass them, so the residue does not change. Without them the
* slowest PD1 decision at ss_cold brought ARMEN 29 ps after the armed edge and SYNC came
* 44 ps late (arming bench).
.subckt orata_ctrl_phase VDD VSS RSTN HI PH ARM ARMEN COUNT_EN CK BUS
xcount PH COUNT_EN VSS VSS VDD VDD CK sky130_fd_sc_hd__and2_1 $ _1: 1.3 fF clock pin, 0.70 fF on PH when closed
xselect PH ARM VSS VSS VDD VDD selected sky130_fd_sc_hd__and2_1 $ _1: PH on pin A as for the count gate, low in unarmed slices
xhold1 selected VSS VSS VDD VDD held1 sky130_fd_sc_hd__dlygate4sd1_1 $ one delay gate
xhold2 held1 VSS VSS VDD VDD held2 sky130_fd_sc_hd__dlygate4sd1_1 $ one delay gate
xgate held2 ARMEN VSS VSS VDD VDD clock sky130_fd_sc_hd__dlclkp_1 $ _1: one clock pin
xflop clock HI RSTN VSS VSS VDD VDD q sky130_fd_sc_hd__dfrtp_1 $ _1: clock to Q 179 ps into one gate
xdrive HI q VSS VSS VDD VDD BUS sky130_fd_sc_hd__einvp_1 $ _1: two 0.65 um NMOS in series beat the keeper 4 to 1
.ends

* RIPPLE COUNTERS
* The outputs stay low until READ, so that the port wiring is charged once per
* conversion rather than on every count (5 pJ of 20 pJ at tt).
.subckt orata_ctrl_bank10 VDD VSS RSTN CK READ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 QN9
x0 CK bitn0 RSTN VSS VSS VDD VDD bit0 bitn0 sky130_fd_sc_hd__dfrbp_1 $ _1: toggles above 2 GHz at ff_hot, see ctrl_toggle
x1 bitn0 bitn1 RSTN VSS VSS VDD VDD bit1 bitn1 sky130_fd_sc_hd__dfrbp_1 $ _1: half rate of bit 0
x2 bitn1 bitn2 RSTN VSS VSS VDD VDD bit2 bitn2 sky130_fd_sc_hd__dfrbp_1 $ _1
x3 bitn2 bitn3 RSTN VSS VSS VDD VDD bit3 bitn3 sky130_fd_sc_hd__dfrbp_1 $ _1
x4 bitn3 bitn4 RSTN VSS VSS VDD VDD bit4 bitn4 sky130_fd_sc_hd__dfrbp_1 $ _1
x5 bitn4 bitn5 RSTN VSS VSS VDD VDD bit5 bitn5 sky130_fd_sc_hd__dfrbp_1 $ _1
x6 bitn5 bitn6 RSTN VSS VSS VDD VDD bit6 bitn6 sky130_fd_sc_hd__dfrbp_1 $ _1
x7 bitn6 bitn7 RSTN VSS VSS VDD VDD bit7 bitn7 sky130_fd_sc_hd__dfrbp_1 $ _1
x8 bitn7 bitn8 RSTN VSS VSS VDD VDD bit8 bitn8 sky130_fd_sc_hd__dfrbp_1 $ _1
x9 bitn8 QN9 RSTN VSS VSS VDD VDD bit9 QN9 sky130_fd_sc_hd__dfrbp_1 $ _1: ten bits, 1024 periods or 644 ns at ff_hot (Tphi 78.6 ps)
xo0 bit0 READ VSS VSS VDD VDD Q0 sky130_fd_sc_hd__and2_1 $ _1: 10 fF wire plus one gate, static
xo1 bit1 READ VSS VSS VDD VDD Q1 sky130_fd_sc_hd__and2_1 $ _1
xo2 bit2 READ VSS VSS VDD VDD Q2 sky130_fd_sc_hd__and2_1 $ _1
xo3 bit3 READ VSS VSS VDD VDD Q3 sky130_fd_sc_hd__and2_1 $ _1
xo4 bit4 READ VSS VSS VDD VDD Q4 sky130_fd_sc_hd__and2_1 $ _1
xo5 bit5 READ VSS VSS VDD VDD Q5 sky130_fd_sc_hd__and2_1 $ _1
xo6 bit6 READ VSS VSS VDD VDD Q6 sky130_fd_sc_hd__and2_1 $ _1
xo7 bit7 READ VSS VSS VDD VDD Q7 sky130_fd_sc_hd__and2_1 $ _1
xo8 bit8 READ VSS VSS VDD VDD Q8 sky130_fd_sc_hd__and2_1 $ _1
xo9 bit9 READ VSS VSS VDD VDD Q9 sky130_fd_sc_hd__and2_1 $ _1
.ends

.subckt orata_ctrl_bank3 VDD VSS RSTN CK READ Q0 Q1 Q2
x0 CK bitn0 RSTN VSS VSS VDD VDD bit0 bitn0 sky130_fd_sc_hd__dfrbp_1 $ _1: VCO2 runs below 1 GHz
x1 bitn0 bitn1 RSTN VSS VSS VDD VDD bit1 bitn1 sky130_fd_sc_hd__dfrbp_1 $ _1
x2 bitn1 bitn2 RSTN VSS VSS VDD VDD bit2 bitn2 sky130_fd_sc_hd__dfrbp_1 $ _1
xo0 bit0 READ VSS VSS VDD VDD Q0 sky130_fd_sc_hd__and2_1 $ _1: 10 fF wire plus one gate, static
xo1 bit1 READ VSS VSS VDD VDD Q1 sky130_fd_sc_hd__and2_1 $ _1
xo2 bit2 READ VSS VSS VDD VDD Q2 sky130_fd_sc_hd__and2_1 $ _1
.ends

.subckt orata_ctrl VDD VSS EN CLR START STOP PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+ Q0 Q1 Q2 Q3 DEC0 DEC1 DEC2 DEC3 STOP2 END PH20 PH24 RUN1 FRZ1 PDCLK1 SYNC STOPOUT0 RST PDCLK2
+ HIT OVF DONE C1A0 C1A1 C1A2 C1A3 C1A4 C1A5 C1A6 C1A7 C1A8 C1A9
+ C1B0 C1B1 C1B2 C1B3 C1B4 C1B5 C1B6 C1B7 C1B8 C1B9 C2A0 C2A1 C2A2 C2B0 C2B1 C2B2
+ READY EARLY LATE FRZ2

* TIES
xtie VSS VSS VDD VDD hi lo sky130_fd_sc_hd__conb_1 $ only tie cell

* RESET
* Only CLR resets the control, so the raw outputs and DONE hold through EN low. The
* amplifier is cleared by EN low as well, which holds every chain node at a rail while
* its lines are off.
xrst CLR VSS VSS VDD VDD rsti sky130_fd_sc_hd__buf_2 $ _2: 20 fF, sets the shortest CLR
xrstcore CLR EN VSS VSS VDD VDD rstcore sky130_fd_sc_hd__nand2b_2 $ _2: CLR or EN low
xrstport rstcore VSS VSS VDD VDD RST sky130_fd_sc_hd__buf_2 $ _2: 10 fF wire plus one gate in 104 ps
xenb EN VSS VSS VDD VDD enb sky130_fd_sc_hd__inv_1 $ _1: two gate pins
xrstnl rsti VSS VSS VDD VDD rstnl sky130_fd_sc_hd__inv_2 $ _2: 14 control resets, 27 fF
xrstnc rsti VSS VSS VDD VDD rstnc sky130_fd_sc_hd__inv_4 $ _4: 25 counter resets, 48 fF

* START CAPTURE
xstartn START rstnl VSS VSS VDD VDD startn sky130_fd_sc_hd__nand2_1 $ _1: 2 fF on the 2 kohm source
xstartb startn VSS VSS VDD VDD startb sky130_fd_sc_hd__inv_1 $ _1: one clock pin
xhit startb hitd rstnl VSS VSS VDD VDD hitq sky130_fd_sc_hd__dfrtp_1 $ _1: three gate loads

* A START while STOP is still high counts as a START after STOP.
xhitd nostart STOP VSS VSS VDD VDD hitd sky130_fd_sc_hd__nor2_1 $ _1: one D pin

* STOP WITHOUT START
* The flop samples WAIT on STOP edges only. STOPX comes from the count gate of
* the replica slice, gated by EN rather than by the reset, so that a STOP still
* high when CLR ends makes no edge.
xwait hitq rsti VSS VSS VDD VDD wait sky130_fd_sc_hd__nor2_1 $ _1: one D pin
xnostart stopx wait rstnl VSS VSS VDD VDD nostart nostartn sky130_fd_sc_hd__dfrbp_1 $ _1: four gate loads

* ACTIVE CONVERSION
* The reset enters here as well, so that STOPGN is high before the STOPPED latch
* is released even when CLR is short.
xactive ovfq nostart hitq rstnl VSS VSS VDD VDD active sky130_fd_sc_hd__and4bb_1 $ _1: three gate pins, nor4_1 took 150 ps

* HIT AND RUN1
xhitok nostart hitq VSS VSS VDD VDD hitok sky130_fd_sc_hd__and2b_1 $ _1: two buffer inputs
xhitport hitok VSS VSS VDD VDD HIT sky130_fd_sc_hd__buf_1 $ _1: static flag into 12 fF
xrunport hitok EN VSS VSS VDD VDD RUN1 sky130_fd_sc_hd__and2_2 $ _2: 10 fF wire plus one gate; EN low holds VCO1

* START BEFORE READY
xreadyn READY VSS VSS VDD VDD readyn sky130_fd_sc_hd__inv_1 $ _1: one D pin
xearly startb readyn rstnl VSS VSS VDD VDD earlyq sky130_fd_sc_hd__dfrtp_1 $ _1: samples READY at the first START, as HIT does
xearlyport earlyq VSS VSS VDD VDD EARLY sky130_fd_sc_hd__buf_1 $ _1: static flag into 12 fF

* PD1 CLOCK
xstopg STOP active VSS VSS VDD VDD stopgn sky130_fd_sc_hd__nand2_2 $ _2: 176 ps to PDCLK1 at tt, _1 gave 222 ps (ctrl_paths)
xpdclk1 stopgn VSS VSS VDD VDD PDCLK1 sky130_fd_sc_hd__clkinv_4 $ _4: 50 fF with a 151 ps edge

* STOPPED LATCH
xstopped stopgn stoppedn VSS VSS VDD VDD stopped sky130_fd_sc_hd__nand2_1 $ _1: set in one gate delay
xstoppedn stopped rstnl VSS VSS VDD VDD stoppedn sky130_fd_sc_hd__nand2_2 $ _2: eight decode pins, the latch and ARMEN

* COUNT ENABLE
* The gates stand open from reset until STOP, so a phase that rests high (PH4) makes
* no edge when counting starts, and bank B counts only the rising edges of PH4.
xcounten stopped ovfq VSS VSS VDD VDD counten sky130_fd_sc_hd__nor2_1 $ _1: two gate pins

* ARM ENABLE
* ARMEN waits for every PD1 comparator to decide (C3): UNDEC falls when all four DEC
* outputs are high, and DEC is low through the precharge, which holds from CLR until
* PDCLK1, so ARMEN can't act on the previous conversion's reading. The edge armed is
* m = 7 phase steps after the reading (P1), 6 to 7 steps after PD1 samples. An ARMEN
* that comes after that edge gives a SYNC one VCO1 period late, which sets LATE.
* STOPPEDN drops ARMEN at once on reset.
xundec DEC0 DEC1 DEC2 DEC3 VSS VSS VDD VDD undec sky130_fd_sc_hd__nand4_2 $ _2: one nor2 pin, the four series NMOS fall fast
xarmen undec stoppedn VSS VSS VDD VDD armen sky130_fd_sc_hd__nor2_2 $ _2: eight clock-gate pins

* DECODE
* Phase k is armed for the reading P = k - 7, modulo 8.
* The decode settles one inverter and one gate after Q, ahead of ARMEN, which waits for
* DEC through two gates. Every line stays low from CLR until STOP, on pin A, the top of
* the PMOS stack, so the slice of the previous reading does not clock its gates through
* the whole conversion.
xq0n Q0 VSS VSS VDD VDD q0n sky130_fd_sc_hd__inv_1 $ _1: two gate pins
xq1n Q1 VSS VSS VDD VDD q1n sky130_fd_sc_hd__inv_1 $ _1
xq2n Q2 VSS VSS VDD VDD q2n sky130_fd_sc_hd__inv_1 $ _1
xq3n Q3 VSS VSS VDD VDD q3n sky130_fd_sc_hd__inv_1 $ _1
xarm0 stoppedn q1n Q2 VSS VSS VDD VDD arm0 sky130_fd_sc_hd__nor3_1 $ _1: P=1, 1100; one and2 pin
xarm1 stoppedn q2n Q3 VSS VSS VDD VDD arm1 sky130_fd_sc_hd__nor3_1 $ _1: P=2, 1110
xarm2 stoppedn q3n q0n VSS VSS VDD VDD arm2 sky130_fd_sc_hd__nor3_1 $ _1: P=3, 1111
xarm3 stoppedn Q0 q1n VSS VSS VDD VDD arm3 sky130_fd_sc_hd__nor3_1 $ _1: P=4, 0111
xarm4 stoppedn Q1 q2n VSS VSS VDD VDD arm4 sky130_fd_sc_hd__nor3_1 $ _1: P=5, 0011
xarm5 stoppedn Q2 q3n VSS VSS VDD VDD arm5 sky130_fd_sc_hd__nor3_1 $ _1: P=6, 0001
xarm6 stoppedn Q3 Q0 VSS VSS VDD VDD arm6 sky130_fd_sc_hd__nor3_1 $ _1: P=7, 0000
xarm7 stoppedn q0n Q1 VSS VSS VDD VDD arm7 sky130_fd_sc_hd__nor3_1 $ _1: P=0, 1000

* PHASE SLICES
xph0 VDD VSS rstnl hi PH0 arm0 armen counten cka syncbus orata_ctrl_phase
xph1 VDD VSS rstnl hi PH1 arm1 armen lo nc1 syncbus orata_ctrl_phase
xph2 VDD VSS rstnl hi PH2 arm2 armen lo nc2 syncbus orata_ctrl_phase
xph3 VDD VSS rstnl hi PH3 arm3 armen lo nc3 syncbus orata_ctrl_phase
xph4 VDD VSS rstnl hi PH4 arm4 armen counten ckb syncbus orata_ctrl_phase
xph5 VDD VSS rstnl hi PH5 arm5 armen lo nc5 syncbus orata_ctrl_phase
xph6 VDD VSS rstnl hi PH6 arm6 armen lo nc6 syncbus orata_ctrl_phase
xph7 VDD VSS rstnl hi PH7 arm7 armen lo nc7 syncbus orata_ctrl_phase

* SYNC
* The eight flops pull down a shared bus instead of feeding an OR tree. Pin to
* pin skew of nand2/nor2 trees reached 18 ps at tt, and a tri-state bus selected
* by the decoder was disturbed for 200 ps whenever the selection changed. Each
* pull-down is the same cell with the same load, and nothing on the bus moves
* until a flop fires. A weak keeper holds the bus and a reset driver precharges
* it.
xsync syncbus VSS VSS VDD VDD SYNC sky130_fd_sc_hd__clkinv_2 $ _2: 10 fF wire plus three gates
xsynckeep SYNC rsti VSS VSS VDD VDD syncbus sky130_fd_sc_hd__einvn_0 $ _0: two 0.64 um hvt PMOS in series
xsyncpre lo rstnl VSS VSS VDD VDD syncbus sky130_fd_sc_hd__einvn_2 $ _2: precharge in 0.3 ns at ss_cold, _0 took over 1 ns

* STOPOUT0 REPLICA
xstopslice VDD VSS rstnl hi STOP active hi EN stopx stopbus orata_ctrl_phase
xstopbus1 hi lo VSS VSS VDD VDD stopbus sky130_fd_sc_hd__einvp_1 $ _1: bus load as for SYNC
xstopbus2 hi lo VSS VSS VDD VDD stopbus sky130_fd_sc_hd__einvp_1 $ _1
xstopbus3 hi lo VSS VSS VDD VDD stopbus sky130_fd_sc_hd__einvp_1 $ _1
xstopbus4 hi lo VSS VSS VDD VDD stopbus sky130_fd_sc_hd__einvp_1 $ _1
xstopbus5 hi lo VSS VSS VDD VDD stopbus sky130_fd_sc_hd__einvp_1 $ _1
xstopbus6 hi lo VSS VSS VDD VDD stopbus sky130_fd_sc_hd__einvp_1 $ _1
xstopbus7 hi lo VSS VSS VDD VDD stopbus sky130_fd_sc_hd__einvp_1 $ _1
xstopout stopbus VSS VSS VDD VDD STOPOUT0 sky130_fd_sc_hd__clkinv_2 $ _2: as SYNC
xstopkeep STOPOUT0 rsti VSS VSS VDD VDD stopbus sky130_fd_sc_hd__einvn_0 $ _0: as SYNC
xstoppre lo rstnl VSS VSS VDD VDD stopbus sky130_fd_sc_hd__einvn_2 $ _2: as SYNC

* FREEZE
xsyncd SYNC VSS VSS VDD VDD syncd sky130_fd_sc_hd__dlygate4sd1_1 $ 108 ps after SYNC
xstopoutd STOPOUT0 VSS VSS VDD VDD stopoutd sky130_fd_sc_hd__dlygate4sd1_1 $ load twin of xsyncd
xfrz syncd ovfq VSS VSS VDD VDD FRZ1 sky130_fd_sc_hd__or2_2 $ _2: 10 fF wire plus one gate

* COARSE BANKS
xbanka VDD VSS rstnc cka read C1A0 C1A1 C1A2 C1A3 C1A4 C1A5 C1A6 C1A7 C1A8 C1A9 carrya orata_ctrl_bank10
xbankb VDD VSS rstnc ckb read C1B0 C1B1 C1B2 C1B3 C1B4 C1B5 C1B6 C1B7 C1B8 C1B9 carryb orata_ctrl_bank10

* OVERFLOW
xovf carrya hi rstnc VSS VSS VDD VDD ovfq ovfqn sky130_fd_sc_hd__dfrbp_1 $ _1: four gate loads
xovfport ovfq VSS VSS VDD VDD OVF sky130_fd_sc_hd__buf_1 $ _1: static flag into 12 fF

* DONE
xtrig END nostart ovfq VSS VSS VDD VDD trig sky130_fd_sc_hd__or3_1 $ _1: one delay cell
xdoned0 trig VSS VSS VDD VDD doned0 sky130_fd_sc_hd__clkdlybuf4s50_1 $ 368 ps
xdoned1 doned0 VSS VSS VDD VDD doned1 sky130_fd_sc_hd__clkdlybuf4s50_1 $ 368 ps
xdoned2 doned1 VSS VSS VDD VDD doned2 sky130_fd_sc_hd__clkdlybuf4s50_1 $ 368 ps
xdone doned2 hi rstnl VSS VSS VDD VDD doneq sky130_fd_sc_hd__dfrtp_1 $ _1: one buffer
xread doneq VSS VSS VDD VDD read sky130_fd_sc_hd__buf_2 $ _2: 24 output gates, 26 fF, and three gate pins

* DONE trails the counter outputs so that they are valid when it rises.
xdoneport read VSS VSS VDD VDD DONE sky130_fd_sc_hd__dlygate4sd1_1 $ about 70 ps after the counts

* VCO2 FREEZE
* VCO2 stops at the internal DONE, or at once when EN falls.
xfrz2 enb read VSS VSS VDD VDD FRZ2 sky130_fd_sc_hd__or2_1 $ _1: one inverter pin

* LATE SYNC
* STOP2 must have come by the time the DONE chain's second delay buffer clocks this flop.
* A grant sets STOP2 about 450 ps after it at tt, and the grant of stage 9 comes with
* END, so the flop is clocked about 220 ps after the latest grant's STOP2 and 190 ps
* before the backstop's (char/tda_late.sp). STOP2 from the backstop, or none at all as a
* SYNC one VCO1 period late gives, sets LATE.
xlate doned1 stop2n rstnl VSS VSS VDD VDD lateq sky130_fd_sc_hd__dfrtp_1 $ _1: one buffer
xlateport lateq VSS VSS VDD VDD LATE sky130_fd_sc_hd__buf_1 $ _1: static flag into 12 fF

* STAGE 2
xstop2n STOP2 VSS VSS VDD VDD stop2n sky130_fd_sc_hd__clkinv_1 $ _1: two gate pins
xpdclk2 stop2n VSS VSS VDD VDD PDCLK2 sky130_fd_sc_hd__clkinv_4 $ _4: 50 fF in 90 ps

* The fine count gates close at STOP2 and stay closed after DONE, since EN low clears
* STOP2 while VCO2 rests with PH24 high.
xcount2en STOP2 read VSS VSS VDD VDD count2en sky130_fd_sc_hd__nor2_1 $ _1: two gate pins
xcount2a PH20 count2en VSS VSS VDD VDD ck2a sky130_fd_sc_hd__and2_1 $ _1: same gate on PH20 and PH24
xcount2b PH24 count2en VSS VSS VDD VDD ck2b sky130_fd_sc_hd__and2_1 $ _1
xbank2a VDD VSS rstnc ck2a read C2A0 C2A1 C2A2 orata_ctrl_bank3
xbank2b VDD VSS rstnc ck2b read C2B0 C2B1 C2B2 orata_ctrl_bank3
.ends
