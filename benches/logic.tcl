#!/usr/bin/env tclsh
# Sequencer logic bench and reset test

# Read one "label: name = count" line from a simulator's log
# A log without the line, or with it twice, is an error, so a simulation
# that stopped early can never read as a clean count.
proc read_count {log label name} {
    set found [regexp -all -line -inline "^$label: $name = (\\d+)\\s*$" $log]
    if {[llength $found] != 2} {
        error "$name: expected one count line, found [expr {[llength $found] / 2}]"
    }
    return [lindex $found 1]
}

# Run a tool, echo its output as it comes, and return the output
proc run_logged {label args} {
    puts "logic: $label"
    flush stdout
    set channel [open |[concat $args [list 2>@1]] r]
    set log ""
    while {[gets $channel line] >= 0} {
        append log $line \n
        puts "  $line"
    }
    if {[catch {close $channel} message]} {
        error "$label failed: $message"
    }
    return $log
}

proc main {} {
    set root [pwd]
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set work $::env(SIGNOFF_DIR)
    } else {
        set work [file join $root build logic]
    }
    file mkdir $work

    set sequencer [file join $root rtl hcipuf_sequencer.sv]
    set model [file join $root model hcipuf_column_model.sv]
    set params [file join $root tests cases logic column_params.txt]
    foreach input [list $sequencer $model $params] {
        if {![file exists $input]} { error "missing input $input" }
    }

    # Build and run the bench around the column model
    set objects [file join $work logic_obj]
    run_logged "building the model bench in Verilator" \
        verilator --binary --timing -j 1 -Wno-fatal --timescale 1ns/1ps --top-module logic_tb \
        -Mdir $objects [file join $root benches logic_tb.sv] $sequencer $model
    set log [run_logged "running the model bench" \
        [file join $objects Vlogic_tb] +model_params=$params]
    set failures [read_count $log logic_tb failures]

    # Build and run the reset test
    set image [file join $work sequencer_reset_tb.vvp]
    run_logged "building the reset test in Icarus" \
        iverilog -g2012 -o $image [file join $root benches sequencer_reset_tb.sv] $sequencer
    set log [run_logged "running the reset test" vvp -n $image]
    set unknowns [read_count $log reset_tb unknowns]

    puts "failures = $failures"
    puts "reset_unknowns = $unknowns"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts "logic: $message"
        exit 1
    }
}
