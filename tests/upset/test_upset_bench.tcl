#!/usr/bin/env tclsh
# Upset bench checks

source [file join [file dirname [file dirname [file normalize [info script]]]] element_benches bench_stubs.tcl]
set upset_cases [file join $root tests cases upset]
set build [file join $root build tests upset]
file mkdir $build

set upset_defaults {
    stub_vdd 1.8 stub_vddh 3.3 stub_tail 0.02 stub_vds 2.65 stub_side 1
    stub_select 35n stub_rail_rise 250n stub_rail_fall 506n stub_gate_rise 512n
    stub_other_gate 3.3 stub_x_time 515n stub_decoy 0 stub_kick_time 520n stub_watch 1.85
}
for {set e 0} {$e < 16} {incr e} {
    lappend upset_defaults stub_peak$e 0.3 stub_kick$e 0 stub_lag$e 0
}

# Run the upset deck on the stub column
proc run_case {name values {changes {}}} {
    global build upset_cases upset_defaults
    set folder [file join $build $name]
    file mkdir $folder
    set handle [open [file join $folder params.spice] w]
    puts $handle "* Stub parameters"
    dict for {key value} [dict merge $upset_defaults $values] {
        puts $handle ".param $key=$value"
    }
    close $handle
    set handle [open [file join $upset_cases column_stub.spice]]
    set text [read $handle]
    close $handle
    foreach {pattern replacement} $changes {
        if {[regsub -all -line $pattern $text $replacement text] == 0} {
            error "stub change $pattern matched nothing"
        }
    }
    set handle [open [file join $folder column.spice] w]
    puts -nonewline $handle $text
    close $handle
    stub_deck upset [file join $folder upset.sp] [list \
        {^\.lib "/opt/pdk/.*$} {.include "params.spice"} \
        {^\.include "/opt/pdk/.*sky130_fd_sc_hd\.spice"$} ".include \"[file join $upset_cases kit_stub.spice]\"" \
        {^\.include "oxide_column\.spice"$} {.include "column.spice"} \
        {^\.include "\.\./column/hcipuf_element\.spice"$} {} \
        {^\.include "oxide_watch\.sp"$} ".include \"[file join $upset_cases watch_stub.spice]\""]
    return [run_deck [file join $folder upset.sp]]
}

proc no_figures {output} {
    set names {thin_oxide_max_v stressed_x_max_v latch_pair_max_v isolation_margin_ns}
    foreach name $names {
        if {[llength [figure $output $name]] > 0} { return 0 }
    }
    return 1
}

# A refused run must stop on its own error, not on a broken stub
proc expect_refused {name reason values {changes {}}} {
    begin_case upset $name
    lassign [run_case [string map {" " _ , ""} $name] $values $changes] code output
    expect "exit code" [expr {$code != 0}] "is 0"
    expect "no figures" [no_figures $output]
    expect "reason" [regexp -- "error: $reason" $output] "is not \"$reason\""
    end_case
}

# Check the figures of a known run
# rail_up falls through half VDD at 506.5 ns and g1 rises through half VDDH
# at 512.5 ns. The stressed x1 peaks at 0.3 V while the unstressed x2 peaks at
# 1.5 V, which must not count.
begin_case upset "known run, side 1, decoy on side 2"
lassign [run_case known {stub_decoy 1.5}] code output
expect "exit code" [expr {$code == 0}] "is $code"
expect "thin_oxide_max_v" [near [figure $output thin_oxide_max_v] {1.85} 1e-6] \
    "is [figure $output thin_oxide_max_v]"
expect "isolation_margin_ns" [near [figure $output isolation_margin_ns] {6.0} 0.1] \
    "is [figure $output isolation_margin_ns]"
expect "stressed_x_max_v" [near [figure $output stressed_x_max_v] {0.3} 0.01] \
    "is [figure $output stressed_x_max_v]"
expect "latch_pair_max_v" [near [figure $output latch_pair_max_v] {1.8} 0.01] \
    "is [figure $output latch_pair_max_v]"
end_case

# Check side 2 and a later gate
begin_case upset "side 2, gate rising 9 ns after rail_up"
lassign [run_case side_two {stub_side 2 stub_gate_rise 515n stub_peak1 0.7 stub_decoy 1.2}] code output
expect "exit code" [expr {$code == 0}] "is $code"
expect "isolation_margin_ns" [near [figure $output isolation_margin_ns] {9.0} 0.1] \
    "is [figure $output isolation_margin_ns]"
expect "stressed_x_max_v" [near [figure $output stressed_x_max_v] {0.7} 0.01] \
    "is [figure $output stressed_x_max_v]"
expect "element of the x peak" [regexp {stressed x from the upset on at most \S+ V \(xe1,} $output]
end_case

# Check the worst element in both orders
# The bench simulates xe0 and xe1 of the column (benches/oxide_column.spice),
# so the cases set their peaks on those two.
foreach {name low high worst} {x_rising 0 1 1 x_falling 1 0 0} {
    begin_case upset "stressed x peaks, xe$low 0.9 V and xe$high 1.2 V"
    lassign [run_case $name [list stub_peak$low 0.9 stub_peak$high 1.2]] code output
    expect "exit code" [expr {$code == 0}] "is $code"
    expect "stressed_x_max_v" [near [figure $output stressed_x_max_v] {1.2} 0.01] \
        "is [figure $output stressed_x_max_v]"
    expect "element of the x peak" [regexp "stressed x from the upset on at most \\S+ V \\(xe$worst," $output]
    end_case
}
foreach {name low high worst} {kick_rising 0 1 1 kick_falling 1 0 0} {
    begin_case upset "latch kicks, xe$low 0.2 V and xe$high 0.3 V below ground"
    lassign [run_case $name [list stub_kick$low 0.2 stub_kick$high 0.3]] code output
    expect "exit code" [expr {$code == 0}] "is $code"
    expect "latch_pair_max_v" [near [figure $output latch_pair_max_v] {2.1} 0.01] \
        "is [figure $output latch_pair_max_v]"
    expect "pair of the latch peak" [regexp "latch pair from the upset on at most \\S+ V \\(xe$worst out1 vdd," $output]
    end_case
}

# Leave out a latch kick before the upset
begin_case upset "latch kick of 0.5 V at 100 ns, before the upset"
lassign [run_case early_kick {stub_kick_time 100n stub_kick1 0.5}] code output
expect "exit code" [expr {$code == 0}] "is $code"
expect "latch_pair_max_v" [near [figure $output latch_pair_max_v] {1.8} 0.01] \
    "is [figure $output latch_pair_max_v]"
end_case

# Check the earliest gate in both orders
# The gates rise 9 ns after rail_up, but xe$early rises 3 ns sooner and xe$later
# 1 ns sooner.
foreach {name early later} {margin_rising 0 1 margin_falling 1 0} {
    begin_case upset "isolation gates, xe$early 6 ns and xe$later 8 ns after rail_up"
    lassign [run_case $name [list stub_gate_rise 515n stub_lag$early -3n stub_lag$later -1n]] code output
    expect "exit code" [expr {$code == 0}] "is $code"
    expect "isolation_margin_ns" [near [figure $output isolation_margin_ns] {6.0} 0.1] \
        "is [figure $output isolation_margin_ns]"
    expect "element of the earliest gate" [regexp "isolation reopens \\S+ ns after rail_up falls at the earliest \\(xe$early\\)" $output]
    end_case
}

# Report a gate that rises before rail_up falls as a negative margin
begin_case upset "gate rising 6 ns before rail_up falls"
lassign [run_case gate_early {stub_gate_rise 500n}] code output
expect "exit code" [expr {$code == 0}] "is $code"
expect "isolation_margin_ns" [near [figure $output isolation_margin_ns] {-6.0} 0.1] \
    "is [figure $output isolation_margin_ns]"
expect "lead" [regexp {the isolation gate of xe0 rose 6 ns before rail_up fell} $output]
expect "thin_oxide_max_v" [near [figure $output thin_oxide_max_v] {1.85} 1e-6] \
    "is [figure $output thin_oxide_max_v]"
end_case

# Refuse a release without its events
expect_refused "gate never rising" "the isolation gate of xe0 never rises" {stub_gate_rise 900n}
expect_refused "rail_up never falling" "no rail_up reading" {stub_rail_fall 900n}
expect_refused "rail_up low before the upset" "rail_up is low before the upset" {stub_rail_rise 480n}

# Refuse a stress that did not reach the drain
expect_refused "selected Vds 2.3 V" "the stress did not reach xe0" {stub_vds 2.3}
expect_refused "selected Vds 3.0 V" "the stress did not reach xe0" {stub_vds 3.0}
expect_refused "both gates low" "xe0 has no single stressed side" {stub_other_gate 0}

# Refuse missing nets and a missing watch figure
expect_refused "x1 net misnamed" "the stressed x of xe0" {} {{^vx1 x1 } {vx1 x1_other }}
expect_refused "gate net misnamed" "xe0 has no gate" {} {{^vg2 g2 } {vg2 g2_other }}
expect_refused "no watch figure" "the watch list gave no figure" {stub_watch -1}

finish upset
