orata_pd check: decision, regeneration, offset, kickback, energy and leakage

.include ../build/corners/tt.spice
.include ../cir/orata_pd.sp

* SWEEP
.param vin=0 cm={vdd/2} clkon=1 mc=0
.param tck=1.6n tin={tck/4} tslew=20p tkick={1.5*tck+100p}
.csparam mc={mc}
.csparam tck={tck}
.csparam tin_s={tin}

* SUPPLIES
vdut vdut 0 {vdd}
vsup vsup 0 {vdd}
vref vref 0 {vdd}

* CLOCK
* One buf_4 drives the comparator under test and three others, as in PD1.
vstop stop 0 pulse(0 {vdd*clkon} {tck/2} 50p 50p {tck/2-50p} {tck})
xclock stop 0 0 vsup vsup clk sky130_fd_sc_hd__buf_4

* INPUTS
* Edges 1 to 4 see -, +, -, - so that edges 2 and 3 toggle and edge 4 holds.
vinp inp_s 0 pwl(0 {cm-vin/2} {1.5*tck-tin} {cm-vin/2} {1.5*tck-tin+tslew} {cm+vin/2}
+ {2.5*tck-tin} {cm+vin/2} {2.5*tck-tin+tslew} {cm-vin/2})
vinn inn 0 pwl(0 {cm+vin/2} {1.5*tck-tin} {cm+vin/2} {1.5*tck-tin+tslew} {cm-vin/2}
+ {2.5*tck-tin} {cm-vin/2} {2.5*tck-tin+tslew} {cm+vin/2})
vofs inp inp_s dc 0

* DEVICE UNDER TEST
xdut vdut 0 clk inp inn q qb xdut_dec orata_pd
xq1 q vsup 0 0 vsup vsup q_load1 sky130_fd_sc_hd__nand2_1
xq2 q vsup 0 0 vsup vsup q_load2 sky130_fd_sc_hd__nand2_1
xqb1 qb vsup 0 0 vsup vsup qb_load1 sky130_fd_sc_hd__nand2_1
xqb2 qb vsup 0 0 vsup vsup qb_load2 sky130_fd_sc_hd__nand2_1

* CLOCK LOAD AND KICKBACK
* Two of the other comparators sample inv_2 outputs, one pair crossing at edge 2 and
* one pair held at the rails. Copies of the drivers load comparators held in
* precharge, and the differences are the kickback.
vkick kick_in 0 pwl(0 0 {tkick-50p} 0 {tkick+10p} {vdd})
vkickb kick_inb 0 pwl(0 {vdd} {tkick-50p} {vdd} {tkick+10p} 0)
xkinp kick_in 0 0 vsup vsup kinp sky130_fd_sc_hd__inv_2
xkinn kick_inb 0 0 vsup vsup kinn sky130_fd_sc_hd__inv_2
xrinp kick_in 0 0 vref vref rinp sky130_fd_sc_hd__inv_2
xrinn kick_inb 0 0 vref vref rinn sky130_fd_sc_hd__inv_2
xhinp 0 0 0 vsup vsup hinp sky130_fd_sc_hd__inv_2
xhinn vsup 0 0 vsup vsup hinn sky130_fd_sc_hd__inv_2
xrhinp 0 0 0 vref vref rhinp sky130_fd_sc_hd__inv_2
xrhinn vref 0 0 vref vref rhinn sky130_fd_sc_hd__inv_2
xkick vsup 0 clk kinp kinn kick_q kick_qb xkick_dec orata_pd
xhold vsup 0 clk hinp hinn hold_q hold_qb xhold_dec orata_pd
xfar vsup 0 clk inp inn far_q far_qb xfar_dec orata_pd
xref vref 0 0 rinp rinn ref_q ref_qb xref_dec orata_pd
xrhold vref 0 0 rhinp rhinn rhold_q rhold_qb xrhold_dec orata_pd
.ic v(q)=0 v(qb)={vdd}

.control
save clk q qb vdut i(vdut) kinp kinn rinp rinn hinp hinn rhinp rhinn
let tck_v = tck
let tin_v = tin_s
set e1 = "$&tck_v"
let value = 0.5*tck_v + 0.45*tck_v
set t1_end = "$&value"
let value = 0.5*tck_v + 0.46*tck_v
set t1_stop = "$&value"
let value = 1.5*tck_v - tin_v
set t2 = "$&value"
let value = 2.5*tck_v - tin_v
set t3 = "$&value"
let value = 3.5*tck_v - tin_v
set t4 = "$&value"
let value = 1.5*tck_v + 0.45*tck_v
set t2_end = "$&value"
let value = 2.5*tck_v + 0.45*tck_v
set t3_end = "$&value"
let value = 3.5*tck_v + 0.45*tck_v
set t4_end = "$&value"
let value = 2.5*tck_v + 0.46*tck_v
set t3_stop = "$&value"

* OFFSET
* Bisection on a DC input at edge 1, before any reset, so a mismatch sample keeps its draw.
set low = -40m
set high = 40m
foreach step 1 2 3 4 5 6 7 8 9 10
  let value = ($low + $high)/2
  set middle = "$&value"
  alter vofs dc = $middle
  tran 10p $t1_stop
  meas tran q_end find v(q) at=$t1_end
  let vh = v(vdut)[0]/2
  if q_end > vh
    set high = $middle
  else
    set low = $middle
  end
