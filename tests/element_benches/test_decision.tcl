#!/usr/bin/env tclsh
# Decision time bench checks

source [file join [file dirname [file normalize [info script]]] bench_stubs.tcl]
set build [file join $root build tests element_benches decision]
file mkdir $build

# Run the decision deck on a stub cell
proc run_case {name values {changes {}}} {
    global build cases
    set folder [file join $build $name]
    file mkdir $folder
    write_params [file join $folder params.spice] $values
    write_cell [file join $folder cell.spice] $changes
    stub_deck decision [file join $folder decision.sp] [list \
        {^\.lib "/opt/pdk/.*$} {.include "params.spice"} \
        {^\.include "/opt/pdk/.*sky130_fd_sc_hd\.spice"$} ".include \"[file join $cases kit_stub.spice]\"" \
        {^\.include "\.\./cells/hcisa_cell\.spice"$} {.include "cell.spice"}]
    return [run_deck [file join $folder decision.sp]]
}

proc no_figures {output} {
    return [expr {[llength [concat [figure $output decision_ns] [figure $output decision_rise_ns] \
                                   [figure $output decision_fall_ns]]] == 0}]
}

# Check the rise and fall delays in both orders
# The stub's hold switch can close up to one 20 ps time step late, so out
# crosses half up to about 11 ps after the set delay. The 20 ps tolerance
# stays far below the 0.4 ns between the two delays.
foreach {name rise fall} {rise_worse 0.84 0.37 fall_worse 0.41 0.79} {
    begin_case decision "$name, rise $rise ns, fall $fall ns"
    lassign [run_case $name [list stub_rise_ns $rise stub_fall_ns $fall]] code output
    set worst [expr {max($rise, $fall)}]
    expect "exit code" [expr {$code == 0}] "is $code"
    expect "decision_rise_ns" [near [figure $output decision_rise_ns] [list $rise] 0.02] \
        "is [figure $output decision_rise_ns]"
    expect "decision_fall_ns" [near [figure $output decision_fall_ns] [list $fall] 0.02] \
        "is [figure $output decision_fall_ns]"
    expect "decision_ns" [near [figure $output decision_ns] [list $worst] 0.02] \
        "is [figure $output decision_ns], not $worst"
    end_case
}

# Check the input difference
# A trip point of 4.5 mV still resolves both ways under +-5 mV, while one of
# 5.5 mV leaves out high, so the deck must report the missing fall.
begin_case decision "trip point 4.5 mV inside the 5 mV difference"
lassign [run_case trip_inside {stub_offset_mv 4.5 stub_rise_ns 0.5 stub_fall_ns 0.6}] code output
expect "exit code" [expr {$code == 0}] "is $code"
expect "decision_ns" [near [figure $output decision_ns] {0.6} 0.02] "is [figure $output decision_ns]"
end_case

begin_case decision "trip point 5.5 mV outside the 5 mV difference"
lassign [run_case trip_outside {stub_offset_mv 5.5 stub_rise_ns 0.5 stub_fall_ns 0.6}] code output
expect "exit code" [expr {$code != 0}] "is 0"
expect "no figures" [no_figures $output]
end_case

# Refuse a cell that never resolves one way or drives nothing
begin_case decision "inverted decision, out moves against the bench"
lassign [run_case inverted {stub_sign -1}] code output
expect "exit code" [expr {$code != 0}] "is 0"
expect "no figures" [no_figures $output]
end_case

begin_case decision "output stuck low"
lassign [run_case stuck {stub_stuck 1}] code output
expect "exit code" [expr {$code != 0}] "is 0"
expect "no figures" [no_figures $output]
end_case

begin_case decision "output net misnamed"
lassign [run_case misnamed {} {{^bout out } {bout response }}] code output
expect "exit code" [expr {$code != 0}] "is 0"
expect "no figures" [no_figures $output]
end_case

finish decision
