HCI PUF column, reinforcement and read-back at PRESCALE 4

.include "../column/hcipuf_column.spice"
.include "aging_element.spice"
.include "sequencer_cosim.spice"

* Power the column
* The sequencer's clock load and output buffers have a source of their own,
* so that i(vvdd) is the column's current alone. The clock buffer switching at
* 100 MHz drew about 0.53 uA, far more than the column in stress.
vvdd vdd 0 {vdd}
vvdd_logic vdd_logic 0 {vdd}
vvddh vddh 0 {vddh}
vvss vss 0 0

* Feed the stress rail through the tester's force line
vvstress vstress_force 0 {vstress}
rvstress vstress_force vstress 1

* Hold the shared inputs at mid-rail
* The differential staircase runs from -60 mV to +60 mV in 4 mV steps, one
* evaluation a step, and returns to zero before the reinforcement. Each step
* lands while saen is low and settles over 8 time constants. The 10 pF at each
* pin holds the kickback of 16 elements under 1 mV.
vstair stair 0 pwl(
+ 0 -0.060 147n -0.060 147.1n -0.056 177n -0.056 177.1n -0.052 207n -0.052 207.1n
+ -0.048 237n -0.048 237.1n -0.044 267n -0.044 267.1n -0.040 297n -0.040 297.1n
+ -0.036 327n -0.036 327.1n -0.032 357n -0.032 357.1n -0.028 387n -0.028 387.1n
+ -0.024 417n -0.024 417.1n -0.020 447n -0.020 447.1n -0.016 477n -0.016 477.1n
+ -0.012 507n -0.012 507.1n -0.008 537n -0.008 537.1n -0.004 567n -0.004 567.1n
+ 0.000 597n 0.000 597.1n 0.004 627n 0.004 627.1n 0.008 657n 0.008 657.1n 0.012 687n
+ 0.012 687.1n 0.016 717n 0.016 717.1n 0.020 747n 0.020 747.1n 0.024 777n 0.024
+ 777.1n 0.028 807n 0.028 807.1n 0.032 837n 0.032 837.1n 0.036 867n 0.036 867.1n
+ 0.040 897n 0.040 897.1n 0.044 927n 0.044 927.1n 0.048 957n 0.048 957.1n 0.052 987n
+ 0.052 987.1n 0.056 1017n 0.056 1017.1n 0.060 1047n 0.060 1047.1n 0)
bin1 in1_force 0 v={vdd/2} + v(stair)/2
bin2 in2_force 0 v={vdd/2} - v(stair)/2
rin1 in1_force in1 100
rin2 in2_force in2 100
cin1 in1 0 10p
cin2 in2 0 10p

* Drive the clock at 100 MHz
* The clock stops for 176 cycles after the edge at 1125 ns, three cycles into
* the stress, and resumes with the edge at 2895 ns. The sequencer holds its
* state and no column node sees the clock, so the stop stands for the idle
* cycles of a longer stress code at far fewer time points.
vclk_run1 clk_run1 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n 113)
vclk_run2 clk_force clk_run1 pulse(0 {vdd} 2895n 100p 100p 4.9n 10n)
rclk clk_force clk 50

* Release reset at 40 ns
vrst rst_force 0 pwl(0 0 40n 0 40.1n {vdd})
rrst rst_force rst_n 50

* Evaluate once a staircase step, then once to read the column back
* The read pulse reaches the first clock edge after busy falls, and the
* measures check that the response loads after that fall.
veval_steps eval_steps 0 pulse(0 {vdd} 122n 100p 100p 9.9n 30n 31)
veval_read eval_force eval_steps pwl(0 0 3077n 0 3077.1n {vdd} 3087n {vdd} 3087.1n 0)
reval eval_force eval 50

* Start one reinforcement after the staircase
vstart start_force 0 pwl(0 0 1052n 0 1052.1n {vdd} 1062n {vdd} 1062.1n 0)
rstart start_force start 50

