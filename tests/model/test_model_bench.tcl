#!/usr/bin/env tclsh
# Model bench procedures, known answers

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set cases [file join $root tests cases model]
set build [file join $root build tests model_bench]
file mkdir $build
source [file join $root benches model_lib.tcl]
set failures 0

proc report {name passed detail} {
    global failures
    if {$passed} {
        puts "test_model_bench: pass $name"
    } else {
        puts "test_model_bench: FAIL $name ($detail)"
        incr failures
    }
}

# Read a cell with hierarchy, continuations and comments
puts "test_model_bench: parsing"
set devices [cell_devices [file join $cases cell_hierarchy.spice] hcisa_cell]
set wanted {
    {m.xcell.x53.msky130_fd_pr__nfet_01v8_lvt nfet_01v8_lvt 1 0.15 1 tail in1 d1}
    {m.xcell.x98.msky130_fd_pr__nfet_01v8_lvt nfet_01v8_lvt 1 0.15 1 d2 in2 tail}
    {m.xcell.x5.msky130_fd_pr__nfet_01v8 nfet_01v8 1.5 0.15 1 tail saen vss}
    {m.xcell.xlatch.xm1.msky130_fd_pr__nfet_01v8 nfet_01v8 0.42 0.15 1 q qb out}
    {m.xcell.xlatch.xm2.msky130_fd_pr__pfet_01v8 pfet_01v8 1 0.15 2 out q qb}
    {m.xcell.x7.msky130_fd_pr__nfet_01v8 nfet_01v8 0.42 0.15 1 qb q vss}
    {m.xcell.x8.msky130_fd_pr__nfet_01v8 nfet_01v8 0.42 0.15 1 q qb vss}
    {m.xcell.x9.msky130_fd_pr__pfet_g5v0d10v5 pfet_g5v0d10v5 5 0.5 1 vddh g1 d1}
}
set seen [lmap device $devices {
    list [dict get $device name] [dict get $device type] [dict get $device w] [dict get $device l] \
        [dict get $device mult] [dict get $device drain] [dict get $device gate] [dict get $device source]
}]
set wanted [lmap entry $wanted {list {*}$entry}]
report "devices of a two-level cell" [expr {$seen eq $wanted}] "read $seen"
report "device labels" [expr {[lmap device $devices {dict get $device label}] eq {x53 x98 x5 xlatch.xm1 xlatch.xm2 x7 x8 x9}}] \
    "read [lmap device $devices {dict get $device label}]"
set sides [input_sides $devices]
report "input drains and tail" [expr {$sides eq {tail tail in1 d1 in2 d2}}] "read $sides"
report "latch pairs" [expr {[latch_pairs $devices] eq {{q qb}}}] "read [latch_pairs $devices]"

# Refuse netlists that the model cannot follow
foreach {name message about} {
    cell_shared_draw.spice {m= gives every copy one shared mismatch draw} "a device with m="
    cell_unknown.spice {unknown subcircuit pear} "an unknown subcircuit"
    cell_unclosed.spice {has no .ends} "a subcircuit without .ends"
    cell_no_length.spice {no numeric l} "a device without L"
} {
    set failed [catch {cell_devices [file join $cases $name] hcisa_cell} result]
    report "refuse $about" [expr {$failed && [string first $message $result] >= 0}] "gave $result"
}
set failed [catch {cell_devices [file join $cases cell_hierarchy.spice] hcisa_column} result]
report "refuse a missing cell" [expr {$failed && [string first "no subcircuit hcisa_column" $result] >= 0}] "gave $result"
set failed [catch {input_sides [cell_devices [file join $cases cell_one_side.spice] hcisa_cell]} result]
report "refuse a cell without an in2 device" [expr {$failed && [string first "no device is gated by in2" $result] >= 0}] "gave $result"

