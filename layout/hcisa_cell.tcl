# PUF element layout

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build layout]
file mkdir $build
cd $build

# Start from an empty folder, since Magic would load an earlier cell
foreach file [glob -nocomplain *.mag *.gds *.ext] {file delete $file}
drc off
snap internal
source [file join $root layout hcisa_cell_draw.tcl]
load hcisa_cell_placed

set port_order {in1 in2 saen capture isolate stress safe_h out vdd vddh vrail vss}
array set label_name {
    reset1 xlatch_reset1 reset2 xlatch_reset2
    k1 xisolation_k1 k2 xisolation_k2 keep xisolation_keep
    w1 xpolarity_w1 w2 xpolarity_w2
    a1 xselect_a1 a2 xselect_a2 n1 xselect_n1 n2 xselect_n2 m1 xselect_m1 m2 xselect_m2
    set xoutput_set clear xoutput_clear q xoutput_q qb xoutput_qb
    hold1 xisolation_hold1 hold2 xisolation_hold2 idle xpolarity_idle
}

# Floorplan heights
# Every thin NMOS row has its top at y = 0 and meets the thin PMOS row
# across a gap, where the gate pads of each column overlap. The response
# and polarity latches repeat that pattern in an upper pair of rows.
set gap 1.05
set middle 0.5
set upper_n 8.0
set island_bottom -6.3
set island_ring -7.1
set pair_bottom -9.7
set switch_bottom -16.8
set reset_bottom -18.22
set series_bottom -19.92
set supply_tap [expr {$gap + 3.4}]
set upper_tap [expr {$upper_n - 2.6}]
set upper_supply [expr {$upper_n + 3.2}]
set upper_middle [expr {$upper_n + 0.5}]

# Core
# Column A holds the latch with its keepers and resets at x = -0.81,
# column B the set inverter and the out1 write device of the polarity
# latch. Their drains face the axis.
both {
    device latch_n3     nfet_01v8 1 0.15 1 -0.81 0 up {x1 out2 out1}
    device isolation_n5 nfet_01v8 0.42 0.15 1 -0.81 -1.89 down {x1 isolate keep}
    device isolation_n6 nfet_01v8 0.42 0.15 1 -0.81 -3.09 down {x1 k1 keep}
    device latch_p1     pfet_01v8 1 0.15 1 -0.81 $gap down {vdd out2 out1}
    device latch_p3     pfet_01v8 0.42 0.15 1 -0.81 [expr {$gap + 1.89}] up {vdd saen out1}
    device latch_p7     pfet_01v8 0.42 0.15 1 -0.81 [expr {$gap + 2.53}] down {x1 saen vdd}

    device output_n1    nfet_01v8 0.42 0.15 1 -2.0 0 up {set out1 vss}
    device output_p1    pfet_01v8 0.42 0.15 1 -2.0 $gap down {set out1 vdd}

    # Drain isolation and footer
    device isolation_n1 nfet_g5v0d10v5 1 0.5 1 -1.425 $island_bottom down {d1 g1 x1}
    device switch_n2    nfet_g5v0d10v5 0.42 0.5 1 -2.81 $island_bottom down {vss h2 d1}

    # Input pair between the tail and a dummy
    device dummy        nfet_01v8_lvt 1 0.15 1 -2.6 $pair_bottom down {vss vss vss}
    device latch_n1     nfet_01v8_lvt 1 0.15 1 -1.6 $pair_bottom down {d1 in1 tail}
    device latch_n0     nfet_01v8 1.5 0.15 1 -0.6 $pair_bottom down {tail saen vss}

    # Stress switch with the drain reset stack below it
    # The 1.5 um series device takes a row of its own under the drain reset.
    device switch_p1    pfet_g5v0d10v5 5 0.5 2 -1.82 $switch_bottom down {vrail g1 d1 vrail}
    device latch_p5     pfet_g5v0d10v5 0.42 0.5 1 -2.215 $reset_bottom down {reset1 saen d1}
    device latch_p9     pfet_g5v0d10v5 0.42 1.5 1 -1.715 $series_bottom down {reset1 h1 vdd}
}

