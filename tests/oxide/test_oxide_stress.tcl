#!/usr/bin/env tclsh
# Stress drain check tests

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set cases [file join $root tests cases oxide_watch]
set build [file join $root build tests oxide_stress]
file mkdir $build
set failures 0

proc check {name condition detail} {
    global failures
    if {$condition} {
        puts "test_oxide_stress: pass $name"
    } else {
        puts "test_oxide_stress: FAIL $name ($detail)"
        incr failures
    }
}

# Generate the fixture check
puts "test_oxide_stress: generating the fixture stress check"
set stress [file join $build stress.sp]
if {[catch {exec tclsh [file join $root benches oxide_watch.tcl] \
        -column [file join $cases column.spice] -element [file join $cases wrapper.spice] \
        -kit [file join $cases kit.spice] -out [file join $build watch.sp] -stress $stress 2>@1} message]} {
    puts "test_oxide_stress: FAIL the generator stopped ($message)"
    exit 1
}
set handle [open $stress]
set text [read $handle]
close $handle
set nets {}
foreach line [split $text \n] {
    if {[regexp {^(\.save|\+) } $line]} {
        foreach {all net} [regexp -all -inline {v\(([^)]+)\)} $line] { lappend nets $net }
    }
}
check nets [expr {[lsort $nets] eq [lsort {vdd xcol.xe0.xcell.d1 xcol.xe0.xcell.d2 xcol.xe0.xcell.tail
    xcol.xe0.xcell.p1 xcol.xe0.xcell.p2 xcol.xe1.xcell.d1 xcol.xe1.xcell.d2 xcol.xe1.xcell.tail
    xcol.xe1.xcell.p1 xcol.xe1.xcell.p2}]}] "saved nets: $nets"

# Refuse an element without polarity nets
puts "test_oxide_stress: an element without its polarity latch"
set handle [open [file join $cases element.spice]]
set element [read $handle]
close $handle
regsub -all -line {^xP[12] .*$} $element "" element
set bare [file join $build bare]
file mkdir $bare
foreach name {column.spice wrapper.spice kit.spice} { file copy -force [file join $cases $name] $bare }
set handle [open [file join $bare element.spice] w]
puts -nonewline $handle $element
close $handle
set status [catch {exec tclsh [file join $root benches oxide_watch.tcl] \
    -column [file join $bare column.spice] -element [file join $bare wrapper.spice] \
    -kit [file join $bare kit.spice] -out [file join $bare watch.sp] -stress [file join $bare stress.sp] 2>@1} message]
check no_polarity_net [expr {$status != 0 && [string match "*no polarity net*" $message]}] \
    "exit $status: $message"

# Run the check on given waveforms, read at 100 ns and 300 ns
# Every net sits at 0 V and VDD at 1.8 V unless the case gives its own source.
proc run_case {name waveforms {leave_out {}}} {
    global build stress nets
    set deck [file join $build $name.sp]
    set handle [open $deck w]
    puts $handle "stress drain check test $name"
    set index 0
    foreach net $nets {
        if {$net in $leave_out} continue
        if {[dict exists $waveforms $net]} {
            set value [dict get $waveforms $net]
        } elseif {$net eq "vdd"} {
            set value 1.8
        } else {
            set value 0
        }
        puts $handle "vsource[incr index] $net 0 $value"
    }
    puts $handle ".control\nset num_threads=1\ntran 1n 400n"
    puts $handle "let stress_reads = vector(2)\nlet stress_reads\[0\] = 100n\nlet stress_reads\[1\] = 300n"
    puts $handle "let vds_floor = 2.4\nlet vds_ceiling = 2.9\n.endc"
    puts $handle ".include \"$stress\""
    puts $handle ".control\necho \"check passed\"\nquit\n.endc\n.end"
    close $handle
    set status [catch {exec ngspice -b $deck 2>@1} log]
    set low ""
    set high ""
    set lowest ""
    set highest ""
    regexp -line {^stress: selected Vds (\S+) to (\S+) V over 2 elements and 2 readings \(lowest (.*), highest (.*)\)$} \
        $log -> low high lowest highest
    set passed [regexp -line {^check passed$} $log]
    return [list $status $passed $low $high $lowest $highest]
}

