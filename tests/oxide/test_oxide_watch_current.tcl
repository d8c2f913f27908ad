#!/usr/bin/env tclsh
# Oxide watch list matches the netlists

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set build [file join $root build tests oxide]
file mkdir $build

# Generate a fresh list
puts "test_oxide_watch_current: generating from the project netlists"
set fresh [file join $build current.sp]
if {[catch {exec tclsh [file join $root benches oxide_watch.tcl] -out $fresh 2>@1} message]} {
    puts "test_oxide_watch_current: FAIL the generator stopped ($message)"
    exit 1
}
puts "test_oxide_watch_current: $message"

# Compare it with the committed list
# A stale list could leave a new thin device unwatched.
set handle [open $fresh]
set new [read $handle]
close $handle
set committed [file join $root benches oxide_watch.sp]
if {[catch {open $committed} handle]} {
    puts "test_oxide_watch_current: FAIL benches/oxide_watch.sp is missing"
    exit 1
}
set old [read $handle]
close $handle
if {$new ne $old} {
    puts "test_oxide_watch_current: FAIL benches/oxide_watch.sp is out of date;\
        run tclsh benches/oxide_watch.tcl"
    exit 1
}
puts "test_oxide_watch_current: pass"
