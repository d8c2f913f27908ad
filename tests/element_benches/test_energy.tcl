#!/usr/bin/env tclsh
# Element energy bench checks

source [file join [file dirname [file normalize [info script]]] bench_stubs.tcl]
set build [file join $root build tests element_benches energy]
file mkdir $build

set names {energy_out_high_fj energy_out_low_fj energy_fj energy_flip_fj vddh_energy_fj leakage_nw}

# Run the energy deck on stub cells and column drivers
proc run_case {name values {changes {}}} {
    global build cases
    set folder [file join $build $name]
    file mkdir $folder
    write_params [file join $folder params.spice] $values
    write_cell [file join $folder cell.spice] $changes
    set column [file join $cases column_stub.spice]
    stub_deck energy [file join $folder energy.sp] [list \
        {^\.lib "/opt/pdk/.*$} {.include "params.spice"} \
        {^\.include "/opt/pdk/.*sky130_fd_sc_hd\.spice"$} ".include \"[file join $cases kit_stub.spice]\"" \
        {^\.include "\.\./cells/hcisa_cell\.spice"$} {.include "cell.spice"} \
        {^\.include "\.\./column/hcipuf_drivers\.spice"$} ".include \"$column\"" \
        {^\.include "\.\./column/hcipuf_column_wires\.spice"$} "* wires in the driver stub"]
    return [run_deck [file join $folder energy.sp]]
}

proc no_figures {output} {
    global names
    foreach name $names {
        if {[llength [figure $output $name]] > 0} { return 0 }
    }
    return 1
}

# Check each polarity as the worse one
# A per-element leakage of 100 nA adds 5.4 fJ to every 30 ns window, so a
# bench that forgot to take it off reads 5.4 fJ high. VDDH draws its own
# charge, set here as energy at VDDH.
foreach {name high low flip high_h low_h} {
    high_worse 91.0 63.0 17.0 4.0 2.5
    low_worse 58.0 87.0 23.0 1.5 3.5
} {
    begin_case energy "$name, out high $high fJ, out low $low fJ"
    lassign [run_case $name [list stub_high_fj $high stub_low_fj $low stub_flip_fj $flip \
        stub_high_h_fj $high_h stub_low_h_fj $low_h stub_leak_na 100 stub_leak_h_na 2]] code output
    set wanted [list $high $low [expr {max($high, $low)}] [expr {max($high, $low) + $flip}] \
                     [expr {max($high_h, $low_h)}] 180.0]
    expect "exit code" [expr {$code == 0}] "is $code"
    foreach figure $names want $wanted {
        set got [figure $output $figure]
        expect $figure [near $got [list $want] 0.2] "is $got, not $want"
    }
    end_case
}

# Refuse cells whose results are wrong or missing
foreach {name values about} {
    inverted {stub_sign -1 stub_high_fj 50 stub_low_fj 50 stub_leak_na 1} "results inverted"
    stuck {stub_stuck 1 stub_high_fj 50 stub_low_fj 50 stub_leak_na 1} "outputs stuck low"
    offset {stub_offset_mv 25 stub_high_fj 50 stub_low_fj 50 stub_leak_na 1} "trip point beyond the 20 mV difference"
} {
    begin_case energy $about
    lassign [run_case $name $values] code output
    expect "exit code" [expr {$code != 0}] "is 0"
    expect "no figures" [no_figures $output]
    end_case
}

begin_case energy "output net misnamed"
lassign [run_case misnamed {stub_high_fj 50 stub_low_fj 50 stub_leak_na 1} {{^bout out } {bout response }}] \
    code output
expect "exit code" [expr {$code != 0}] "is 0"
expect "no figures" [no_figures $output]
end_case

finish energy
