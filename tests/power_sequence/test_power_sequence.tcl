#!/usr/bin/env tclsh
# Power sequence cases of one element

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set cases [file join $root tests cases power_sequence]
set build [file join $root build tests power_sequence]
file mkdir $build

# Run one case deck and return its current into VDDH, in uA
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
    if {![regexp -line {^into_vddh_ua = (\S+)} $log -> current] || ![string is double -strict $current]} {
        puts "power_sequence: $name printed no current"
        exit 1
    }
    return $current
}

# Check that VDD ahead of VDDH forward-biases the wells
set failures 0
set current [run_case vdd_first]
if {$current > 1000} {
    puts "power_sequence: pass VDD first drives $current uA into VDDH"
} else {
    puts "power_sequence: FAIL VDD first drives only $current uA into VDDH"
    incr failures
}

# Check that the allowed order does not
set current [run_case vddh_first]
if {$current < 1} {
    puts "power_sequence: pass VDDH first drives $current uA into VDDH"
} else {
    puts "power_sequence: FAIL VDDH first drives $current uA into VDDH"
    incr failures
}

exit [expr {$failures > 0}]