# Search a stub comparator with a known trip point
# The stub's out stays high while in1 - in2 is below the trip point, as the
# element's does. The search resolves 0.12 V / 2^11, so it must land within
# 0.03 mV.
proc search_stub {name trip {out1 "((v(in1) - v(in2)) < $trip) ? v(vdd) : 0"} {out2 "v(vdd) - v(out1)"}} {
    global build
    set deck [file join $build $name.sp]
    set handle [open $deck w]
    puts $handle "* Search stub, $name"
    puts $handle "vvdd vdd 0 1.8"
    puts $handle "vpos a1 0 dc 0"
    puts $handle "vneg a2 0 dc 0"
    puts $handle "xcell a1 a2 out vdd stub"
    puts $handle ".subckt stub in1 in2 out vdd"
    puts $handle "bout1 out1 0 v=[string map [list \$trip $trip] $out1]"
    puts $handle "bout2 out2 0 v=$out2"
    puts $handle "bout out 0 v=v(out1)"
    puts $handle "rout1 out1 0 1meg\nrout2 out2 0 1meg\nrout out 0 1meg"
    puts $handle ".ends"
    puts $handle ".control\nset num_threads=1\nsave v(out) v(vdd) v(xcell.out1) v(xcell.out2)"
    puts $handle [search_control -0.06 0.06 11 1n 2n]
    puts $handle "quit\n.endc\n.end"
    close $handle
    set status [catch {exec ngspice -b $deck 2>@1} output]
    set value ""
    regexp -line {^trip_mv = (\S+)$} $output -> value
    set error ""
    regexp -line {^error: (.*)$} $output -> error
    return [list $status $value $error]
}

puts "test_model_bench: searching stubs"
foreach trip {0.0373 -0.01234 0.0005} {
    lassign [search_stub "trip$trip" $trip] status value error
    set wanted [expr {1000.0 * $trip}]
    report "trip point at $wanted mV" [expr {$status == 0 && $value ne "" && abs($value - $wanted) <= 0.03}] \
        "exit $status, found '$value' mV $error"
}
foreach {name trip out1 out2 message about} {
    outside 0.07 "((v(in1) - v(in2)) < $trip) ? v(vdd) : 0" "v(vdd) - v(out1)" "edge of the search range"
        "a trip point beyond the range"
    inverted 0.02 "((v(in1) - v(in2)) > $trip) ? v(vdd) : 0" "v(vdd) - v(out1)" "edge of the search range"
        "an element of the other sign convention"
    undecided 0.02 "v(vdd)/2" "v(vdd)/2" "undecided"
        "outputs that never part"
} {
    lassign [search_stub $name $trip $out1 $out2] status value error
    report "refuse $about" [expr {$status != 0 && $value eq "" && [string first $message $error] >= 0}] \
        "exit $status, trip '$value', error '$error'"
}

# Turn early reads into sensitivities
# An input step of +1 mV moves the read by -6 mV, so a device read that
# moves +6 mV for a 1 mV shift is a sensitivity of +1, and one that moves
# -3 mV is -0.5.
set result [sensitivity 0.010 0.016 0.001 0.004 0.016 0.001]
report "sensitivity +1" [expr {abs($result - 1.0) < 1e-9}] "gave $result"
set result [sensitivity 0.010 0.007 0.001 0.004 0.016 0.001]
report "sensitivity -0.5" [expr {abs($result + 0.5) < 1e-9}] "gave $result"
set result [sensitivity 0.010 0.022 0.002 0.004 0.016 0.001]
report "sensitivity +1 from a 2 mV shift" [expr {abs($result - 1.0) < 1e-9}] "gave $result"
set failed [catch {sensitivity 0.010 0.016 0.001 0.010 0.010 0.001} result]
report "refuse an input that moves nothing" $failed "gave $result"

