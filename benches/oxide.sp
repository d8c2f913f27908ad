HCI PUF column, oxide safety, start-up and well bias over both power-up orders

.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "../column/hcipuf_column.spice"
.include "../column/hcipuf_element.spice"
.include "sequencer_cosim.spice"
.param vdd=1.8 vddh=3.3 vstress=2.8
.options klu method=gear

* Timeline
* Phase A brings VDDH up first, then VDD, then VSTRESS, runs a whole
* reinforcement (code 11) with its release edge and one evaluation, and powers
* down. Phase B ramps VDD with VDDH, adds VSTRESS, aborts a stress (code 2) by
* reset, and removes VDD in the middle of the next one before powering down.
.param cycle=10n
.param burst_a=1.8u clock_a=2.6u burst_b=8.2u clock_b=9.0u
.param release_a={clock_a+4.5*cycle} start_a={clock_a+10.5*cycle} eval_a={clock_a+214.5*cycle}
.param reset_a=5.15u
.param phase_b=7.1u ramp_b=1u
.param release_b={clock_b+4.5*cycle} start_b={clock_b+10.5*cycle}
.param abort_b={clock_b+45.5*cycle} release_b2={clock_b+57.5*cycle}
.param start_b2={clock_b+73.5*cycle} vdd_loss={clock_b+105*cycle}
.param stop_b={clock_b+120*cycle}

* Supplies through their force lines
* VDD falls within 100 ns when it is lost during the third stress.
vvddh vddh_force 0 pwl(0 0 0.1u 0 1.1u {vddh} 6.0u {vddh} 7.0u 0
+ {phase_b} 0 {phase_b+ramp_b} {vddh} 10.7u {vddh} 11.7u 0)
rvddh vddh_force vddh 0.5
vvdd vdd_force 0 pwl(0 0 1.2u 0 1.7u {vdd} 5.6u {vdd} 5.9u 0
+ {phase_b} 0 {phase_b+ramp_b*vdd/vddh} {vdd} {vdd_loss} {vdd} {vdd_loss+100n} 0)
rvdd vdd_force vdd 0.5
vvstress vstress_force 0 pwl(0 0 1.9u 0 2.4u {vstress} 5.2u {vstress} 5.5u 0
+ 8.3u 0 8.8u {vstress} 10.3u {vstress} 10.6u 0)
rvstress vstress_force vstress 1
vvss vss 0 0

* Shared inputs at mid-rail
* The divider follows VDD through both power-up orders. A 2 mV difference
* lets the identical elements decide at once, and its sign changes between
* stresses so that both sides are stressed during the run.
rmid_top vdd mid 20k
rmid_bottom mid vss 20k
voffset1 in1_force mid pwl(0 1m {clock_b} 1m {clock_b+0.1n} -1m {start_b2-5n} -1m {start_b2-4.9n} 1m)
voffset2 mid in2_force pwl(0 1m {clock_b} 1m {clock_b+0.1n} -1m {start_b2-5n} -1m {start_b2-4.9n} 1m)
rin1 in1_force in1 200
rin2 in2_force in2 200
cin1 in1 vss 10p
cin2 in2 vss 10p

* Clock, 100 MHz
* Three cycles after VDD comes up bring the cosimulated sequencer into its
* reset state, which it otherwise reaches only at its first clock edge.
vclk_a0 clk1 0 pulse(0 {vdd} {burst_a} 100p 100p 4.9n {cycle} 3)
vclk_a clk2 clk1 pulse(0 {vdd} {clock_a} 100p 100p 4.9n {cycle} 225)
vclk_b0 clk3 clk2 pulse(0 {vdd} {burst_b} 100p 100p 4.9n {cycle} 3)
vclk_b clk_force clk3 pulse(0 {vdd} {clock_b} 100p 100p 4.9n {cycle} 120)
rclk clk_force clk 50

