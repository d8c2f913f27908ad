HCI PUF column, oxide safety, start-up and well bias over three power-up orders

.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "oxide_column.spice"
.include "../column/hcipuf_element.spice"
.include "sequencer_cosim.spice"
.param vdd=1.8 vddh=3.3 vstress=2.8
.options klu method=gear

* Supply ramps
* The fastest ramps that the power sequence allows at power-up. Every supply
* falls within 0.5 us at power-down.
.param ramp_vddh=2u ramp_vstress=2u ramp_vdd=0.5u fall=0.5u gap=0.1u

* Timeline
* Phase 1 raises VDDH, VSTRESS and then VDD, so that VDD passes the clamp's
* trip with VSTRESS present. It runs a whole reinforcement (code 0) with its
* release edge and one evaluation, and powers down. Phase 2 raises VDDH, VDD
* and then VSTRESS, aborts a stress by reset, loses VDD in the next stress
* with rst_n held high, brings VDD back and powers down. Phase 3 ramps VDD
* with VDDH, adds VSTRESS and powers down with the sequencer in reset.
* Three cycles into each stress the clock stops for rail_wait while the rail
* rises, and the stress goes on when it resumes. The sequencer holds its state
* and no column node sees the clock, so the wait stands for the idle cycles of
* a longer stress code. The abort and the VDD loss come 1.5 cycles after the
* clock resumes, 445 ns after rail_on rises, when the rail is up at every
* corner. The evaluation waits 15.5 cycles after the reinforcement, because
* the inputs recover from each firing with a time constant near 100 ns and
* the evaluation's write sets the largest pair at tt.
.param cycle=10n rail_wait=400n
.param p1_vddh=0.1u p1_vstress={p1_vddh+ramp_vddh+gap} p1_vdd={p1_vstress+ramp_vstress+gap}
.param burst_1={p1_vdd+ramp_vdd+gap} clock_1={burst_1+gap}
.param release_1={clock_1+4.5*cycle} start_1={clock_1+12.5*cycle}
.param resume_1={clock_1+21*cycle+rail_wait}
.param eval_1={resume_1+33.5*cycle} reset_1={resume_1+43.5*cycle} down_1={resume_1+48*cycle}
.param p2_vddh={down_1+3*fall+3*gap}
.param p2_vdd={p2_vddh+ramp_vddh+gap} p2_vstress={p2_vdd+ramp_vdd+gap}
.param burst_2={p2_vstress+ramp_vstress+gap} clock_2={burst_2+gap}
.param release_2={clock_2+4.5*cycle} start_2={clock_2+12.5*cycle}
.param resume_2={clock_2+21*cycle+rail_wait}
.param abort_2={resume_2+1.5*cycle} release_2b={resume_2+7.5*cycle} start_2b={resume_2+15.5*cycle}
.param resume_2b={resume_2+24*cycle+rail_wait}
.param loss_2={resume_2b+1.5*cycle} back_2={loss_2+300n}
.param down_2={back_2+100n+20*cycle}
.param p3={down_2+3*fall+3*gap}
.param p3_vstress={p3+ramp_vddh+gap} down_3={p3_vstress+ramp_vstress+gap}
.param stop={down_3+3*fall+3*gap}

