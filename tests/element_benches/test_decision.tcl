#!/usr/bin/env tclsh
# Decision time bench checks

source [file join [file dirname [file normalize [info script]]] bench_stubs.tcl]
set build [file join $root build tests element_benches decision]
file mkdir $build

# Run the decision deck on a stub cell and stub column drivers
# column_changes edit the driver and wire stubs as write_cell edits the cell.
proc run_case {name values {changes {}} {column_changes {}}} {
    global build cases
    set folder [file join $build $name]
    file mkdir $folder
    write_params [file join $folder params.spice] $values
    write_cell [file join $folder cell.spice] $changes
    set handle [open [file join $cases column_stub.spice]]
    set column [read $handle]
    close $handle
    foreach {pattern replacement} $column_changes {
        if {[regsub -all -line $pattern $column $replacement column] == 0} {
            error "column stub change $pattern matched nothing"
        }
    }
    set handle [open [file join $folder column.spice] w]
    puts -nonewline $handle $column
    close $handle
    stub_deck decision [file join $folder decision.sp] [list \
        {^\.lib "/opt/pdk/.*$} {.include "params.spice"} \
        {^\.include "/opt/pdk/.*sky130_fd_sc_hd\.spice"$} ".include \"[file join $cases kit_stub.spice]\"" \
        {^\.include "\.\./cells/hcisa_cell\.spice"$} {.include "cell.spice"} \
        {^\.include "\.\./column/hcipuf_drivers\.spice"$} {.include "column.spice"} \
        {^\.include "\.\./column/hcipuf_column_wires\.spice"$} "* wires in the driver stub"]
    return [run_deck [file join $folder decision.sp]]
}

proc no_figures {output} {
    return [expr {[llength [concat [figure $output decision_ns] [figure $output decision_rise_ns] \
                                   [figure $output decision_fall_ns] [figure $output saen_edge_ps] \
                                   [figure $output input_difference_mv]]] == 0}]
}

# Find when a linear ramp of length ramp through an RC of tau first reaches level
# Both in ps, the level a share of the step.
proc rc_ramp_time {tau ramp level} {
    set lo 0.0
    set hi [expr {$ramp + 20.0 * $tau}]
    for {set i 0} {$i < 60} {incr i} {
        set t [expr {($lo + $hi) / 2}]
        if {$t <= $ramp} {
            set v [expr {($t - $tau * (1 - exp(-$t / $tau))) / $ramp}]
        } else {
            set v [expr {1 - $tau / $ramp * (exp($ramp / $tau) - 1) * exp(-$t / $tau)}]
        }
        if {$v < $level} { set lo $t } else { set hi $t }
    }
    return $lo
}

# Check the rise and fall delays in both orders
# The stub's hold switch can close up to one 20 ps time step late, so out
# crosses half up to about 11 ps after the set delay. The 20 ps tolerance
# stays far below the 0.4 ns between the two delays.
foreach {name rise fall} {rise_worse 0.84 0.37 fall_worse 0.41 0.79} {
    begin_case decision "$name, rise $rise ns, fall $fall ns"
    lassign [run_case $name [list stub_rise_ns $rise stub_fall_ns $fall]] code output
    set worst [expr {max($rise, $fall)}]
    expect "exit code" [expr {$code == 0}] "is $code"
    expect "decision_rise_ns" [near [figure $output decision_rise_ns] [list $rise] 0.02] \
        "is [figure $output decision_rise_ns]"
    expect "decision_fall_ns" [near [figure $output decision_fall_ns] [list $fall] 0.02] \
        "is [figure $output decision_fall_ns]"
    expect "decision_ns" [near [figure $output decision_ns] [list $worst] 0.02] \
        "is [figure $output decision_ns], not $worst"
    expect "saen_edge_ps" [near [figure $output saen_edge_ps] {80} 5] \
        "is [figure $output saen_edge_ps], not the clock's 80 ps"
    end_case
}

# Check that saen carries sixteen elements, and the slower edge is printed
# Each stub element holds 10 fF on saen, and the stub line is 1 kohm for one
# saen edge and 2 kohm for the other, so the edges at the elements are the
# 100 ps clock ramp through 160 and 320 ps. One element alone would give 10
# and 20 ps, and thirty-one 310 and 620 ps.
set edge [expr {[rc_ramp_time 320.0 100.0 0.9] - [rc_ramp_time 320.0 100.0 0.1]}]
foreach {name first second} {second_slower 1k 2k first_slower 2k 1k} {
    begin_case decision "saen line of $first then $second into 16 elements of 10 fF"
    set line "bline saen_drive saen i=v(saen_drive, saen)/(time < 30n ? $first : $second)"
    lassign [run_case saen_$name {} {{^\.ends} "csaen saen vss 10f\n.ends"} \
                 [list {^rsaen saen_drive saen 1$} $line]] code output
    expect "exit code" [expr {$code == 0}] "is $code"
    expect "saen_edge_ps" [near [figure $output saen_edge_ps] [list $edge] 15] \
        "is [figure $output saen_edge_ps], not [format %.1f $edge]"
    end_case
}

# Check that the inputs carry sixteen elements
# A stub element loads each input with 400 kohm to ground, sixteen times
# over, so each 100 ohm source sees 25 kohm and the 5 mV difference reaches
# the elements as 4.980 mV. One element alone would leave 4.9988 mV. At
# 78.4 kohm an element the sixteen leave 4.90 mV, which the deck refuses,
# while one element alone would leave 4.994 mV.
foreach {name load want} {input_load_inside 400k 4.98008 input_load_outside 78.4k {}} {
    set loads [list {^\.ends} "rload1 in1 vss $load\nrload2 in2 vss $load\n.ends"]
    begin_case decision "inputs loaded by 16 elements of $load"
    lassign [run_case $name {stub_rise_ns 0.5 stub_fall_ns 0.6} $loads] code output
    if {$want eq ""} {
        expect "exit code" [expr {$code != 0}] "is 0"
        expect "no figures" [no_figures $output]
    } else {
        expect "exit code" [expr {$code == 0}] "is $code"
        expect "input_difference_mv" [near [figure $output input_difference_mv] [list $want] 0.005] \
            "is [figure $output input_difference_mv], not $want"
    }
    end_case
}

# Check the input difference
# A trip point of 4.5 mV still resolves both ways under +-5 mV, while one of
# 5.5 mV leaves out high, so the deck must report the missing fall.
begin_case decision "trip point 4.5 mV inside the 5 mV difference"
lassign [run_case trip_inside {stub_offset_mv 4.5 stub_rise_ns 0.5 stub_fall_ns 0.6}] code output
expect "exit code" [expr {$code == 0}] "is $code"
expect "decision_ns" [near [figure $output decision_ns] {0.6} 0.02] "is [figure $output decision_ns]"
end_case

begin_case decision "trip point 5.5 mV outside the 5 mV difference"
lassign [run_case trip_outside {stub_offset_mv 5.5 stub_rise_ns 0.5 stub_fall_ns 0.6}] code output
expect "exit code" [expr {$code != 0}] "is 0"
expect "no figures" [no_figures $output]
end_case

# Refuse a cell that never resolves one way or drives nothing
begin_case decision "inverted decision, out moves against the bench"
lassign [run_case inverted {stub_sign -1}] code output
expect "exit code" [expr {$code != 0}] "is 0"
expect "no figures" [no_figures $output]
end_case

begin_case decision "output stuck low"
lassign [run_case stuck {stub_stuck 1}] code output
expect "exit code" [expr {$code != 0}] "is 0"
expect "no figures" [no_figures $output]
end_case

begin_case decision "output net misnamed"
lassign [run_case misnamed {} {{^bout out } {bout response }}] code output
expect "exit code" [expr {$code != 0}] "is 0"
expect "no figures" [no_figures $output]
end_case

begin_case decision "saen line open"
lassign [run_case saen_open {} {} {{^rsaen saen_drive saen 1$} {rsaen saen_drive saen_open 1}}] code output
expect "exit code" [expr {$code != 0}] "is 0"
expect "no figures" [no_figures $output]
end_case

finish decision
