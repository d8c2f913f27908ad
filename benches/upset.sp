HCI PUF column, isolate dropped with the stress rail up

.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "oxide_column.spice"
.include "../column/hcipuf_element.spice"
.param vdd=1.8 vddh=3.3 vstress=2.8
.options klu method=gear

* Timeline
* The controls come from the bench's own sources, not from the sequencer,
* because the upset is a sequence that the sequencer never gives, and a run
* without a clock is far shorter. The column fires, captures, isolates,
* selects and raises the rail. isolate_in falls once the rail is up, while
* stress_in and rail_on stay high. rail_on falls 40 ns later and stress_in
* two cycles after it. The run ends once isolation has reopened and settled,
* with saen still high. The rail takes some 200 ns to rise, so isolate_in
* falls 420 ns after rail_on, when every selected drain has reached the
* stress window at each corner.
.param fire=10n capture_on=14n capture_off=20n isolate_on=24n select=34n rail_rise=44n
.param upset=464n rail_fall={upset+40n} stress_fall={rail_fall+20n} stop={stress_fall+40n}

* Power the column
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvss vss 0 0

* Feed the stress rail through the tester's force line
vvstress vstress_force 0 {vstress}
lvstress vstress_force vstress_line 10n
rvstress vstress_line vstress 1

* Hold the shared inputs at mid-rail
* in2 sits 2 mV above in1, so every nominal element leaves out1 high and
* stresses side 1.
vin1 in1_force 0 {vdd/2 - 1m}
vin2 in2_force 0 {vdd/2 + 1m}
rin1 in1_force in1 200
rin2 in2_force in2 200
cin1 in1 vss 10p
cin2 in2 vss 10p

* Drive the controls through 50 ohm and kit buffers
vsaen saen_force 0 pwl(0 0 {fire} 0 {fire+100p} {vdd})
vcapture capture_force 0 pwl(0 0 {capture_on} 0 {capture_on+100p} {vdd} {capture_off} {vdd} {capture_off+100p} 0)
visolate isolate_force 0 pwl(0 0 {isolate_on} 0 {isolate_on+100p} {vdd} {upset} {vdd} {upset+100p} 0)
vstress stress_force 0 pwl(0 0 {select} 0 {select+100p} {vdd} {stress_fall} {vdd} {stress_fall+100p} 0)
vrail rail_force 0 pwl(0 0 {rail_rise} 0 {rail_rise+100p} {vdd} {rail_fall} {vdd} {rail_fall+100p} 0)
rsaen saen_force saen_pin 50
rcapture capture_force capture_pin 50
risolate isolate_force isolate_pin 50
rstress stress_force stress_pin 50
rrail rail_force rail_pin 50
xsaen_buffer saen_pin vss vss vdd vdd saen_in sky130_fd_sc_hd__buf_2
xcapture_buffer capture_pin vss vss vdd vdd capture_in sky130_fd_sc_hd__buf_2
xisolate_buffer isolate_pin vss vss vdd vdd isolate_in sky130_fd_sc_hd__buf_2
xstress_buffer stress_pin vss vss vdd vdd stress_in sky130_fd_sc_hd__buf_2
xrail_buffer rail_pin vss vss vdd vdd rail_on sky130_fd_sc_hd__buf_2

* Place the column
* The column comes from oxide_column.spice, as in the oxide bench: every
* element here has the same netlist, nets and start, so two are simulated and
* the other fourteen are copies of their currents and outputs.
xcol in1 in2 saen_in capture_in isolate_in stress_in rail_on power_good
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ vdd vddh vstress vss hcipuf_column

* Load each output with a flop input
cout0 out0 vss 2f
cout1 out1 vss 2f
cout2 out2 vss 2f
cout3 out3 vss 2f
cout4 out4 vss 2f
cout5 out5 vss 2f
cout6 out6 vss 2f
cout7 out7 vss 2f
cout8 out8 vss 2f
cout9 out9 vss 2f
cout10 out10 vss 2f
cout11 out11 vss 2f
cout12 out12 vss 2f
cout13 out13 vss 2f
cout14 out14 vss 2f
cout15 out15 vss 2f

