#!/usr/bin/env tclsh
# Column netlist for the oxide and upset benches, with shared element currents
#
# These benches give every element the same netlist, the same nets and the
# same start, so the sixteen elements carry the same waveforms. This writes
# the column with the first two elements simulated and the other fourteen
# standing as copies of their currents: each simulated element reaches every
# shared net through a 10 mohm sense resistor, and a voltage-controlled current
# source across it draws seven more times that current from the net, so every
# driver, wire, rail and supply carries the current of all sixteen. Each
# element that is not simulated keeps its output net, which follows the
# output of the simulated element of the same parity. Two elements are
# simulated so that a bench can start their latches in opposite states.
#
# A sense resistor rather than a zero-volt source: the branch current of a
# zero-volt source is an unknown that must converge to 1 pA, and with two
# simulated elements the oxide run then took 15 Newton iterations a time
# point instead of 3. With 1 mohm senses the operating point at t = 0 failed
# at slow and the bench's initial conditions were lost; 10 mohm converges at
# every corner and drops about 10 uV at 1 mA.

set root [file dirname [file dirname [file normalize [info script]]]]
array set option [list \
    -column [file join $root column hcipuf_column.spice] \
    -out [file join $root benches oxide_column.spice] \
    -simulated 2]
foreach {key value} $argv {
    if {![info exists option($key)]} {
        puts stderr "oxide_column: unknown option $key"
        exit 2
    }
    set option($key) $value
}

proc fail {message} {
    puts stderr "oxide_column: $message"
    exit 1
}

set column hcipuf_column
set element hcipuf_element
set simulated $option(-simulated)
if {![string is integer -strict $simulated] || $simulated < 1} {
    fail "-simulated must be a positive whole number"
}

# Read the column netlist as logical lines
if {[catch {open $option(-column)} handle]} { fail "cannot read $option(-column)" }
set text [read $handle]
close $handle
set lines {}
foreach line [split $text \n] {
    set line [string trimright $line]
    if {[string index $line 0] eq "+"} {
        if {[llength $lines] == 0} { fail "$option(-column) starts with a continuation line" }
        lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
    } else {
        lappend lines $line
    }
}

# Split the file into what comes before, inside and after the column subckt
# Lines outside the column are copied, with their includes moved.
set before {}
set body {}
set after {}
set state before
set header ""
foreach line $lines {
    set words [regexp -all -inline {\S+} [string tolower $line]]
    set first [lindex $words 0]
    switch $state {
        before {
            if {$first eq ".subckt" && [lindex $words 1] eq $column} {
                set header $line
                set state body
            } else {
                lappend before $line
            }
        }
        body {
            if {$first eq ".ends"} {
                set footer $line
                set state after
            } elseif {$first eq ".subckt"} {
                fail "$option(-column): .subckt inside $column"
            } else {
                lappend body $line
            }
        }
        after {
            if {$first eq ".subckt" && [lindex $words 1] eq $column} {
                fail "$option(-column) defines $column twice"
            }
            lappend after $line
        }
    }
}
if {$state eq "before"} { fail "no subckt $column in $option(-column)" }
if {$state eq "body"} { fail "$option(-column): .subckt $column has no .ends" }
set ports [lrange [regexp -all -inline {\S+} $header] 2 end]

# Find the elements
set elements {}
foreach line $body {
    set words [regexp -all -inline {\S+} $line]
    if {[string tolower [lindex $words end]] eq $element && [string match {[xX]*} [lindex $words 0]]} {
        lappend elements [list [lindex $words 0] [lrange $words 1 end-1]]
    }
}
set count [llength $elements]
if {$count == 0} { fail "$column places no $element" }
if {$count % $simulated != 0 || $count < 2 * $simulated} {
    fail "$count elements do not split into $simulated simulated elements and their copies"
}

