* HCI-reinforced StrongARM PUF element

.include "hcisa_strongarm.spice"
.include "hcisa_output.spice"
.include "hcisa_isolation.spice"
.include "hcisa_polarity_latch.spice"
.include "hcisa_select.spice"
.include "hcisa_stress_switch.spice"
.include "hcisa_level_shifter.spice"
.include "hcisa_cell_wires.spice"

.subckt hcisa_cell in1 in2 saen capture isolate stress safe_h out vdd vddh vrail vss

xlatch in1 in2 saen h1 h2 tail d1 d2 x1 x2 out1 out2 vdd vddh vss hcisa_strongarm
xoutput out1 out2 out vdd vss hcisa_output
xisolation d1 d2 x1 x2 g1 g2 sel1b sel2b isolate saen vdd vddh vss hcisa_isolation
xpolarity out1 out2 capture p1 p2 vdd vss hcisa_polarity_latch
xselect isolate stress p1 p2 sel1 sel1b sel2 sel2b vdd vss hcisa_select
xshifter1 sel1 sel1b safe_h g1 h1 vddh vss hcisa_level_shifter
xshifter2 sel2 sel2b safe_h g2 h2 vddh vss hcisa_level_shifter
xswitch vrail d1 d2 g1 g2 h1 h2 vddh vss hcisa_stress_switch
xwires saen capture isolate stress tail d1 d2 x1 x2 out1 out2 p1 p2 sel1 sel2 sel1b sel2b
+ g1 g2 h1 h2 out vss hcisa_cell_wires

.ends hcisa_cell
