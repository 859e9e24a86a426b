* orata_tda_core: crossover time-difference amplifier, slow and fast chains with their mirror
.subckt orata_tda_core VDD VSS NB RANGE INS INF START2 STOP2 END CLR NBS NBV

* MIRROR
xref pb NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ one NB unit, 10 uA into the PMOS diode
xpdio pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ 8 units, 1.25 uA a unit
xpslow nbs pb VDD VDD sky130_fd_pr__pfet_01v8 w=13.5 l=1 as=3.92 ad=3.92 ps=27.58 pd=27.58  $ Is/3 plus 1.5 %, alpha 1.001 at tt against 1.014 at Is/3
xnslow00 nbs nbs nslow01 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ five strings of four units: the area of 20 units, offset tracks the tails over corners
xnslow01 nslow01 nbs nslow02 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnslow02 nslow02 nbs nslow03 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnslow03 nslow03 nbs VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnslow10 nbs nbs nslow11 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnslow11 nslow11 nbs nslow12 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnslow12 nslow12 nbs nslow13 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnslow13 nslow13 nbs VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnslow20 nbs nbs nslow21 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnslow21 nslow21 nbs nslow22 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnslow22 nslow22 nbs nslow23 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnslow23 nslow23 nbs VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnslow30 nbs nbs nslow31 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnslow31 nslow31 nbs nslow32 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnslow32 nslow32 nbs nslow33 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnslow33 nslow33 nbs VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnslow40 nbs nbs nslow41 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnslow41 nslow41 nbs nslow42 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnslow42 nslow42 nbs nslow43 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnslow43 nslow43 nbs VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* VCO2 runs on its own copy of the slow leg, because on the chain's line its eight tails
* pulled the gate down by enough to slow the later stages by 4 ps and move the LSB by 20 %.
xpchain nbc pb VDD VDD sky130_fd_pr__pfet_01v8 w=13.3 l=1 as=3.86 ad=3.86 ps=27.18 pd=27.18  $ Is/3, slow chain
xnchain00 nbc nbc nchain01 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ five strings of four units: the area of 20 units, offset tracks the tails over corners
xnchain01 nchain01 nbc nchain02 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnchain02 nchain02 nbc nchain03 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnchain03 nchain03 nbc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnchain10 nbc nbc nchain11 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnchain11 nchain11 nbc nchain12 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnchain12 nchain12 nbc nchain13 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnchain13 nchain13 nbc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnchain20 nbc nbc nchain21 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnchain21 nchain21 nbc nchain22 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnchain22 nchain22 nbc nchain23 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnchain23 nchain23 nbc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnchain30 nbc nbc nchain31 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnchain31 nchain31 nbc nchain32 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnchain32 nchain32 nbc nchain33 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnchain33 nchain33 nbc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnchain40 nbc nbc nchain41 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnchain41 nchain41 nbc nchain42 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnchain42 nchain42 nbc nchain43 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnchain43 nchain43 nbc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpfast nbf pb VDD VDD sky130_fd_pr__pfet_01v8 w=15.75 l=1 as=4.57 ad=4.57 ps=32.08 pd=32.08  $ If/Is = 1.19, set from simulated ts and tf for G = 8
xpwide nbf pb pw VDD sky130_fd_pr__pfet_01v8 w=34.05 l=1 as=9.87 ad=9.87 ps=68.68 pd=68.68  $ If = 3.7 Is in wide mode, G = 2 from simulated tf
xswide pw rangeb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ switch, 20 mV at 40 uA
xnfast00 nbf nbf nfast01 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ five strings of four units: the area of 20 units, offset tracks the tails over corners
xnfast01 nfast01 nbf nfast02 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnfast02 nfast02 nbf nfast03 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnfast03 nfast03 nbf VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnfast10 nbf nbf nfast11 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnfast11 nfast11 nbf nfast12 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnfast12 nfast12 nbf nfast13 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnfast13 nfast13 nbf VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnfast20 nbf nbf nfast21 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnfast21 nfast21 nbf nfast22 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnfast22 nfast22 nbf nfast23 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnfast23 nfast23 nbf VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnfast30 nbf nbf nfast31 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnfast31 nfast31 nbf nfast32 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnfast32 nfast32 nbf nfast33 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnfast33 nfast33 nbf VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnfast40 nbf nbf nfast41 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnfast41 nfast41 nbf nfast42 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnfast42 nfast42 nbf nfast43 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnfast43 nfast43 nbf VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpvco nbv pb VDD VDD sky130_fd_pr__pfet_01v8 w=23.41 l=1 as=6.79 ad=6.79 ps=47.4 pd=47.4  $ Iv/3 = 27.5 uA, Tphi = ts/1.5 = 97 ps
xnvco00 nbv nbv nvco01 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ five strings of four units: the area of 20 units, offset tracks the tails over corners
xnvco01 nvco01 nbv nvco02 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnvco02 nvco02 nbv nvco03 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnvco03 nvco03 nbv VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnvco10 nbv nbv nvco11 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnvco11 nvco11 nbv nvco12 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnvco12 nvco12 nbv nvco13 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnvco13 nvco13 nbv VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnvco20 nbv nbv nvco21 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnvco21 nvco21 nbv nvco22 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnvco22 nvco22 nbv nvco23 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnvco23 nvco23 nbv VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnvco30 nbv nbv nvco31 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnvco31 nvco31 nbv nvco32 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnvco32 nvco32 nbv nvco33 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnvco33 nvco33 nbv VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnvco40 nbv nbv nvco41 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnvco41 nvco41 nbv nvco42 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnvco42 nvco42 nbv nvco43 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnvco43 nvco43 nbv VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* The SYNC-side cell has a line of its own at half the current density of a unit, so the
* replica cells switching on NBV just before it can't move its delay with the residue.
* In wide mode five sixths of its leg are switched off, so the cell delays the fast chain's
* input by a few wide stairs. At gain 2 the residues of 0.5 to 1.5 steps would otherwise
* cross over within the first two stages, where the stairs are uneven.
xpsync nby pb VDD VDD sky130_fd_pr__pfet_01v8 w=2.3 l=1 as=0.67 ad=0.67 ps=5.18 pd=5.18  $ a sixth of the leg
xpsyncf nby pb psf VDD sky130_fd_pr__pfet_01v8 w=11.0 l=1 as=3.19 ad=3.19 ps=22.58 pd=22.58  $ the rest, in fine mode only
xssync psf RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ switch, 10 mV at 9 uA
xnsync00 nby nby nsync01 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ half-width units: half the current density
xnsync01 nsync01 nby nsync02 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xnsync02 nsync02 nby nsync03 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xnsync03 nsync03 nby VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xnsync10 nby nby nsync11 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xnsync11 nsync11 nby nsync12 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xnsync12 nsync12 nby nsync13 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xnsync13 nsync13 nby VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xnsync20 nby nby nsync21 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xnsync21 nsync21 nby nsync22 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xnsync22 nsync22 nby nsync23 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xnsync23 nsync23 nby VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xnsync30 nby nby nsync31 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xnsync31 nsync31 nby nsync32 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xnsync32 nsync32 nby nsync33 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xnsync33 nsync33 nby VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xnsync40 nby nby nsync41 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xnsync41 nsync41 nby nsync42 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xnsync42 nsync42 nby nsync43 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xnsync43 nsync43 nby VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xirange RANGE VSS VSS VDD VDD rangeb sky130_fd_sc_hd__inv_1

