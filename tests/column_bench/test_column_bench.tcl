#!/usr/bin/env tclsh
# Column bench measurement checks

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set build [file join $root build tests column_bench]
file mkdir $build

# Schedule of the bench, in ns
set first_load 145.5
set step 30.0
set start_load 1055.5
set busy_end 3075.5
set read_load 3105.5
set rail_up 1106.0
set rail_down 3028.0
set capture_from 1075.5
set capture_to 1085.5
set firing_from 1056.0
set firing_to 1100.0
set vdd 1.8

# Describe one element
# side is the stressed side, selected and unselected the Vds in the middle of
# the stress window, flip the first staircase step that reads 0 (31 for none).
# fired is the bit of the reinforcement's firing and lost the side whose output
# stayed high in it (0 for both high). Both follow p1 unless given.
proc element {p1 side selected unselected flip bit shift {fired ""} {lost ""}} {
    if {$fired eq ""} { set fired $p1 }
    if {$lost eq ""} { set lost [expr {2 - $p1}] }
    return [dict create p1 $p1 side $side selected $selected unselected $unselected \
                flip $flip bit $bit shift $shift fired $fired lost $lost]
}

# Build a PWL that holds each value from its time on, with 0.1 ns edges
proc steps {pairs} {
    set points {}
    set last 0
    foreach {time value} $pairs {
        if {$time == 0} {
            lappend points 0 $value
        } else {
            lappend points ${time}n $last [expr {$time + 0.1}]n $value
        }
        set last $value
    }
    return "pwl([join $points { }])"
}