# Select logic, keeper control and polarity write
# Columns C to J continue the core rows outwards at a 1.3 um pitch. Each
# column takes its gate through the free lane on its outer side.
both {
    device polarity_n4  nfet_01v8 0.64 0.15 1 -3.2 0 up {w2 out1 vss}
    device polarity_n9  nfet_01v8 0.42 0.15 1 -3.2 -1.53 down {w2 idle vss}
    device polarity_n3  nfet_01v8 0.64 0.15 1 -3.2 -2.99 down {p2 capture w2}
    device isolation_n10 nfet_01v8 0.42 0.15 1 -4.5 0 up {hold1 sel1b vss}
    device isolation_p3 pfet_01v8 0.42 0.15 1 -4.5 $gap down {k1 sel1b vdd}
    device select_n5    nfet_01v8 0.42 0.15 1 -5.8 0 up {sel1 sel1b vss}
    device select_p5    pfet_01v8 0.42 0.15 1 -5.8 $gap down {sel1 sel1b vdd}
    device select_n3    nfet_01v8 0.42 0.15 1 -7.1 0 up {sel1b isolate m1}
    device select_p3    pfet_01v8 0.42 0.15 1 -7.1 $gap down {sel1b isolate vdd}
    device select_n4    nfet_01v8 0.42 0.15 1 -8.4 0 up {m1 a1 vss}
    device select_p4    pfet_01v8 0.42 0.15 1 -8.4 $gap down {sel1b a1 vdd}
    device select_n1    nfet_01v8 0.42 0.15 1 -9.7 0 up {n1 stress a1}
    device select_p1    pfet_01v8 0.42 0.15 1 -9.7 $gap down {vdd stress a1}
    device select_n2    nfet_01v8 0.42 0.15 1 -11.0 0 up {vss p2 n1}
    device select_p2    pfet_01v8 0.42 0.15 1 -11.0 $gap down {a1 p2 vdd}
    device select_p11   pfet_01v8 0.42 0.15 1 -12.3 $gap down {n1 p2 vdd}
}

# Response latch, polarity storage and the shared inverters
# The upper rows put the loop of the response latch at the axis, like the
# latch below it, and the polarity storage pair at x = -3.2.
both {
    device output_n3    nfet_01v8 0.42 0.15 1 -0.81 $upper_n up {vss qb q}
    device output_n5    nfet_01v8 0.84 0.15 1 -0.81 [expr {$upper_n - 1.73}] down {vss set q}
    device output_p3    pfet_01v8 0.42 0.15 1 -0.81 [expr {$upper_n + $gap}] down {vdd qb q}
    device polarity_n2  nfet_01v8 0.42 0.15 1 -3.2 $upper_n up {p2 p1 vss}
    device polarity_p2  pfet_01v8 0.42 0.3 1 -3.125 [expr {$upper_n + $gap}] down {p2 p1 vdd}
}
device polarity_n7  nfet_01v8 0.42 0.15 1 -2.0 $upper_n up {idle capture vss}
device polarity_p3  pfet_01v8 0.42 0.15 1 -2.0 [expr {$upper_n + $gap}] down {idle capture vdd}
device output_n7    nfet_01v8 0.65 0.15 1 2.0 $upper_n up {vss qb out}
device output_p7    pfet_01v8 1 0.15 1 2.0 [expr {$upper_n + $gap}] down {vdd qb out}
device isolation_n9 nfet_01v8 0.84 0.15 1 4.7 $upper_n up {vss saen keep}
device isolation_p7 pfet_01v8 0.42 0.15 1 4.7 [expr {$upper_n + $gap}] down {vdd saen keep}

# Level shifter and gate sense
# Thick devices outside the core, the PMOS in their own n-well on vddh.
both {
    device shifter1_p1  pfet_g5v0d10v5 0.42 1 1 -8.1 -7.2 down {vddh h1 g1}
    device shifter1_p2  pfet_g5v0d10v5 0.42 1 1 -10.0 -7.2 down {h1 g1 vddh}
    device isolation_p5 pfet_g5v0d10v5 0.42 0.5 1 -11.8 -7.2 down {k1 g1 vdd}
    device shifter1_n1  nfet_g5v0d10v5 2 0.5 1 -7.0 -11.2 up {g1 sel1 vss}
    device shifter1_n2  nfet_g5v0d10v5 2 0.5 1 -8.6 -11.2 up {h1 sel1b vss}
    device shifter1_n3  nfet_g5v0d10v5 0.42 0.5 1 -10.2 -11.2 up {g1 safe_h vss}
    device isolation_n3 nfet_g5v0d10v5 0.42 0.5 1 -11.8 -11.2 up {k1 g1 hold1}
    device shifter1_c1  nfet_g5v0d10v5 4 2 1 -7.6 -14.2 up {vss g1 vss}
    device shifter1_c2  nfet_g5v0d10v5 2 2 1 -10.8 -14.2 up {vss h1 vss}
}