* HOLD DRIVER
* CLR holds every cell of the replica and both chains at its idle state, so the
* amplifier is ready for the next conversion a CLR pulse after the last one. The
* thirty HOLD inputs are about 300 fF, and CLR must stay high for 1.5 ns.
xhold CLR VSS VSS VDD VDD hold sky130_fd_sc_hd__buf_16  $ 300 fF in 0.3 ns at ss_cold

* STOPOUT REPLICA
* Five cells at the VCO1 current against one on the SYNC side, and four more inverters,
* put SYNC - STOPOUT0 = (6, 7] Tphi, the edge armed seven steps after PD1's reading less
* PD1's aperture, on the middle stages of the chains. Six inverters put the channel's
* residues on stages 1 to 5 at tt, where the first stairs are uneven: PD1's aperture is
* 2 to 5 ps at tt and ss_cold and 32 ps at ff_hot, not the 0.45 Tphi that they were
* sized for. Both chain inputs come from a cell, a probe and inverters, so both chains
* start from edges of one shape and rails without skew.
* STOPOUT0 leaves the control block at STOP, while PD1 samples at PDCLK1, so the path
* from STOP to PDCLK1 (nand2_2, clkinv_4 and four comparator clocks) is copied first.
xclka INS VDD VSS VSS VDD VDD sclkn sky130_fd_sc_hd__nand2_2
xclkb sclkn VSS VSS VDD VDD sclk sky130_fd_sc_hd__clkinv_4
xclkl1 sclk VSS VSS VDD VDD sclkl1 sky130_fd_sc_hd__clkinv_8  $ load twin of four comparator clocks
xclkl2 sclk VSS VSS VDD VDD sclkl2 sky130_fd_sc_hd__clkinv_8
xclkl3 sclk VSS VSS VDD VDD sclkl3 sky130_fd_sc_hd__clkinv_8
xira sclk VSS VSS VDD VDD r0n sky130_fd_sc_hd__inv_2
xirb r0n VSS VSS VDD VDD r0p sky130_fd_sc_hd__inv_2
xr1 VDD VSS NBV r0p r0n r1p r1n hold orata_dcell
xr2 VDD VSS NBV r1p r1n r2p r2n hold orata_dcell
xr3 VDD VSS NBV r2p r2n r3p r3n hold orata_dcell
xr4 VDD VSS NBV r3p r3n r4p r4n hold orata_dcell
xr5 VDD VSS NBV r4p r4n r5p r5n hold orata_dcell  $ the seventh step of m = 7
xrp1 VDD VSS r1p qr1p orata_probe
xrn1 VDD VSS r1n qr1n orata_probe
xrp2 VDD VSS r2p qr2p orata_probe
xrn2 VDD VSS r2n qr2n orata_probe
xrp3 VDD VSS r3p qr3p orata_probe
xrn3 VDD VSS r3n qr3n orata_probe
xrp4 VDD VSS r4p qr4p orata_probe
xrn4 VDD VSS r4n qr4n orata_probe
xrp5 VDD VSS r5p qr5p orata_probe
xrn5 VDD VSS r5n qr5n orata_probe
xisp1 qr5p VSS VSS VDD VDD sp1 sky130_fd_sc_hd__inv_2
xisn1 qr5n VSS VSS VDD VDD sn1 sky130_fd_sc_hd__inv_2
xisp2 sp1 VSS VSS VDD VDD sp2 sky130_fd_sc_hd__inv_2
xisn2 sn1 VSS VSS VDD VDD sn2 sky130_fd_sc_hd__inv_2
xisp3 sp2 VSS VSS VDD VDD sp3 sky130_fd_sc_hd__inv_2
xisn3 sn2 VSS VSS VDD VDD sn3 sky130_fd_sc_hd__inv_2
xisp4 sp3 VSS VSS VDD VDD sp4 sky130_fd_sc_hd__inv_2
xisn4 sn3 VSS VSS VDD VDD sn4 sky130_fd_sc_hd__inv_2
xisp5 sp4 VSS VSS VDD VDD sip sky130_fd_sc_hd__inv_2
xisn5 sn4 VSS VSS VDD VDD sin sky130_fd_sc_hd__inv_2

