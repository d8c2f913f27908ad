#!/usr/bin/env tclsh
# Single-device threshold shifts through the model

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set build [file join $root build tests model_tracking]
file mkdir $build
source [file join $root benches model_lib.tcl]
set netlist [file join $root build lvs hcisa_cell.spice]
set replay [file join $root build model hcipuf_model_16]
set failures 0

proc report {name passed detail} {
    global failures
    if {$passed} {
        puts "test_model_tracking: pass $name"
    } else {
        puts "test_model_tracking: FAIL $name ($detail)"
        incr failures
    }
}

foreach needed [list $netlist $replay] {
    if {![file exists $needed]} {
        puts "test_model_tracking: FAIL, $needed is missing (make all builds it)"
        exit 1
    }
}

# Pick the devices by their wiring
# The input device on in1 carries the largest sensitivity, and the latch
# NMOS on out1 (gate out2) a small one, so a lost factor shows in both.
set devices [cell_devices $netlist hcisa_cell]
set chosen {}
foreach device $devices {
    set type [dict get $device type]
    set gate [dict get $device gate]
    set channel [list [dict get $device drain] [dict get $device source]]
    if {$gate eq "in1"} {
        dict set chosen input $device
    } elseif {$type eq "nfet_01v8" && $gate eq "out2" && "out1" in $channel} {
        dict set chosen latch $device
    }
}
if {[dict size $chosen] != 2} {
    puts "test_model_tracking: FAIL, the schematic has no single in1 device and out1 latch device"
    exit 1
}
set shifts {input 0.030 latch 0.040}

# Write the deck
# The element is fitted at 1.8 V and 25 C on the typical models, then each
# device's threshold is raised alone and its trip point searched again.
set deck [file join $build tracking.sp]
set handle [open $deck w]
puts $handle "* Single-device tracking"
puts $handle ".lib \"$env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" tt"
puts $handle ".param vdd=1.8 vddh=3.3 vstress=2.8\n.temp 25"
puts $handle ".include \"$env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\""
puts $handle ".include \"$netlist\""
puts $handle ".include \"[file join $root benches element_fixture.spice]\""
puts -nonewline $handle [latch_nodesets [latch_pairs $devices] 1.8]
puts $handle ".control\nset num_threads=1\nsave v(out) v(vdd) v(saen) v(xcell.out1) v(xcell.out2)"
puts $handle [search_control -0.06 0.06 11 6n 15.5n]
puts $handle "let fresh = trip"
puts $handle [balance_control 1.8]
puts $handle [response_control reference {$stop}]
foreach {label step} {plus 0.001 minus -0.001} {
    puts $handle "let side = (fresh + $step)/2\nalter vpos dc = \$&side\nlet side = -(fresh + $step)/2\nalter vneg dc = \$&side"
    puts $handle [response_control $label {$stop}]
}
puts $handle "let side = fresh/2\nalter vpos dc = \$&side\nlet side = -fresh/2\nalter vneg dc = \$&side"
foreach role {input latch} {
    set parameter "@[dict get $chosen $role name]\[delvto\]"
    puts $handle "let base = $parameter\nlet shifted = base + 0.001\nalter $parameter = \$&shifted"
    puts $handle [response_control $role {$stop}]
    puts $handle "alter $parameter = \$&base"
}
foreach role {input latch} {
    set parameter "@[dict get $chosen $role name]\[delvto\]"
    puts $handle "let base = $parameter\nlet shifted = base + [dict get $shifts $role]\nalter $parameter = \$&shifted"
    puts $handle [search_control -0.12 0.12 12 6n 15.5n]
    puts $handle "alter $parameter = \$&base"
}
puts $handle "quit\n.endc\n.end"
close $handle