# Latch wiring
both {
    # Inverter gates meet in the gap
    gate_join out2 -0.81 0.275 [expr {$gap - 0.32}]
    gate_join out1 -2.0 0.275 [expr {$gap - 0.32}]

    # Latch drains joined beside the devices
    wire out1 m1 [list -0.59 -0.1 -0.59 [expr {[bottom latch_p3 r] + 0.1}]] 0.23
    wire set m1 [list -2.22 -0.1 -2.22 [expr {$upper_tap + 0.6}]] 0.23

    # out1 to the set inverter and the polarity write device
    wire out1 m1 [list -0.59 $middle -1.78 $middle] 0.16
    contact out1 mcon -1.78 $middle
    wire out1 li [list -1.78 $middle -3.2 $middle]
    rect li -3.365 0.19 -3.035 [expr {$middle + 0.085}] out1

    # x1 from the isolation device through the keepers to the latch,
    # then on metal2 to the x reset above the latch PMOS
    wire x1 m1 {-1.03 -5.4 -1.03 -0.9} 0.23
    contact x1 via1 -1.03 -0.3
    contact x1 via1 -1.03 [expr {$gap + 2.74}]
    wire x1 m2 [list -1.03 -0.3 -1.03 [expr {$gap + 2.74}]]

    # Keeper node, joined across the axis
    wire keep m1 {-0.59 -2.75 -0.59 -1.8} 0.23
    wire keep m1 {-0.59 -2.55 0 -2.55}

    # d1 from the drain reset through the switch drain and the input
    # device to the isolation drain and the footer
    wire d1 m1 [list -1.82 [expr {$reset_bottom + 0.3}] -1.82 [expr {$island_bottom + 0.1}]] 0.23
    wire d1 m1 {-2.415 -6.0 -2.415 -5.75 -1.82 -5.75} 0.23

    # Tail and source straps over the input pair
    set strap [expr {$pair_bottom + 1.65}]
    wire tail m1 [list -1.38 [expr {$pair_bottom + 0.9}] -1.38 $strap -0.82 $strap -0.82 [expr {$pair_bottom + 1.5}]] 0.23
    contact tail via1 -0.82 [expr {$pair_bottom + 0.75}]
    wire tail m2 [list -0.82 [expr {$pair_bottom + 0.75}] 0 [expr {$pair_bottom + 0.75}]]
    wire vss m1 [list -0.38 [expr {$pair_bottom + 1.5}] -0.38 $strap 0 $strap 0 $island_ring] 0.23
    tap vss 0 $island_ring

    # Dummy tied to vss
    gate dummy mcon -2.6 [py dummy g]
    wire vss m1 [list -2.38 [expr {$pair_bottom + 0.9}] -2.38 [py dummy g] -2.82 [py dummy g] -2.82 $island_ring] 0.23
    tap vss -2.82 $island_ring

    # Footer source to the island ring
    wire vss m1 {-3.205 -5.9 -3.205 -4.4} 0.23
    tap vss -3.205 -4.4

    # Gate nets of the keepers, isolate joined at the axis
    gate isolation_n5 mcon 0 [py isolation_n5 g]
    contact isolate via1 0 [py isolation_n5 g]
    wire isolate m2 [list 0 [py isolation_n5 g] -7.75 [py isolation_n5 g]]
    gate isolation_n6 mcon -2.5 [py isolation_n6 g]
    contact k1 via1 -2.5 [py isolation_n6 g]
    wire k1 m2 [list -2.5 [py isolation_n6 g] -12.195 [py isolation_n6 g]]

    # Input gate
    gate latch_n1 mcon -1.38 [expr {$pair_bottom - 0.4}]
    wire in1 m1 [list -1.38 [expr {$pair_bottom - 0.4}] -1.38 [expr {$pair_bottom - 0.55}]] 0.23

    # saen to the tail, the output and x resets and the drain reset
    gate_join saen -0.6 [py latch_n0 g] [py latch_n0 g] 0
    gate_join saen -0.81 [py latch_p3 g] [py latch_p3 g] 0
    gate_join saen -2.215 [py latch_p5 g] [py latch_p5 g] 0

    # Stress switch gates and source
    gate_join g1 -2.215 [py switch_p1 g] [py switch_p1 g] -1.425
    gate switch_p1 mcon -2.215 [py switch_p1 g]
    contact g1 via1 -2.215 [py switch_p1 g]
    wire g1 m2 [list -2.215 [py switch_p1 g] -5.75 [py switch_p1 g]]
    set rail [expr {$switch_bottom + 2.5}]
    contact vrail via1 -2.61 $rail
    contact vrail via1 -1.03 $rail
    wire vrail m2 [list -2.61 $rail 0 $rail]

    # Isolation gate
    gate isolation_n1 mcon -1.425 [py isolation_n1 g]
    contact g1 via1 -1.425 [py isolation_n1 g]
    wire g1 m2 [list -1.425 [py isolation_n1 g] -5.75 [py isolation_n1 g]]

    # Core supplies
    wire vdd m1 [list -1.03 [expr {$gap + 0.9}] -1.03 [expr {$gap + 1.57}]] 0.23
    wire vdd m1 [list -1.03 [expr {$gap + 1.235}] -1.78 [expr {$gap + 1.235}]]
    wire vdd m1 [list -1.78 [expr {$gap + 0.3}] -1.78 $supply_tap] 0.23
    wire vdd m1 [list -0.59 [expr {$gap + 2.9}] -0.59 $supply_tap] 0.23
    tap vdd -1.78 $supply_tap
    tap vdd -0.59 $supply_tap
    wire vss m1 {-1.78 -0.3 -1.78 -4.4} 0.23
    tap vss -1.78 -4.4

    # Drain reset supply
    set reset_supply [expr {$series_bottom + 0.21}]
    drop latch_p9 r $reset_supply
    wire vdd m2 [list [px latch_p9 r] $reset_supply -12.9 $reset_supply]

    # Drain reset to its series device
    set reset_left [px latch_p5 l]
    set series_left [px latch_p9 l]
    wire reset1 m1 [list $reset_left [expr {$reset_bottom + 0.1}] $reset_left [expr {$series_bottom + 0.94}] \
        $series_left [expr {$series_bottom + 0.94}] $series_left [expr {$series_bottom + 0.3}]] 0.23
}

