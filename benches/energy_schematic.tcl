#!/usr/bin/env tclsh
# Element energy on the schematic

set root [file dirname [file dirname [file normalize [info script]]]]
set limit 200.0
set log ""
foreach {key value} $argv {
    switch -- $key {
        -log {set log $value}
        default {
            puts stderr "energy_schematic: unknown option $key"
            exit 2
        }
    }
}

# Run the energy deck at typical on the schematic element
# The column configuration simulates the drawn element, and the
# specification states this row on the schematic, so the deck runs here
# as written, with its own typical models and the corner's 25 C.
if {$log eq ""} {
    set folder [file join $root build energy_schematic]
    file mkdir $folder
    set deck [file join $folder run.sp]
    set handle [open $deck w]
    puts $handle "* Element energy on the schematic, typical corner"
    puts $handle ".temp 25"
    puts $handle ".include \"[file join $root benches energy.sp]\""
    puts $handle ".end"
    close $handle
    set log [file join $folder run.log]

    # Start ngspice as the kit asks
    # The kit's initialisation selects the HSPICE compatibility that its
    # models are written for and skips the model check. Without it the deck
    # spent 40 s expanding the kit's binned device models.
    set init [file join $folder spice]
    file mkdir $init
    set handle [open [file join $init .spiceinit] w]
    puts $handle "set num_threads=1"
    puts $handle "set ngbehavior=hsa"
    puts $handle "set ng_nomodcheck"
    close $handle
    set ::env(SPICE_USERINIT_DIR) $init
    puts "energy_schematic: running $deck"
    if {[catch {exec ngspice -b $deck >& $log}]} {
        puts stderr "energy_schematic: ngspice failed, see $log"
        exit 1
    }
}

# Read the figure
if {[catch {open $log} handle]} {
    puts stderr "energy_schematic: cannot read $log"
    exit 1
}
set text [read $handle]
close $handle
if {[regexp -line {^error: .*$} $text message]} {
    puts stderr "energy_schematic: the deck stopped: $message"
    exit 1
}
set values [regexp -all -inline -line {^energy_fj = (\S+)$} $text]
if {[llength $values] != 2} {
    puts stderr "energy_schematic: expected one energy_fj line in $log, found [expr {[llength $values] / 2}]"
    exit 1
}
set energy [lindex $values 1]
if {![string is double -strict $energy] || $energy <= 0} {
    puts stderr "energy_schematic: energy_fj is not a positive number: $energy"
    exit 1
}

# Judge it
if {$energy > $limit} {
    puts "energy_schematic: energy_fj = $energy fJ, missed (at most $limit fJ)"
    exit 1
}
puts "energy_schematic: energy_fj = $energy fJ, met (at most $limit fJ)"
