* Behavioural element stub

.subckt hcisa_cell in1 in2 saen capture isolate stress safe_h out vdd vddh vrail vss
.param trip={stub_offset_mv*1m + MC_MM_SWITCH*stub_sigma_mv*1m*agauss(0, 1, 1)}
.model stub_switch sw vt=0.5 vh=0 ron=100 roff=1e12

* Hold the trip point on a node
* Every use of a parameter that holds agauss draws again, so the decision
* reads the node instead of the parameter.
btrip trip_point vss v={trip}

* Decide by the input difference
* decide is 1 for an out-high result, which the benches read as a difference
* below the trip point.
bdecide decide vss v=(({stub_sign}*(v(in1) - v(in2)) < v(trip_point)) ? 1 : 0)

* Time the delays from saen
* Each timer integrates saen over vdd, so on a linear edge it reaches 1 V
* exactly one delay after saen crosses half, and it empties while saen sits
* low. Ideal lines are avoided because ngspice aborted on a corrupted heap in
* repeated transient runs with them.
ctimer_rise timer_rise vss 1p
btimer_rise vss timer_rise i=v(saen)/v(vdd)*1p/({stub_rise_ns}*1n)
+ - ((v(saen) < 0.1*v(vdd)) ? v(timer_rise)*0.1 : 0)
ctimer_fall timer_fall vss 1p
btimer_fall vss timer_fall i=v(saen)/v(vdd)*1p/({stub_fall_ns}*1n)
+ - ((v(saen) < 0.1*v(vdd)) ? v(timer_fall)*0.1 : 0)

* Hold the result between firings
bup up vss v=0.5*v(timer_rise)*v(decide)
bdown down vss v=0.5*v(timer_fall)*(1 - v(decide))
bhigh high vss v=v(vdd)
sup hold high up vss stub_switch
sdown hold vss down vss stub_switch
chold hold vss 10f
rhold hold vss 1g
bout out vss v=(1 - {stub_stuck})*v(hold)

* Capture the polarity while capture is high
bcapture capture_on vss v=v(capture)/v(vdd)
bsource capture_source vss v={stub_invert}*(v(vdd) - v(hold)) + (1 - {stub_invert})*v(hold)
scapture latch capture_source capture_on vss stub_switch
clatch latch vss 10f
rlatch latch vss 1g
bp1 p1 vss v=((v(latch) > v(vdd)/2) ? v(vdd) : 0)
bp2 p2 vss v={stub_resolved}*(v(vdd) - v(p1)) + (1 - {stub_resolved})*v(p1)

* Drive the drains from the stress rail
* The captured side carries the selected Vds, scaled by the rail so that it
* holds only on the rail plateau.
vtail tail vss {stub_tail}
bd1 d1 vss v=v(tail) + v(vrail)/{vstress}*((v(p1) > v(vdd)/2) ? {stub_selected} : {stub_unselected})
bd2 d2 vss v=v(tail) + v(vrail)/{vstress}*((v(p1) > v(vdd)/2) ? {stub_unselected} : {stub_selected})

* Draw supply current
* The evaluation charge is spread over the 20 ns that saen is high, and a
* flip adds its own charge when the result differs from the last one.
bsample sample vss v=1 - v(saen)/v(vdd)
sprevious previous hold sample vss stub_switch
cprevious previous vss 10f
rprevious previous vss 1g
bflip flip vss v=((abs(v(previous)/v(vdd) - v(decide)) > 0.5) ? 1 : 0)
bvdd vdd vss i=v(saen)/v(vdd)*((v(decide) > 0.5) ? {stub_high_fj} : {stub_low_fj})*1e-15/({vdd}*20n)
+ + v(saen)/v(vdd)*v(flip)*{stub_flip_fj}*1e-15/({vdd}*20n) + {stub_leak_na}*1n
bvddh vddh vss i=v(saen)/v(vdd)*((v(decide) > 0.5) ? {stub_high_h_fj} : {stub_low_h_fj})*1e-15/({vddh}*20n)
+ + {stub_leak_h_na}*1n
.ends
