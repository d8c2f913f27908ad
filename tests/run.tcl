# Project test runner
# Runs every tests/*/test_*.tcl in its own tclsh. A script passes when it
# exits 0. A failing script named in tests/misses is reported as a listed
# miss and does not fail the run.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# Read the listed misses
set misses {}
if {[file exists tests/misses]} {
    set handle [open tests/misses]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend misses [lindex $line 0]
    }
    close $handle
}

# Run each test script
set passed 0
set failed 0
set missed {}
set scripts [lsort [glob -nocomplain tests/*/test_*.tcl]]
if {[llength $scripts] == 0} {
    puts "tests: no test script found"
    exit 1
}
foreach script $scripts {
    set name [file rootname [file tail $script]]
    puts "== $script"
    set status [catch {exec tclsh $script >@ stdout 2>@ stderr} result]
    if {$status == 0} {
        incr passed
        puts "pass $name"
    } elseif {$name in $misses} {
        lappend missed $name
        puts "MISS $name (listed in tests/misses)"
    } else {
        incr failed
        puts "FAIL $name"
    }
}

# Report
foreach name $missed { puts "listed miss: $name" }
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
