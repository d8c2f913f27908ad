#!/usr/bin/env tclsh
# Column model known answers in Verilator

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set cases [file join $root tests cases model]
set build [file join $root build tests model]
file mkdir $build
set failures 0

proc report {name passed detail} {
    global failures
    if {$passed} {
        puts "test_model: pass $name"
    } else {
        puts "test_model: FAIL $name ($detail)"
        incr failures
    }
}

# Build the bench around the model
puts "test_model: compiling"
set image [file join $build obj model_tb]
if {[catch {exec verilator --binary --timing -Wno-fatal --top-module model_tb \
        --Mdir [file join $build obj] -o model_tb -j 2 \
        [file join $here model_tb.sv] [file join $root model hcipuf_column_model.sv] 2>@1} log]} {
    puts $log
    puts "test_model: FAIL, the bench does not compile"
    exit 1
}

proc run_bench {parameters args} {
    global image cases
    set status [catch {exec $image +model_params=[file join $cases $parameters] \
        +model_thresholds=[file join $cases known_thresholds.txt] {*}$args 2>@1} output]
    return [list $status $output]
}

# Known offsets, bits and aging
puts "test_model: running the known answers"
lassign [run_bench known.txt] status output
report "known offsets, bits and aging" \
    [expr {$status == 0 && [regexp -line {^model_tb: PASS$} $output] && ![regexp {FAIL} $output]}] \
    [lindex [regexp -line -inline {^FAIL.*$} $output] 0]

# Known aging at two stress drives
# The design Vds must age as a version 1 file does, and half the drive must
# halve every aged shift.
foreach {file drive} {known_design_drive.txt 1.0 known_half_drive.txt 0.5} {
    puts "test_model: running $file"
    lassign [run_bench $file +expect_f=$drive] status output
    report "aging at F = $drive" \
        [expr {$status == 0 && [regexp -line {^model_tb: PASS$} $output] && ![regexp {FAIL} $output]}] \
        [lindex [regexp -line -inline {^FAIL.*$} $output] 0]
}

# A drive taken as 1 where the file gives 0.5 must fail as a factor of 2
puts "test_model: running with the wrong drive expected"
lassign [run_bench known_half_drive.txt +expect_f=1.0] status output
set factors [regexp -all -inline -line {factor (-?[0-9.]+)\)$} $output]
set halved 1
foreach {all factor} $factors {
    if {abs($factor - 0.5) > 0.01} { set halved 0 }
}
report "half drive shows as a factor of 0.5" \
    [expr {![regexp -line {^model_tb: PASS$} $output] && [llength $factors] > 0 && $halved}] \
    "factors [lmap {all factor} $factors {set factor}]"

# A flipped captured side must fail as a factor of about -1
puts "test_model: running with the captured side flipped"
lassign [run_bench flipped_side.txt] status output
set factors [regexp -all -inline -line {factor (-?[0-9.]+)\)$} $output]
set negative 1
foreach {all factor} $factors {
    if {$factor > -0.85 || $factor < -1.15} { set negative 0 }
}
report "flipped side shows as a factor near -1" \
    [expr {![regexp -line {^model_tb: PASS$} $output] && [llength $factors] > 0 && $negative}] \
    "factors [lmap {all factor} $factors {set factor}]"

# Seeded noise
# Each element must give 1 as often as its offset over the noise sigma says,
# independently of the others, and another seed must give other draws.
puts "test_model: running the noise draws"
lassign [run_bench noise.txt +noise] status output
report "noise share and independence" \
    [expr {$status == 0 && [regexp -line {^model_tb: PASS$} $output] && ![regexp {FAIL} $output]}] \
    [lindex [regexp -line -inline {^FAIL.*$} $output] 0]
set first [regexp -all -inline -line {^noise ones \d+ = \d+$} $output]
lassign [run_bench noise_other_seed.txt +noise] status output
set second [regexp -all -inline -line {^noise ones \d+ = \d+$} $output]
report "another noise seed gives other draws" \
    [expr {[llength $first] == 4 && [llength $second] == 4 && $first ne $second}] "counts $first and $second"

if {$failures > 0} {
    puts "test_model: FAIL, $failures cases"
    exit 1
}
puts "test_model: PASS"