* SYNC CONDITIONING
xifa INF VSS VSS VDD VDD y0n sky130_fd_sc_hd__inv_2
xifb y0n VSS VSS VDD VDD y0p sky130_fd_sc_hd__inv_2
xy1 VDD VSS nby y0p y0n y1p y1n hold orata_dcell
xyp1 VDD VSS y1p qy1p orata_probe
xyn1 VDD VSS y1n qy1n orata_probe
xifp qy1p VSS VSS VDD VDD fip sky130_fd_sc_hd__inv_2
xifn qy1n VSS VSS VDD VDD fin sky130_fd_sc_hd__inv_2

* SLOW CHAIN
* The input cell gives stage 1 an edge of the shape that every later stage sees.
xsin VDD VSS nbc sip sin s0p s0n hold orata_dcell
xpsin VDD VSS s0p qsin orata_probe  $ load of the input cell as in the chain
xs1 VDD VSS nbc s0p s0n s1p s1n hold orata_dcell
xs2 VDD VSS nbc s1p s1n s2p s2n hold orata_dcell
xs3 VDD VSS nbc s2p s2n s3p s3n hold orata_dcell
xs4 VDD VSS nbc s3p s3n s4p s4n hold orata_dcell
xs5 VDD VSS nbc s4p s4n s5p s5n hold orata_dcell
xs6 VDD VSS nbc s5p s5n s6p s6n hold orata_dcell
xs7 VDD VSS nbc s6p s6n s7p s7n hold orata_dcell
xs8 VDD VSS nbc s7p s7n s8p s8n hold orata_dcell
xs9 VDD VSS nbc s8p s8n s9p s9n hold orata_dcell
xs10 VDD VSS nbc s9p s9n s10p s10n hold orata_dcell
xs11 VDD VSS nbc s10p s10n s11p s11n hold orata_dcell
xs12 VDD VSS nbc s11p s11n s12p s12n hold orata_dcell
xsdummy VDD VSS nbc s12p s12n s13p s13n hold orata_dcell  $ stages 13 and 14 time the grants of stages 11 and 12
xs14 VDD VSS nbc s13p s13n s14p s14n hold orata_dcell
xsend VDD VSS nbc s14p s14n s15p s15n hold orata_dcell  $ end load, so stage 14 sees what the others see