* Supplies through their force lines
* VSTRESS comes from the tester through 10 nH and 1 ohm of force line.
* VDD falls within 100 ns when it is lost during the stress of phase 2, and
* returns 200 ns later within 100 ns.
vvddh vddh_force 0 pwl(0 0
+ {p1_vddh} 0 {p1_vddh+ramp_vddh} {vddh} {down_1+2*fall+2*gap} {vddh} {down_1+3*fall+2*gap} 0
+ {p2_vddh} 0 {p2_vddh+ramp_vddh} {vddh} {down_2+2*fall+2*gap} {vddh} {down_2+3*fall+2*gap} 0
+ {p3} 0 {p3+ramp_vddh} {vddh} {down_3+2*fall+2*gap} {vddh} {down_3+3*fall+2*gap} 0)
rvddh vddh_force vddh 0.5
vvdd vdd_force 0 pwl(0 0
+ {p1_vdd} 0 {p1_vdd+ramp_vdd} {vdd} {down_1+fall+gap} {vdd} {down_1+2*fall+gap} 0
+ {p2_vdd} 0 {p2_vdd+ramp_vdd} {vdd}
+ {loss_2} {vdd} {loss_2+100n} 0 {back_2} 0 {back_2+100n} {vdd}
+ {down_2+fall+gap} {vdd} {down_2+2*fall+gap} 0
+ {p3} 0 {p3+ramp_vddh} {vdd} {down_3+fall+gap} {vdd} {down_3+2*fall+gap} 0)
rvdd vdd_force vdd 0.5
vvstress vstress_force 0 pwl(0 0
+ {p1_vstress} 0 {p1_vstress+ramp_vstress} {vstress} {down_1} {vstress} {down_1+fall} 0
+ {p2_vstress} 0 {p2_vstress+ramp_vstress} {vstress} {down_2} {vstress} {down_2+fall} 0
+ {p3_vstress} 0 {p3_vstress+ramp_vstress} {vstress} {down_3} {vstress} {down_3+fall} 0)
lvstress vstress_force vstress_line 10n
rvstress vstress_line vstress 1
vvss vss 0 0

* Shared inputs at mid-rail
* The divider follows VDD through every power-up order. A 2 mV difference
* lets the identical elements decide at once, and its sign changes between
* stresses so that both sides are stressed during the run.
rmid_top vdd mid 20k
rmid_bottom mid vss 20k
voffset1 in1_force mid pwl(0 1m {clock_2} 1m {clock_2+0.1n} -1m {start_2b-5n} -1m {start_2b-4.9n} 1m)
voffset2 mid in2_force pwl(0 1m {clock_2} 1m {clock_2+0.1n} -1m {start_2b-5n} -1m {start_2b-4.9n} 1m)
rin1 in1_force in1 200
rin2 in2_force in2 200
cin1 in1 vss 10p
cin2 in2 vss 10p

* Clock, 100 MHz
* Three cycles after VDD comes up bring the cosimulated sequencer into its
* reset state, which it otherwise reaches only at its first clock edge. The
* clock stops for the rail wait of each stress. It also stops while VDD is
* absent, from 100 ns after the VDD loss until VDD starts to return, because
* power_good holds the sequencer in reset and the clock buffer is unpowered.
* It then runs 20 cycles past the return.
vclk_10 clk1 0 pulse(0 {vdd} {burst_1} 100p 100p 4.9n {cycle} 3)
vclk_1 clk2 clk1 pulse(0 {vdd} {clock_1} 100p 100p 4.9n {cycle} 21)
vclk_1b clk3 clk2 pulse(0 {vdd} {resume_1} 100p 100p 4.9n {cycle} 48)
vclk_20 clk4 clk3 pulse(0 {vdd} {burst_2} 100p 100p 4.9n {cycle} 3)
vclk_2 clk5 clk4 pulse(0 {vdd} {clock_2} 100p 100p 4.9n {cycle} 21)
vclk_2b clk6 clk5 pulse(0 {vdd} {resume_2} 100p 100p 4.9n {cycle} 24)
vclk_2c clk7 clk6 pulse(0 {vdd} {resume_2b} 100p 100p 4.9n {cycle} 12)
vclk_2d clk_force clk7 pulse(0 {vdd} {back_2} 100p 100p 4.9n {cycle} 30)
rclk clk_force clk 50