# Check that the elements differ only in their output net
set width [llength [lindex $elements 0 1]]
set own_position -1
for {set i 0} {$i < $width} {incr i} {
    set nets {}
    foreach item $elements {
        set nodes [lindex $item 1]
        if {[llength $nodes] != $width} { fail "[lindex $item 0] has [llength $nodes] nets, not $width" }
        lappend nets [lindex $nodes $i]
    }
    set distinct [llength [lsort -unique $nets]]
    if {$distinct == 1} continue
    if {$distinct != $count} { fail "net $i of the elements is shared by some of them only" }
    if {$own_position >= 0} { fail "the elements differ in more than one net" }
    set own_position $i
}
if {$own_position < 0} { fail "the elements have no net of their own" }

# Check that an output net reaches its element and the column's ports alone
foreach item $elements {
    set net [lindex $item 1 $own_position]
    if {$net ni $ports} { fail "[lindex $item 0]'s net $net is not a port of $column" }
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq [lindex $item 0] || [string index [lindex $words 0] 0] eq "*"} continue
        if {$net in [lrange $words 1 end]} { fail "[lindex $item 0]'s net $net reaches [lindex $words 0]" }
    }
}

# Rewrite an include so that it holds from the benches folder
proc moved {line} {
    global option root
    set words [regexp -all -inline {\S+} $line]
    if {[string tolower [lindex $words 0]] ne ".include"} { return $line }
    set name [string trim [lindex $words 1] {"'}]
    if {[string match {*$*} $name] || [file pathtype $name] ne "relative"} { return $line }
    set path [file normalize [file join [file dirname [file normalize $option(-column)]] $name]]
    set prefix "$root/"
    if {![string match $prefix* $path]} { fail "$name lies outside the project" }
    return ".include \"../[string range $path [string length $prefix] end]\""
}

# Write the column
set copies [expr {$count / $simulated - 1}]
# The sense resistance in mohm, and the transconductance that copies its current
set sense_mohm 10
set gain [format %g [expr {$copies * 1000.0 / $sense_mohm}]]
if {[catch {open $option(-out) w} handle]} { fail "cannot write $option(-out)" }
puts $handle "* PUF column for the oxide and upset benches, $simulated of $count elements simulated"
puts $handle "* Generated by benches/oxide_column.tcl from the column netlist."
puts $handle "* Run the generator again after any change to the column instead of editing this file."
puts $handle "* Each simulated element reaches every shared net through a $sense_mohm mohm sense"
puts $handle "* resistor (rsense), and a transconductance of $copies times its conductance"
puts $handle "* draws $copies more times the element's current from the net into ground."
puts $handle "* The copies' currents into all the nets of an element add up to zero, so"
puts $handle "* none is left in ground. The output of each element that is not simulated"
puts $handle "* follows the simulated element of the same place in the group, through a"
puts $handle "* transconductance into 1 kohm."
foreach line $before { puts $handle [moved $line] }
puts $handle $header
foreach line $body {
    set words [regexp -all -inline {\S+} $line]
    set index [lsearch -exact -index 0 $elements [lindex $words 0]]
    if {$index < 0} {
        puts $handle $line
        continue
    }
    set item [lindex $elements $index]
    lassign $item label nodes
    if {$index >= $simulated} {
        set leader [lindex $elements [expr {$index % $simulated}]]
        set net [lindex $nodes $own_position]
        puts $handle "gout_$label 0 $net [lindex $leader 1 $own_position] 0 1m"
        puts $handle "rout_$label $net 0 1k"
        continue
    }
    set inner {}
    set i 0
    foreach node $nodes {
        if {$i == $own_position} {
            lappend inner $node
        } else {
            lappend inner "${node}_$label"
        }
        incr i
    }
    puts $handle "$label [join $inner] [lindex $words end]"
    set i 0
    foreach node $nodes {
        if {$i != $own_position} {
            puts $handle "rsense_${label}_$node $node ${node}_$label ${sense_mohm}m"
            puts $handle "gcopy_${label}_$node $node 0 $node ${node}_$label $gain"
        }
        incr i
    }
}
puts $handle $footer
foreach line $after { puts $handle [moved $line] }
close $handle
puts "oxide_column: $count elements, $simulated simulated, $copies copies each, written to $option(-out)"