# Write the stubs of one case
# Outside the middle of the stress window the drains carry other values, and
# outside the reinforcement's firing the outputs carry the opposite ones, so
# a measure that strays from its window changes the figures.
proc write_stubs {path elements options} {
    global first_load step start_load busy_end read_load rail_up rail_down vdd
    global capture_from capture_to firing_from firing_to
    set text "* Column bench stubs\n.param vdd=$vdd vddh=3.3 vstress=2.8\n\n"
    set edge_in [expr {$rail_up + 400}]
    set edge_out [expr {$rail_down - 400}]

    for {set i 0} {$i < 16} {incr i} {
        set e [lindex $elements $i]
        set selected [steps [list 0 0 $rail_up 2.0 $edge_in [dict get $e selected] \
                                  $edge_out 2.0 $rail_down 0]]
        set unselected [steps [list 0 0 $rail_up 0.5 $edge_in [dict get $e unselected] \
                                    $edge_out 0.5 $rail_down 0]]
        if {[dict get $e side] == 1} {
            set drain1 $selected
            set drain2 $unselected
            set shift1 [dict get $e shift]
            set shift2 0
        } else {
            set drain1 $unselected
            set drain2 $selected
            set shift1 0
            set shift2 [dict get $e shift]
        }
        set polarity p1
        if {[dict exists $options garble] && [dict get $options garble] == $i} {
            set polarity pol1
        }
        set side1 out1
        if {[dict exists $options garble_out1] && [dict get $options garble_out1] == $i} {
            set side1 outa1
        }
        set lost [dict get $e lost]
        set high1 [expr {$lost != 2 ? $vdd : 0}]
        set high2 [expr {$lost != 1 ? $vdd : 0}]
        append text ".subckt stub_cell$i vss\n"
        append text "vp1 $polarity vss [expr {[dict get $e p1] * $vdd}]\n"
        append text "vout1 $side1 vss [steps [list 0 $high2 $firing_from $high1 $firing_to $high2]]\n"
        append text "vout2 out2 vss [steps [list 0 $high1 $firing_from $high2 $firing_to $high1]]\n"
        append text "vtail tail vss 0.02\n"
        append text "vd1 d1 tail $drain1\n"
        append text "vd2 d2 tail $drain2\n"
        append text ".ends\n"
        append text ".subckt stub_element$i in1 in2 vss\n"
        append text "xcell vss stub_cell$i\n"
        append text "vshift1 in1 gate1 $shift1\n"
        append text "vshift2 in2 gate2 $shift2\n"
        append text ".ends\n\n"
    }

    # Column stub
    set outs {}
    for {set i 0} {$i < 16} {incr i} { lappend outs out$i }
    append text ".subckt hcipuf_column in1 in2 saen capture isolate stress rail_on power_good\n"
    append text "+ [join $outs { }] vdd vddh vstress vss\n"
    set rail_high 2.7
    if {[dict exists $options no_rail]} { set rail_high 0 }
    append text "vrail vrail vss [steps [list 0 0 $rail_up $rail_high $rail_down 0]]\n"
    for {set i 0} {$i < 16} {incr i} {
        set fired [expr {[dict get [lindex $elements $i] fired] * $vdd}]
        set other [expr {$vdd - $fired}]
        append text "xe$i in1 in2 vss stub_element$i\n"
        append text "vout$i out$i vss [steps [list 0 $other $firing_from $fired $firing_to $other]]\n"
    }
    foreach net {saen capture isolate stress rail_on power_good} {
        append text "r$net $net vss 1k\n"
    }

    # VDD draws 160 uA in the middle of the stress window and 1 mA elsewhere
    set middle_from [expr {$rail_up + 400}]
    set middle_to [expr {$rail_down - 400}]
    append text "ivdd vdd vss [steps [list 0 1m $middle_from 160u $middle_to 1m]]\n"
    append text ".ends\n\n"

    # Sequencer stub
    set resps {}
    for {set i 0} {$i < 16} {incr i} { lappend resps resp$i }
    append text ".subckt hcipuf_sequencer_cosim clk rst_n power_good start eval code0 code1 code2 code3\n"
    append text "+ [join $outs { }] saen capture isolate stress rail_on\n"
    append text "+ [join $resps { }] valid busy vdd vss\n"
    for {set i 0} {$i < 16} {incr i} {
        set e [lindex $elements $i]
        set flip [dict get $e flip]
        set pairs [list 0 0]
        if {$flip > 0} {
            lappend pairs $first_load $vdd
            if {$flip < 31} {
                lappend pairs [expr {$first_load + $flip * $step}] 0
            }
        }
        lappend pairs $start_load 0 $read_load [expr {[dict get $e bit] * $vdd}]
        append text "vresp$i resp$i vss [steps $pairs]\n"
    }
    append text "vvalid valid vss [steps [list 0 0 $first_load $vdd $start_load 0 $read_load $vdd]]\n"
    if {[dict exists $options busy_stuck]} {
        append text "vbusy busy vss [steps [list 0 0 $start_load $vdd]]\n"
    } else {
        append text "vbusy busy vss [steps [list 0 0 $start_load $vdd $busy_end 0]]\n"
    }
    foreach net {saen isolate stress rail_on} {
        append text "r$net $net vss 1k\n"
    }
    if {[dict exists $options no_capture]} {
        append text "rcapture capture vss 1k\n"
    } else {
        append text "vcapture capture vss [steps [list 0 0 $capture_from $vdd $capture_to 0]]\n"
    }
    append text ".ends\n"

    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Run the bench deck on one set of stubs
# The column, the aging wrapper and the sequencer give way to stubs whose nets
# follow the bench's schedule with known values, so the deck's own
# measurements can be held against the answer.
proc run_case {name elements {options {}}} {
    global root build
    set stubs [file join $build $name.stubs.spice]
    write_stubs $stubs $elements $options
    set handle [open [file join $root benches column.sp]]
    set deck [read $handle]
    close $handle
    set column [regsub -line {^\.include "\.\./column/hcipuf_column\.spice"$} $deck ".include \"$stubs\"" deck]
    set others [regsub -all -line {^\.include "(aging_element|sequencer_cosim)\.spice"$} $deck "" deck]
    if {$column != 1 || $others != 2} {
        puts "column_bench: the deck no longer includes the column, the aging wrapper and the sequencer as expected"
        exit 1
    }
    set path [file join $build $name.sp]
    set handle [open $path w]
    puts -nonewline $handle $deck
    close $handle
    catch {exec ngspice -b $path 2>@1} output
    set handle [open [file join $build $name.log] w]
    puts -nonewline $handle $output
    close $handle
    return $output
}

# Collect the values printed under one name
proc figure {output name} {
    set values {}
    foreach line [split $output "\n"] {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            lappend values $value
        }
    }
    return $values
}

