#!/usr/bin/env tclsh
# Oxide column generator tests

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set cases [file join $root tests cases oxide_column]
set build [file join $root build tests oxide_column]
file mkdir $build
set failures 0

proc check {name condition detail} {
    global failures
    if {$condition} {
        puts "test_oxide_column: pass $name"
    } else {
        puts "test_oxide_column: FAIL $name ($detail)"
        incr failures
    }
}

proc generate {column out {simulated 2}} {
    global root
    return [catch {exec tclsh [file join $root benches oxide_column.tcl] \
        -column $column -out $out -simulated $simulated 2>@1} message]
}

# Run the test bench on a column file and return its readings as a dict
proc readings {column label} {
    global cases build
    set handle [open [file join $cases bench.sp]]
    set body [read $handle]
    close $handle
    set deck [file join $build $label.sp]
    set handle [open $deck w]
    puts $handle "* oxide column test bench, $label"
    puts $handle ".include \"$column\""
    puts $handle $body
    close $handle
    if {[catch {exec ngspice -b $deck 2>@1} log]} {
        puts "test_oxide_column: ngspice stopped on $label: $log"
        return {}
    }
    set result {}
    foreach {all name value} [regexp -all -inline -line {^(\S+) = (\S+)$} $log] {
        dict set result $name $value
    }
    return $result
}

proc close_to {a b {tolerance 1e-9}} {
    return [expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b)) + 1e-15}]
}

# The full column and its copies must read alike
# The 10 mohm sense resistors drop about 1 uV at this column's currents, so
# the readings must agree to 1e-5 of their value; one copy too many or too
# few moves v(xcol.a) by about 20%.
puts "test_oxide_column: running the full test column and its merged forms"
set full [readings [file join $cases column.spice] full]
check full_read [expr {[dict size $full] == 6}] "the full column gave [dict size $full] readings"
# Four elements of 5 kohm from a to ground behind 1 kohm from 1.2 V
set expected_a [expr {1.2 * 1250.0 / 2250.0}]
if {[dict exists $full v(xcol.a)]} {
    check full_known [close_to [dict get $full v(xcol.a)] $expected_a 1e-9] \
        "v(xcol.a) is [dict get $full v(xcol.a)] V, not $expected_a V"
}
foreach simulated {1 2} {
    set merged [file join $build merged_$simulated.spice]
    check generate_$simulated [expr {[generate [file join $cases column.spice] $merged $simulated] == 0}] \
        "the generator failed with $simulated simulated"
    set reading [readings $merged merged_$simulated]
    check merged_read_$simulated [expr {[dict size $reading] == 6}] \
        "the merged column with $simulated simulated gave [dict size $reading] readings"
    foreach name [dict keys $full] {
        if {![dict exists $reading $name]} continue
        check "same_${name}_$simulated" [close_to [dict get $full $name] [dict get $reading $name] 1e-5] \
            "$name reads [dict get $reading $name] merged against [dict get $full $name] in full"
    }
}

# A copy count off by one element must move the readings
set wrong [file join $build wrong.spice]
generate [file join $cases column.spice] $wrong 2
set handle [open $wrong]
set text [read $handle]
close $handle
set text [regsub -all -line {^(gcopy\S+ \S+ 0 \S+ \S+) 100$} $text {\1 200}]
set handle [open $wrong w]
puts -nonewline $handle $text
close $handle
set reading [readings $wrong wrong]
check wrong_count_moves [expr {[dict exists $reading v(xcol.a)] && \
    ![close_to [dict get $full v(xcol.a)] [dict get $reading v(xcol.a)] 1e-5]}] \
    "a copy gain of 2 instead of 1 left v(xcol.a) unchanged"

# Refuse columns whose elements are not alike, and bad input
puts "test_oxide_column: feeding columns that the generator must refuse"
foreach {name file detail} {
    two_nets two_nets.spice "elements that differ in two nets were accepted"
    shared_out shared_out.spice "an output that reaches another device was accepted"
    garbled garbled.spice "a column without .ends was accepted"
    missing_file absent.spice "a missing netlist was accepted"
} {
    check $name [expr {[generate [file join $cases $file] [file join $build $name.spice]] != 0}] $detail
}
check odd_split [expr {[generate [file join $cases column.spice] [file join $build odd.spice] 3] != 0}] \
    "four elements were split into three simulated ones"

# The committed column must match the column netlist
puts "test_oxide_column: comparing benches/oxide_column.spice with a fresh one"
set fresh [file join $build current.spice]
if {[generate [file join $root column hcipuf_column.spice] $fresh] != 0} {
    check current 0 "the generator failed on the project column"
} else {
    set handle [open $fresh]
    set text [read $handle]
    close $handle
    if {[catch {open [file join $root benches oxide_column.spice]} handle]} {
        check current 0 "benches/oxide_column.spice is missing"
    } else {
        set old [read $handle]
        close $handle
        check current [expr {$text eq $old}] \
            "benches/oxide_column.spice is out of date; run tclsh benches/oxide_column.tcl"
    }
}

if {$failures > 0} { exit 1 }
puts "test_oxide_column: pass"