* Reset, start and evaluation
vrst rst_force 0 pwl(0 0 {release_a} 0 {release_a+0.1n} {vdd} {reset_a} {vdd} {reset_a+0.1n} 0
+ {release_b} 0 {release_b+0.1n} {vdd} {abort_b} {vdd} {abort_b+0.1n} 0
+ {release_b2} 0 {release_b2+0.1n} {vdd} {stop_b} {vdd} {stop_b+0.1n} 0)
rrst rst_force rst_n 50
vstart start_force 0 pwl(0 0 {start_a} 0 {start_a+0.1n} {vdd} {start_a+100n} {vdd} {start_a+100.1n} 0
+ {start_b} 0 {start_b+0.1n} {vdd} {start_b+100n} {vdd} {start_b+100.1n} 0
+ {start_b2} 0 {start_b2+0.1n} {vdd} {start_b2+100n} {vdd} {start_b2+100.1n} 0)
rstart start_force start 50
veval eval_force 0 pwl(0 0 {eval_a} 0 {eval_a+0.1n} {vdd} {eval_a+100n} {vdd} {eval_a+100.1n} 0)
reval eval_force eval 50

* Stress code, 11 in phase A and 2 in phase B
vcode_a code_a 0 pwl(0 0 {clock_a} 0 {clock_a+0.1n} {vdd} {reset_a} {vdd} {reset_a+0.1n} 0)
vcode_ab code_ab 0 pwl(0 0 {clock_a} 0 {clock_a+0.1n} {vdd} {reset_a} {vdd} {reset_a+0.1n} 0
+ {clock_b} 0 {clock_b+0.1n} {vdd} {stop_b} {vdd} {stop_b+0.1n} 0)
rcode0 code_a code0 1k
rcode1 code_ab code1 1k
rcode2 vss code2 1k
rcode3 code_a code3 1k

* Pace the decisions
* A 12.5 GHz burst into an RC holds the time step near 20 ps from a cycle
* before the clock edge that fires the elements until a cycle after it. Each
* burst is ended by a second source in antiphase, 125 periods later.
.param pace_freq=12.5g pace_span=10n
vpace_a1 pace1 0 sin(0 0.1 {pace_freq} {start_a+4n} 0 0)
vpace_a2 pace2 pace1 sin(0 0.1 {pace_freq} {start_a+4n+pace_span} 0 180)
vpace_e1 pace3 pace2 sin(0 0.1 {pace_freq} {eval_a+4n} 0 0)
vpace_e2 pace4 pace3 sin(0 0.1 {pace_freq} {eval_a+4n+pace_span} 0 180)
vpace_b1 pace5 pace4 sin(0 0.1 {pace_freq} {start_b+4n} 0 0)
vpace_b2 pace6 pace5 sin(0 0.1 {pace_freq} {start_b+4n+pace_span} 0 180)
vpace_c1 pace7 pace6 sin(0 0.1 {pace_freq} {start_b2+4n} 0 0)
vpace_c2 pace8 pace7 sin(0 0.1 {pace_freq} {start_b2+4n+pace_span} 0 180)
rpace pace8 pace_rc 100
cpace pace_rc 0 10f

* Column and sequencer
xcol in1 in2 saen_in capture_in isolate_in stress_in rail_on
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ vdd vddh vstress vss hcipuf_column
xseq clk rst_n start eval code0 code1 code2 code3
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
.ic v(xcol.xe2.xcell.g1)=0 v(xcol.xe2.xcell.h1)=0.3 v(xcol.xe2.xcell.g2)=0 v(xcol.xe2.xcell.h2)=0.3
.ic v(xcol.xe3.xcell.g1)=0 v(xcol.xe3.xcell.h1)=0.3 v(xcol.xe3.xcell.g2)=0 v(xcol.xe3.xcell.h2)=0.3
.ic v(xcol.xe4.xcell.g1)=0 v(xcol.xe4.xcell.h1)=0.3 v(xcol.xe4.xcell.g2)=0 v(xcol.xe4.xcell.h2)=0.3
.ic v(xcol.xe5.xcell.g1)=0 v(xcol.xe5.xcell.h1)=0.3 v(xcol.xe5.xcell.g2)=0 v(xcol.xe5.xcell.h2)=0.3
.ic v(xcol.xe6.xcell.g1)=0 v(xcol.xe6.xcell.h1)=0.3 v(xcol.xe6.xcell.g2)=0 v(xcol.xe6.xcell.h2)=0.3
.ic v(xcol.xe7.xcell.g1)=0 v(xcol.xe7.xcell.h1)=0.3 v(xcol.xe7.xcell.g2)=0 v(xcol.xe7.xcell.h2)=0.3
.ic v(xcol.xe8.xcell.g1)=0 v(xcol.xe8.xcell.h1)=0.3 v(xcol.xe8.xcell.g2)=0 v(xcol.xe8.xcell.h2)=0.3
.ic v(xcol.xe9.xcell.g1)=0 v(xcol.xe9.xcell.h1)=0.3 v(xcol.xe9.xcell.g2)=0 v(xcol.xe9.xcell.h2)=0.3
.ic v(xcol.xe10.xcell.g1)=0 v(xcol.xe10.xcell.h1)=0.3 v(xcol.xe10.xcell.g2)=0 v(xcol.xe10.xcell.h2)=0.3
.ic v(xcol.xe11.xcell.g1)=0 v(xcol.xe11.xcell.h1)=0.3 v(xcol.xe11.xcell.g2)=0 v(xcol.xe11.xcell.h2)=0.3
.ic v(xcol.xe12.xcell.g1)=0 v(xcol.xe12.xcell.h1)=0.3 v(xcol.xe12.xcell.g2)=0 v(xcol.xe12.xcell.h2)=0.3
.ic v(xcol.xe13.xcell.g1)=0 v(xcol.xe13.xcell.h1)=0.3 v(xcol.xe13.xcell.g2)=0 v(xcol.xe13.xcell.h2)=0.3
.ic v(xcol.xe14.xcell.g1)=0 v(xcol.xe14.xcell.h1)=0.3 v(xcol.xe14.xcell.g2)=0 v(xcol.xe14.xcell.h2)=0.3
.ic v(xcol.xe15.xcell.g1)=0 v(xcol.xe15.xcell.h1)=0.3 v(xcol.xe15.xcell.g2)=0 v(xcol.xe15.xcell.h2)=0.3