* Reset, start and evaluation
* rst_n stays high from the release after the abort until power-down 2,
* through the VDD loss.
vrst rst_force 0 pwl(0 0 {release_1} 0 {release_1+0.1n} {vdd} {reset_1} {vdd} {reset_1+0.1n} 0
+ {release_2} 0 {release_2+0.1n} {vdd} {abort_2} {vdd} {abort_2+0.1n} 0
+ {release_2b} 0 {release_2b+0.1n} {vdd} {down_2} {vdd} {down_2+0.1n} 0)
rrst rst_force rst_n 50
vstart start_force 0 pwl(0 0 {start_1} 0 {start_1+0.1n} {vdd} {start_1+100n} {vdd} {start_1+100.1n} 0
+ {start_2} 0 {start_2+0.1n} {vdd} {start_2+100n} {vdd} {start_2+100.1n} 0
+ {start_2b} 0 {start_2b+0.1n} {vdd} {start_2b+100n} {vdd} {start_2b+100.1n} 0)
rstart start_force start 50
veval eval_force 0 pwl(0 0 {eval_1} 0 {eval_1+0.1n} {vdd} {eval_1+100n} {vdd} {eval_1+100.1n} 0)
reval eval_force eval 50

* Stress code 0
rcode0 vss code0 1k
rcode1 vss code1 1k
rcode2 vss code2 1k
rcode3 vss code3 1k

* Pace the decisions
* A 12.5 GHz burst into an RC holds the time step near 20 ps from a cycle
* before the clock edge that fires the elements until a cycle after it. Each
* burst is ended by a second source in antiphase, 125 periods later.
.param pace_freq=12.5g pace_span=10n
vpace_a1 pace1 0 sin(0 0.1 {pace_freq} {start_1+4n} 0 0)
vpace_a2 pace2 pace1 sin(0 0.1 {pace_freq} {start_1+4n+pace_span} 0 180)
vpace_e1 pace3 pace2 sin(0 0.1 {pace_freq} {eval_1+4n} 0 0)
vpace_e2 pace4 pace3 sin(0 0.1 {pace_freq} {eval_1+4n+pace_span} 0 180)
vpace_b1 pace5 pace4 sin(0 0.1 {pace_freq} {start_2+4n} 0 0)
vpace_b2 pace6 pace5 sin(0 0.1 {pace_freq} {start_2+4n+pace_span} 0 180)
vpace_c1 pace7 pace6 sin(0 0.1 {pace_freq} {start_2b+4n} 0 0)
vpace_c2 pace8 pace7 sin(0 0.1 {pace_freq} {start_2b+4n+pace_span} 0 180)
rpace pace8 pace_rc 100
cpace pace_rc 0 10f

* Mark the quiet readings
* Where no clock runs the step grows to 20 ns. A breakpoint at each end of
* the last 20 ns before such an edge of the well reading restarts the step
* there, so that each average has several points in its window. The windows
* before the abort and the VDD loss start 7 ns before the clock resumes and are
* marked too. Where the clock runs its edges keep the step short.
vmark_quiet mark_quiet 0 pwl(0 0 {p1_vstress-22n} 0 {p1_vstress-2n} 0 {p1_vdd-22n} 0 {p1_vdd-2n} 0
+ {burst_1-22n} 0 {burst_1-2n} 0 {down_1+fall+gap-22n} 0 {down_1+fall+gap-2n} 0
+ {down_1+2*fall+2*gap-22n} 0 {down_1+2*fall+2*gap-2n} 0 {p2_vdd-22n} 0 {p2_vdd-2n} 0
+ {p2_vstress-22n} 0 {p2_vstress-2n} 0 {burst_2-22n} 0 {burst_2-2n} 0 {abort_2-22n} 0 {abort_2-2n} 0
+ {loss_2-22n} 0 {loss_2-2n} 0 {back_2-22n} 0 {back_2-2n} 0
+ {down_2+fall+gap-22n} 0 {down_2+fall+gap-2n} 0
+ {down_2+2*fall+2*gap-22n} 0 {down_2+2*fall+2*gap-2n} 0 {p3_vstress-22n} 0 {p3_vstress-2n} 0
+ {down_3-22n} 0 {down_3-2n} 0 {down_3+fall+gap-22n} 0 {down_3+fall+gap-2n} 0
+ {down_3+2*fall+2*gap-22n} 0 {down_3+2*fall+2*gap-2n} 0)
rmark_quiet mark_quiet 0 1k