* FAST CHAIN
xfin VDD VSS nbf fip fin f0p f0n hold orata_dcell
xpfin VDD VSS f0p qfin orata_probe
xf1 VDD VSS nbf f0p f0n f1p f1n hold orata_dcell
xf2 VDD VSS nbf f1p f1n f2p f2n hold orata_dcell
xf3 VDD VSS nbf f2p f2n f3p f3n hold orata_dcell
xf4 VDD VSS nbf f3p f3n f4p f4n hold orata_dcell
xf5 VDD VSS nbf f4p f4n f5p f5n hold orata_dcell
xf6 VDD VSS nbf f5p f5n f6p f6n hold orata_dcell
xf7 VDD VSS nbf f6p f6n f7p f7n hold orata_dcell
xf8 VDD VSS nbf f7p f7n f8p f8n hold orata_dcell
xf9 VDD VSS nbf f8p f8n f9p f9n hold orata_dcell
xf10 VDD VSS nbf f9p f9n f10p f10n hold orata_dcell
xf11 VDD VSS nbf f10p f10n f11p f11n hold orata_dcell
xf12 VDD VSS nbf f11p f11n f12p f12n hold orata_dcell
xfdummy VDD VSS nbf f12p f12n f13p f13n hold orata_dcell  $ end load, so stage 12 sees what the others see