* Nets for the supply figures and the event checks
.save i(vvddh) i(vvstress) v(xcol.vrail) v(rst_n) v(xcol.safe_h)

.control
set num_threads=1
tran 20p 11.9u 0 4n

* Find the events of the run
* rst_n rises at each release and falls before power-down A and at the abort.
* VDD falls at power-down A and at the loss during the third stress.
let half = vecmax(v(vdd)) / 2
let release_a = -1
let release_b = -1
let reset_a = -1
let abort = -1
let ramp_b = -1
let loss = -1
meas tran release_a when v(rst_n)=$&half rise=1
meas tran release_b when v(rst_n)=$&half rise=2
meas tran reset_a when v(rst_n)=$&half fall=1
meas tran abort when v(rst_n)=$&half fall=2
meas tran ramp_b when v(vddh)=0.1 rise=2
meas tran loss when v(vdd)=$&half fall=2
if release_a < 0 or release_b < 0 or reset_a < 0 or abort < 0 or ramp_b < 0 or loss < 0
  echo "error: an event of the timeline was not found"
  quit 1
end

* Check that each stress took place where it was meant to
let rail_a = -1
let rail_abort = -1
let rail_loss = -1
let before_abort = abort - 1n
let before_loss = loss - 60n
meas tran rail_a max v(xcol.vrail) from=$&release_a to=$&reset_a
meas tran rail_abort find v(xcol.vrail) at=$&before_abort
meas tran rail_loss find v(xcol.vrail) at=$&before_loss
if rail_a < 2.5 or rail_abort < 2.5 or rail_loss < 2.5
  echo "error: a stress did not reach the rail (phase A $&rail_a V, abort $&rail_abort V, VDD loss $&rail_loss V)"
  quit 1
end

* Find the start-up current of VSTRESS, sequencer in reset
let stress_current = abs(i(vvstress))
let startup_a = -1
let startup_b = -1
meas tran startup_a max stress_current from=0 to=$&release_a
meas tran startup_b max stress_current from=$&ramp_b to=$&release_b
if startup_a < 0 or startup_b < 0
  echo "error: the start-up windows were not found"
  quit 1
end
let startup_vstress_ua = 1e6 * startup_a / 16
if startup_b > startup_a
  let startup_vstress_ua = 1e6 * startup_b / 16
end

* Find the largest current into VDDH
* Current leaves the column into the VDDH supply through a forward-biased
* junction, and also as charge returned by a VDDH node that a fast edge has
* kicked, or while VDDH ramps down.
let well_forward_ua = 1e6 * vecmax(i(vvddh)) / 16
.endc

.include "oxide_watch.sp"

.control
echo "thin_oxide_max_v = $&thin_oxide_max_v"
echo "startup_vstress_ua = $&startup_vstress_ua"
echo "well_forward_ua = $&well_forward_ua"
quit
.endc

.end
