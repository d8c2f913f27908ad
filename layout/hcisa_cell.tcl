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

# Routing grid
# Tracks run on metal2 in the channels between device rows, stubs drop on
# metal1 from every terminal to its net's track, and trunks on metal3 join
# the tracks of one net in different channels.
set track_pitch 0.5
set channel_margin 0.35

# Channels, bottom to top, with their tracks from the bottom up
# A track holds one net, or nets whose spans do not meet, written n1|n2,
# and "-" leaves a track empty.
channel g0 {g1|g2 h1|h2}
channel gh {vddh vdd g1|g2 k1|k2 h1 h2 hold1|hold2 vss}
channel ha {safe_h sel1|sel2 sel1b|sel2b g1|g2 saen h1|h2}
channel ap {vrail reset1|reset2 vdd vddh d1|d2 - hold1|tail|hold2 vss}
channel pb {in1 in2 saen sel1b|sel2b vss - d1|d2 x1|x2}
channel bc {h2|h1 g1|g2 vss keep q|qb|out w2|w1 set|clear x1|x2 out1|out2}
channel cf {out2 out1 qb isolate k1|k2 set|clear q saen sel1b|sel2b}
channel fd {vdd out1|out2 set|clear q|qb|out x1|x2 k1|k2 keep vss
    m1|p1|idle|p2|m2 n1|n2 a1|a2 sel1b|sel2b sel1|sel2 w1 w2}
channel de {stress isolate idle capture p2 p1 a1|a2 sel1b|sel2b}
channel et {vdd a1|a2 sel1b|sel2b sel1|sel2 p1|idle|p2 n1|n2}

# Level shifter loads and gate sense, thick PMOS in their own n-wells
row g up g0 gh {
    isolation_p5  -6.00 pfet_g5v0d10v5 0.42 0.5 1 {vdd g1 k1}
    shifter1_p2   -8.00 pfet_g5v0d10v5 0.42 1.0 1 {vddh g1 h1}
    shifter1_p1  -10.00 pfet_g5v0d10v5 0.42 1.0 1 {vddh h1 g1}
}

# Level shifter pull-downs, output capacitors and gate sense, thick NMOS
row h down ha gh {
    isolation_n3  -4.40 nfet_g5v0d10v5 0.42 0.5 1 {hold1 g1 k1}
    shifter1_n3   -6.00 nfet_g5v0d10v5 0.42 0.5 1 {g1 safe_h vss}
    shifter1_n2   -7.60 nfet_g5v0d10v5 2.0 0.5 1 {vss sel1b h1}
    shifter1_n1   -9.20 nfet_g5v0d10v5 2.0 0.5 1 {vss sel1 g1}
    shifter1_c1  -11.80 nfet_g5v0d10v5 4.0 2.0 1 {vss g1 vss}
    shifter1_c2  -15.40 nfet_g5v0d10v5 2.0 2.0 1 {vss h1 vss}
}

# Stress switches and drain resets, thick PMOS in one n-well
row a up ha ap {
    latch_p9      -5.50 pfet_g5v0d10v5 0.42 0.5 1 {vdd h1 reset1}
    latch_p5      -3.90 pfet_g5v0d10v5 0.42 0.5 1 {reset1 saen d1}
    switch_p1     -2.00 pfet_g5v0d10v5 5.0 0.5 2 {vrail g1 d1 vrail}
}

# Input pair between dummies, with the tail in two fingers at the centre,
# and the gate sense hold devices outside
row p down pb ap {
    isolation_n10 -4.20 nfet_01v8 0.42 0.15 1 {vss sel1b hold1}
    dummy         -2.98 nfet_01v8_lvt 1.0 0.15 1 {vss vss vss}
    latch_n1      -1.78 nfet_01v8_lvt 1.0 0.15 1 {d1 in1 tail}
    latch_n0a     -0.60 nfet_01v8 1.5 0.15 1 {tail saen vss}
}

# Isolation devices and footers, thick NMOS
row b down bc pb {
    switch_n2     -3.40 nfet_g5v0d10v5 0.42 0.5 1 {vss h2 d1}
    isolation_n1  -1.605 nfet_g5v0d10v5 1.0 0.5 1 {d1 g1 x1}
}

# Latch pair at the centre, the devices that its outputs drive, and the
# latch-side keepers
row c down cf bc {
    latch_n3      -0.60 nfet_01v8 1.0 0.15 1 {x1 out2 out1}
    output_n1     -1.80 nfet_01v8 0.42 0.15 1 {vss out1 set}
    polarity_n4   -3.00 nfet_01v8 0.64 0.15 1 {vss out1 w2}
    output_n5     -4.20 nfet_01v8 0.84 0.15 1 {q set vss}
    output_n3     -5.40 nfet_01v8 0.42 0.15 1 {vss qb q}
    isolation_n5  -6.60 nfet_01v8 0.42 0.15 1 {keep isolate x1}
    isolation_n6  -7.80 nfet_01v8 0.42 0.15 1 {keep k1 x1}
    isolation_n9a -9.00 nfet_01v8 0.42 0.15 1 {vss saen keep}
}
center c {
    output_n7     10.20 nfet_01v8 0.65 0.15 1 {vss qb out}
}

# Latch, response latch and keeper control PMOS, each above its NMOS
row f up cf fd {
    latch_p1      -0.60 pfet_01v8 1.0 0.15 1 {vdd out2 out1}
    latch_p3      -1.80 pfet_01v8 0.42 0.15 1 {vdd saen out1}
    output_p1     -3.00 pfet_01v8 0.42 0.15 1 {vdd out1 set}
    output_p3     -5.40 pfet_01v8 0.42 0.15 1 {vdd qb q}
    latch_p7      -6.60 pfet_01v8 0.42 0.15 1 {x1 saen vdd}
    isolation_p3  -7.80 pfet_01v8 0.42 0.15 1 {vdd sel1b k1}
}
center f {
    isolation_p7  -9.00 pfet_01v8 0.42 0.15 1 {vdd saen keep}
    output_p7     10.20 pfet_01v8 1.0 0.15 1 {vdd qb out}
}