* PROBES
* Every chain node drives one probe, as in both VCOs, so all cells see one load.
xps1 VDD VSS s1p ps1 orata_probe
xqs1 VDD VSS s1n qs1 orata_probe
xpf1 VDD VSS f1n pf1 orata_probe
xqf1 VDD VSS f1p qf1 orata_probe
xps2 VDD VSS s2p ps2 orata_probe
xqs2 VDD VSS s2n qs2 orata_probe
xpf2 VDD VSS f2n pf2 orata_probe
xqf2 VDD VSS f2p qf2 orata_probe
xps3 VDD VSS s3p ps3 orata_probe
xqs3 VDD VSS s3n qs3 orata_probe
xpf3 VDD VSS f3n pf3 orata_probe
xqf3 VDD VSS f3p qf3 orata_probe
xps4 VDD VSS s4p ps4 orata_probe
xqs4 VDD VSS s4n qs4 orata_probe
xpf4 VDD VSS f4n pf4 orata_probe
xqf4 VDD VSS f4p qf4 orata_probe
xps5 VDD VSS s5p ps5 orata_probe
xqs5 VDD VSS s5n qs5 orata_probe
xpf5 VDD VSS f5n pf5 orata_probe
xqf5 VDD VSS f5p qf5 orata_probe
xps6 VDD VSS s6p ps6 orata_probe
xqs6 VDD VSS s6n qs6 orata_probe
xpf6 VDD VSS f6n pf6 orata_probe
xqf6 VDD VSS f6p qf6 orata_probe
xps7 VDD VSS s7p ps7 orata_probe
xqs7 VDD VSS s7n qs7 orata_probe
xpf7 VDD VSS f7n pf7 orata_probe
xqf7 VDD VSS f7p qf7 orata_probe
xps8 VDD VSS s8p ps8 orata_probe
xqs8 VDD VSS s8n qs8 orata_probe
xpf8 VDD VSS f8n pf8 orata_probe
xqf8 VDD VSS f8p qf8 orata_probe
xps9 VDD VSS s9p ps9 orata_probe
xqs9 VDD VSS s9n qs9 orata_probe
xpf9 VDD VSS f9n pf9 orata_probe
xqf9 VDD VSS f9p qf9 orata_probe
xps10 VDD VSS s10p ps10 orata_probe
xqs10 VDD VSS s10n qs10 orata_probe
xpf10 VDD VSS f10n pf10 orata_probe
xqf10 VDD VSS f10p qf10 orata_probe
xps11 VDD VSS s11p ps11 orata_probe
xqs11 VDD VSS s11n qs11 orata_probe
xpf11 VDD VSS f11n pf11 orata_probe
xqf11 VDD VSS f11p qf11 orata_probe
xps12 VDD VSS s12p ps12 orata_probe
xqs12 VDD VSS s12n qs12 orata_probe
xpf12 VDD VSS f12n pf12 orata_probe
xqf12 VDD VSS f12p qf12 orata_probe
xq0 VDD VSS s0n qs0 orata_probe
xf0 VDD VSS f0n pf0 orata_probe  $ load twin of xq0
xps13 VDD VSS s13p ps13 orata_probe
xqs13 VDD VSS s13n qs13 orata_probe
xpf13 VDD VSS f13n pf13 orata_probe
xqf13 VDD VSS f13p qf13 orata_probe
xps14 VDD VSS s14p ps14 orata_probe
xqs14 VDD VSS s14n qs14 orata_probe

