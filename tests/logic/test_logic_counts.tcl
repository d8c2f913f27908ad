#!/usr/bin/env tclsh
# Logic bench counts and the reset test's detector

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set build [file join $root build tests logic_counts]
file mkdir $build
source [file join $root benches logic.tcl]

set failures 0

proc expect_value {what got want} {
    if {$got ne $want} {
        puts "FAIL $what: $got, expected $want"
        incr ::failures
    } else {
        puts "pass $what: $got"
    }
}

proc expect_error {what script} {
    if {[catch {uplevel 1 $script} message]} {
        puts "pass $what fails: $message"
    } else {
        puts "FAIL $what was read as $message"
        incr ::failures
    }
}

puts "test_logic_counts: count lines"
set log "logic_tb: 477 checks, 3 from the monitor\nlogic_tb: failures = 12\n"
expect_value "failures" [read_count $log logic_tb failures] 12
expect_value "unknowns" [read_count "reset_tb: unknowns = 0\n" reset_tb unknowns] 0
expect_error "log that stopped early" { read_count "logic_tb: aborts by rst_n\n" logic_tb failures }
expect_error "count printed twice" { read_count "logic_tb: failures = 0\nlogic_tb: failures = 2\n" logic_tb failures }
expect_error "unreadable count" { read_count "logic_tb: failures = x\n" logic_tb failures }
expect_error "count of another bench" { read_count "reset_tb: failures = 0\n" logic_tb failures }

# Leave busy out of the sequencer's reset, in a copy
puts "test_logic_counts: reset test on a sequencer that leaves busy unknown"
set handle [open [file join $root rtl hcipuf_sequencer.sv]]
set source [read $handle]
close $handle
set count [regsub {\n\s*busy    <= 1'b0;} $source "" broken]
expect_value "reset lines removed" $count 1
set copy [file join $build hcipuf_sequencer.sv]
set handle [open $copy w]
puts -nonewline $handle $broken
close $handle

foreach {label sequencer} [list clean [file join $root rtl hcipuf_sequencer.sv] broken $copy] {
    set image [file join $build reset_$label.vvp]
    exec iverilog -g2012 -o $image [file join $root benches sequencer_reset_tb.sv] $sequencer
    set unknowns($label) [read_count [exec vvp -n $image] reset_tb unknowns]
    puts "test_logic_counts: $label sequencer, $unknowns($label) unknown output bits"
}
expect_value "clean sequencer" $unknowns(clean) 0
if {$unknowns(broken) > 0} {
    puts "pass busy left out of reset is counted"
} else {
    puts "FAIL busy left out of reset gave no unknown"
    incr failures
}

if {$failures > 0} {
    puts "test_logic_counts: FAIL, $failures failures"
    exit 1
}
puts "test_logic_counts: PASS"