# Cross-coupling
# The two crossings are drawn at different heights, each with the same
# lengths of metal2 and local interconnect.
set upper [expr {$gap - 0.32}]
wire out1 m2 {-0.59 0.275 0.2 0.275}
contact out1 via1 -0.59 0.275
contact out1 lim2 0.2 0.275
wire out1 li {0.2 0.275 0.81 0.275}
wire out2 m2 [list 0.59 $upper -0.2 $upper]
contact out2 via1 0.59 $upper
contact out2 lim2 -0.2 $upper
wire out2 li [list -0.2 $upper -0.81 $upper]

# saen spine on metal3 along the axis
foreach y [list [py latch_n0 g] [py latch_p3 g] [py latch_p5 g]] {contact saen lim3 0 $y}
wire saen m3 [list 0 [py latch_p5 g] 0 [expr {$upper_n - 1.0}]]
contact saen via2 0 [expr {$upper_n - 1.0}]

# Side logic wiring
both {
    # Polarity write stack on w2
    wire w2 m1 {-3.42 -0.7 -3.42 -2.0 -2.98 -2.0 -2.98 -2.45} 0.23
    wire vss m1 {-2.98 -0.7 -2.98 -1.2} 0.23
    wire vss m1 {-2.98 -0.9 -1.78 -0.9} 0.23
    gate polarity_n3 mcon -3.85 [py polarity_n3 g]
    wire capture m1 [list -3.85 [py polarity_n3 g] -3.85 -1.1]
    contact capture via1 -3.85 -1.1
    wire capture m2 {-3.85 -1.1 0 -1.1}
    gate polarity_n9 lim3 -2.5 -2.9
    wire idle m3 [list -2.5 -2.9 -2.5 [expr {$upper_n - 1.5}]]
    contact idle via2 -2.5 [expr {$upper_n - 1.5}]
    contact p2 via2 -3.42 -0.25

    # Gate pads of each column joined across the gap
    foreach {name x} {isolation_n10 -4.5 select_n5 -5.8 select_n3 -7.1 select_n4 -8.4 select_n1 -9.7 select_n2 -11.0} {
        gate_join [net_of $name g] $x 0.275 [expr {$gap - 0.32}]
    }

    # Column gates down their lanes
    foreach {name lane y} {isolation_n10 -5.15 -1.7 select_n5 -6.45 -1.7 select_n3 -7.75 -2.165
            select_n1 -10.35 -0.68 select_n2 -11.65 -0.25} {
        set net [net_of $name g]
        gate $name mcon $lane $middle
        wire $net m1 [list $lane $middle $lane $y]
        contact $net via1 $lane $y
    }
    gate select_n4 mcon -9.05 $middle
    wire a1 m1 [list -9.05 $middle -9.05 2.45]
    contact a1 via1 -9.05 2.45
    gate select_p11 mcon -12.95 [py select_p11 g]
    wire p2 m1 [list -12.95 [py select_p11 g] -12.95 -0.25]
    contact p2 via1 -12.95 -0.25

    # Output straps across the gap
    wire sel1 m1 [list -6.02 -0.1 -6.02 [expr {$gap + 0.1}]] 0.23
    wire sel1b m1 [list -7.32 -0.1 -7.32 [expr {$gap + 0.1}]] 0.23
    wire a1 m1 [list -9.48 -0.1 -9.48 [expr {$gap + 0.1}]] 0.23

    # Lower buses
    drop isolation_n10 l -1.2
    wire hold1 m2 {-4.72 -1.2 -11.405 -1.2}
    drop select_n3 l -1.7
    wire sel1b m2 {-5.15 -1.7 -8.6 -1.7}
    drop select_n5 l -3.8
    wire sel1 m2 {-6.02 -3.8 -7.05 -3.8}
    drop select_n3 r -2.55
    drop select_n4 l -2.55
    wire m1 m2 {-6.88 -2.55 -8.62 -2.55}
    drop select_n1 l -2.9
    drop select_n2 r -2.9
    wire n1 m2 {-9.92 -2.9 -13.6 -2.9}
    wire stress m2 {-10.35 -0.68 0 -0.68}
    wire p2 m2 {-3.42 -0.25 -12.95 -0.25}

    # Upper buses
    drop select_p3 l 2.1
    drop select_p4 l 2.1
    wire sel1b m2 {-7.32 2.1 -8.62 2.1}
    drop select_p1 r 2.45
    drop select_p2 l 2.45
    wire a1 m2 {-9.05 2.45 -11.22 2.45} 0.26
    drop isolation_p3 l 2.8
    wire k1 m2 {-4.72 2.8 -12.195 2.8}
    drop select_p11 l 3.3
    wire n1 m2 {-12.52 3.3 -13.6 3.3}
    contact n1 via2 -13.6 3.3
    contact n1 via2 -13.6 -2.9
    wire n1 m3 {-13.6 3.3 -13.6 -2.9}

    # Side supplies
    foreach {name key} {isolation_p3 r select_p5 r select_p3 r select_p4 r select_p1 l select_p2 r select_p11 r} {
        drop $name $key $supply_tap mcon
    }
    foreach {name key} {isolation_n10 r select_n5 r select_n4 r select_n2 l} {
        drop $name $key -3.4 mcon
    }
    wire vss m1 {-4.28 -3.4 -4.28 -4.4 -3.9 -4.4} 0.23
    tap vss -3.9 -4.4
    strip psub vss -14.2 -4.2 -3.4
}