* Set stress code 0
* Its 16 cycles and the clock stop make the 1920 ns of code 11 (12 x 2^4
* cycles), or 129 s modelled.
rcode0 code0 vss 1k
rcode1 code1 vss 1k
rcode2 code2 vss 1k
rcode3 code3 vss 1k

* Place the column and the sequencer
xcol in1 in2 saen capture isolate stress rail_on power_good
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ vdd vddh vstress vss hcipuf_column
xseq clk rst_n power_good start eval code0 code1 code2 code3
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ saen capture isolate stress rail_on
+ resp0 resp1 resp2 resp3 resp4 resp5 resp6 resp7 resp8 resp9 resp10 resp11 resp12 resp13 resp14 resp15
+ valid busy vdd_logic vss hcipuf_sequencer_cosim

.csparam vhalf={vdd/2}

* Skip unchanged devices
* bypass reuses a device's last evaluation while its terminal voltages move
* by less than the tolerances, and saves a quarter of the run. The rows read
* the same with it, and a staircase reading at a step's edge can move by one
* step (design note "Column bench: run time").
.options klu bypass=1

.control
set num_threads=1

* Keep the truncation tolerance at its default of 7
* ngspice lowers it to 1 for the whole circuit when XSPICE devices are
* present (the sequencer's d_cosim), which costs about 40% more Newton
* iterations. The element benches, which have no XSPICE devices, run at 7.
set xtrtol=7

* Save the nodes the figures need
save v(busy) v(valid) v(capture) v(in1) v(in2) v(xcol.vrail) i(vvdd)
let i = 0
while i lt 16
  set e = "$&i"
  save v(resp{$e}) v(out{$e}) v(xcol.xe{$e}.xcell.out1) v(xcol.xe{$e}.xcell.out2)
  save v(xcol.xe{$e}.xcell.p1) v(xcol.xe{$e}.xcell.tail)
  save v(xcol.xe{$e}.xcell.d1) v(xcol.xe{$e}.xcell.d2)
  save v(xcol.xe{$e}.gate1) v(xcol.xe{$e}.gate2)
  let i = i + 1
end

* Run the whole sequence
* The clock edges bound every step, so the largest step only matters in the
* quiet stretch of each half cycle.
tran 1n 3110n 0 10n

* Every reading starts from a value no signal can take, because a measure
* or a vector that is not found leaves the old value in place. Any reading
* still at that value stops the figures.
let missing = 1e30
let complete = 1

* Find the stress window and the read-back
let rail_up = missing
let rail_down = missing
let busy_end = missing
let read_done = missing
meas tran rail_up when v(xcol.vrail)=1.4 rise=1
meas tran rail_down when v(xcol.vrail)=1.4 fall=1
meas tran busy_end when v(busy)=$&vhalf fall=1
if busy_end eq missing
  let busy_end = 0
  let complete = 0
  echo "column: busy never fell"
end
meas tran read_done when v(valid)=$&vhalf rise=1 td=$&busy_end
if rail_up eq missing | rail_down eq missing
  let rail_up = 0
  let rail_down = 1e-6
  let complete = 0
  echo "column: no stress window on vrail"
end
if read_done eq missing
  let complete = 0
  echo "column: no evaluation after the reinforcement"
end

* Find the reinforcement's firing
* capture rises two cycles after saen, while the firing that it latches holds.
let capture_on = missing
meas tran capture_on when v(capture)=$&vhalf rise=1
if capture_on eq missing
  let capture_on = 0
  let complete = 0
  echo "column: capture never rose"
end

* Take the middle half of the stress window
let window_from = rail_up + (rail_down - rail_up)/4
let window_to = rail_down - (rail_down - rail_up)/4
let stress_us = (rail_down - rail_up)*1e6
let modelled_s = (rail_down - rail_up)*67108864
echo "stress window $&stress_us us, $&modelled_s s modelled"

* Read the VDD current during stress
* A drain reset that conducts from a stressed drain back into VDD lowers it.
let vdd_current = missing
meas tran vdd_current avg i(vvdd) from=$&window_from to=$&window_to
if vdd_current eq missing
  let vdd_current = 0
  let complete = 0
  echo "column: no VDD current in the stress window"
end
let vdd_ua = -1e6*vdd_current
let vdd_element_ua = vdd_ua/16
echo "VDD current during stress $&vdd_ua uA drawn, $&vdd_element_ua uA an element"

* Index the response of each staircase step
* Step k is loaded 28 ns after its input lands at 117 ns + k x 30 ns.
let step_index = vector(31)
let k = 0
while k lt 31
  let step_index[k] = floor(mean(time lt (150e-9 + k*30e-9)) * length(time))
  let k = k + 1
end

* Judge each element
let reinforced = 0
let after_min = missing
let after_min_element = -1
let selected_min = missing
let selected_max = -missing
let unselected_max = 0
let response = vector(16)
let i = 0
while i lt 16
  set e = "$&i"

  * Read the captured polarity and the bit read back
  let polarity = missing
  let bit = missing
  let vds1 = missing
  let vds2 = missing
  let gate1 = missing
  let gate2 = missing
  meas tran polarity find v(xcol.xe{$e}.xcell.p1) at=$&window_to
  let bit = v(resp{$e})[length(time) - 1]
  let vds1 = v(xcol.xe{$e}.xcell.d1) - v(xcol.xe{$e}.xcell.tail)
  let vds2 = v(xcol.xe{$e}.xcell.d2) - v(xcol.xe{$e}.xcell.tail)
  let gate1 = v(xcol.xe{$e}.gate1)[length(time) - 1]
  let gate2 = v(xcol.xe{$e}.gate2)[length(time) - 1]
  if polarity eq missing | bit eq missing | gate1 eq missing | gate2 eq missing
    let complete = 0
    echo "column: xe{$e} has no polarity, response bit or gate"
    let polarity = 0
    let bit = 0
  end
  if length(vds1) lt 2 | length(vds2) lt 2
    let complete = 0
    echo "column: xe{$e} has no drain or tail net"
    let vds1 = time*0
    let vds2 = time*0
  end
  let p1 = polarity gt vhalf
  let bit = bit gt vhalf
  let response[i] = bit

  * Read the reinforcement's firing
  * The input device on the side whose output stayed high lost it.
  let fired = missing
  let out1_fired = missing
  let out2_fired = missing
  meas tran fired find v(out{$e}) at=$&capture_on
  meas tran out1_fired find v(xcol.xe{$e}.xcell.out1) at=$&capture_on
  meas tran out2_fired find v(xcol.xe{$e}.xcell.out2) at=$&capture_on
  if fired eq missing | out1_fired eq missing | out2_fired eq missing
    let complete = 0
    echo "column: xe{$e} has no output or latch side at the reinforcement's firing"
    let fired = 0
    let out1_fired = 0
    let out2_fired = 0
  end
  let fired = fired gt vhalf
  let lost = 0
  setcs loser = "neither"
  if out1_fired gt vhalf
    if out2_fired lt vhalf
      let lost = 1
      setcs loser = "N1"
    end
  end
  if out2_fired gt vhalf
    if out1_fired lt vhalf
      let lost = 2
      setcs loser = "N2"
    end
  end

  * Average each side over the middle of the stress window
  let vds1_avg = missing
  let vds2_avg = missing
  meas tran vds1_avg avg vds1 from=$&window_from to=$&window_to
  meas tran vds2_avg avg vds2 from=$&window_from to=$&window_to
  if vds1_avg eq missing | vds2_avg eq missing
    let complete = 0
    echo "column: xe{$e} has no Vds in the stress window"
  end
  let side = 0
  if vds1_avg gt 1
    let side = 1
  end
  if vds2_avg gt 1
    let side = side + 2
  end

  * Take the higher side as selected and the other as unselected
  if vds1_avg gt vds2_avg
    let selected = vds1_avg
    let other = vds2
  else
    let selected = vds2_avg
    let other = vds1
  end
  let other_max = missing
  let other_min = missing
  meas tran other_max max other from=$&window_from to=$&window_to
  meas tran other_min min other from=$&window_from to=$&window_to
  if other_max eq missing | other_min eq missing
    let complete = 0
    echo "column: xe{$e} has no unselected Vds in the stress window"
  end
  let unselected = abs(other_max)
  if abs(other_min) gt unselected
    let unselected = abs(other_min)
  end
  if selected lt selected_min
    let selected_min = selected
  end
  if selected gt selected_max
    let selected_max = selected
  end
  if unselected gt unselected_max
    let unselected_max = unselected
  end

  * Find the first flip of the staircase
  let flip = -1
  let k = 0
  while k lt 31
    if flip lt 0
      let level = v(resp{$e})[step_index[k]]
      if level lt vhalf
        let flip = k
      end
    end
    let k = k + 1
  end

  * Read the shifts across the series sources
  let dvth1 = v(in1)[length(time) - 1] - gate1
  let dvth2 = v(in2)[length(time) - 1] - gate2
  let shift_mv = (dvth1 - dvth2)*1e3
  let dvth_mv = (dvth1 + dvth2)*1e3
  setcs before = "above 60 mV"
  if flip eq 0
    setcs before = "below -60 mV"
  end
  setcs after = "shifted by $&shift_mv mV"
  let offset_mv = -62 + 4*flip
  if flip lt 0
    let offset_mv = 62
  end
  if flip gt 0
    setcs before = "$&offset_mv mV"
  end
  let moved_mv = offset_mv + shift_mv
  if flip gt 0
    setcs after = "$&moved_mv mV"
  end

  * Keep the smallest offset after stress
  * An offset beyond the staircase counts as its end, plus or minus 62 mV.
  if abs(moved_mv) lt after_min
    let after_min = abs(moved_mv)
    let after_min_element = i
  end

  * Count the element when the firing's loser was stressed and its bit reads back
  * The captured polarity p1 is printed but not used, so a latch that captures
  * the wrong side cannot make its element count.
  setcs stressed = "none"
  if side eq 1
    setcs stressed = "N1"
  end
  if side eq 2
    setcs stressed = "N2"
  end
  if side eq 3
    setcs stressed = "both"
  end
  setcs verdict = "not reinforced"
  if lost gt 0
    if side eq lost
      if bit eq fired
        let reinforced = reinforced + 1
        setcs verdict = "reinforced"
      end
    end
  end
  echo "firing of xe{$e}: read $&fired, lost $loser"
  echo "xe{$e}: p1 $&p1, stressed $stressed, read $&bit, dVth $&dvth_mv mV, offset before $before, after $after, $verdict"
  let i = i + 1
end

* Print the response word
set digits = ( 0 1 2 3 4 5 6 7 8 9 a b c d e f )
set word = ""
let nibble = 3
while nibble ge 0
  let value = 8*response[4*nibble + 3] + 4*response[4*nibble + 2] + 2*response[4*nibble + 1] + response[4*nibble] + 1
  set word = "{$word}$digits[$&value]"
  let nibble = nibble - 1
end
echo "response = 0x$word"

* Compare the smallest offset after stress with the spread before it
* The 19.8 mV is the pre-stress offset sigma of element_mc at tt, 64 samples,
* on the extracted element (offset_sigma row in CI).
let after_sigma = after_min/19.8
echo "smallest offset after stress $&after_min mV at xe$&after_min_element, $&after_sigma pre-stress sigma"

* Print the figures, or stop the run without them
if complete
  echo "reinforced_bits = $&reinforced"
  echo "vds_selected = $&selected_min"
  echo "vds_selected = $&selected_max"
  echo "vds_unselected = $&unselected_max"
else
  echo "Error: the column bench is missing a signal, so it prints no figures"
end
.endc
.end
