#!/usr/bin/env tclsh
# Column model harness known answers

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set cases [file join $root tests cases model]
set harness [file join $root build model hcipuf_model_16]
set failures 0

proc report {name passed detail} {
    global failures
    if {$passed} {
        puts "test_harness: pass $name"
    } else {
        puts "test_harness: FAIL $name ($detail)"
        incr failures
    }
}

if {![file executable $harness]} {
    puts "test_harness: FAIL, $harness is missing (make all builds it)"
    exit 1
}

proc run {arguments} {
    global harness
    set status [catch {exec $harness {*}$arguments 2>@1} output]
    return [list $status $output]
}

proc value {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return $value
    }
    return ""
}

proc case_file {name} {
    global cases
    return [file join $cases $name]
}

# Refuse missing, garbled and short inputs
foreach {about arguments message} [list \
    "no parameter file named" {} {no parameter file given} \
    "parameter file missing" [list +model_params=[case_file absent.txt]] {cannot open parameter file} \
    "number with a stray character" [list +model_params=[case_file garbled_number.txt]] {is not a number} \
    "fewer device lines than declared" [list +model_params=[case_file short_devices.txt]] {holds 2 device lines, not the declared 3} \
    "file cut before its end line" [list +model_params=[case_file cut_short.txt]] {cut short before its end line} \
    "noise line missing" [list +model_params=[case_file no_noise_line.txt]] {lacks one of} \
    "systematic line one value short" [list +model_params=[case_file short_line.txt]] {systematic_mv takes 9 values, not 8} \
    "device type without a coefficient" [list +model_params=[case_file unknown_type.txt]] {no mismatch coefficient for device type nfet_01v8_zvt} \
    "threshold line one value short" [list +model_params=[case_file ordering.txt] +model_thresholds=[case_file short_thresholds.txt]] {line 2 holds 2 values, not 3} \
    "threshold value garbled" [list +model_params=[case_file ordering.txt] +model_thresholds=[case_file garbled_thresholds.txt]] {0x is not a number} \
    "threshold file short of elements" [list +model_params=[case_file ordering.txt] +model_thresholds=[case_file known_thresholds.txt]] {ends before element 4} \
    "version 2 file without stress_vds_v" [list +model_params=[case_file no_vds_line.txt]] {lacks stress_vds_v} \
    "garbled stress_vds_v" [list +model_params=[case_file garbled_vds.txt]] {2.3x2 is not a number} \
    "stress_vds_v at or below 1 V" [list +model_params=[case_file low_vds.txt]] {stress_vds_v must be above 1.0 V} \
    "stress_vds_v in a version 1 file" [list +model_params=[case_file vds_in_version1.txt]] {stress_vds_v needs a version 2 file} \
    "golden_only with unreinforced" [list +model_params=[case_file ordering_drive.txt] +golden_only +unreinforced] {exclude each other} \
] {
    lassign [run $arguments] status output
    report $about [expr {$status != 0 && [string first $message $output] >= 0 && [value $output error_rate_pct] eq ""}] \
        "exit $status, [lindex [split [string trim $output] \n] 0]"
}

# Replay known offsets
# Element e carries e - 7.5 mV on its in1 device, whose sensitivity is 1 at
# every point, so its offset is that plus the point's systematic value.
set systematic {-3.2 1.2 0 2.2 0 -1.2 5.2 0.7 -2.2}
set replay [list +model_params=[case_file ordering.txt] +model_thresholds=[case_file ordering_thresholds.txt]]
foreach {vdd temp index} {1.8 25 4 1.6 -20 0 1.95 85 8} {
    lassign [run [concat $replay +offsets_only +offsets_vdd=$vdd +offsets_temp=$temp]] status output
    set worst 0.0
    for {set e 0} {$e < 16} {incr e} {
        set seen [value $output "offset $e"]
        set wanted [expr {$e - 7.5 + [lindex $systematic $index]}]
        if {![string is double -strict $seen]} {
            set worst 1e9
        } else {
            set worst [expr {max($worst, abs($seen - $wanted))}]
        }
    }
    report "replayed offsets at $vdd V $temp C" [expr {$status == 0 && $worst < 1e-5}] "worst difference $worst mV"
}

# Take the worst point in both orders
# Without reinforcement the golden bits are the signs at 1.8 V and 25 C,
# and the flipped bits at each point are counted from its shift: 3 1 0 2 0 1
# 5 1 2. The worst is 5 of 16 at 1.95 V and -20 C.
foreach order {forward reverse} {
    lassign [run [concat $replay +unreinforced +point_order=$order]] status output
    set rate [value $output error_rate_pct]
    report "worst point, $order order" \
        [expr {$status == 0 && $rate ne "" && abs($rate - 31.25) < 1e-6 && [value $output worst_errors] == 5 &&
               [value $output worst_vdd] == 1.95 && [value $output worst_temp] == -20}] \
        "error_rate_pct $rate, worst_errors [value $output worst_errors] at [value $output worst_vdd] V [value $output worst_temp] C"
}

