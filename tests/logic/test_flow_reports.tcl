#!/usr/bin/env tclsh
# Flow report readers against known reports

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set cases [file join $root tests cases flow]
set build [file join $root build tests flow_reports]
file mkdir $build
source [file join $root flow flow.tcl]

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

proc write_case {name text} {
    set path [file join $::build $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Swap the two paths of a report, so the worse one comes first or last
proc swapped {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set second [string last "Startpoint:" $text]
    set swapped "[string range $text $second end]\n[string range $text 0 [expr {$second - 1}]]"
    return [write_case swapped_[file tail $path] $swapped]
}

puts "test_flow_reports: slack"
set setup [file join $cases setup_met.rpt]
set hold [file join $cases hold_violated.rpt]
expect_value "setup, asynchronous group first" [worst_slack $setup] 1.1510
expect_value "setup, clock group first" [worst_slack [swapped $setup]] 1.1510
expect_value "hold, violated path last" [worst_slack $hold] -0.0753
expect_value "hold, violated path first" [worst_slack [swapped $hold]] -0.0753

puts "test_flow_reports: broken timing reports"
expect_error "missing report" { worst_slack [file join $build no_such.rpt] }
expect_error "report without paths" { worst_slack [write_case no_paths.rpt "No paths found.\n"] }
expect_error "unreadable slack" { worst_slack [write_case garbled.rpt "             1.1x51   slack (MET)\n"] }
expect_error "negative slack marked met" { worst_slack [write_case sign.rpt "            -0.0753   slack (MET)\n"] }

puts "test_flow_reports: routing and antennas"
expect_value "last router count" [route_drc_count [file join $cases route_log.txt]] 3
expect_value "antenna pins" [antenna_count [file join $cases antenna_log.txt]] 5
expect_error "router log without a count" { route_drc_count [write_case no_count.txt "\[INFO DRT-0198\] Complete detail routing.\n"] }
expect_error "unreadable router count" {
    route_drc_count [write_case bad_count.txt "\[INFO DRT-0199\]   Number of violations = 2.\n\[INFO DRT-0199\]   Number of violations = many.\n"]
}
expect_error "antenna log without a count" { antenna_count [write_case no_antenna.txt "\[INFO ORD-0030\] Using 1 thread(s).\n"] }
expect_error "two antenna counts" {
    antenna_count [write_case two_antenna.txt "\[INFO ANT-0001\] Found 0 pin violations.\n\[INFO ANT-0001\] Found 4 pin violations.\n"]
}

if {$failures > 0} {
    puts "test_flow_reports: FAIL, $failures failures"
    exit 1
}
puts "test_flow_reports: PASS"