# Upper rows
both {
    gate_join qb -0.81 [expr {$upper_n + 0.275}] [expr {$upper_n + $gap - 0.32}]
    gate_join p1 -3.2 [expr {$upper_n + 0.275}] [expr {$upper_n + $gap - 0.32}] -3.125

    # Response latch drains and supplies
    wire q m1 [list -0.59 [expr {$upper_n - 1.0}] -0.59 [expr {$upper_n + $gap + 0.1}]] 0.23
    wire vss m1 [list -1.03 $upper_tap -1.03 [expr {$upper_n - 0.3}]] 0.23
    tap vss -1.03 $upper_tap
    drop output_p3 l $upper_supply mcon

    # set to the write device
    gate output_n5 mcon -2.22 [expr {$upper_tap + 0.6}]

    # Polarity storage drains, supplies and the p2 riser to the side logic
    wire p2 m1 [list -3.42 [expr {$upper_n - 1.4}] -3.42 [expr {$upper_n + $gap + 0.1}]] 0.23
    contact p2 m1m3 -3.42 [expr {$upper_n - 1.4}]
    contact p2 m1m3 -3.42 -2.67
    wire p2 m3 [list -3.42 [expr {$upper_n - 1.4}] -3.42 -2.67]
    drop polarity_n2 r $upper_tap mcon
    drop polarity_p2 r $upper_supply mcon
}

# Response latch crossing, as in the latch
set crossing [expr {$upper_n + $gap - 0.32}]
wire q m2 [list -0.59 [expr {$upper_n + 0.275}] 0.2 [expr {$upper_n + 0.275}]]
contact q via1 -0.59 [expr {$upper_n + 0.275}]
contact q lim2 0.2 [expr {$upper_n + 0.275}]
wire q li [list 0.2 [expr {$upper_n + 0.275}] 0.81 [expr {$upper_n + 0.275}]]
wire qb m2 [list 0.59 $crossing -0.2 $crossing]
contact qb via1 0.59 $crossing
contact qb lim2 -0.2 $crossing
wire qb li [list -0.2 $crossing -0.81 $crossing]

