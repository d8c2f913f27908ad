* Element decision time, 5 mV input, 10 fF load

.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "../cells/hcisa_cell.spice"
.param vdd=1.8 vddh=3.3 vstress=2.8

* Supplies
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvrail vrail 0 0
vsafe safe_h 0 0

* Inputs at mid-rail through 1 kohm
* The difference flips sign during each reset, so out moves in both directions.
vcm cm 0 {vdd/2}
vdiff1 a1 cm pwl(0 -2.5m 8n -2.5m 8.1n 2.5m 18n 2.5m 18.1n -2.5m)
vdiff2 a2 cm pwl(0 2.5m 8n 2.5m 8.1n -2.5m 18n -2.5m 18.1n 2.5m)
r1 a1 in1 1k
r2 a2 in2 1k

* Clock through 50 ohm and a kit buffer
vclk clk_src 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 12n 0 12.1n {vdd} 17n {vdd} 17.1n 0
+ 22n 0 22.1n {vdd} 27n {vdd})
rclk clk_src clk 50
xsaen clk 0 0 vdd vdd saen sky130_fd_sc_hd__buf_2

* Element
xcell in1 in2 saen 0 0 0 safe_h out vdd vddh vrail 0 hcisa_cell
cload out 0 10f

.control
set num_threads=1
save v(saen) v(out) v(vdd)
tran 5p 27n 0 20p
let half = v(vdd)[0]/2

* Decision to a high and to a low result
let rise_s = -1
let fall_s = -1
meas tran rise_s trig v(saen) val=$&half td=21n rise=1 targ v(out) val=$&half td=21n rise=1
meas tran fall_s trig v(saen) val=$&half td=11n rise=1 targ v(out) val=$&half td=11n fall=1
if rise_s < 0 or fall_s < 0
  echo "error: output did not resolve in both directions"
  quit 1
end
let rise_ns = rise_s*1e9
let fall_ns = fall_s*1e9
let decision_ns = rise_ns
if fall_ns > rise_ns
  let decision_ns = fall_ns
end
echo "decision_rise_ns = $&rise_ns"
echo "decision_fall_ns = $&fall_ns"
echo "decision_ns = $&decision_ns"
quit
.endc

.end