set failures 0

proc expect {what condition} {
    global failures
    if {$condition} {
        puts "  pass: $what"
    } else {
        puts "  FAIL: $what"
        incr failures
    }
}

proc near {values wanted tolerance} {
    if {[llength $values] != [llength $wanted]} { return 0 }
    foreach value $values want $wanted {
        if {![string is double -strict $value] || abs($value - $want) > $tolerance} { return 0 }
    }
    return 1
}

# Known column
# Four elements fail: xe5 stressed on the winning side, xe9 reading back the
# wrong bit, xe6 whose firing left both outputs high, and xe11 whose latch
# captured the winner, so that its stressed side and read bit agree with p1
# but not with the firing. xe13 captured the winner too in p1 but was stressed
# on the firing's loser and reads its bit back, so it counts. The worst
# selected and unselected Vds sit on different elements, and the largest
# unselected magnitude is negative.
proc known_column {} {
    set elements {}
    for {set i 0} {$i < 16} {incr i} {
        set p1 [expr {$i % 2}]
        set side [expr {$p1 ? 1 : 2}]
        lappend elements [element $p1 $side [expr {2.55 + 0.005 * $i}] 0.01 [expr {10 + $i}] $p1 0.158]
    }
    lset elements 2 [element 0 2 2.65 0.01 11 0 0.158]
    lset elements 12 [element 0 2 2.50 0.01 16 0 0.158]
    lset elements 3 [element 1 1 2.60 0.10 13 1 0.158]
    lset elements 7 [element 1 1 2.60 -0.15 14 1 0.158]
    lset elements 5 [element 1 2 2.60 0.01 15 1 0.158]
    lset elements 9 [element 1 1 2.60 0.01 19 0 0.158]
    lset elements 0 [element 0 2 2.60 0.01 0 0 0.158]
    lset elements 15 [element 1 1 2.60 0.01 31 1 0.158]
    lset elements 6 [element 0 2 2.60 0.01 16 0 0.158 0 0]
    lset elements 11 [element 0 2 2.60 0.01 21 0 0.158 1 1]
    lset elements 13 [element 0 1 2.60 0.01 23 1 0.158 1 1]
    return $elements
}

proc response_word {elements} {
    set word 0
    for {set i 0} {$i < 16} {incr i} {
        set word [expr {$word | ([dict get [lindex $elements $i] bit] << $i)}]
    }
    return [format "0x%04x" $word]
}

puts "column_bench: known column"
set elements [known_column]
set output [run_case known $elements]
expect "reinforced_bits is 12" [near [figure $output reinforced_bits] {12} 0]
expect "vds_selected is 2.50 and 2.65 V" [near [figure $output vds_selected] {2.50 2.65} 0.001]
expect "vds_unselected is 0.15 V" [near [figure $output vds_unselected] {0.15} 0.001]
expect "response word [response_word $elements]" \
    [regexp -line "^response = [response_word $elements]\$" $output]
expect "xe7 offset moves up by dVth" \
    [regexp -line {^xe7: p1 1, stressed N1, read 1, dVth 158 mV, offset before -6 mV, after 152 mV, reinforced$} $output]
expect "xe12 offset moves down by dVth" \
    [regexp -line {^xe12: p1 0, stressed N2, read 0, dVth 158 mV, offset before 2 mV, after -156 mV, reinforced$} $output]