# Run it with the start-up file that signoff gives ngspice
set init [file join $build spice]
file mkdir $init
set handle [open [file join $init .spiceinit] w]
puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
close $handle
set env(SPICE_USERINIT_DIR) $init
puts "test_model_tracking: running the typical element"
if {[catch {exec ngspice -b $deck 2>@1} output] || [regexp -line {^error} $output]} {
    puts [lindex [regexp -inline -line {^error.*$} $output] 0]
    puts "test_model_tracking: FAIL, the tracking deck did not run"
    exit 1
}
set handle [open [file join $build tracking.log] w]
puts $handle $output
close $handle
set trips [lmap {all value} [regexp -all -inline -line {^trip_mv = (\S+)$} $output] {set value}]
set values [figures $output]
if {[llength $trips] != 3} {
    puts "test_model_tracking: FAIL, the deck printed [llength $trips] trip points, not 3"
    exit 1
}
set sensitivities {}
foreach role {input latch} {
    dict set sensitivities $role [sensitivity [dict get $values "response reference"] \
        [dict get $values "response $role"] 0.001 [dict get $values "response plus"] \
        [dict get $values "response minus"] 0.001]
}
puts [format "test_model_tracking: fresh trip %.3f mV, sensitivities %.4f (input) and %.4f (latch)" \
    [lindex $trips 0] [dict get $sensitivities input] [dict get $sensitivities latch]]

# Replay the shifts in the model
# Only the two devices carry a sensitivity, and the systematic offset is the
# fresh trip point at every point, so the model's offset is its own linear sum.
set parameters [file join $build tracking_params.txt]
set handle [open $parameters w]
puts $handle "hcipuf_column_model 1\nvdd_points 1.6 1.8 1.95\ntemp_points -20 25 85"
puts $handle "systematic_mv [lrepeat 9 [lindex $trips 0]]"
puts $handle "noise_sigma_mv 0\ncaptured_side 1\nnoise_seed 1\ndevices [llength $devices]"
set index 0
foreach device $devices {
    set value 0
    foreach role {input latch} {
        if {[dict get $device name] eq [dict get $chosen $role name]} {
            set value [dict get $sensitivities $role]
        }
    }
    set side [expr {[dict get $device gate] in {in1 in2} ? [dict get $device gate] : "-"}]
    puts $handle [concat device [dict get $device label] [dict get $device type] [dict get $device w] \
        [dict get $device l] [dict get $device mult] $side [expr {100 + $index}] [lrepeat 9 $value]]
    incr index
}
puts $handle "end"
close $handle
set thresholds [file join $build tracking_thresholds.txt]
set handle [open $thresholds w]
for {set e 0} {$e < 16} {incr e} {
    set row {}
    foreach device $devices {
        set value 0
        foreach role {input latch} number {0 1} {
            if {$e == $number && [dict get $device name] eq [dict get $chosen $role name]} {
                set value [expr {1000.0 * [dict get $shifts $role]}]
            }
        }
        lappend row $value
    }
    puts $handle $row
}
close $handle
if {[catch {exec $replay +model_params=$parameters +model_thresholds=$thresholds +offsets_only \
        +offsets_vdd=1.8 +offsets_temp=25 2>@1} log]} {
    puts $log
    puts "test_model_tracking: FAIL, the model did not run"
    exit 1
}

# Compare model and transistors
foreach role {input latch} number {0 1} trip [lrange $trips 1 2] {
    regexp -line "^offset $number = (\\S+)\$" $log -> modelled
    set moved [expr {$trip - [lindex $trips 0]}]
    report [format "%s device +%.0f mV" $role [expr {1000 * [dict get $shifts $role]}]] \
        [expr {abs($modelled - $trip) <= 3.0 && abs($moved) > 3.0}] \
        [format "transistors %.3f mV, model %.3f mV, trip moved %.3f mV" $trip $modelled $moved]
    puts [format "test_model_tracking: %s: transistors %.3f mV, model %.3f mV" $role $trip $modelled]
}

if {$failures > 0} {
    puts "test_model_tracking: FAIL, $failures cases"
    exit 1
}
puts "test_model_tracking: PASS"