end
let offset_mv = 1e3*($low + $high)/2
let offset_ps = offset_mv/15
echo offset_mv = $&offset_mv
echo offset_ps = $&offset_ps
alter vofs dc = 0
if mc > 0
  quit
end

* DECISION
* Edges 2 and 3 toggle Q and QB, and edge 4 repeats edge 3 to show any glitch.
foreach amplitude 1m 10m 100m
  alterparam vin = $amplitude
  reset
  tran 5p $t4_end
  let vh = v(vdut)[0]/2
  let q_rise = 1
  let qb_fall = 1
  let qb_rise = 1
  let q_fall = 1
  meas tran q_rise trig v(clk) val=$&vh td=$t2 rise=1 targ v(q) val=$&vh td=$t2 rise=1
  meas tran qb_fall trig v(clk) val=$&vh td=$t2 rise=1 targ v(qb) val=$&vh td=$t2 fall=1
  meas tran qb_rise trig v(clk) val=$&vh td=$t3 rise=1 targ v(qb) val=$&vh td=$t3 rise=1
  meas tran q_fall trig v(clk) val=$&vh td=$t3 rise=1 targ v(q) val=$&vh td=$t3 fall=1
  meas tran hold_q max v(q) from=$t4 to=$t4_end
  meas tran hold_qb min v(qb) from=$t4 to=$t4_end
  compose both values $&q_rise $&qb_fall $&qb_rise $&q_fall
  let value = 1e12*vecmax(both)
  set decision_$amplitude = "$&value"
  let value = 1e3*max(hold_q, 2*vh - hold_qb)
  set glitch_$amplitude = "$&value"
  let dec_a = 1
  let dec_b = 1
  meas tran dec_a trig v(clk) val=$&vh td=$t2 rise=1 targ v(xdut_dec) val=$&vh td=$t2 rise=1
  meas tran dec_b trig v(clk) val=$&vh td=$t3 rise=1 targ v(xdut_dec) val=$&vh td=$t3 rise=1
  let value = 1e12*max(dec_a, dec_b)
  set decided_$amplitude = "$&value"
  meas tran charge integ i(vdut) from=$t2 to=$t3
  let value = -1e15*2*vh*charge
  set energy_$amplitude = "$&value"
  meas tran t_clock when v(clk)=$&vh td=$t2 rise=1
  meas tran clock_10 when v(clk)=$&vh*0.2 td=$t2 rise=1
  meas tran clock_90 when v(clk)=$&vh*1.8 td=$t2 rise=1
  set clock_edge = "$&t_clock"
  let value = 1e12*(clock_90 - clock_10)
  set clock_rise = "$&value"
end
echo decision_ps_1mv = $decision_1m
echo decision_ps_10mv = $decision_10m
echo decision_ps_100mv = $decision_100m
echo decided_ps_1mv = $decided_1m
echo decided_ps_100mv = $decided_100m
let tau_ps = ($decision_1m - $decision_100m)/ln(100)
echo tau_ps = $&tau_ps
let glitch_mv = max($glitch_1m, max($glitch_10m, $glitch_100m))
echo glitch_mv = $&glitch_mv
echo energy_fj = $energy_10m
echo clk_rise_ps = $clock_rise

* KICKBACK
* The drivers cross half supply at the clock's half-supply instant of edge 2.
let value = $clock_edge - 20p
alterparam vin = 0
alterparam tkick = $&value
reset
tran 5p $t3
let kick_high = abs(v(hinp) - v(rhinp))
let kick_low = abs(v(hinn) - v(rhinn))
let kick_crossing = v(kinp) - v(kinn)
let free_crossing = v(rinp) - v(rinn)
meas tran kick_h max kick_high from=$t2 to=$t3
meas tran kick_l max kick_low from=$t2 to=$t3
meas tran cross_kick when kick_crossing=0 td=$t2 fall=1
meas tran cross_free when free_crossing=0 td=$t2 fall=1
let kickback_mv = 1e3*max(kick_h, kick_l)
let kick_shift_ps = 1e12*(cross_kick - cross_free)
echo kickback_mv = $&kickback_mv
echo kick_shift_ps = $&kick_shift_ps

* COMMON MODE
* Both signs at each point; a point fails if either decision is wrong at 0.45 tck.
let vh = v(vdut)[0]/2
let value = 2*vh - 0.3
set cm_top = "$&value"
set cm_fail = 0
foreach level 0.3 0.6 1.2 $cm_top
  foreach amplitude 100m 600m
    alterparam cm = $level
    alterparam vin = $amplitude
    reset
    tran 10p $t3_stop
    let vh = v(vdut)[0]/2
    meas tran q_set find v(q) at=$t2_end
    meas tran qb_set find v(qb) at=$t3_end
    if q_set < vh
      let value = $cm_fail + 1
      set cm_fail = "$&value"
      echo common mode $level V with $amplitude fails at edge 2
    end
    if qb_set < vh
      let value = $cm_fail + 1
      set cm_fail = "$&value"
      echo common mode $level V with $amplitude fails at edge 3
    end
  end
end
echo cm_fail = $cm_fail

* LEAKAGE
let value = vh
alterparam cm = $&value
alterparam vin = 0
alterparam clkon = 0
reset
tran 1n 40n
meas tran supply avg i(vdut) from=20n to=40n
let leak_na = -1e9*supply
echo leak_na = $&leak_na
.endc
.end
