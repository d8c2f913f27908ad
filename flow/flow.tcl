#!/usr/bin/env tclsh
# Sequencer through the stock OpenROAD flow

set liberty_dir [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
array set liberty [list \
    slow [file join $liberty_dir sky130_fd_sc_hd__ss_100C_1v60.lib] \
    fast [file join $liberty_dir sky130_fd_sc_hd__ff_n40C_1v95.lib]]

proc read_text {path} {
    if {![file isfile $path]} { error "missing report $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Worst slack of an OpenSTA path report, one path a group
# Every slack line must carry a number whose sign agrees with its verdict.
proc worst_slack {path} {
    set worst ""
    foreach line [split [read_text $path] \n] {
        if {![regexp {slack \(} $line]} continue
        if {![regexp {^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value verdict]} {
            error "unreadable slack line in $path: $line"
        }
        if {($value < 0) != ($verdict eq "VIOLATED")} {
            error "slack $value marked $verdict in $path"
        }
        if {$worst eq "" || $value < $worst} { set worst $value }
    }
    if {$worst eq ""} { error "no slack in $path" }
    return $worst
}

# Violations left by the detailed router, from its last count
proc route_drc_count {path} {
    set count ""
    foreach line [split [read_text $path] \n] {
        if {![regexp {Number of violations} $line]} continue
        if {![regexp {Number of violations = (\d+)\.?\s*$} $line -> count]} {
            error "unreadable violation count in $path: $line"
        }
    }
    if {$count eq ""} { error "no violation count in $path" }
    return $count
}

# Pins that break the antenna rule, from one check_antennas
proc antenna_count {path} {
    set found [regexp -all -line -inline {Found (\d+) pin violations\.} [read_text $path]]
    if {[llength $found] != 2} { error "expected one antenna pin count in $path" }
    return [lindex $found 1]
}

# Run one make stage of the flow, its output into the run log
# The flow's own make must not inherit a calling make's flags. Under
# `make -j2 test` it otherwise joins a jobserver that it cannot reach and stops
# after the first floorplan step without a message.
proc flow_stage {stage config work log} {
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
        unset -nocomplain ::env($name)
    }
    puts "flow: $stage"
    flush stdout
    set started [clock seconds]
    if {[catch {exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work \
                 NUM_CORES=2 $stage >>& $log} message]} {
        error "stage $stage failed, see $log"
    }
    puts "flow: $stage done in [expr {[clock seconds] - $started}] s"
}

# Time the routed design with one Liberty corner loaded alone
proc time_corner {corner results sdc reports} {
    set script [file join $reports sta_$corner.tcl]
    set handle [open $script w]
    puts $handle [join [list \
        "read_db [file join $results 6_final.odb]" \
        "read_liberty $::liberty($corner)" \
        "read_sdc $sdc" \
        "set_propagated_clock \[all_clocks\]" \
        "read_spef [file join $results 6_final.spef]" \
        "report_checks -path_delay max -digits 4 > [file join $reports setup_$corner.rpt]" \
        "report_checks -path_delay min -digits 4 > [file join $reports hold_$corner.rpt]" \
        "check_antennas"] \n]
    close $handle
    set log [file join $reports sta_$corner.log]
    if {[catch {exec openroad -no_init -exit -threads 1 $script > $log 2>@1} message]} {
        error "timing at $corner failed, see $log"
    }
    return $log
}

proc main {} {
    set root [pwd]
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set run $::env(SIGNOFF_DIR)
    } else {
        set run [file join $root build flow]
    }
    set work [file join $run orfs]
    set reports [file join $run timing]
    file mkdir $work $reports
    set config [file join $root flow config.mk]
    set sdc [file join $root flow hcipuf_sequencer.sdc]
    set log [file join $run flow.log]
    close [open $log w]

    # Place and route in the stock flow
    foreach stage {synth floorplan place cts route finish} {
        flow_stage $stage $config $work $log
    }
    set design sky130hd/hcipuf_sequencer/base
    set results [file join $work results $design]

    # Time each corner alone and check antennas on the final layout
    foreach corner {slow fast} {
        puts "flow: timing with the $corner Liberty alone"
        set sta_log($corner) [time_corner $corner $results $sdc $reports]
        set setup($corner) [worst_slack [file join $reports setup_$corner.rpt]]
        set hold($corner) [worst_slack [file join $reports hold_$corner.rpt]]
    }
    set drc [route_drc_count [file join $work logs $design 5_2_route.log]]
    set antennas [antenna_count $sta_log(slow)]
    puts "flow: $drc routing violations, $antennas antenna violations"

    foreach corner {slow fast} {
        puts "setup_slack_${corner}_ns = $setup($corner)"
        puts "hold_slack_${corner}_ns = $hold($corner)"
    }
    puts "route_violations = [expr {$drc + $antennas}]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts "flow: $message"
        exit 1
    }
}