# Integrate noise densities
set flat {}
set falling {}
foreach frequency {1e3 1e4 1e5 1e6 1e7 1e8 1e9 1e10} {
    lappend flat $frequency 1e-16
    lappend falling $frequency [expr {1e-10 / $frequency}]
}
set result [integrate_density $flat 1e3 5e8]
report "flat density" [expr {abs($result / (1e-16 * (5e8 - 1e3)) - 1.0) < 1e-9}] "gave $result"
set result [integrate_density $falling 2e3 3e7]
report "1/f density" [expr {abs($result / (1e-10 * log(3e7 / 2e3)) - 1.0) < 1e-9}] "gave $result"
set failed [catch {integrate_density $flat 1e3 2e10} result]
report "refuse a band beyond the spectrum" [expr {$failed && [string first "does not cover" $result] >= 0}] "gave $result"
set failed [catch {integrate_density {1e3 1e-16 1e4 -1e-17 1e5 1e-16} 1e3 1e5} result]
report "refuse a negative density" [expr {$failed && [string first "not positive" $result] >= 0}] "gave $result"

# Read figures
set values [figures "trip_mv = 1.25\nresponse xlatch.xn1 = -0.002\nnoise 12 = 3\nTotal time (seconds) = 1"]
report "figures" [expr {[dict get $values trip_mv] == 1.25 && [dict get $values "response xlatch.xn1"] == -0.002 &&
                        ![dict exists $values "Total time (seconds)"]}] "read $values"
set failed [catch {figures "trip_mv = nan"} result]
report "refuse a figure that is no number" $failed "gave $result"

# Hold a cell's outputs for the noise of the integration phase
# The resistors must land inside the named cell and nowhere else.
puts "test_model_bench: holding outputs"
set held [file join $build held.spice]
held_netlist [file join $cases cell_hierarchy.spice] $held hcisa_cell 1000
set circuits [spice_subcircuits $held]
set body [dict get $circuits hcisa_cell body]
set holds [lsearch -all -inline -glob $body rnoise_hold*]
report "hold resistors inside the cell" \
    [expr {$holds eq {{rnoise_hold1 out1 noise_hold 1000} {rnoise_hold2 out2 noise_hold 1000}}}] "read $holds"
set elsewhere 0
dict for {name circuit} $circuits {
    if {$name ne "hcisa_cell" && [llength [lsearch -all -glob [dict get $circuit body] rnoise_hold*]] > 0} {
        incr elsewhere
    }
}
set handle [open $held]
set text [read $handle]
close $handle
report "hold net global and no other subcircuit held" \
    [expr {$elsewhere == 0 && [regexp -line {^\.global noise_hold$} $text]}] "$elsewhere other subcircuits"
set failed [catch {held_netlist [file join $cases cell_hierarchy.spice] $held hcisa_column 1000} result]
report "refuse to hold a missing cell" [expr {$failed && [string first "no closed subcircuit hcisa_column" $result] >= 0}] "gave $result"
set failed [catch {held_netlist [file join $cases cell_unclosed.spice] $held hcisa_cell 1000} result]
report "refuse to hold an unclosed cell" [expr {$failed && [string first "no closed subcircuit" $result] >= 0}] "gave $result"