proc near {value wanted} {
    return [expr {[string is double -strict $value] && abs($value - $wanted) < 1e-3}]
}

# Level from 0 to 150 ns, then another level after 250 ns
proc step {first second} {
    return "pwl(0 $first 150n $first 250n $second 400n $second)"
}

# Stress both elements in the window, on opposite sides
# xe0 stresses side 1 (2.70 V on its drain over a 0.05 V tail), and xe1
# side 2 (2.60 V over 0.10 V). The unselected drain of xe1 sits at 3.2 V, so
# a swapped side or a drain read against ground leaves the window.
proc good {} {
    return [dict create xcol.xe0.xcell.p1 1.8 xcol.xe0.xcell.d1 2.70 xcol.xe0.xcell.tail 0.05 \
        xcol.xe1.xcell.p2 1.8 xcol.xe1.xcell.d2 2.60 xcol.xe1.xcell.d1 3.2 xcol.xe1.xcell.tail 0.10]
}

puts "test_oxide_stress: known answers"
lassign [run_case known [good]] status passed low high lowest highest
check known [expr {$status == 0 && $passed && [near $low 2.50] && [near $high 2.65]
    && [string match "xe1 side 2 at 0.1 us" $lowest] && [string match "xe0 side 1 at 0.1 us" $highest]}] \
    "exit $status, $low to $high V, lowest '$lowest', highest '$highest'"

# Lowest in the other element and at the second reading
set waves [good]
dict set waves xcol.xe0.xcell.d1 [step 2.70 2.45]
lassign [run_case lowest_first $waves] status passed low high lowest highest
check lowest_first [expr {$status == 0 && $passed && [near $low 2.40] && [near $high 2.65]
    && [string match "xe0 side 1 at 0.3 us" $lowest] && [string match "xe0 side 1 at 0.1 us" $highest]}] \
    "exit $status, $low to $high V, lowest '$lowest', highest '$highest'"

# Read at the stress times only
# The drain of xe1 is far out of the window between the readings.
set waves [good]
dict set waves xcol.xe1.xcell.d2 "pwl(0 2.6 120n 2.6 130n 0.2 270n 0.2 280n 2.6)"
lassign [run_case between $waves] status passed low high
check between [expr {$status == 0 && $passed && [near $low 2.50]}] "exit $status, lowest $low V"

# Fail on a drain below or above the window
puts "test_oxide_stress: drains outside the window"
set waves [good]
dict set waves xcol.xe1.xcell.d2 [step 2.60 2.45]
lassign [run_case below $waves] status passed low
check below [expr {$status != 0 && !$passed && $low eq ""}] "exit $status with 2.35 V selected"
set waves [good]
dict set waves xcol.xe0.xcell.d1 [step 3.00 2.70]
lassign [run_case above $waves] status passed low
check above [expr {$status != 0 && !$passed && $low eq ""}] "exit $status with 2.95 V selected"

# Fail when a shifter does not flip
# The footer holds the selected drain low while the other drain floats low too.
set waves [good]
dict set waves xcol.xe0.xcell.d1 0.02
lassign [run_case no_flip $waves] status passed low
check no_flip [expr {$status != 0 && !$passed}] "exit $status with the selected drain of xe0 at 0.02 V"

# Fail when the tail is high, so the drain alone is not the stress
set waves [good]
dict set waves xcol.xe0.xcell.tail 0.5
lassign [run_case tail $waves] status passed
check tail [expr {$status != 0 && !$passed}] "exit $status with 2.20 V across xe0"

# Fail when an element holds no polarity
set waves [good]
dict set waves xcol.xe1.xcell.p2 0
lassign [run_case no_polarity $waves] status passed
check no_polarity [expr {$status != 0 && !$passed}] "exit $status with p1 and p2 of xe1 both low"

# Fail on a net that is not there
puts "test_oxide_stress: a missing net"
lassign [run_case missing [good] xcol.xe1.xcell.d2] status passed low
check missing [expr {$status != 0 && !$passed && $low eq ""}] "exit $status with the drain of xe1 missing"

if {$failures > 0} {
    puts "test_oxide_stress: $failures failed"
    exit 1
}
puts "test_oxide_stress: all passed"