# Polarity storage crossing above the upper PMOS
drop polarity_p2 l [expr {$upper_n + 1.9}]
wire p2 m2 [list -3.42 [expr {$upper_n + 1.9}] 3.9 [expr {$upper_n + 1.9}]]
contact p2 via1 3.9 [expr {$upper_n + 1.9}]
wire p2 m1 [list 3.9 [expr {$upper_n + 1.9}] 3.9 $upper_middle]
contact p2 mcon 3.9 $upper_middle
wire p2 li [list 3.9 $upper_middle 3.2 $upper_middle]
set mirror -1
drop polarity_p2 l [expr {$upper_n + 2.3}]
set mirror 1
wire p1 m2 [list 3.42 [expr {$upper_n + 2.3}] -3.9 [expr {$upper_n + 2.3}]]
contact p1 via1 -3.9 [expr {$upper_n + 2.3}]
wire p1 m1 [list -3.9 [expr {$upper_n + 2.3}] -3.9 $upper_middle]
contact p1 mcon -3.9 $upper_middle
wire p1 li [list -3.9 $upper_middle -3.2 $upper_middle]

# Idle inverter, side 1
gate_join capture -2.0 [expr {$upper_n + 0.275}] [expr {$upper_n + $gap - 0.32}]
wire idle m1 [list -2.22 [expr {$upper_n - 0.1}] -2.22 [expr {$upper_n + $gap + 0.1}]] 0.23
drop polarity_n7 r $upper_tap mcon
drop polarity_p3 r $upper_supply mcon
contact capture lim3 -1.405 $upper_middle
wire capture li [list -1.405 $upper_middle -2.0 $upper_middle]
contact capture via2 -1.405 -1.1
wire capture m3 [list -1.405 -1.1 -1.405 $upper_middle]
contact idle m1m3 -2.5 $upper_middle
wire idle m1 [list -2.5 $upper_middle -2.22 $upper_middle] 0.32
wire idle m3 [list -2.5 [expr {$upper_n - 1.5}] -2.5 $upper_middle]
wire idle m2 [list -2.5 [expr {$upper_n - 1.5}] 2.5 [expr {$upper_n - 1.5}]]

# Response driver, side 2
gate_join qb 2.0 [expr {$upper_n + 0.275}] [expr {$upper_n + $gap - 0.32}]
wire qb m1 [list 0.59 $upper_middle 1.78 $upper_middle] 0.16
contact qb mcon 1.78 $upper_middle
wire qb li [list 1.78 $upper_middle 2.0 $upper_middle]
wire out m1 [list 2.22 [expr {$upper_n - 0.1}] 2.22 [expr {$upper_n + $gap + 0.1}]] 0.23
drop output_n7 l $upper_tap mcon
drop output_p7 l $upper_supply mcon

# Keeper park inverter, side 2
gate_join saen 4.7 [expr {$upper_n + 0.275}] [expr {$upper_n + $gap - 0.32}]
wire saen m2 [list 0 [expr {$upper_n - 1.0}] 5.4 [expr {$upper_n - 1.0}]]
contact saen via1 5.4 [expr {$upper_n - 1.0}]
wire saen m1 [list 5.4 [expr {$upper_n - 1.0}] 5.4 $upper_middle]
contact saen mcon 5.4 $upper_middle
wire saen li [list 5.4 $upper_middle 4.7 $upper_middle]
wire keep m1 [list 4.92 [expr {$upper_n - 0.1}] 4.92 [expr {$upper_n + $gap + 0.1}]] 0.23
drop isolation_n9 l $upper_tap mcon
drop isolation_p7 l $upper_supply mcon
drop isolation_p7 r [expr {$upper_n + 2.7}]
wire keep m2 [list 4.92 [expr {$upper_n + 2.7}] 1.85 [expr {$upper_n + 2.7}]]
contact keep via2 1.85 [expr {$upper_n + 2.7}]
wire keep m3 [list 1.85 [expr {$upper_n + 2.7}] 1.85 -2.65]
contact keep via2 1.85 -2.65
contact keep via1 0.59 -2.65
wire keep m2 {0.59 -2.65 1.85 -2.65}

