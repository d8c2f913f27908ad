# Element bench stub helpers

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set cases [file join $root tests cases element_benches]
set failures 0

set stub_defaults {
    MC_MM_SWITCH 0 stub_offset_mv 0 stub_sigma_mv 0 stub_sign 1
    stub_rise_ns 0.2 stub_fall_ns 0.2 stub_stuck 0 stub_invert 0 stub_resolved 1
    stub_tail 0.02 stub_selected 2.6 stub_unselected 0.05
    stub_high_fj 0 stub_low_fj 0 stub_flip_fj 0 stub_leak_na 0
    stub_high_h_fj 0 stub_low_h_fj 0 stub_leak_h_na 0
}

# Write the parameters of one case
proc write_params {path values} {
    global stub_defaults
    set merged [dict merge $stub_defaults $values]
    set handle [open $path w]
    puts $handle "* Stub parameters"
    dict for {name value} $merged {
        puts $handle ".param $name=$value"
    }
    close $handle
}

# Write a stub cell, optionally with its text changed
proc write_cell {path {changes {}}} {
    global cases
    set handle [open [file join $cases hcisa_cell_stub.spice]]
    set text [read $handle]
    close $handle
    foreach {pattern replacement} $changes {
        if {[regsub -all -line $pattern $text $replacement text] == 0} {
            error "stub change $pattern matched nothing"
        }
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Swap the kit and the listed includes of a deck for stubs
# Each pattern must match exactly once, so a deck that changes its includes
# stops the test instead of running on the real circuit.
proc stub_deck {bench path swaps} {
    global root
    set handle [open [file join $root benches $bench.sp]]
    set deck [read $handle]
    close $handle
    foreach {pattern replacement} $swaps {
        if {[regsub -line $pattern $deck $replacement deck] != 1} {
            puts "$bench: the deck no longer has the line $pattern"
            exit 1
        }
    }
    if {[regexp -line {^\.(lib|include) "/opt/pdk} $deck]} {
        puts "$bench: the deck still reads the kit"
        exit 1
    }
    set handle [open $path w]
    puts -nonewline $handle $deck
    close $handle
}

# Run a command in a folder and keep its log
proc run_in {folder log command} {
    set here [pwd]
    cd $folder
    set status [catch {exec {*}$command 2>@1} output options]
    cd $here
    set code 0
    if {$status} {
        set code 1
        set details [dict get $options -errorcode]
        if {[lindex $details 0] eq "CHILDSTATUS"} {
            set code [lindex $details 2]
        }
    }
    set handle [open $log w]
    puts -nonewline $handle $output
    close $handle
    return [list $code $output]
}

# Run one deck in its own folder
# Relative includes of the deck then resolve beside it.
proc run_deck {path} {
    return [run_in [file dirname $path] [file rootname $path].log \
                [list ngspice -b [file tail $path]]]
}

# Collect the values printed under one name
proc figure {output name} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp "^$name = (\\S+)\\s*\$" $line -> value]} {
            lappend values $value
        }
    }
    return $values
}

proc near {values wanted tolerance} {
    if {[llength $values] != [llength $wanted]} { return 0 }
    foreach value $values want $wanted {
        if {![string is double -strict $value] || abs($value - $want) > $tolerance} { return 0 }
    }
    return 1
}

# Hold the checks of one case and print one line for it
proc begin_case {bench name} {
    global current problems
    set current [list $bench $name]
    set problems {}
    puts "$bench: running $name"
}

proc expect {what condition {detail ""}} {
    global problems
    if {!$condition} {
        lappend problems [string trim "$what $detail"]
    }
}

proc end_case {} {
    global current problems failures
    lassign $current bench name
    if {[llength $problems] == 0} {
        puts "$bench: pass $name"
    } else {
        puts "$bench: FAIL $name ([join $problems {; }])"
        incr failures
    }
}

proc finish {bench} {
    global failures
    if {$failures} {
        puts "$bench: FAIL, $failures cases"
        exit 1
    }
    puts "$bench: PASS"
    exit 0
}
