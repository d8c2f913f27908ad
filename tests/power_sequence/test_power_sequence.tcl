#!/usr/bin/env tclsh
# Power sequence cases of one element

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set cases [file join $root tests cases power_sequence]
set build [file join $root build tests power_sequence]
file mkdir $build

# Run one case deck and return its peak and quiet-end currents into VDDH, in uA
proc run_case {name} {
    global cases build root env
    set handle [open [file join $cases $name.sp]]
    set text [read $handle]
    close $handle

    # Point the deck at this machine's kit and at the project's cell
    set text [string map [list /opt/pdk $env(PDK_ROOT) ../../../cells [file join $root cells]] $text]
    set deck [file join $build $name.sp]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle

    puts "power_sequence: running $name"
    if {[catch {exec ngspice -b $deck 2>@1} log]} {
        puts "power_sequence: $name did not run"
        exit 1
    }
    set currents {}
    foreach figure {into_vddh_ua into_vddh_end_ua} {
        if {![regexp -line "^$figure = (\\S+)" $log -> current] || ![string is double -strict $current]} {
            puts "power_sequence: $name printed no $figure"
            exit 1
        }
        lappend currents $current
    }
    return $currents
}

# Check that VDD ahead of VDDH forward-biases the wells
# The well_forward row judges the current at the end of each quiet interval
# against 1 uA an element, so the forbidden order must miss it a hundredfold.
set failures 0
lassign [run_case vdd_first] peak settled
if {$peak > 1000} {
    puts "power_sequence: pass VDD first drives a peak of $peak uA into VDDH"
} else {
    puts "power_sequence: FAIL VDD first drives a peak of only $peak uA into VDDH"
    incr failures
}
if {$settled > 100} {
    puts "power_sequence: pass VDD first still drives $settled uA into VDDH at the end of the quiet interval"
} else {
    puts "power_sequence: FAIL VDD first drives only $settled uA into VDDH at the end of the quiet interval"
    incr failures
}

# Check that the allowed order does not
lassign [run_case vddh_first] peak settled
if {$peak < 1 && abs($settled) < 1} {
    puts "power_sequence: pass VDDH first drives a peak of $peak uA and $settled uA at the end into VDDH"
} else {
    puts "power_sequence: FAIL VDDH first drives a peak of $peak uA and $settled uA at the end into VDDH"
    incr failures
}

exit [expr {$failures > 0}]