# Reinforce through the sequencer
# Code 11 stresses 192 cycles of 10 ns at 2^26, 128.849 s, for a shift of
# 152.061 mV on the captured side. Every element then holds its sign, and the
# smallest offset is the one closest to zero after its point's shift.
set shift [expr {150.0 * (128.84901888 / 125.0) ** 0.45}]
set lowest 1e9
foreach value $systematic {
    for {set e 0} {$e < 16} {incr e} {
        set fresh [expr {$e - 7.5}]
        set aged [expr {$fresh + $value + ($fresh > 0 ? $shift : -$shift)}]
        set lowest [expr {min($lowest, abs($aged))}]
    }
}
set squares 0.0
for {set e 0} {$e < 16} {incr e} {
    set squares [expr {$squares + ($e - 7.5) ** 2}]
}
set sigma [expr {sqrt($squares / 15.0)}]
lassign [run $replay] status output
report "reinforced column" \
    [expr {$status == 0 && abs([value $output stress_s] - 128.849) < 1e-3 &&
           abs([value $output error_rate_pct]) < 1e-9 &&
           abs([value $output min_offset_mv] - $lowest) < 1e-3 &&
           abs([value $output presigma_mv] - $sigma) < 1e-3 &&
           abs([value $output min_offset_over_sigma] - $lowest / $sigma) < 1e-3}] \
    "stress_s [value $output stress_s], error_rate_pct [value $output error_rate_pct], min_offset_mv [value $output min_offset_mv] (expected [format %.4f $lowest]), presigma_mv [value $output presigma_mv] (expected [format %.4f $sigma])"

# Reinforce at a stress drive of 0.8
# F(2.32 V) = 0.8 scales the age by 0.8^(1/0.45) and the shift by 0.8, so
# the shift is 121.649 mV and every element still holds its sign.
set drive_shift [expr {0.8 * $shift}]
set lowest 1e9
foreach value $systematic {
    for {set e 0} {$e < 16} {incr e} {
        set fresh [expr {$e - 7.5}]
        set aged [expr {$fresh + $value + ($fresh > 0 ? $drive_shift : -$drive_shift)}]
        set lowest [expr {min($lowest, abs($aged))}]
    }
}
lassign [run [list +model_params=[case_file ordering_drive.txt] +model_thresholds=[case_file ordering_thresholds.txt]]] status output
report "reinforced column at F = 0.8" \
    [expr {$status == 0 && abs([value $output stress_s] - 128.849) < 1e-3 &&
           abs([value $output stress_f] - 0.8) < 1e-6 &&
           abs([value $output stress_shift_mv] - $drive_shift) < 1e-3 &&
           abs([value $output min_offset_mv] - $lowest) < 1e-3 &&
           abs([value $output error_rate_pct]) < 1e-9}] \
    "stress_s [value $output stress_s], stress_f [value $output stress_f], stress_shift_mv [value $output stress_shift_mv] (expected [format %.4f $drive_shift]), min_offset_mv [value $output min_offset_mv] (expected [format %.4f $lowest])"
report "design drive of a version 1 file" \
    [expr {abs([value [lindex [run $replay] 1] stress_f] - 1.0) < 1e-9}] "stress_f [value [lindex [run $replay] 1] stress_f]"

# Form golden responses of other chips
# A golden-only run gives the same response as the full run of its chip,
# and another seed base draws another chip.
proc golden {output} {
    if {[regexp -line {^golden_bits: ([01]+)$} $output -> bits]} {
        return $bits
    }
    return ""
}
set drawn [list +model_params=[case_file drawn.txt]]
lassign [run $drawn] status output
set full [golden $output]
lassign [run [concat $drawn +golden_only]] status output
set only [golden $output]
report "golden-only run of chip 0" \
    [expr {$status == 0 && [string length $full] == 16 && $only eq $full && [value $output error_rate_pct] eq "" &&
           [regexp -all 1 $full] == [value $output golden_ones]}] "full $full, golden-only $only"
lassign [run [concat $drawn +golden_only +seed_base=0]] status output
report "seed base 0 is chip 0" [expr {$status == 0 && [golden $output] eq $full}] "gave [golden $output]"
set others {}
foreach base {100000 200000} {
    lassign [run [concat $drawn +golden_only +seed_base=$base]] status output
    lappend others [golden $output]
}
report "other seed bases draw other chips" \
    [expr {[string length [lindex $others 0]] == 16 && [lindex $others 0] ne $full &&
           [lindex $others 1] ne $full && [lindex $others 0] ne [lindex $others 1]}] "chips $full $others"
lassign [run [concat $drawn +golden_only +seed_base=-5]] status output
report "refuse a negative seed base" [expr {$status != 0 && [string first "must not be negative" $output] >= 0}] \
    "exit $status"

if {$failures > 0} {
    puts "test_harness: FAIL, $failures cases"
    exit 1
}
puts "test_harness: PASS"