# Thin NMOS logic: polarity latch and select
row d down de fd {
    polarity_n1   -1.20 nfet_01v8 0.42 0.15 1 {vss p2 p1}
    polarity_n5   -2.40 nfet_01v8 0.64 0.15 1 {p1 capture w1}
    polarity_n8   -3.60 nfet_01v8 0.42 0.15 1 {w1 idle vss}
    select_n5     -4.80 nfet_01v8 0.42 0.15 1 {vss sel1b sel1}
    select_n4     -6.00 nfet_01v8 0.42 0.15 1 {vss a1 m1}
    select_n3     -7.20 nfet_01v8 0.42 0.15 1 {m1 isolate sel1b}
    select_n2     -8.40 nfet_01v8 0.42 0.15 1 {vss p2 n1}
    select_n1     -9.60 nfet_01v8 0.42 0.15 1 {n1 stress a1}
}
center d {
    polarity_n7    0.00 nfet_01v8 0.42 0.15 1 {vss capture idle}
}

# Thin PMOS logic, each PMOS above its NMOS
row e up de et {
    polarity_p1   -1.20 pfet_01v8 0.42 0.3 1 {vdd p2 p1}
    select_p11    -3.60 pfet_01v8 0.42 0.15 1 {vdd p2 n1}
    select_p5     -4.80 pfet_01v8 0.42 0.15 1 {vdd sel1b sel1}
    select_p4     -6.00 pfet_01v8 0.42 0.15 1 {vdd a1 sel1b}
    select_p3     -7.20 pfet_01v8 0.42 0.15 1 {vdd isolate sel1b}
    select_p2     -8.40 pfet_01v8 0.42 0.15 1 {vdd p2 a1}
    select_p1     -9.60 pfet_01v8 0.42 0.15 1 {a1 stress vdd}
}
center e {
    polarity_p3    0.00 pfet_01v8 0.42 0.15 1 {vdd capture idle}
}

# Wells and guard rings
ring well_left    mvnwell {shifter1_p1 shifter1_p2 isolation_p5} 1.0
ring well_right   mvnwell {shifter1_p1_r shifter1_p2_r isolation_p5_r} 1.0
ring ring_shifter mvpsub {h} 0.9
ring well_switch  mvnwell {a} 1.0
ring ring_pair    psub {p} 0.6
ring ring_thick   mvpsub {b} 0.9
ring ring_core    psub {c} 0.6
ring well_core    nwell {f} 0.6
ring ring_logic   psub {d} 0.6
ring well_logic   nwell {e} 0.6

# Well and substrate taps to their rails
foreach side {left right} {
    tap well_left    $side vddh gh
    tap well_right   $side vddh gh
    tap ring_shifter $side vss gh
    tap well_switch  $side vddh ap
    tap ring_pair    $side vss ap
    tap ring_thick   $side vss pb
    tap ring_core    $side vss bc
    tap well_core    $side vdd fd
    tap ring_logic   $side vss fd
    tap well_logic   $side vdd et
}

# Trunks between channels, each with its mirror
foreach {net x reach} {
    vss   -13.40 {gh ap pb bc fd}
    vdd   -14.20 {gh ap fd et}
    vddh  -15.00 {gh ap}
    out1   -1.00 {bc cf fd}
    p1     -1.80 {fd de et}
    x1     -1.90 {pb bc}
    set    -2.60 {bc cf fd}
    d1     -3.20 {ap pb}
    w2     -3.40 {bc fd}
    hold1  -4.40 {gh ap}
    q      -4.80 {bc cf fd}
    h2     -5.60 {gh bc}
    n1     -5.60 {fd et}
    saen   -6.40 {ha pb cf}
    x1     -7.20 {bc fd}
    isolate -8.00 {cf de}
    keep   -8.90 {bc fd}
    g1     -9.60 {g0 gh ha bc}
    k1    -10.30 {gh cf fd}
    sel1b -11.00 {ha pb cf fd de et}
    sel1  -11.80 {ha fd et}
    h1    -12.60 {g0 gh ha}
    a1    -12.60 {fd de et}
} {
    trunk $net $x $reach
    set mirror [expr {[info exists mirror_of($net)] ? $mirror_of($net) : $net}]
    trunk $mirror [expr {-$x}] $reach
}
trunk out 15.80 {bc fd}
trunk idle 0.22 {fd de et}

# Names of the nets inside the parts, as the flat netlist spells them
labels {
    reset1 xlatch_reset1 reset2 xlatch_reset2
    k1 xisolation_k1 k2 xisolation_k2 keep xisolation_keep
    w1 xpolarity_w1 w2 xpolarity_w2
    a1 xselect_a1 a2 xselect_a2 n1 xselect_n1 n2 xselect_n2 m1 xselect_m1 m2 xselect_m2
    set xoutput_set clear xoutput_clear q xoutput_q qb xoutput_qb
    hold1 xisolation_hold1 hold2 xisolation_hold2 idle xpolarity_idle
}

# Channels and rows from the bottom up
set stack {g0 g gh h ha a ap p pb b bc c cf f fd d de e et}

# Ports, in the order of the schematic
ports {in1 in2 saen capture isolate stress safe_h out vdd vddh vrail vss}

draw hcisa_cell