* Start the element latches
* The polarity and response latches have no reset, and a failed operating
* point would leave them metastable. capture writes the polarity latch
* before it is read.
.ic v(xcol.xe0.xcell.p1)=0 v(xcol.xe0.xcell.p2)={vdd} v(xcol.xe1.xcell.p1)=0 v(xcol.xe1.xcell.p2)={vdd}
.ic v(xcol.xe0.xcell.xoutput_q)=0 v(xcol.xe1.xcell.xoutput_q)=0

* Event times for the measures
.csparam upset={upset} rail_fall={rail_fall} stop={stop} vdd_level={vdd} vddh_level={vddh}
.csparam record_from={upset-5n}

* Nets for the event checks and the latch pairs
.save v(xcol.rail_up) v(xcol.vrail) v(xcol.saen) v(xcol.isolate) v(vdd) v(vss) v(xcol.xe0.xcell.g1)
+ v(xcol.xe0.xcell.g2) v(xcol.xe0.xcell.d1) v(xcol.xe0.xcell.d2) v(xcol.xe0.xcell.tail) v(xcol.xe0.xcell.x1)
+ v(xcol.xe0.xcell.x2) v(xcol.xe0.xcell.out1) v(xcol.xe0.xcell.out2) v(xcol.xe0.xcell.xisolation_keep)
+ v(xcol.xe0.xcell.xisolation_k1) v(xcol.xe0.xcell.xisolation_k2) v(xcol.xe1.xcell.g1) v(xcol.xe1.xcell.g2)
+ v(xcol.xe1.xcell.d1) v(xcol.xe1.xcell.d2) v(xcol.xe1.xcell.tail) v(xcol.xe1.xcell.x1) v(xcol.xe1.xcell.x2)
+ v(xcol.xe1.xcell.out1) v(xcol.xe1.xcell.out2) v(xcol.xe1.xcell.xisolation_keep) v(xcol.xe1.xcell.xisolation_k1)
+ v(xcol.xe1.xcell.xisolation_k2)

.control
set num_threads=1
set xtrtol=7
* Record from 5 ns before the upset
* The watch list then judges the upset and what follows it. The fire and
* capture edges before it are the oxide bench's, which runs them in every
* power-up order.
tran 20p $&stop $&record_from 0.5n

* Every reading starts from a value that no signal takes, because a measure
* that finds nothing leaves the old value in place.
let missing = -1e30
let before = upset - 2n
let vhalf = vdd_level / 2
let hhalf = vddh_level / 2

* Find the rail edge
* rail_up must be high before the upset and fall once after it.
let rail_before = missing
let rail_down = missing
meas tran rail_before find v(xcol.rail_up) at=$&before
meas tran rail_down when v(xcol.rail_up)=$&vhalf fall=1 td=$&before
if rail_before < -1e29 or rail_down < -1e29
  echo "error: no rail_up reading around the upset (before $&rail_before V, fall at $&rail_down s)"
  quit 1
end
if rail_before < vhalf
  echo "error: rail_up is low before the upset ($&rail_before V)"
  quit 1
end
let vrail_down = missing
meas tran vrail_down when v(xcol.vrail)=0.7 fall=1 td=$&before
if vrail_down < -1e29
  echo "error: vrail does not fall through 0.7 V after the upset"
  quit 1
end
let rail_down_ns = 1e9 * rail_down
let vrail_down_ns = 1e9 * vrail_down
echo "upset: rail_up falls at $&rail_down_ns ns, vrail passes 0.7 V at $&vrail_down_ns ns"