* Mark the VSTRESS ramps
* A breakpoint 1 ns before each VSTRESS ramp keeps the step short as the ramp
* starts, so that the first ringing of the force line, which sets the
* start-up peak, is read alike in every power-up order.
vmark_vstress mark_vstress 0 pwl(0 0 {p1_vstress-1n} 0 {p2_vstress-1n} 0 {p3_vstress-1n} 0)
rmark_vstress mark_vstress 0 1k

* Column and sequencer
* The column comes from oxide_column.spice, which benches/oxide_column.tcl
* writes from the column netlist: every element here has the same netlist,
* nets and inputs, so two are simulated and the other fourteen are copies of
* their currents into every shared net, and of their outputs.
xcol in1 in2 saen_in capture_in isolate_in stress_in rail_on power_good
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ vdd vddh vstress vss hcipuf_column
xseq clk rst_n power_good start eval code0 code1 code2 code3
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ saen_in capture_in isolate_in stress_in rail_on
+ resp0 resp1 resp2 resp3 resp4 resp5 resp6 resp7 resp8 resp9 resp10 resp11 resp12 resp13 resp14 resp15
+ valid busy vdd vss hcipuf_sequencer_cosim

* Start every shifter selected
* With VDD absent the clamp alone must keep the rail gate off and the elements
* isolated, so the shifters start in their worst state (the element shifters
* selected, the rail gate latched on).
.ic v(xcol.xgate.off_h)=0 v(xcol.xgate.on_h)=0.3
.ic v(xcol.xe0.xcell.g1)=0 v(xcol.xe0.xcell.h1)=0.3 v(xcol.xe0.xcell.g2)=0 v(xcol.xe0.xcell.h2)=0.3
.ic v(xcol.xe1.xcell.g1)=0 v(xcol.xe1.xcell.h1)=0.3 v(xcol.xe1.xcell.g2)=0 v(xcol.xe1.xcell.h2)=0.3

* Start the two simulated elements' latches in opposite states
* The polarity and response latches have no reset, so each powers up in the
* state that small asymmetries pick, and a latch that the first capture
* or write flips sees larger pairs than one that it confirms (design note
* "Oxide bench: latches start one way").
* The column's elements are simulated as two, each standing for eight (design
* note "Oxide bench: run time"), and 0.3 V on one side of each latch at t = 0
* tips it as VDD rises, so that each latch starts one way in xe0 and the other
* way in xe1. The run checks the polarity latches before the first firing and
* prints the response latches; at fast both response latches power up with q
* high whatever their start.
.ic v(xcol.xe0.xcell.p1)=0.3 v(xcol.xe0.xcell.p2)=0 v(xcol.xe0.xcell.xoutput_q)=0.3 v(xcol.xe0.xcell.xoutput_qb)=0
.ic v(xcol.xe1.xcell.p1)=0 v(xcol.xe1.xcell.p2)=0.3 v(xcol.xe1.xcell.xoutput_q)=0 v(xcol.xe1.xcell.xoutput_qb)=0.3

* Event times for the measures
.csparam p1_vstress={p1_vstress} p1_vdd={p1_vdd} release_1={release_1} start_1={start_1}
.csparam eval_1={eval_1} reset_1={reset_1} down_1={down_1}
.csparam p2_vddh={p2_vddh} p2_vdd={p2_vdd} p2_vstress={p2_vstress} release_2={release_2} start_2={start_2}
.csparam abort_2={abort_2} release_2b={release_2b} start_2b={start_2b} loss_2={loss_2} back_2={back_2}
.csparam down_2={down_2} p3={p3} p3_vstress={p3_vstress} down_3={down_3} stop={stop}
.csparam ramp_vstress={ramp_vstress} ramp_vdd={ramp_vdd} fall={fall} gap={gap} vddh_level={vddh} vdd_level={vdd}

* Nets for the supply figures and the event checks
.save i(vvddh) i(vvstress) v(vstress) v(xcol.vrail) v(rst_n) v(busy)

.control
set num_threads=1
tran 20p $&stop 0 20n

