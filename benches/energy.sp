* Element energy per evaluation, 16 elements on the column drivers

.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "../cells/hcisa_cell.spice"
.param vdd=1.8 vddh=3.3 vstress=2.8
.include "../column/hcipuf_drivers.spice"
.include "../column/hcipuf_column_wires.spice"

* Supplies
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvrail vrail 0 0
vsafe safe_h 0 0

* Inputs at mid-rail through 1 kohm
* Firings 1 and 2 see +20 mV, 3 and 4 see -20 mV, 5 sees +20 mV again. The
* difference changes between measuring windows.
vcm cm 0 {vdd/2}
vdiff1 a1 cm pwl(0 10m 61n 10m 61.1n -10m 121n -10m 121.1n 10m)
vdiff2 a2 cm pwl(0 -10m 61n -10m 61.1n 10m 121n 10m 121.1n -10m)
r1 a1 in1 1k
r2 a2 in2 1k

* saen through 50 ohm into the column drivers
* An evaluation holds saen high for two 100 MHz cycles, as the sequencer does,
* so static current during the evaluation is counted. The rail stays down and
* power_good stays high, so the stress hold stays clear.
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 19.9n 30n 5)
rclk clk_src saen_in 50
xdrivers saen_in 0 0 0 0 vdd saen_drive capture_drive isolate_drive stress_drive vdd 0 hcipuf_drivers
xwires saen_drive saen capture_drive capture isolate_drive isolate stress_drive stress
+ safe_h safe_h vrail vrail 0 hcipuf_column_wires

* Elements
x0 in1 in2 saen capture isolate stress safe_h out0 vdd vddh vrail 0 hcisa_cell
x1 in1 in2 saen capture isolate stress safe_h out1 vdd vddh vrail 0 hcisa_cell
x2 in1 in2 saen capture isolate stress safe_h out2 vdd vddh vrail 0 hcisa_cell
x3 in1 in2 saen capture isolate stress safe_h out3 vdd vddh vrail 0 hcisa_cell
x4 in1 in2 saen capture isolate stress safe_h out4 vdd vddh vrail 0 hcisa_cell
x5 in1 in2 saen capture isolate stress safe_h out5 vdd vddh vrail 0 hcisa_cell
x6 in1 in2 saen capture isolate stress safe_h out6 vdd vddh vrail 0 hcisa_cell
x7 in1 in2 saen capture isolate stress safe_h out7 vdd vddh vrail 0 hcisa_cell
x8 in1 in2 saen capture isolate stress safe_h out8 vdd vddh vrail 0 hcisa_cell
x9 in1 in2 saen capture isolate stress safe_h out9 vdd vddh vrail 0 hcisa_cell
x10 in1 in2 saen capture isolate stress safe_h out10 vdd vddh vrail 0 hcisa_cell
x11 in1 in2 saen capture isolate stress safe_h out11 vdd vddh vrail 0 hcisa_cell
x12 in1 in2 saen capture isolate stress safe_h out12 vdd vddh vrail 0 hcisa_cell
x13 in1 in2 saen capture isolate stress safe_h out13 vdd vddh vrail 0 hcisa_cell
x14 in1 in2 saen capture isolate stress safe_h out14 vdd vddh vrail 0 hcisa_cell
x15 in1 in2 saen capture isolate stress safe_h out15 vdd vddh vrail 0 hcisa_cell

* Response register inputs and their wires
c0 out0 0 10f
c1 out1 0 10f
c2 out2 0 10f
c3 out3 0 10f
c4 out4 0 10f
c5 out5 0 10f
c6 out6 0 10f
c7 out7 0 10f
c8 out8 0 10f
c9 out9 0 10f
c10 out10 0 10f
c11 out11 0 10f
c12 out12 0 10f
c13 out13 0 10f
c14 out14 0 10f
c15 out15 0 10f

.control
set num_threads=1
save i(vvdd) i(vvddh) v(vdd) v(vddh) v(out0) v(out15)
tran 10p 160n 0 20p
let supply = v(vdd)[0]
let half = supply/2

* Check every result
* Firing k starts at 2 + 30k ns, and its result is read 4 ns later.
let expect = vector(5)
let expect[0] = 0
let expect[1] = 0
let expect[2] = 1
let expect[3] = 1
let expect[4] = 0
let k = 0
while k < 5
  let at = (6 + 30*k)*1e-9
  let first = -10
  let last = -10
  meas tran first find v(out0) at=$&at
  meas tran last find v(out15) at=$&at
  if first < -5 or last < -5
    echo "error: no reading of out after firing $&k"
    quit 1
  end
  if (first > half) ne expect[k] or (last > half) ne expect[k]
    echo "error: wrong result after firing $&k"
    quit 1
  end
  let k = k + 1
end

* Measure the settling tail
let idle = 1
let idle_h = 1
meas tran idle avg i(vvdd) from=150n to=158n
meas tran idle_h avg i(vvddh) from=150n to=158n
if idle > 0 or idle_h = 1
  echo "error: idle current was not found"
  quit 1
end

* Charge each evaluation window
* A window opens 0.5 ns before saen rises and closes after the outputs reset.
let charge = vector(5)
let charge_h = vector(5)
let k = 0
while k < 5
  let from = (1.5 + 30*k)*1e-9
  let to = (31.5 + 30*k)*1e-9
  let q = 1
  let q_h = 1
  meas tran q integ i(vvdd) from=$&from to=$&to
  meas tran q_h integ i(vvddh) from=$&from to=$&to
  if q > 0 or q_h = 1
    echo "error: no supply charge in window $&k"
    quit 1
  end
  let charge[k] = -(q - idle*30e-9)
  let charge_h[k] = -(q_h - idle_h*30e-9)
  let k = k + 1
end

* Report per element
* Firings 2 and 4 repeat the previous result, as a PUF does. Firings 3 and 5
* flip every output and are reported apart.
let scale = supply*1e15/16
let energy_out_low_fj = charge[1]*scale
let energy_out_high_fj = charge[3]*scale
let energy_fj = energy_out_low_fj
if energy_out_high_fj > energy_fj
  let energy_fj = energy_out_high_fj
end
let energy_flip_fj = charge[2]*scale
if charge[4]*scale > energy_flip_fj
  let energy_flip_fj = charge[4]*scale
end
let scale_h = v(vddh)[0]*1e15/16
let vddh_energy_fj = charge_h[1]*scale_h
if charge_h[3]*scale_h > vddh_energy_fj
  let vddh_energy_fj = charge_h[3]*scale_h
end
let leakage_nw = -idle*supply*1e9/16
echo "energy_out_high_fj = $&energy_out_high_fj"
echo "energy_out_low_fj = $&energy_out_low_fj"
echo "energy_fj = $&energy_fj"
echo "energy_flip_fj = $&energy_flip_fj"
echo "vddh_energy_fj = $&vddh_energy_fj"
echo "leakage_nw = $&leakage_nw"
quit
.endc

.end
