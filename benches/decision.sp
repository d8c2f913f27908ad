* Element decision time on the column's saen path, 5 mV input, 10 fF load

.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "../cells/hcisa_cell.spice"
.include "../column/hcipuf_drivers.spice"
.include "../column/hcipuf_column_wires.spice"
.param vdd=1.8 vddh=3.3 vstress=2.8

* Supplies
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvrail vrail 0 0
vsafe safe_h 0 0

* Inputs at mid-rail, as the datasheet asks of the integrator
* Each pin is held through 100 ohm with 10 pF, the source stiffness that the
* datasheet gives for in1 and in2 and that the column bench uses. The
* difference flips 2 ns after each saen fall, so it settles for 13 ns, about
* fourteen time constants, before the next saen rise, and out moves in both
* directions. in1 and in2 are shared by the sixteen elements, as in the column.
vcm cm 0 {vdd/2}
vdiff1 a1 cm pwl(0 -2.5m 9n -2.5m 9.1n 2.5m 29n 2.5m 29.1n -2.5m)
vdiff2 a2 cm pwl(0 2.5m 9n 2.5m 9.1n -2.5m 29n -2.5m 29.1n 2.5m)
r1 a1 in1 100
r2 a2 in2 100
cpin1 in1 0 10p
cpin2 in2 0 10p

* Clock through 50 ohm and the sequencer's saen buffer
* A kit buf_2 stands for the sequencer output, as in the column bench.
vclk clk_src 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 22n 0 22.1n {vdd} 27n {vdd} 27.1n 0
+ 42n 0 42.1n {vdd} 47n {vdd})
rclk clk_src clk 50
xsequencer clk 0 0 vdd vdd saen_in sky130_fd_sc_hd__buf_2

* Column drivers and lines
* The other drivers stay in normal mode, with the rail down and power_good
* high. The element's capture, isolate and stress sit at ground, which holds
* its keepers and write stacks off at least as firmly as the column's quiet
* lines do.
xdrivers saen_in 0 0 0 0 vdd saen_drive capture_drive isolate_drive stress_drive vdd 0 hcipuf_drivers
xwires saen_drive saen capture_drive capture isolate_drive isolate stress_drive stress
+ safe_h safe_h vrail vrail 0 hcipuf_column_wires

* Element with the loads of the other fifteen
* Simulate one element and draw fifteen times its current from saen, in1 and
* in2. The column's sixteen elements hang on the far end of the saen line and
* share the inputs, so with no mismatch drawn they carry the same currents.
* Each net reaches the element through 10 mohm, and a transconductance of
* 15/10 mohm across it draws the copies' current into ground. Sixteen
* simulated elements gave the same decision time within 0.2 ps at slow on the
* extracted element, for 18 times the CPU time (design note "Decision bench:
* the column's saen path").
xcell in1_cell in2_cell saen_cell 0 0 0 safe_h out vdd vddh vrail 0 hcisa_cell
rsense_saen saen saen_cell 10m
gcopy_saen saen 0 saen saen_cell 1500
rsense_in1 in1 in1_cell 10m
gcopy_in1 in1 0 in1 in1_cell 1500
rsense_in2 in2 in2_cell 10m
gcopy_in2 in2 0 in2 in2_cell 1500
cload out 0 10f

.control
set num_threads=1
save v(saen) v(out) v(vdd) v(in1) v(in2)
tran 5p 47n 0 20p
let half = v(vdd)[0]/2
let low = v(vdd)[0]/10
let high = 9*v(vdd)[0]/10

* Decision to a high and to a low result
* Both are timed from saen at the elements, the far end of the line.
let rise_s = -1
let fall_s = -1
meas tran rise_s trig v(saen) val=$&half td=41n rise=1 targ v(out) val=$&half td=41n rise=1
meas tran fall_s trig v(saen) val=$&half td=21n rise=1 targ v(out) val=$&half td=21n fall=1
if rise_s < 0 or fall_s < 0
  echo "error: output did not resolve in both directions"
  quit 1
end

* Check the input difference at both saen rises
* The kickback of the previous firing and the load of sixteen elements must
* have left the 5 mV difference in place, within 50 uV.
let start_fall = -1
let start_rise = -1
meas tran start_fall when v(saen)=$&half td=21n rise=1
meas tran start_rise when v(saen)=$&half td=41n rise=1
if start_fall < 0 or start_rise < 0
  echo "error: no saen rise before a decision"
  quit 1
end
let indiff = v(in1) - v(in2)
* Start both readings at zero, which the check below refuses
let diff_fall = 0
let diff_rise = 0
meas tran diff_fall find indiff at=$&start_fall
meas tran diff_rise find indiff at=$&start_rise
let input_difference_mv = abs(diff_fall)*1e3
if abs(diff_rise)*1e3 < input_difference_mv
  let input_difference_mv = abs(diff_rise)*1e3
end
if diff_fall < 0 or diff_rise > 0 or input_difference_mv < 4.95
  echo "error: the input difference at saen was $&diff_fall V and $&diff_rise V, not 5 mV"
  quit 1
end

* Time the saen edges that start both decisions, 10 to 90 percent
let edge1_s = -1
let edge2_s = -1
meas tran edge1_s trig v(saen) val=$&low td=21n rise=1 targ v(saen) val=$&high td=21n rise=1
meas tran edge2_s trig v(saen) val=$&low td=41n rise=1 targ v(saen) val=$&high td=41n rise=1
if edge1_s <= 0 or edge2_s <= 0
  echo "error: saen did not rise before both decisions"
  quit 1
end

let rise_ns = rise_s*1e9
let fall_ns = fall_s*1e9
let decision_ns = rise_ns
if fall_ns > rise_ns
  let decision_ns = fall_ns
end
let saen_edge_ps = edge1_s*1e12
if edge2_s > edge1_s
  let saen_edge_ps = edge2_s*1e12
end
echo "input_difference_mv = $&input_difference_mv"
echo "saen_edge_ps = $&saen_edge_ps"
echo "decision_rise_ns = $&rise_ns"
echo "decision_fall_ns = $&fall_ns"
echo "decision_ns = $&decision_ns"
quit
.endc

.end