expect "xe7 lost N1 and read 1 in its firing" [regexp -line {^firing of xe7: read 1, lost N1$} $output]
expect "xe12 lost N2 and read 0 in its firing" [regexp -line {^firing of xe12: read 0, lost N2$} $output]
expect "xe5 stressed on the winning side" [regexp -line {^xe5: .*stressed N2, .*, not reinforced$} $output]
expect "xe9 reads back the wrong bit" [regexp -line {^xe9: .*read 0, .*, not reinforced$} $output]
expect "xe6 firing left both outputs high" [regexp -line {^firing of xe6: read 0, lost neither$} $output]
expect "xe6 not reinforced" [regexp -line {^xe6: p1 0, stressed N2, read 0, .*, not reinforced$} $output]
expect "xe11 firing lost N1" [regexp -line {^firing of xe11: read 1, lost N1$} $output]
expect "xe11 captured the winner" [regexp -line {^xe11: p1 0, stressed N2, read 0, .*, not reinforced$} $output]
expect "xe13 counts against its p1" [regexp -line {^xe13: p1 0, stressed N1, read 1, .*, reinforced$} $output]
expect "xe0 offset below the staircase" [regexp -line {^xe0: .*offset before below -60 mV} $output]
expect "xe15 offset above the staircase" [regexp -line {^xe15: .*offset before above 60 mV} $output]
expect "VDD draws 10 uA an element during stress" \
    [regexp -line {^VDD current during stress 160(\.0*)? uA drawn, 10(\.0*)? uA an element$} $output]
expect "smallest offset after stress is 124 mV at xe14" \
    [regexp -line {^smallest offset after stress 124 mV at xe14, 6\.26263 pre-stress sigma$} $output]

puts "column_bench: known column in reverse order"
set output [run_case reversed [lreverse $elements]]
expect "reinforced_bits is 12" [near [figure $output reinforced_bits] {12} 0]
expect "xe4 captured the winner" [regexp -line {^xe4: p1 0, stressed N2, read 0, .*, not reinforced$} $output]
expect "vds_selected is 2.50 and 2.65 V" [near [figure $output vds_selected] {2.50 2.65} 0.001]
expect "vds_unselected is 0.15 V" [near [figure $output vds_unselected] {0.15} 0.001]
expect "smallest offset after stress is 124 mV at xe1" \
    [regexp -line {^smallest offset after stress 124 mV at xe1, } $output]

puts "column_bench: busy never falls"
set output [run_case busy_stuck $elements {busy_stuck 1}]
expect "no figures" [expr {[llength [figure $output reinforced_bits]] == 0 && [llength [figure $output vds_selected]] == 0}]
expect "the deck reports the missing signal" [regexp -line {^Error: the column bench is missing a signal} $output]

puts "column_bench: no stress rail"
set output [run_case no_rail $elements {no_rail 1}]
expect "no figures" [expr {[llength [figure $output reinforced_bits]] == 0 && [llength [figure $output vds_selected]] == 0}]
expect "the deck reports the missing signal" [regexp -line {^Error: the column bench is missing a signal} $output]

puts "column_bench: polarity net of xe4 misnamed"
set output [run_case garbled $elements {garble 4}]
expect "no figures" [expr {[llength [figure $output reinforced_bits]] == 0 && [llength [figure $output vds_selected]] == 0}]
expect "the deck reports the missing signal" [regexp -line {^Error: the column bench is missing a signal} $output]

puts "column_bench: capture never rises"
set output [run_case no_capture $elements {no_capture 1}]
expect "no figures" [expr {[llength [figure $output reinforced_bits]] == 0 && [llength [figure $output vds_selected]] == 0}]
expect "the deck reports the missing capture" [regexp -line {^column: capture never rose$} $output]
expect "the deck reports the missing signal" [regexp -line {^Error: the column bench is missing a signal} $output]

puts "column_bench: output net out1 of xe4 misnamed"
set output [run_case garbled_out1 $elements {garble_out1 4}]
expect "no figures" [expr {[llength [figure $output reinforced_bits]] == 0 && [llength [figure $output vds_selected]] == 0}]
expect "the deck reports the missing reading" \
    [regexp -line {^column: xe4 has no output or latch side at the reinforcement's firing$} $output]
expect "the deck reports the missing signal" [regexp -line {^Error: the column bench is missing a signal} $output]

if {$failures} {
    puts "column_bench: FAIL, $failures checks"
    exit 1
}
puts "column_bench: PASS"