* CROSSOVER DETECTORS
* Each stage has a mutual-exclusion element between the fast and the slow arrival, so a
* near tie resolves instead of leaving a runt pulse. The filter passes a grant only once
* the two NAND outputs have separated by a threshold.
xma1 pf1 mb1 VSS VSS VDD VDD ma1 sky130_fd_sc_hd__nand2_1
xmb1 qs1 ma1 VSS VSS VDD VDD mb1 sky130_fd_sc_hd__nand2_1
xgp1 g1 ma1 mb1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xgn1 g1 ma1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xma2 pf2 mb2 VSS VSS VDD VDD ma2 sky130_fd_sc_hd__nand2_1
xmb2 qs2 ma2 VSS VSS VDD VDD mb2 sky130_fd_sc_hd__nand2_1
xgp2 g2 ma2 mb2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xgn2 g2 ma2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xma3 pf3 mb3 VSS VSS VDD VDD ma3 sky130_fd_sc_hd__nand2_1
xmb3 qs3 ma3 VSS VSS VDD VDD mb3 sky130_fd_sc_hd__nand2_1
xgp3 g3 ma3 mb3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xgn3 g3 ma3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xma4 pf4 mb4 VSS VSS VDD VDD ma4 sky130_fd_sc_hd__nand2_1
xmb4 qs4 ma4 VSS VSS VDD VDD mb4 sky130_fd_sc_hd__nand2_1
xgp4 g4 ma4 mb4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xgn4 g4 ma4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xma5 pf5 mb5 VSS VSS VDD VDD ma5 sky130_fd_sc_hd__nand2_1
xmb5 qs5 ma5 VSS VSS VDD VDD mb5 sky130_fd_sc_hd__nand2_1
xgp5 g5 ma5 mb5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xgn5 g5 ma5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xma6 pf6 mb6 VSS VSS VDD VDD ma6 sky130_fd_sc_hd__nand2_1
xmb6 qs6 ma6 VSS VSS VDD VDD mb6 sky130_fd_sc_hd__nand2_1
xgp6 g6 ma6 mb6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xgn6 g6 ma6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xma7 pf7 mb7 VSS VSS VDD VDD ma7 sky130_fd_sc_hd__nand2_1
xmb7 qs7 ma7 VSS VSS VDD VDD mb7 sky130_fd_sc_hd__nand2_1
xgp7 g7 ma7 mb7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xgn7 g7 ma7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xma8 pf8 mb8 VSS VSS VDD VDD ma8 sky130_fd_sc_hd__nand2_1
xmb8 qs8 ma8 VSS VSS VDD VDD mb8 sky130_fd_sc_hd__nand2_1
xgp8 g8 ma8 mb8 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xgn8 g8 ma8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xma9 pf9 mb9 VSS VSS VDD VDD ma9 sky130_fd_sc_hd__nand2_1
xmb9 qs9 ma9 VSS VSS VDD VDD mb9 sky130_fd_sc_hd__nand2_1
xgp9 g9 ma9 mb9 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xgn9 g9 ma9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xma10 pf10 mb10 VSS VSS VDD VDD ma10 sky130_fd_sc_hd__nand2_1
xmb10 qs10 ma10 VSS VSS VDD VDD mb10 sky130_fd_sc_hd__nand2_1
xgp10 g10 ma10 mb10 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xgn10 g10 ma10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xma11 pf11 mb11 VSS VSS VDD VDD ma11 sky130_fd_sc_hd__nand2_1
xmb11 qs11 ma11 VSS VSS VDD VDD mb11 sky130_fd_sc_hd__nand2_1
xgp11 g11 ma11 mb11 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xgn11 g11 ma11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xma12 pf12 mb12 VSS VSS VDD VDD ma12 sky130_fd_sc_hd__nand2_1
xmb12 qs12 ma12 VSS VSS VDD VDD mb12 sky130_fd_sc_hd__nand2_1
xgp12 g12 ma12 mb12 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xgn12 g12 ma12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* FIRST CROSSOVER
* The grant of stage k passes the slow edge of stage k + 2, which comes 2 ts after the
* slow edge of stage k. STOP2 - START2 is then (k + 1) ts plus a constant, whatever the
* lead at the crossover, so each stair is flat and one VCO2 step long. A grant near a tie
* has 2 ts to resolve: with one stage its late grants still moved STOP2 by up to 90 ps at
* the end of each stair. START2 is taken from the first replica cell, about 3.6 ts before
* the slow chain input, because VCO2 needs about 500 ps from RUN to its first steady edge
* and the first stair must clear that.
xe0 VDD qr1n VSS VSS VDD VDD e0 sky130_fd_sc_hd__and2_1  $ stage-0 replica, early
xe1 g1 qs3 VSS VSS VDD VDD e1 sky130_fd_sc_hd__and2_1
xe2 g2 qs4 VSS VSS VDD VDD e2 sky130_fd_sc_hd__and2_1
xe3 g3 qs5 VSS VSS VDD VDD e3 sky130_fd_sc_hd__and2_1
xe4 g4 qs6 VSS VSS VDD VDD e4 sky130_fd_sc_hd__and2_1
xe5 g5 qs7 VSS VSS VDD VDD e5 sky130_fd_sc_hd__and2_1
xe6 g6 qs8 VSS VSS VDD VDD e6 sky130_fd_sc_hd__and2_1
xe7 g7 qs9 VSS VSS VDD VDD e7 sky130_fd_sc_hd__and2_1
xe8 g8 qs10 VSS VSS VDD VDD e8 sky130_fd_sc_hd__and2_1
xe9 g9 qs11 VSS VSS VDD VDD e9 sky130_fd_sc_hd__and2_1
xe10 g10 qs12 VSS VSS VDD VDD e10 sky130_fd_sc_hd__and2_1
xe11 g11 qs13 VSS VSS VDD VDD e11 sky130_fd_sc_hd__and2_1
xe12 g12 qs14 VSS VSS VDD VDD e12 sky130_fd_sc_hd__and2_1
xh1 e1 e2 e3 e4 VSS VSS VDD VDD h1 sky130_fd_sc_hd__nor4_1
xh2 e5 e6 e7 e8 VSS VSS VDD VDD h2 sky130_fd_sc_hd__nor4_1
xh3 e9 e10 e11 e12 VSS VSS VDD VDD h3 sky130_fd_sc_hd__nor4_1
xbd qs14 VSS VSS VDD VDD bd sky130_fd_sc_hd__dlygate4sd1_1  $ backstop after the last stair
xbk bd VDD VSS VSS VDD VDD bk sky130_fd_sc_hd__nand2_1
xstop h1 h2 h3 bk VSS VSS VDD VDD setstop sky130_fd_sc_hd__and4_1
xh0 e0 VSS VSS VSS VSS VSS VDD VDD h0 sky130_fd_sc_hd__nor4_1
xstart h0 VDD VDD VDD VSS VSS VDD VDD setstart sky130_fd_sc_hd__and4_1