* Every reading starts from a value that no signal takes, because a measure
* that finds nothing leaves the old value in place.
let missing = -1e30

* Check that the initial conditions held
* They hold only through an operating point that converged. With a failed one
* ngspice starts from its last try, and the shifters and latches would not
* start as the bench means them to.
* A vector that is missing leaves its reading at the missing value.
let start_h1_a = missing
let start_h1_b = missing
let start_p1_a = missing
let start_h1_a = v(xcol.xe0.xcell.h1)[0]
let start_h1_b = v(xcol.xe1.xcell.h1)[0]
let start_p1_a = v(xcol.xe0.xcell.p1)[0]
if abs(start_h1_a - 0.3) > 0.01 or abs(start_h1_b - 0.3) > 0.01 or abs(start_p1_a - 0.3) > 0.01
  echo "error: the initial conditions did not hold at t = 0 (h1 $&start_h1_a and $&start_h1_b V, p1 $&start_p1_a V)"
  quit 1
end

* Check that the two simulated elements' polarity latches start in opposite states
* Read just before the first start, with VDD up and no firing yet. The
* response latches are printed, unjudged: at fast q powers up high in both
* elements even from 1.8 V on qb at t = 0, so there only the state that the
* circuit picks is simulated, as in a column of sixteen alike elements.
let before_start = start_1 - 5n
let latch_half = 0.5 * vdd_level
let p1_a = missing
let p1_b = missing
let q_a = missing
let q_b = missing
meas tran p1_a find v(xcol.xe0.xcell.p1) at=$&before_start
meas tran p1_b find v(xcol.xe1.xcell.p1) at=$&before_start
meas tran q_a find v(xcol.xe0.xcell.xoutput_q) at=$&before_start
meas tran q_b find v(xcol.xe1.xcell.xoutput_q) at=$&before_start
if p1_a < -1 or p1_b < -1 or q_a < -1 or q_b < -1
  echo "error: no latch reading before the first start"
  quit 1
end
echo "latches: before the first start p1 reads $&p1_a and $&p1_b V, q reads $&q_a and $&q_b V (xe0, xe1)"
if p1_a < latch_half or p1_b > latch_half
  echo "error: the polarity latches of xe0 and xe1 did not start in opposite states"
  quit 1
end
if (q_a > latch_half) eq (q_b > latch_half)
  echo "latches: the response latches of xe0 and xe1 started alike, as the circuit picks"
end

* Check that each stress reached the rail before its end
* The abort and the VDD loss must find the rail up at every corner.
let rail_1 = missing
let rail_abort = missing
let rail_loss = missing
let before_abort = abort_2 - 1n
let before_loss = loss_2 - 1n
meas tran rail_1 max v(xcol.vrail) from=$&start_1 to=$&eval_1
meas tran rail_abort find v(xcol.vrail) at=$&before_abort
meas tran rail_loss find v(xcol.vrail) at=$&before_loss
if rail_1 < 2.5 or rail_abort < 2.5 or rail_loss < 2.5
  echo "error: a stress did not reach the rail (phase 1 $&rail_1 V, abort $&rail_abort V, VDD loss $&rail_loss V)"
  quit 1
end
echo "stress: vrail at most $&rail_1 V in phase 1, $&rail_abort V before the abort, $&rail_loss V before the VDD loss"

* Set the stress drain readings
* Each stress window is read once with the rail up: 10 ns before the rail of
* phase 1 falls through 1.4 V, and 1 ns before the abort and the VDD loss.
* Every selected drain must sit in the window of the stress_vds_selected row.
let rail_end_1 = missing
meas tran rail_end_1 when v(xcol.vrail)=1.4 fall=1
if rail_end_1 < 0
  echo "error: the rail of phase 1 never fell"
  quit 1
end
let stress_reads = vector(3)
let stress_reads[0] = rail_end_1 - 10n
let stress_reads[1] = before_abort
let stress_reads[2] = before_loss
let vds_floor = 2.4
let vds_ceiling = 2.9