# Level shifter and gate sense wiring
both {
    # g1 trunk beside the island
    wire g1 m3 [list -5.75 [py switch_p1 g] -5.75 -6.575]
    foreach y [list [py switch_p1 g] [py isolation_n1 g] -6.99 -7.52 -11.41 -12.2 -13.8] {
        contact g1 via2 -5.75 $y
    }
    drop shifter1_p1 r -6.99
    wire g1 m2 {-5.75 -6.99 -5.75 -6.575} 0.28
    wire g1 m2 {-7.455 -6.99 -5.75 -6.99}
    gate_join g1 -10.0 [py shifter1_p2 g] [py shifter1_p2 g] -11.8
    gate shifter1_p2 mcon -10.9 [py shifter1_p2 g]
    contact g1 via1 -10.9 [py shifter1_p2 g]
    wire g1 m2 [list -10.9 [py shifter1_p2 g] -5.75 [py shifter1_p2 g]]
    gate isolation_n3 mcon -11.8 -10.7
    wire g1 m1 {-11.8 -10.7 -10.595 -10.7}
    wire g1 m1 {-10.595 -10.7 -10.595 -11.3} 0.23
    drop shifter1_n3 l -11.41
    wire g1 m2 {-10.595 -11.41 -5.75 -11.41}
    drop shifter1_n1 l -12.2
    wire g1 m2 {-7.395 -12.2 -5.75 -12.2}
    gate shifter1_c1 mcon -7.6 -13.8
    contact g1 via1 -7.6 -13.8
    wire g1 m2 {-7.6 -13.8 -5.75 -13.8}

    # h1 trunk
    wire h1 m3 [list -6.4 -22.5 -6.4 -6.2]
    foreach y {-6.2 -7.95 -11.805 -13.35} {contact h1 via2 -6.4 $y}
    gate shifter1_p1 mcon -8.1 -7.95
    contact h1 via1 -8.1 -7.95
    wire h1 m2 {-8.1 -7.95 -6.4 -7.95}
    drop shifter1_p2 l -6.2
    wire h1 m2 {-10.645 -6.2 -6.4 -6.2}
    drop shifter1_n2 l -11.805
    wire h1 m2 {-8.995 -11.805 -6.4 -11.805}
    gate shifter1_c2 mcon -10.8 -13.35
    contact h1 via1 -10.8 -13.35
    wire h1 m2 {-10.8 -13.35 -6.4 -13.35}

    # Select outputs down to the shifter inputs
    contact sel1 via2 -7.05 -3.8
    wire sel1 m3 {-7.05 -3.8 -7.05 -10.8}
    gate shifter1_n1 lim3 -7.05 -10.8
    contact sel1b via2 -8.6 -1.7
    wire sel1b m3 {-8.6 -1.7 -8.6 -10.8}
    gate shifter1_n2 lim3 -8.6 -10.8

    # Gate sense outputs
    contact k1 via2 -12.195 [py isolation_n6 g]
    contact k1 via2 -12.195 2.8
    wire k1 m3 {-12.195 2.8 -12.195 -11.41}
    drop isolation_p5 l -6.99 m1m3
    drop isolation_n3 l -11.41 m1m3
    contact hold1 via2 -11.405 -1.2
    wire hold1 m3 {-11.405 -1.2 -11.405 -11.41}
    drop isolation_n3 r -11.41 m1m3

    # safe_h across the cell
    gate shifter1_n3 mcon -10.2 -10.7
    wire safe_h m1 {-10.2 -10.7 -10.2 -10.4} 0.23
    contact safe_h via1 -10.2 -10.4
    wire safe_h m2 {-10.2 -10.4 0 -10.4}

    # Shifter and capacitor sources
    foreach {name key} {shifter1_n1 r shifter1_n2 r shifter1_n3 r} {drop $name $key -10.2 mcon}
    foreach {name key} {shifter1_c1 l shifter1_c1 r shifter1_c2 l shifter1_c2 r} {drop $name $key -19.0 mcon}

    # Shifter loads on vddh, gate sense source on vdd
    wire vddh m1 {-9.355 -6.5 -8.745 -6.5}
    drop shifter1_p1 l -5.9 mcon
    drop shifter1_p2 r -6.5 ""
    drop isolation_p5 r -6.5 via1
    wire vdd m2 {-11.405 -6.5 -12.9 -6.5}
    contact vdd via2 -12.9 -6.5
    contact vdd via2 -12.9 $reset_supply
    contact vdd via2 -12.9 $supply_tap
    contact vdd via1 -12.9 $supply_tap
    tap vdd -12.9 $supply_tap
    wire vdd m3 [list -12.9 $supply_tap -12.9 $reset_supply]

    # Tie the switch well to vddh
    tap vddh -4.2 -16.0
    wire vddh m1 {-4.2 -16.0 -5.2 -16.0 -5.2 -6.5 -6.9 -6.5}
    tap vddh -6.9 -6.5

    # Substrate ties between the tap strips and rings
    wire vss m1 [list -14.0 $upper_tap -14.0 -3.4]
    tap vss -14.0 $upper_tap
    tap vss -14.0 -3.4
    wire vss m1 {-13.3 -3.4 -13.3 -10.2 -12.9 -10.2}
    tap vss -12.9 -10.2
    tap vss -13.3 -3.4
}