# Sum device noise terms into an input-referred spectrum
# The gain is 10 at both frequencies. Device 0 gives 3 and 4 nV/sqrt(Hz)
# and one nan term, device 1 gives 12, so the output density is 13 nV and
# the input density 1.69e-18 V^2/Hz at the first point.
puts "test_model_bench: summing noise terms"
proc write_rows {path rows} {
    set handle [open $path w]
    foreach row $rows {
        puts $handle " [join $row {  }]"
    }
    close $handle
}
set total [file join $build noise_total.txt]
set first [file join $build noise_device0.txt]
set second [file join $build noise_device1.txt]
write_rows $total {{1e3 1e-7 1e3 1e-8} {1e4 2e-7 1e4 2e-8}}
write_rows $first {{1e3 3e-9 1e3 4e-9 1e3 nan} {1e4 6e-9 1e4 8e-9 1e4 nan}}
write_rows $second {{1e3 12e-9 1e3 0} {1e4 24e-9 1e4 0}}
lassign [input_spectrum $total [list $first $second]] spectrum dropped
set wanted {1e3 1.69e-18 1e4 6.76e-18}
set close [expr {[llength $spectrum] == 4}]
foreach {f s} $spectrum {wf ws} $wanted {
    if {$f ne "" && $wf ne "" && ($f != $wf || abs($s / $ws - 1.0) > 1e-9)} { set close 0 }
}
report "input-referred spectrum" [expr {$close && $dropped == 1}] "gave $spectrum, $dropped left out"
write_rows [file join $build noise_short.txt] {{1e3 3e-9 1e3 4e-9}}
set failed [catch {input_spectrum $total [list $first [file join $build noise_short.txt]]} result]
report "refuse a device file short of frequencies" [expr {$failed && [string first "1 frequencies, not 2" $result] >= 0}] "gave $result"
write_rows [file join $build noise_garbled.txt] {{1e3 3e-9 1e3 4e-9x} {1e4 6e-9 1e4 8e-9}}
set failed [catch {input_spectrum $total [list $first [file join $build noise_garbled.txt]]} result]
report "refuse a garbled density" [expr {$failed && [string first "is not a density" $result] >= 0}] "gave $result"
set failed [catch {input_spectrum $total [list [file join $build noise_absent.txt]]} result]
report "refuse a missing device file" $failed "gave $result"

# Measure the bit balance of known chips
# Words of 0x0000, 0x000f and 0x00ff give pair distances of 4, 8 and 4, so
# the mean is 16/3 with 4 the smallest and 8 the largest in either order.
puts "test_model_bench: measuring the bit balance"
set zeros [string repeat 0 32]
set four [string repeat 1111000000000000 2]
set eight [string repeat 1111111100000000 2]
set ones [string repeat 1 32]
set result [word_distances [list $zeros $zeros $zeros]]
report "identical chips are 0 apart" [expr {[dict get $result mean] == 0 && [dict get $result max] == 0}] "gave $result"
set result [word_distances [list $zeros $ones]]
report "complementary chips are 16 apart" \
    [expr {[dict get $result mean] == 16 && [dict get $result min] == 16 && [dict get $result pairs] == 1}] "gave $result"
foreach order [list [list $zeros $four $eight] [list $eight $four $zeros]] name {forward reverse} {
    set result [word_distances $order]
    report "known words, $name order" \
        [expr {abs([dict get $result mean] - 16.0 / 3.0) < 1e-9 && [dict get $result min] == 4 &&
               [dict get $result max] == 8 && [dict get $result pairs] == 3}] "gave $result"
}
set mixed [string cat [string repeat 0 16] [string repeat 1 16]]
set result [word_distances [list $zeros $mixed]]
report "one word apart in two is a mean of 8" [expr {[dict get $result mean] == 8}] "gave $result"
foreach order [list [list $zeros $four $eight] [list $eight $zeros $four]] name {forward reverse} {
    set result [ones_shares $order]
    report "shares of ones, $name order" \
        [expr {abs([dict get $result mean] - 25.0) < 1e-9 && [dict get $result min] == 0 &&
               [dict get $result max] == 50}] "gave $result"
}
foreach {chips message about} [list \
    [list $zeros [string replace $four 3 3 2]] "other than 0 and 1" "a garbled bit" \
    [list $zeros [string range $four 0 end-1]] "do not form equal 16-bit words" "a short response" \
    [list [string range $zeros 0 14] [string range $zeros 0 14]] "do not form equal 16-bit words" "a part word" \
    [list $zeros] "fewer than 2" "a single chip" \
] {
    set failed [catch {word_distances $chips} result]
    report "refuse $about" [expr {$failed && [string first $message $result] >= 0}] "gave $result"
}
set failed [catch {ones_shares [list "0101 0101"]} result]
report "refuse a share of a garbled response" [expr {$failed && [string first "other than 0 and 1" $result] >= 0}] "gave $result"

if {$failures > 0} {
    puts "test_model_bench: FAIL, $failures cases"
    exit 1
}
puts "test_model_bench: PASS"