* Check that the rail stays down once VDD returns with rst_n high
* Without a power-on reset the sequencer resumes its stress within a cycle
* of VDD passing the rail gate's trip.
let back_from = back_2 + 100n
let back_to = down_2 - 1n
let rail_back = missing
let busy_back = missing
meas tran rail_back max v(xcol.vrail) from=$&back_from to=$&back_to
meas tran busy_back max v(busy) from=$&back_from to=$&back_to
if rail_back < -1 or busy_back < -1
  echo "error: no rail or busy reading after VDD returned"
  quit 1
end
echo "power-on reset: vrail at most $&rail_back V and busy at most $&busy_back V from 100 ns after VDD returned"
if rail_back > 0.5
  echo "error: the rail returned after the VDD loss with rst_n high"
  quit 1
end

* Find the start-up current of VSTRESS, sequencer in reset
* Each window runs from the first supply step of a phase to its release.
let stress_current = abs(i(vvstress))
let startup_1 = missing
let startup_2 = missing
let startup_3 = missing
let from_2 = p2_vddh - gap
meas tran startup_1 max stress_current from=0 to=$&release_1
meas tran startup_2 max stress_current from=$&from_2 to=$&release_2
meas tran startup_3 max stress_current from=$&p3 to=$&down_3
if startup_1 < 0 or startup_2 < 0 or startup_3 < 0
  echo "error: the start-up windows were not found"
  quit 1
end
echo "start-up: VSTRESS peak $&startup_1 A (VDDH, VSTRESS, VDD), $&startup_2 A (VDDH, VDD, VSTRESS), $&startup_3 A (VDD with VDDH, VSTRESS)"
let startup_vstress_ua = 1e6 * startup_1 / 16
if startup_2 > startup_1
  let startup_vstress_ua = 1e6 * startup_2 / 16
end
if startup_3 > startup_2 and startup_3 > startup_1
  let startup_vstress_ua = 1e6 * startup_3 / 16
end

* Read VSTRESS at every rail edge
* The rail rises over some 200 ns and falls within nanoseconds, so a rising
* edge is read from 300 ns before its 1.4 V crossing to 100 ns after it, and
* a falling edge from 20 ns before to 200 ns after. Positive current is drawn
* from the tester, negative current is pushed back into it.
let pin_limit = vddh_level + 0.3
let edge = 1
while edge le 3
  let rail_rise = missing
  let rail_fall = missing
  meas tran rail_rise when v(xcol.vrail)=1.4 rise=$&edge
  meas tran rail_fall when v(xcol.vrail)=1.4 fall=$&edge
  if rail_rise < 0 or rail_fall < 0
    echo "error: rail edge $&edge was not found"
    quit 1
  end
  let rise_from = rail_rise - 300n
  let rise_to = rail_rise + 100n
  let fall_from = rail_fall - 20n
  let fall_to = rail_fall + 200n
  let drawn = missing
  let returned = missing
  let pin_high = missing
  meas tran drawn min i(vvstress) from=$&rise_from to=$&rise_to
  meas tran returned max i(vvstress) from=$&rise_from to=$&rise_to
  meas tran pin_high max v(vstress) from=$&rise_from to=$&rise_to
  if drawn < -1e29 or returned < -1e29 or pin_high < -1e29
    echo "error: no VSTRESS reading at rail edge $&edge rising"
    quit 1
  end
  let drawn_ma = -1e3 * drawn
  let returned_ma = 1e3 * returned
  let edge_us = 1e6 * rail_rise
  echo "rail edge $&edge rises at $&edge_us us: VSTRESS draws up to $&drawn_ma mA, returns up to $&returned_ma mA, pin at most $&pin_high V"
  if pin_high > pin_limit
    echo "rail edge $&edge rises with the VSTRESS pin above VDDH + 0.3 V"
  end
  let drawn = missing
  let returned = missing
  let pin_high = missing
  meas tran drawn min i(vvstress) from=$&fall_from to=$&fall_to
  meas tran returned max i(vvstress) from=$&fall_from to=$&fall_to
  meas tran pin_high max v(vstress) from=$&fall_from to=$&fall_to
  if drawn < -1e29 or returned < -1e29 or pin_high < -1e29
    echo "error: no VSTRESS reading at rail edge $&edge falling"
    quit 1
  end
  let drawn_ma = -1e3 * drawn
  let returned_ma = 1e3 * returned
  let edge_us = 1e6 * rail_fall
  echo "rail edge $&edge falls at $&edge_us us: VSTRESS draws up to $&drawn_ma mA, returns up to $&returned_ma mA, pin at most $&pin_high V"
  if pin_high > pin_limit
    echo "rail edge $&edge falls with the VSTRESS pin above VDDH + 0.3 V"
  end
  let edge = edge + 1
