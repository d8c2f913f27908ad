#!/usr/bin/env tclsh
# Oxide watch list tests

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set cases [file join $root tests cases oxide_watch]
set build [file join $root build tests oxide]
file mkdir $build
set failures 0

proc check {name condition detail} {
    global failures
    if {$condition} {
        puts "test_oxide_watch: pass $name"
    } else {
        puts "test_oxide_watch: FAIL $name ($detail)"
        incr failures
    }
}

proc generate {column out {flat hcisa_cell}} {
    global root cases
    return [catch {exec tclsh [file join $root benches oxide_watch.tcl] \
        -column $column -element [file join $cases wrapper.spice] \
        -kit [file join $cases kit.spice] -flat $flat -out $out 2>@1} message]
}

# Generate the fixture watch list
puts "test_oxide_watch: generating the fixture watch list"
set watch [file join $build watch.sp]
check generate [expr {[generate [file join $cases column.spice] $watch] == 0}] "generator failed"
set handle [open $watch]
set text [read $handle]
close $handle

# Check the masks
# N1 has its drain pairs masked on side 1. On side 2 the drain-bulk pair is
# shared with another thin device, so only drain-gate and drain-source are.
set masked [regexp -all -inline {vecmax\(abs\(v\(([^)]+)\) - v\(([^)]+)\)\) \* \(1 - side(\d)\)\)} $text]
set found {}
foreach {all first second side} $masked {
    lappend found "$side [lsort [list [string map {xcol.xe\{$e\}. ""} $first] [string map {xcol.xe\{$e\}. ""} $second]]]"
}
set wanted [list "1 in1 xcell.d1" "1 xcell.d1 xcell.tail" "1 vss xcell.d1" \
    "2 in2 xcell.d2" "2 xcell.d2 xcell.tail"]
check masks [expr {[lsort $found] eq [lsort $wanted]}] "masked pairs: $found"
set pair_lines [join [regexp -all -inline -line {^let pair = vecmax.*$} $text] \n]
check thick_ignored [expr {[string first xheader $pair_lines] < 0 && [string first vrail $pair_lines] < 0}] \
    "a thick device or its nets reached the pair list"
check thick_junctions [expr {[regexp -line {^let bias = vecmax\(v\(xcol\.vrail\) - v\(vddh\)\)$} $text]}] \
    "the header junction of vrail on the VDDH well is not watched"
check kit_cell [expr {[string first saen_in $text] >= 0}] "the kit inverter of the column is missing"

# Name the nets inside the element's parts as its extracted netlist does
puts "test_oxide_watch: inner net names"
check flat_names [expr {[string first {xcell.xout_mid} $text] >= 0 && [string first {xcell.xout.mid} $text] < 0}] \
    "the buffer's inner net is not named xcell.xout_mid"
set hierarchical [file join $build hierarchical.sp]
generate [file join $cases column.spice] $hierarchical ""
set handle [open $hierarchical]
set other [read $handle]
close $handle
check hierarchical_names [expr {[string first {xcell.xout.mid} $other] >= 0 && [string first {xcell.xout_mid} $other] < 0}] \
    "without -flat the buffer's inner net is not named xcell.xout.mid"

# Read through the sense resistors of the oxide column
# A net behind such a resistor stands for the same net, so the list must not
# change.
puts "test_oxide_watch: nets behind sense resistors"
set sensed [file join $build sensed.sp]
check sensed_generate [expr {[generate [file join $cases sensed_column.spice] $sensed] == 0}] "generator failed"
if {[file exists $sensed]} {
    set handle [open $sensed]
    set sensed_text [read $handle]
    close $handle
    check sensed_same [expr {$sensed_text eq $text}] "the sensed column gave another watch list"
}

# Refuse a garbled or missing netlist
puts "test_oxide_watch: feeding a garbled and a missing netlist"
check garbled [expr {[generate [file join $cases garbled.spice] [file join $build garbled.sp]] != 0}] \
    "a subckt without .ends was accepted"
check missing_file [expr {[generate [file join $cases absent.spice] [file join $build absent.sp]] != 0}] \
    "a missing netlist was accepted"

# Read the watched nets
set nets {}
foreach line [split $text \n] {
    if {[regexp {^(\.save|\+) } $line]} {
        foreach {all net} [regexp -all -inline {v\(([^)]+)\)} $line] { lappend nets $net }
    }
}

