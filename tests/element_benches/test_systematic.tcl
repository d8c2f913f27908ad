#!/usr/bin/env tclsh
# Systematic offset bench checks

source [file join [file dirname [file normalize [info script]]] bench_stubs.tcl]
set build [file join $root build tests element_benches systematic]
file mkdir $build
set bench [file join $root benches systematic.tcl]

# Read the seeds of the bench
set handle [open $bench]
set text [read $handle]
close $handle
if {![regexp -line {^set samples (\d+)$} $text -> samples] ||
    ![regexp -line {^set first_seed (\d+)$} $text -> first_seed]} {
    puts "systematic: the bench no longer sets its samples and first seed"
    exit 1
}

# Lay out a project root, a kit and a header of stubs
# The bench takes the schematic and the fixture from the folder it runs in
# and the kit cells from PDK_ROOT, so each case gets its own of all three.
# The extracted netlist reads its own trip point, which keeps it apart from
# the schematic in the nominal run.
proc prepare {name values {changes {}} {netlist_changes {}}} {
    global build cases root
    set folder [file join $build $name]
    file delete -force $folder
    set kit [file join $folder pdk sky130A libs.ref sky130_fd_sc_hd spice]
    file mkdir [file join $folder root cells] [file join $folder root benches] $kit [file join $folder runs]
    file copy [file join $root benches element_fixture.spice] [file join $folder root benches]
    file copy [file join $cases kit_stub.spice] [file join $kit sky130_fd_sc_hd.spice]
    write_params [file join $folder header.spice] [dict merge {vdd 1.8 vddh 3.3 vstress 2.8} $values]
    write_cell [file join $folder root cells hcisa_cell.spice] $changes
    write_cell [file join $folder netlist.spice] \
        [concat {{stub_offset_mv\*1m} {stub_extracted_mv*1m}} $netlist_changes]
    return $folder
}

# Run the bench on one prepared case
proc run_bench {folder {environment {}}} {
    global bench env
    set settings [list SIGNOFF_DIR [file join $folder runs] \
                       SIGNOFF_HEADER [file join $folder header.spice] \
                       SIGNOFF_NETLIST [file join $folder netlist.spice] \
                       PDK_ROOT [file join $folder pdk]]
    set settings [dict merge $settings $environment]
    set saved {}
    dict for {key value} $settings {
        if {[info exists env($key)]} { lappend saved $key $env($key) }
        if {$value eq ""} {
            unset -nocomplain env($key)
        } else {
            set env($key) $value
        }
    }
    set result [run_in [file join $folder root] [file join $folder bench.log] [list tclsh $bench]]

    # Restore the environment key by key
    # Unsetting the whole env array would cut it off from the process environment.
    dict for {key value} $settings { unset -nocomplain env($key) }
    foreach {key value} $saved { set env($key) $value }
    return $result
}

# Draw the stub's mismatch for every seed
# The same header, switch and stub in a one-instance deck give the draw that
# each mismatch run of the bench sees.
proc reference_trips {folder} {
    global samples first_seed
    set trips {}
    for {set sample 0} {$sample < $samples} {incr sample} {
        set deck [file join $folder runs reference$sample.sp]
        set handle [open $deck w]
        puts $handle "* Reference draw"
        puts $handle ".option seed=[expr {$first_seed + $sample}]"
        puts $handle ".include \"[file join $folder header.spice]\""
        puts $handle ".param MC_MM_SWITCH=1"
        puts $handle ".include \"[file join $folder root cells hcisa_cell.spice]\""
        puts $handle "vvdd vdd 0 1.8"
        puts $handle "xcell 0 0 0 0 0 0 0 out vdd vdd 0 0 hcisa_cell"
        puts $handle ".control\nset num_threads=1\nop\necho \"trip_mv = \$&v(xcell.trip_point)\"\nquit\n.endc\n.end"
        close $handle
        lassign [run_deck $deck] code output
        set trip [figure $output trip_mv]
        if {$code != 0 || ![string is double -strict $trip]} {
            puts "systematic: reference draw for sample $sample failed"
            exit 1
        }
        lappend trips [expr {1000.0 * $trip}]
    }
    return $trips
}

proc deviation {values} {
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    set squares 0.0
    foreach value $values { set squares [expr {$squares + ($value - $mean)**2}] }
    return [expr {sqrt($squares / ([llength $values] - 1))}]
}

proc no_figures {output} {
    foreach name {offset_mv sigma_mv offset_over_sigma} {
        if {[llength [figure $output $name]] > 0} { return 0 }
    }
    return 1
}

# Check the offset and the spread against the stub's draws
# The search resolves 0.03 mV, so each trip point is within 0.015 mV.
foreach {name extracted schematic sigma} {
    negative -0.85 0.4 6.0
    positive 2.37 -1.1 13.5
} {
    begin_case systematic "$name, extracted offset $extracted mV, sigma $sigma mV"
    set folder [prepare $name [list stub_extracted_mv $extracted stub_offset_mv $schematic stub_sigma_mv $sigma]]
    set trips [reference_trips $folder]
    set spread [deviation $trips]
    lassign [run_bench $folder] code output
    set printed {}
    foreach {all trip} [regexp -all -inline -line {^systematic: mismatch\d+ trip (\S+) mV$} $output] {
        lappend printed $trip
    }
    expect "exit code" [expr {$code == 0}] "is $code"
    expect "mismatch trips" [near [lsort -real $printed] [lsort -real $trips] 0.02] "differ from the draws"
    expect offset_mv [near [figure $output offset_mv] [list $extracted] 0.02] \
        "is [figure $output offset_mv], not $extracted"
    expect sigma_mv [near [figure $output sigma_mv] [list $spread] 0.02] \
        "is [figure $output sigma_mv], not [format %.4f $spread]"
    set ratio [expr {abs($extracted) / $spread}]
    expect offset_over_sigma [near [figure $output offset_over_sigma] [list $ratio] 0.003] \
        "is [figure $output offset_over_sigma], not [format %.4f $ratio]"
    end_case
}

# Refuse no spread, failed runs and a missing input
foreach {name values changes netlist_changes environment about} {
    no_spread {stub_extracted_mv 1.3 stub_offset_mv 0.4 stub_sigma_mv 0} {} {} {}
        "mismatch runs without spread"
    nominal_fails {stub_extracted_mv 150 stub_offset_mv 0.4 stub_sigma_mv 6} {} {} {}
        "extracted trip point above the search range"
    mismatch_fails {stub_extracted_mv 1.3 stub_offset_mv 0.4 stub_sigma_mv 6} {{^bout out } {bout response }} {} {}
        "schematic output net misnamed"
    netlist_garbled {stub_extracted_mv 1.3 stub_offset_mv 0.4 stub_sigma_mv 6} {} {{^\.ends$} {}} {}
        "extracted netlist without .ends"
    netlist_missing {stub_extracted_mv 1.3 stub_offset_mv 0.4 stub_sigma_mv 6} {} {} {SIGNOFF_NETLIST absent.spice}
        "extracted netlist file missing"
    header_unset {stub_extracted_mv 1.3 stub_offset_mv 0.4 stub_sigma_mv 6} {} {} {SIGNOFF_HEADER ""}
        "SIGNOFF_HEADER unset"
} {
    begin_case systematic $about
    set folder [prepare $name $values $changes $netlist_changes]
    lassign [run_bench $folder $environment] code output
    expect "exit code" [expr {$code != 0}] "is 0"
    expect "no figures" [no_figures $output]
    end_case
}

finish systematic