end

* Find the current into VDDH at the end of each quiet interval
* Each interval is a supply step or a held mode. Its last 20 ns before the
* next edge are averaged, when the charge of every kicked node has returned
* and only a forward-biased junction still drives current into VDDH.
let wait_1 = p1_vdd + ramp_vdd + gap
let off_1 = down_1 + fall + gap
let off_1h = off_1 + fall + gap
let wait_2 = p2_vstress + ramp_vstress + gap
let off_2 = down_2 + fall + gap
let off_2h = off_2 + fall + gap
let off_3 = down_3 + fall + gap
let off_3h = off_3 + fall + gap
let stress_1_end = missing
meas tran stress_1_end when v(xcol.vrail)=1.4 fall=1
let ends = vector(28)
let ends[0] = p1_vstress
let ends[1] = p1_vdd
let ends[2] = wait_1
let ends[3] = release_1
let ends[4] = start_1
let ends[5] = stress_1_end
let ends[6] = eval_1
let ends[7] = reset_1
let ends[8] = down_1
let ends[9] = off_1
let ends[10] = off_1h
let ends[11] = p2_vdd
let ends[12] = p2_vstress
let ends[13] = wait_2
let ends[14] = release_2
let ends[15] = start_2
let ends[16] = abort_2
let ends[17] = release_2b
let ends[18] = start_2b
let ends[19] = loss_2
let ends[20] = back_2
let ends[21] = down_2
let ends[22] = off_2
let ends[23] = off_2h
let ends[24] = p3_vstress
let ends[25] = down_3
let ends[26] = off_3
let ends[27] = off_3h
let well_max = missing
let well_at = -1
let k = 0
while k lt length(ends)
  let quiet_from = ends[k] - 22n
  let quiet_to = ends[k] - 2n
  let quiet = missing
  meas tran quiet avg i(vvddh) from=$&quiet_from to=$&quiet_to
  if quiet < -1e29
    echo "error: no VDDH current before edge $&k"
    quit 1
  end
  if quiet > well_max
    let well_max = quiet
    let well_at = quiet_to
  end
  let k = k + 1
end
let well_forward_ua = 1e6 * well_max / 16
let well_at_us = 1e6 * well_at
let intervals = length(ends)
echo "well: largest current into VDDH at the end of $&intervals quiet intervals $&well_forward_ua uA an element, at $&well_at_us us"

* Print the peak current into VDDH, unjudged
* It counts the charge that kicked nodes return into VDDH too.
let well_peak_ua = 1e6 * vecmax(i(vvddh)) / 16
let well_peak_us = 1e6 * vecmax(time * (i(vvddh) ge vecmax(i(vvddh))))
echo "well: peak current into VDDH $&well_peak_ua uA an element, at $&well_peak_us us"
.endc

.include "oxide_watch.sp"
.include "oxide_stress.sp"

* Print the largest pair over the project's own devices beside the figure
* It leaves out the kit's standard cells, whose own nodes overshoot the
* rails at ff, and no row judges it.
.control
echo "thin_oxide_max_v = $&thin_oxide_max_v"
echo "own_oxide_max_v = $&own_oxide_max_v"
echo "startup_vstress_ua = $&startup_vstress_ua"
echo "well_forward_ua = $&well_forward_ua"
quit
.endc

.end
