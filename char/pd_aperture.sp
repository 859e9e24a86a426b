orata_pd aperture: input crossing instant at which the decision flips, against crossing level

.include ../build/corners/tt.spice
.include ../cir/orata_pd.sp

* CROSSING
* Rail-to-rail inputs with 120 ps edges (15 mV/ps at 1.8 V). INN starts falling early or
* late by the amount that makes the two edges cross at the level cross.
.param cross={vdd/2} shift=0 edge=120p tclock=1n
.param rise_start={tclock + shift - cross/vdd*edge}
.param fall_start={tclock + shift - (1 - cross/vdd)*edge}

* SUPPLIES AND CLOCK
vsup vsup 0 {vdd}
vstop stop 0 pulse(0 {vdd} {tclock-100p} 50p 50p 1n 4n)
xclock stop 0 0 vsup vsup clk sky130_fd_sc_hd__buf_4

* DEVICE UNDER TEST AND LOADS
vinp inp 0 pwl(0 0 {rise_start} 0 {rise_start+edge} {vdd})
vinn inn 0 pwl(0 {vdd} {fall_start} {vdd} {fall_start+edge} 0)
xdut vsup 0 clk inp inn q qb xdut_dec orata_pd
xfar1 vsup 0 clk inp inn far1_q far1_qb xfar1_dec orata_pd
xfar2 vsup 0 clk inp inn far2_q far2_qb xfar2_dec orata_pd
xfar3 vsup 0 clk inp inn far3_q far3_qb xfar3_dec orata_pd
xq1 q vsup 0 0 vsup vsup q_load1 sky130_fd_sc_hd__nand2_1
xq2 q vsup 0 0 vsup vsup q_load2 sky130_fd_sc_hd__nand2_1
xqb1 qb vsup 0 0 vsup vsup qb_load1 sky130_fd_sc_hd__nand2_1
xqb2 qb vsup 0 0 vsup vsup qb_load2 sky130_fd_sc_hd__nand2_1
.ic v(q)=0 v(qb)={vdd}

.control
save clk q vsup

* BISECTION
* A late crossing leaves INP low at the sampling instant and Q low. The result is the
* crossing instant at the flip, measured from the clock's half-supply point.
tran 10p 1.6n
let vh = v(vsup)[0]/2
set half = "$&vh"
meas tran clock_edge when v(clk)=$&vh rise=1
set clock_edge = "$&clock_edge"
let value = vh - 0.3
set level_step = "$&value"
set index = 0
foreach name low mid high
  let value = 0.3 + $index*$level_step
  set level = "$&value"
  set early = -200p
  set late = 200p
  foreach step 1 2 3 4 5 6 7 8 9
    let value = ($early + $late)/2
    set middle = "$&value"
    alterparam cross = $level
    alterparam shift = $middle
    reset
    tran 10p 1.6n
    meas tran q_end find v(q) at=1.55n
    if q_end > $half
      set early = $middle
    else
      set late = $middle
    end
  end
  let value = 1e12*((1n + ($early + $late)/2) - $clock_edge)
  echo aperture_ps_$name = $&value
  let value = $index + 1
  set index = "$&value"
end
.endc
.end
