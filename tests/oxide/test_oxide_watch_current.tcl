#!/usr/bin/env tclsh
# Oxide watch list matches the netlists

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set build [file join $root build tests oxide]
file mkdir $build

# Generate a fresh list and stress check
puts "test_oxide_watch_current: generating from the project netlists"
set fresh [file join $build current.sp]
set fresh_stress [file join $build current_stress.sp]
if {[catch {exec tclsh [file join $root benches oxide_watch.tcl] -out $fresh -stress $fresh_stress 2>@1} message]} {
    puts "test_oxide_watch_current: FAIL the generator stopped ($message)"
    exit 1
}
puts "test_oxide_watch_current: $message"

# Compare them with the committed files
# A stale list could leave a new thin device unwatched.
set failures 0
foreach {new committed} [list $fresh oxide_watch.sp $fresh_stress oxide_stress.sp] {
    set handle [open $new]
    set text [read $handle]
    close $handle
    if {[catch {open [file join $root benches $committed]} handle]} {
        puts "test_oxide_watch_current: FAIL benches/$committed is missing"
        incr failures
        continue
    }
    set old [read $handle]
    close $handle
    if {$text ne $old} {
        puts "test_oxide_watch_current: FAIL benches/$committed is out of date;\
            run tclsh benches/oxide_watch.tcl"
        incr failures
        continue
    }
    puts "test_oxide_watch_current: benches/$committed is current"
}
if {$failures > 0} { exit 1 }
puts "test_oxide_watch_current: pass"