* OUTPUT LATCHES
xclr CLR VSS VSS VDD VDD clrb sky130_fd_sc_hd__inv_1
* CLR masks the set inputs, so a detector still active when CLR comes can't hold the
* latches set once CLR has gone.
xmstop setstop CLR VSS VSS VDD VDD setstopm sky130_fd_sc_hd__or2_1
xmstart setstart CLR VSS VSS VDD VDD setstartm sky130_fd_sc_hd__or2_1
xlstopa setstopm stopb VSS VSS VDD VDD stopq sky130_fd_sc_hd__nand2_1
xlstopb stopq clrb VSS VSS VDD VDD stopb sky130_fd_sc_hd__nand2_1
xostop stopq VSS VSS VDD VDD STOP2 sky130_fd_sc_hd__buf_2
xlstarta setstartm startb VSS VSS VDD VDD startq sky130_fd_sc_hd__nand2_1
xlstartb startq clrb VSS VSS VDD VDD startb sky130_fd_sc_hd__nand2_1
* START2 goes straight to its buffer. With two inverters more, about half a VCO2 step,
* PD2 sampled next to one of its flip points at ss_cold once VCO2 ran at the stairs' step.
xostart startq VSS VSS VDD VDD START2 sky130_fd_sc_hd__buf_2
xend ps14 VSS VSS VDD VDD END sky130_fd_sc_hd__inv_2

.ends orata_tda_core
