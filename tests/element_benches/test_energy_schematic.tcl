#!/usr/bin/env tclsh
# Schematic energy check tests

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases energy_schematic]
set failures 0

proc judge {name} {
    global root cases
    set status [catch {exec tclsh [file join $root benches energy_schematic.tcl] \
        -log [file join $cases $name.txt] 2>@1} output]
    return [list $status $output]
}

proc check {name condition detail} {
    global failures
    if {$condition} {
        puts "test_energy_schematic: pass $name"
    } else {
        puts "test_energy_schematic: FAIL $name ($detail)"
        incr failures
    }
}

# Known answers on both sides of the limit
puts "test_energy_schematic: known answers"
lassign [judge met] status output
check met [expr {$status == 0 && [string match "*energy_fj = 177.6 fJ, met*" $output]}] "exit $status: $output"
lassign [judge doubled] status output
check doubled [expr {$status != 0 && [string match "*355.2 fJ, missed*" $output]}] "exit $status: $output"
lassign [judge edge] status output
check edge [expr {$status != 0 && [string match "*200.4 fJ, missed*" $output]}] "exit $status: $output"

# Refuse a log without one clean figure
puts "test_energy_schematic: broken logs"
foreach name {none garbled stopped twice absent} {
    lassign [judge $name] status output
    check $name [expr {$status != 0 && ![string match "*, met*" $output]}] "exit $status: $output"
}

if {$failures > 0} {
    puts "test_energy_schematic: $failures failed"
    exit 1
}
puts "test_energy_schematic: all passed"
