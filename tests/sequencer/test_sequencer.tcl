#!/usr/bin/env tclsh
# Sequencer self-check in Icarus

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set build [file join $root build tests sequencer]
file mkdir $build

# Compile the bench and the sequencer
puts "test_sequencer: compiling"
set image [file join $build sequencer_tb.vvp]
exec iverilog -g2012 -o $image [file join $here sequencer_tb.sv] \
    [file join $root rtl hcipuf_sequencer.sv] 2>@ stderr

# Run it and look for the verdict
puts "test_sequencer: running"
set log [exec vvp -n $image]
puts $log
if {![regexp -line {^sequencer_tb: PASS$} $log] || [regexp {FAIL} $log]} {
    puts "test_sequencer: FAIL"
    exit 1
}
puts "test_sequencer: PASS"