# Run the watch list on given waveforms
# Every net sits at 0 V and both switch gates at VDDH (no side stressed)
# unless the case gives its own source. The largest pair over the project's
# own devices is left in own as {figure where time}.
proc run_case {name waveforms {leave_out {}} {list ""}} {
    global build watch nets
    if {$list eq ""} { set list $watch }
    set deck [file join $build $name.sp]
    set handle [open $deck w]
    puts $handle "oxide watch test $name"
    set index 0
    foreach net $nets {
        if {$net in $leave_out} continue
        if {[dict exists $waveforms $net]} {
            set value [dict get $waveforms $net]
        } elseif {$net eq "vddh" || [regexp {\.g[12]$} $net]} {
            set value 3.3
        } else {
            set value 0
        }
        puts $handle "vsource[incr index] $net 0 $value"
    }
    puts $handle ".control\nset num_threads=1\ntran 0.5n 100n\n.endc"
    puts $handle ".include \"$list\""
    puts $handle ".control\necho \"thin_oxide_max_v = \$&thin_oxide_max_v\""
    puts $handle "echo \"own_oxide_max_v = \$&own_oxide_max_v\"\nquit\n.endc\n.end"
    close $handle
    set status [catch {exec ngspice -b $deck 2>@1} log]
    set value ""
    set where ""
    set when ""
    global junction own
    set junction {}
    set own {}
    regexp -line {^own_oxide_max_v = (\S+)} $log -> own_value
    regexp -line {^own_oxide: largest pair over the project's own devices in (.*) at (\S+) V, (\S+) us$} \
        $log -> own_where own_echo own_at
    if {[info exists own_value] && [info exists own_where]} { set own [list $own_value $own_where $own_at] }
    regexp -line {^junction: largest forward bias (\S+) V at (.*), (\S+) us$} $log -> bias node at
    if {[info exists bias]} { set junction [list $bias $node $at] }
    regexp -line {^thin_oxide_max_v = (\S+)} $log -> value
    regexp -line {^oxide: largest pair overall in (.*)$} $log -> where
    if {[regexp {^(xe\d+) } $where -> element]} {
        regexp -line "^oxide: $element worst pair .* V, (\\S+) us\$" $log -> when
    }
    return [list $status $value $where $when]
}

proc near {value wanted} {
    return [expr {[string is double -strict $value] && abs($value - $wanted) < 1e-3}]
}

# Pulses on different nets never overlap, so each pair sees one pulse alone.
proc pulse {level {start 20}} {
    return "pwl(0 0 ${start}n 0 [expr {$start + 1}]n $level [expr {$start + 10}]n $level\
        [expr {$start + 11}]n 0)"
}

# Known answer, worst element second and then first
# The largest pair reads negative (tail below ground), so a lost abs shows.
puts "test_oxide_watch: known answers"
lassign [run_case worst_second [dict create xcol.xe0.xcell.tail [pulse 0.7] \
    xcol.xe1.xcell.tail [pulse -1.7 35] xcol.saen [pulse 1.2 50]]] status value where when
check worst_second [expr {$status == 0 && [near $value 1.7] && [string match "xe1 *" $where]}] \
    "exit $status, $value V in '$where', wanted 1.7 V in xe1"

# Report when the worst pair peaked (the last point of the plateau)
check worst_time [expr {[string is double -strict $when] && abs($when - 0.045) < 5e-4}] \
    "worst pair of xe1 reported at '$when' us, wanted 0.045 us"
lassign [run_case worst_first [dict create xcol.xe0.xcell.tail [pulse -1.7] \
    xcol.xe1.xcell.tail [pulse 0.7 35] xcol.saen [pulse 1.2 50]]] status value where
check worst_first [expr {$status == 0 && [near $value 1.7] && [string match "xe0 *" $where]}] \
    "exit $status, $value V in '$where', wanted 1.7 V in xe0"
lassign [run_case worst_column [dict create xcol.xe0.xcell.tail [pulse 0.7] \
    xcol.xe1.xcell.tail [pulse -0.9 35] saen_in [pulse 1.9 50]]] status value where
check worst_column [expr {$status == 0 && [near $value 1.9] && ![string match "xe*" $where]}] \
    "exit $status, $value V in '$where', wanted 1.9 V in the column blocks"

lassign [run_case worst_inner [dict create xcol.xe1.xcell.xout_mid [pulse 1.6] \
    xcol.xe0.xcell.tail [pulse 0.7 35]]] status value where
check worst_inner [expr {$status == 0 && [near $value 1.6] && [string match "xe1 *" $where]}] \
    "exit $status, $value V in '$where', wanted 1.6 V in xe1 from the buffer's inner net"

# Mask the stressed input device only while its own side is stressed
# Side 1 is stressed from 10 ns to 60 ns, d1 reaches 2.6 V inside that window
# and 1.1 V after it.
puts "test_oxide_watch: stress masks"
set side_on {pwl(0 3.3 10n 3.3 10.1n 0 60n 0 60.1n 3.3)}
set side_off {pwl(0 3.3 100n 3.3)}
set drain {pwl(0 0 20n 0 21n 2.6 40n 2.6 41n 0 70n 0 71n 1.1 80n 1.1 81n 0)}
lassign [run_case mask_own [dict create xcol.xe0.xcell.g1 $side_on xcol.xe0.xcell.g2 $side_off \
    xcol.xe0.xcell.d1 $drain]] status value where
check mask_own [expr {$status == 0 && [near $value 1.1] && [string match "xe0 *" $where]}] \
    "exit $status, $value V in '$where', wanted 1.1 V in xe0"
lassign [run_case mask_other_side [dict create xcol.xe0.xcell.g2 $side_on xcol.xe0.xcell.g1 $side_off \
    xcol.xe0.xcell.d1 $drain]] status value where
check mask_other_side [expr {$status == 0 && [near $value 2.6]}] \
    "exit $status, $value V, wanted 2.6 V because side 2 was stressed"
lassign [run_case mask_other_element [dict create xcol.xe1.xcell.g1 $side_on xcol.xe1.xcell.g2 $side_off \
    xcol.xe0.xcell.d1 $drain]] status value where
check mask_other_element [expr {$status == 0 && [near $value 2.6] && [string match "xe0 *" $where]}] \
    "exit $status, $value V in '$where', wanted 2.6 V in xe0 because xe1 was stressed"
lassign [run_case mask_shared [dict create xcol.xe0.xcell.g2 $side_on xcol.xe0.xcell.g1 $side_off \
    xcol.xe0.xcell.d2 $drain]] status value where
check mask_shared [expr {$status == 0 && [near $value 2.6]}] \
    "exit $status, $value V, wanted 2.6 V from the shared drain-bulk pair"
lassign [run_case mask_source [dict create xcol.xe0.xcell.g1 $side_on xcol.xe0.xcell.g2 $side_off \
    in1 {pwl(0 0 20n 0 21n 1.9 40n 1.9 41n 0)}]] status value where
check mask_source [expr {$status == 0 && [near $value 1.9]}] \
    "exit $status, $value V, wanted 1.9 V from the unmasked gate pairs of N1"

# Junction forward bias, worst junction second and then first
# A p junction counts above its well and an n junction below its bulk.
puts "test_oxide_watch: junction forward bias"
lassign [run_case junction_second [dict create xcol.xe0.xcell.tail [pulse -0.3] \
    xcol.xe1.xcell.d1 [pulse 3.8 35] xcol.vrail [pulse 3.5 50]]] status value
lassign $junction bias node at
check junction_second [expr {$status == 0 && [near $bias 0.5] && $node eq "xe1.xcell.d1 on vddh"}] \
    "exit $status, $bias V at '$node', wanted 0.5 V at xe1.xcell.d1 on vddh"
check junction_time [expr {[string is double -strict $at] && abs($at - 0.045) < 5e-4}] \
    "junction peak reported at '$at' us, wanted 0.045 us"
lassign [run_case junction_first [dict create xcol.xe0.xcell.tail [pulse -0.6] \
    xcol.xe1.xcell.d1 [pulse 3.8 35] xcol.vrail [pulse 3.5 50]]] status value
lassign $junction bias node
check junction_first [expr {$status == 0 && [near $bias 0.6] && $node eq "xe0.xcell.tail on vss"}] \
    "exit $status, $bias V at '$node', wanted 0.6 V at xe0.xcell.tail on vss"
lassign [run_case junction_column [dict create xcol.xe0.xcell.tail [pulse -0.3] \
    xcol.xe1.xcell.d1 [pulse 3.6 35] xcol.vrail [pulse 4.0 50]]] status value
lassign $junction bias node
check junction_column [expr {$status == 0 && [near $bias 0.7] && $node eq "vrail on vddh"}] \
    "exit $status, $bias V at '$node', wanted 0.7 V at vrail on vddh"
lassign [run_case junction_reverse [dict create xcol.xe0.xcell.tail [pulse 1.5] \
    xcol.xe1.xcell.d1 [pulse 3.0 35]]] status value
lassign $junction bias node
check junction_reverse [expr {$status == 0 && [near $bias 0]}] \
    "exit $status, $bias V at '$node', wanted 0 V with every junction reverse or unbiased"

# Largest pair over the project's own devices, kit cell largest and then own
# The kit inverter alone has saen_in against vss, and xinv_n of the column
# is the project's own. The own figure leaves out the first and keeps the second.
puts "test_oxide_watch: largest pair over the project's own devices"
lassign [run_case own_kit_largest [dict create saen_in [pulse 1.9] \
    xcol.xe1.xcell.tail [pulse -0.8 35] xcol.xe0.xcell.tail [pulse 0.5 50]]] status value where
lassign $own own_value own_where own_at
check own_kit_overall [expr {$status == 0 && [near $value 1.9] && [string match "*saen_in*" $where]}] \
    "exit $status, $value V in '$where', wanted 1.9 V at saen_in"
check own_kit_left_out [expr {[near $own_value 0.8] && [string match "xe1 *xcell.tail*" $own_where]}] \
    "own figure $own_value V in '$own_where', wanted 0.8 V at xe1 tail"
check own_time [expr {[string is double -strict $own_at] && abs($own_at - 0.045) < 5e-4}] \
    "own pair reported at '$own_at' us, wanted 0.045 us"
lassign [run_case own_largest [dict create saen_in [pulse 0.6] \
    xcol.xe0.xcell.tail [pulse -1.3 35] rail_on [pulse 1.5 50]]] status value where
lassign $own own_value own_where own_at
check own_column [expr {$status == 0 && [near $value 1.5] && [near $own_value 1.5]
        && [string match "*rail_on*" $own_where] && ![string match "xe*" $own_where]}] \
    "exit $status, $value V overall and $own_value V in '$own_where', wanted 1.5 V at rail_on in both"
check own_column_time [expr {[string is double -strict $own_at] && abs($own_at - 0.060) < 5e-4}] \
    "own pair reported at '$own_at' us, wanted 0.060 us"
lassign [run_case own_element [dict create rail_on [pulse 1.1] \
    xcol.xe0.xcell.tail [pulse -1.3 35] saen_in [pulse 0.6 50]]] status value where
lassign $own own_value own_where
check own_element [expr {$status == 0 && [near $value 1.3] && [near $own_value 1.3]
        && [string match "xe0 *xcell.tail*" $own_where]}] \
    "exit $status, $value V overall and $own_value V in '$own_where', wanted 1.3 V at xe0 tail in both"

# Fail on a garbled pair line
# The only line that reads rail_on against vss loses its closing parenthesis,
# and that pair is the largest of the case.
puts "test_oxide_watch: a garbled watch line"
set garbled_text ""
set garbled_lines 0
foreach line [split $text \n] {
    if {$line eq "let pair = vecmax(abs(v(rail_on) - v(vss)))"} {
        set line [string range $line 0 end-1]
        incr garbled_lines
    }
    lappend garbled_text $line
}
set garbled_list [file join $build garbled_watch.sp]
set handle [open $garbled_list w]
puts -nonewline $handle [join $garbled_text \n]
close $handle
check garbled_found [expr {$garbled_lines == 1}] "found $garbled_lines rail_on pair lines, wanted 1"
lassign [run_case garbled_line [dict create rail_on [pulse 1.5 50] xcol.xe0.xcell.tail [pulse 0.5]] {} \
    $garbled_list] status value where
check garbled_line [expr {$status != 0 && $value eq "" && $own eq ""}] \
    "exit $status, figure '$value' and own figure '$own' from a garbled line"

# Fail on a net that is not there
puts "test_oxide_watch: a missing net"
lassign [run_case missing_net [dict create xcol.xe0.xcell.tail [pulse 0.7]] xcol.xe1.xcell.tail] \
    status value where
check missing_net [expr {$status != 0 && $value eq "" && $own eq ""}] \
    "exit $status, figure '$value' and own figure '$own' with a net missing"

if {$failures > 0} {
    puts "test_oxide_watch: $failures failed"
    exit 1
}
puts "test_oxide_watch: all passed"