# h1 and h2 cross below the switch well
gate latch_p9 mcon -1.715 [py latch_p9 g]
contact h1 via1 -1.715 [py latch_p9 g]
wire h1 m2 [list -1.715 [py latch_p9 g] -1.715 -21.8]
contact h1 via2 -6.4 -21.8
wire h1 m2 {-6.4 -21.8 3.65 -21.8}
contact h1 via2 3.65 -21.8
wire h1 m3 {3.65 -21.8 3.65 -6.1}
contact h1 lim3 3.65 -6.1
wire h1 li [list 3.65 -6.1 3.65 [py switch_n2 g] 2.81 [py switch_n2 g]]
set mirror -1
gate latch_p9 mcon -1.715 [py latch_p9 g]
set mirror 1
wire h2 m1 [list 1.715 [py latch_p9 g] 1.715 -22.5]
contact h2 m1m3 1.715 -22.5
wire h2 m3 {6.4 -22.5 -3.65 -22.5}
wire h2 m3 {-3.65 -22.5 -3.65 -6.1}
contact h2 lim3 -3.65 -6.1
wire h2 li [list -3.65 -6.1 -3.65 [py switch_n2 g] -2.81 [py switch_n2 g]]

# Wells, rings and tap strips
well mvpsub vss -4.0 $island_ring 4.0 -4.4
well mvnwell vddh -4.2 -21.1 4.2 -11.0
both {
    well mvnwell vddh -12.9 -8.6 -6.9 -5.9
    well mvpsub vss -12.9 -19.0 -5.6 -10.2
}
rect nwell -13.6 [expr {$gap - 0.5}] 13.6 [expr {$gap + 3.75}]
strip nwell vdd -13.4 13.4 $supply_tap
rect nwell -5.6 [expr {$upper_n + 0.55}] 5.6 [expr {$upper_n + 3.6}]
strip nwell vdd -5.4 5.4 $upper_supply
strip psub vss -14.2 14.2 $upper_tap
wire vdd m1 [list -4.9 $supply_tap -4.9 $upper_supply]
tap vdd -4.9 $supply_tap
tap vdd -4.9 $upper_supply

# Inner net names
both {
    name_net out1 metal1 -0.59 -0.5
    name_net x1 metal1 -1.03 -2.0
    name_net d1 metal1 -1.82 -9.0
    name_net set metal1 -2.22 2.5
    name_net keep metal1 -0.59 -2.3
    name_net w2 metal1 -3.42 -1.0
    name_net hold1 metal2 -6.0 -1.2
    name_net k1 metal2 -3.0 [py isolation_n6 g]
    name_net m1 metal2 -7.5 -2.55
    name_net n1 metal2 -11.0 -2.9
    name_net a1 metal2 -10.0 2.45
    name_net q metal1 -0.59 [expr {$upper_n + 0.6}]
    name_net reset1 metal1 -2.61 [expr {$reset_bottom + 0.2}]
    name_net hold1 metal1 -11.405 -11.4
}
name_net tail metal1 -1.1 [expr {$pair_bottom + 1.65}]
name_net idle metal2 -1.0 [expr {$upper_n - 1.5}]

# Ports, in the order of the schematic
port_label in1 metal1 -1.38 [expr {$pair_bottom - 0.4}]
port_label in2 metal1 1.38 [expr {$pair_bottom - 0.4}]
port_label saen metal3 0 -13.0
port_label capture metal2 -2.0 -1.1
port_label isolate metal2 -3.0 [py isolation_n5 g]
port_label stress metal2 -5.0 -0.68
port_label safe_h metal2 -5.0 -10.4
port_label out metal1 2.22 $upper_middle
port_label vdd metal1 -4.9 6.0
port_label vddh metal1 -5.2 -12.0
port_label vrail metal2 -2.0 [expr {$switch_bottom + 2.5}]
port_label vss metal1 -14.0 0.0

finish hcisa_cell
