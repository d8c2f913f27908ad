#!/usr/bin/env tclsh
# Element offset and reinforcement bench checks

source [file join [file dirname [file normalize [info script]]] bench_stubs.tcl]
set build [file join $root build tests element_benches element_mc]
file mkdir $build

set names {offset_mv capture_match vds_selected_v vds_unselected_v dvth_mv offset_after_mv}

# Run the element deck on a stub cell
proc run_case {name values {changes {}}} {
    global build cases root
    set folder [file join $build $name]
    file mkdir $folder
    write_params [file join $folder params.spice] $values
    write_cell [file join $folder cell.spice] $changes
    stub_deck element_mc [file join $folder element_mc.sp] [list \
        {^\.lib "/opt/pdk/.*$} {.include "params.spice"} \
        {^\.include "/opt/pdk/.*sky130_fd_sc_hd\.spice"$} ".include \"[file join $cases kit_stub.spice]\"" \
        {^\.include "\.\./cells/hcisa_cell\.spice"$} {.include "cell.spice"} \
        {^\.include "element_fixture\.spice"$} ".include \"[file join $root benches element_fixture.spice]\""]
    return [run_deck [file join $folder element_mc.sp]]
}

# Work out the known figures
# With a constant Vds on the rail plateau the bench's aging integral reduces
# to 150 mV (Vds - 1)/1.65, and the aged side moves the trip point by the
# full shift, up for side 1 and down for side 2.
proc known {offset selected unselected invert} {
    set high [expr {$offset > 0}]
    set side1 [expr {$invert ? !$high : $high}]
    set dvth [expr {150.0 * ($selected - 1) / 1.65}]
    set after [expr {$side1 ? $offset + $dvth : $offset - $dvth}]
    return [list $offset [expr {!$invert}] $selected [expr {abs($unselected)}] $dvth $after]
}

proc check_figures {output wanted} {
    global names
    foreach name $names want $wanted tolerance {0.12 0 0.002 0.002 0.05 0.08} {
        set got [figure $output $name]
        expect $name [near $got [list $want] $tolerance] "is $got, not $want"
    }
}

proc no_figures {output} {
    global names
    foreach name $names {
        if {[llength [figure $output $name]] > 0} { return 0 }
    }
    return 1
}

# Check a trip point of each sign
# The search resolves 0.23 mV before aging and 0.15 mV after, so each trip
# point is set off the search grid.
foreach {name offset selected unselected} {
    positive 37.3 2.32 -0.12
    negative -23.6 2.65 0.07
} {
    begin_case element_mc "$name offset $offset mV, Vds $selected and $unselected V"
    lassign [run_case $name [list stub_offset_mv $offset stub_selected $selected \
                                  stub_unselected $unselected]] code output
    expect "exit code" [expr {$code == 0}] "is $code"
    check_figures $output [known $offset $selected $unselected 0]
    end_case
}

# Check a polarity latch that captures the opposite result
begin_case element_mc "polarity captured inverted"
lassign [run_case inverted {stub_offset_mv 12.7 stub_selected 2.49 stub_unselected 0.15 stub_invert 1}] \
    code output
expect "exit code" [expr {$code == 0}] "is $code"
check_figures $output [known 12.7 2.49 0.15 1]
end_case

# Refuse runs that give no reading
foreach {name values changes about} {
    out_of_range {stub_offset_mv 150} {} "trip point above the search range"
    stuck {stub_stuck 1} {} "output stuck low"
    unresolved {stub_offset_mv 10 stub_resolved 0} {} "polarity latch unresolved"
    misnamed {stub_offset_mv 10} {{\mp1\M} pol1} "polarity net misnamed"
} {
    begin_case element_mc $about
    lassign [run_case $name $values $changes] code output
    expect "exit code" [expr {$code != 0}] "is 0"
    expect "no figures" [no_figures $output]
    end_case
}

finish element_mc
