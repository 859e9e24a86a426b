* orata_tda_slice: one chain stage as drawn, a delay cell with a probe on each output
.subckt orata_tda_slice VDD VSS NB HOLD INP INN OUTP OUTN QP QN
xcell VDD VSS NB INP INN OUTP OUTN HOLD orata_dcell
xprobep VDD VSS OUTP QP orata_probe
xproben VDD VSS OUTN QN orata_probe
.ends orata_tda_slice

* orata_tda_chain: three abutted slices, each output pair driving the next stage
.subckt orata_tda_chain VDD VSS NB HOLD INP INN OUTP OUTN QP1 QN1 QP2 QN2 QP3 QN3
xs1 VDD VSS NB HOLD INP INN s1p s1n QP1 QN1 orata_tda_slice
xs2 VDD VSS NB HOLD s1p s1n s2p s2n QP2 QN2 orata_tda_slice
xs3 VDD VSS NB HOLD s2p s2n OUTP OUTN QP3 QN3 orata_tda_slice
.ends orata_tda_chain