* Check each element
* The stressed side has its isolation gate low and the other side's high
* just before the upset, and its drain must sit inside the stress window
* against the tail. Its isolation gate must rise only after rail_up falls.
let margin_min = 1e30
let margin_element = -1
let vds_min = 1e30
let vds_max = -1e30
let x_max = missing
let x_element = -1
let x_time = -1
let latch_max = missing
let latch_time = -1
set latch_where = none
foreach e 0 1
  let gate1 = missing
  let gate2 = missing
  let drain1 = missing
  let drain2 = missing
  let tail = missing
  meas tran gate1 find v(xcol.xe{$e}.xcell.g1) at=$&before
  meas tran gate2 find v(xcol.xe{$e}.xcell.g2) at=$&before
  meas tran drain1 find v(xcol.xe{$e}.xcell.d1) at=$&before
  meas tran drain2 find v(xcol.xe{$e}.xcell.d2) at=$&before
  meas tran tail find v(xcol.xe{$e}.xcell.tail) at=$&before
  if gate1 < -1e29 or gate2 < -1e29 or drain1 < -1e29 or drain2 < -1e29 or tail < -1e29
    echo "error: xe$e has no gate, drain or tail reading before the upset"
    quit 1
  end
  let side1 = (gate1 lt hhalf) * (gate2 gt hhalf)
  let side2 = (gate2 lt hhalf) * (gate1 gt hhalf)
  if side1 + side2 ne 1
    echo "error: xe$e has no single stressed side before the upset (g1 $&gate1 V, g2 $&gate2 V)"
    quit 1
  end
  let vds = side1 * (drain1 - tail) + side2 * (drain2 - tail)
  if vds < 2.4 or vds > 2.9
    echo "error: the stress did not reach xe$e before the upset (selected Vds $&vds V)"
    quit 1
  end
  if vds < vds_min
    let vds_min = vds
  end
  if vds > vds_max
    let vds_max = vds
  end

  * Find when the stressed side's isolation gate rises
  let rise = missing
  if side1 > 0
    meas tran rise when v(xcol.xe{$e}.xcell.g1)=$&hhalf rise=1 td=$&before
  else
    meas tran rise when v(xcol.xe{$e}.xcell.g2)=$&hhalf rise=1 td=$&before
  end
  if rise < 0
    echo "error: the isolation gate of xe$e never rises after the upset"
    quit 1
  end
  let margin = rise - rail_down
  if margin < margin_min
    let margin_min = margin
    let margin_element = $e
  end

  * Read the stressed side's latch node after the upset
  let after = time ge before
  let x = missing
  let x = side1 * v(xcol.xe{$e}.xcell.x1) + side2 * v(xcol.xe{$e}.xcell.x2)
  if length(x) < 2
    echo "error: the stressed x of xe$e could not be read"
    quit 1
  end
  let peak = vecmax(x * after)
  if peak > x_max
    let x_max = peak
    let x_element = $e
    let x_time = 1e9 * vecmax(time * ((x * after) ge peak))
  end

  * Read the latch's own pairs from the upset on
  * N3, N4, P1, P2, the output and x resets, and the x keepers.
  let out1 = missing
  let out2 = missing
  let x1 = missing
  let x2 = missing
  let keep = missing
  let k1 = missing
  let k2 = missing
  let out1 = v(xcol.xe{$e}.xcell.out1)
  let out2 = v(xcol.xe{$e}.xcell.out2)
  let x1 = v(xcol.xe{$e}.xcell.x1)
  let x2 = v(xcol.xe{$e}.xcell.x2)
  let keep = v(xcol.xe{$e}.xcell.xisolation_keep)
  let k1 = v(xcol.xe{$e}.xcell.xisolation_k1)
  let k2 = v(xcol.xe{$e}.xcell.xisolation_k2)
  if length(out1) < 2 or length(out2) < 2 or length(x1) < 2 or length(x2) < 2 or length(keep) < 2 or length(k1) < 2 or length(k2) < 2
    echo "error: a latch net of xe$e could not be read"
    quit 1
  end
  let pair = vecmax(abs(out1 - out2) * after)
  if pair > latch_max
    let latch_max = pair
    let latch_time = 1e9 * vecmax(time * (abs(out1 - out2) * after ge pair))
    set latch_where = "xe$e out1 out2"
  end
  let pair = vecmax(abs(out1 - x1) * after)
  if pair > latch_max
    let latch_max = pair
    let latch_time = 1e9 * vecmax(time * (abs(out1 - x1) * after ge pair))
    set latch_where = "xe$e out1 x1"
  end
  let pair = vecmax(abs(out2 - x1) * after)
  if pair > latch_max
    let latch_max = pair
    let latch_time = 1e9 * vecmax(time * (abs(out2 - x1) * after ge pair))
    set latch_where = "xe$e out2 x1"
  end
  let pair = vecmax(abs(out1 - x2) * after)
  if pair > latch_max
    let latch_max = pair
    let latch_time = 1e9 * vecmax(time * (abs(out1 - x2) * after ge pair))
    set latch_where = "xe$e out1 x2"
  end
  let pair = vecmax(abs(out2 - x2) * after)
  if pair > latch_max
    let latch_max = pair
    let latch_time = 1e9 * vecmax(time * (abs(out2 - x2) * after ge pair))
    set latch_where = "xe$e out2 x2"
  end
  let pair = vecmax(abs(out1 - v(vss)) * after)
  if pair > latch_max
    let latch_max = pair
    let latch_time = 1e9 * vecmax(time * (abs(out1 - v(vss)) * after ge pair))
    set latch_where = "xe$e out1 vss"
  end
  let pair = vecmax(abs(out2 - v(vss)) * after)
  if pair > latch_max
    let latch_max = pair
    let latch_time = 1e9 * vecmax(time * (abs(out2 - v(vss)) * after ge pair))
    set latch_where = "xe$e out2 vss"
  end
  let pair = vecmax(abs(x1 - v(vss)) * after)
  if pair > latch_max
    let latch_max = pair
    let latch_time = 1e9 * vecmax(time * (abs(x1 - v(vss)) * after ge pair))
    set latch_where = "xe$e x1 vss"
  end
  let pair = vecmax(abs(x2 - v(vss)) * after)
  if pair > latch_max
    let latch_max = pair
    let latch_time = 1e9 * vecmax(time * (abs(x2 - v(vss)) * after ge pair))
    set latch_where = "xe$e x2 vss"
  end
  let pair = vecmax(abs(out1 - v(vdd)) * after)
  if pair > latch_max
    let latch_max = pair
    let latch_time = 1e9 * vecmax(time * (abs(out1 - v(vdd)) * after ge pair))
    set latch_where = "xe$e out1 vdd"
  end
  let pair = vecmax(abs(out2 - v(vdd)) * after)
  if pair > latch_max
    let latch_max = pair
    let latch_time = 1e9 * vecmax(time * (abs(out2 - v(vdd)) * after ge pair))
    set latch_where = "xe$e out2 vdd"
  end
  let pair = vecmax(abs(out1 - v(xcol.saen)) * after)
  if pair > latch_max
    let latch_max = pair
    let latch_time = 1e9 * vecmax(time * (abs(out1 - v(xcol.saen)) * after ge pair))
    set latch_where = "xe$e out1 saen"
  end
  let pair = vecmax(abs(out2 - v(xcol.saen)) * after)
  if pair > latch_max
    let latch_max = pair
    let latch_time = 1e9 * vecmax(time * (abs(out2 - v(xcol.saen)) * after ge pair))
    set latch_where = "xe$e out2 saen"
  end
  let pair = vecmax(abs(x1 - v(xcol.saen)) * after)
  if pair > latch_max
    let latch_max = pair
    let latch_time = 1e9 * vecmax(time * (abs(x1 - v(xcol.saen)) * after ge pair))
    set latch_where = "xe$e x1 saen"
  end
  let pair = vecmax(abs(x2 - v(xcol.saen)) * after)
  if pair > latch_max
    let latch_max = pair
    let latch_time = 1e9 * vecmax(time * (abs(x2 - v(xcol.saen)) * after ge pair))
    set latch_where = "xe$e x2 saen"
  end
  let pair = vecmax(abs(x1 - v(vdd)) * after)
  if pair > latch_max
    let latch_max = pair
    let latch_time = 1e9 * vecmax(time * (abs(x1 - v(vdd)) * after ge pair))
    set latch_where = "xe$e x1 vdd"
  end
  let pair = vecmax(abs(x2 - v(vdd)) * after)
  if pair > latch_max
    let latch_max = pair
    let latch_time = 1e9 * vecmax(time * (abs(x2 - v(vdd)) * after ge pair))
    set latch_where = "xe$e x2 vdd"
  end
  let pair = vecmax(abs(x1 - v(xcol.isolate)) * after)
  if pair > latch_max
    let latch_max = pair
    let latch_time = 1e9 * vecmax(time * (abs(x1 - v(xcol.isolate)) * after ge pair))
    set latch_where = "xe$e x1 isolate"
  end
  let pair = vecmax(abs(x2 - v(xcol.isolate)) * after)
  if pair > latch_max
    let latch_max = pair
    let latch_time = 1e9 * vecmax(time * (abs(x2 - v(xcol.isolate)) * after ge pair))
    set latch_where = "xe$e x2 isolate"
  end
  let pair = vecmax(abs(x1 - keep) * after)
  if pair > latch_max
    let latch_max = pair
    let latch_time = 1e9 * vecmax(time * (abs(x1 - keep) * after ge pair))
    set latch_where = "xe$e x1 keep"
  end
  let pair = vecmax(abs(x2 - keep) * after)
  if pair > latch_max
    let latch_max = pair
    let latch_time = 1e9 * vecmax(time * (abs(x2 - keep) * after ge pair))
    set latch_where = "xe$e x2 keep"
  end
  let pair = vecmax(abs(v(xcol.isolate) - keep) * after)
  if pair > latch_max
    let latch_max = pair
    let latch_time = 1e9 * vecmax(time * (abs(v(xcol.isolate) - keep) * after ge pair))
    set latch_where = "xe$e isolate keep"
  end
  let pair = vecmax(abs(keep - v(vss)) * after)
  if pair > latch_max
    let latch_max = pair
    let latch_time = 1e9 * vecmax(time * (abs(keep - v(vss)) * after ge pair))
    set latch_where = "xe$e keep vss"
  end
  let pair = vecmax(abs(x1 - k1) * after)
  if pair > latch_max
    let latch_max = pair
    let latch_time = 1e9 * vecmax(time * (abs(x1 - k1) * after ge pair))
    set latch_where = "xe$e x1 k1"
  end
  let pair = vecmax(abs(x2 - k2) * after)
  if pair > latch_max
    let latch_max = pair
    let latch_time = 1e9 * vecmax(time * (abs(x2 - k2) * after ge pair))
    set latch_where = "xe$e x2 k2"
  end
  let pair = vecmax(abs(k1 - keep) * after)
  if pair > latch_max
    let latch_max = pair
    let latch_time = 1e9 * vecmax(time * (abs(k1 - keep) * after ge pair))
    set latch_where = "xe$e k1 keep"
  end
  let pair = vecmax(abs(k2 - keep) * after)
  if pair > latch_max
    let latch_max = pair
    let latch_time = 1e9 * vecmax(time * (abs(k2 - keep) * after ge pair))
    set latch_where = "xe$e k2 keep"
  end
  let pair = vecmax(abs(k1 - v(vss)) * after)
  if pair > latch_max
    let latch_max = pair
    let latch_time = 1e9 * vecmax(time * (abs(k1 - v(vss)) * after ge pair))
    set latch_where = "xe$e k1 vss"
  end
  let pair = vecmax(abs(k2 - v(vss)) * after)
  if pair > latch_max
    let latch_max = pair
    let latch_time = 1e9 * vecmax(time * (abs(k2 - v(vss)) * after ge pair))
    set latch_where = "xe$e k2 vss"
  end
end
let margin_ns = 1e9 * margin_min
let thin_oxide_max_v = missing
echo "upset: selected Vds $&vds_min to $&vds_max V before the upset"
echo "upset: stressed x from the upset on at most $&x_max V (xe$&x_element, $&x_time ns)"
echo "upset: latch pair from the upset on at most $&latch_max V ($latch_where, $&latch_time ns)"
echo "upset: isolation reopens $&margin_ns ns after rail_up falls at the earliest (xe$&margin_element)"
.endc

.include "oxide_watch.sp"

.control

* Report the order of release
* isolation_margin_ns is negative when isolation opened before the rail was
* discharged, and the upset_isolation_order row judges it.
if margin_min < 0
  let lead_ns = -margin_ns
  echo "upset: the isolation gate of xe$&margin_element rose $&lead_ns ns before rail_up fell"
end
if thin_oxide_max_v < 0
  echo "error: the watch list gave no figure"
  quit 1
end
echo "thin_oxide_max_v = $&thin_oxide_max_v"
echo "stressed_x_max_v = $&x_max"
echo "latch_pair_max_v = $&latch_max"
echo "isolation_margin_ns = $&margin_ns"
quit
.endc

.end
