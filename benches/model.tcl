# Column model fit and error rate

set root [pwd]
source [file join $root benches model_lib.tcl]
source [file join [file dirname [file normalize [info script]]] deck_runner.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "model: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set corner_vdd $env(SIGNOFF_VDD)
set corner_temp $env(SIGNOFF_TEMP)
set fixture [file join $root benches element_fixture.spice]
set stdcells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set harness [file join $root build model hcipuf_model_1600]
set replay [file join $root build model hcipuf_model_16]

set vdd_points {1.6 1.8 1.95}
set temp_points {-20 25 85}
set samples 16
set first_seed 9101
set parallel 2
set noise_seed 1601

# Perturbations of the linear response, V
# One millivolt keeps the early read within a few per cent of linear.
set input_step 0.001
set device_step 0.001

# Read the cell's devices
# In signoff the cell is the extracted layout with renumbered devices, so
# every kit MOS instance is taken from the netlist itself.
if {[catch {
    set devices [cell_devices $netlist hcisa_cell]
    set pair [input_sides $devices]
    set latches [latch_pairs $devices]
} message]} {
    puts stderr "model: $message"
    exit 1
}
foreach program [list $harness $replay] {
    if {![file executable $program]} {
        puts stderr "model: $program is missing; run make all"
        exit 1
    }
}
puts stderr "model: [llength $devices] devices, input drains [dict get $pair in1] and [dict get $pair in2], tail [dict get $pair tail], latches [join $latches {, }]"

# Write the start of a deck
# A seed switches the kit's mismatch on. The seed option goes above the
# header because ngspice keeps the first seed it reads.
proc deck_start {title seed vdd temp {cell_netlist ""}} {
    global header stdcells netlist fixture latches corner_vdd
    if {$cell_netlist eq ""} {
        set cell_netlist $netlist
    }
    set text "* $title\n"
    if {$seed ne ""} {
        append text ".option seed=$seed\n"
    }
    append text ".include \"$header\"\n"
    if {$seed ne ""} {
        append text ".param MC_MM_SWITCH=1\n"
    }
    if {$vdd ne ""} {
        append text ".param vdd=$vdd\n.temp $temp\n"
    }
    append text ".include \"$stdcells\"\n.include \"$cell_netlist\"\n.include \"$fixture\"\n"
    append text [latch_nodesets $latches [expr {$vdd eq "" ? $corner_vdd : $vdd}]]
    return $text
}

proc write_deck {name text} {
    global folder
    set handle [open [file join $folder $name.sp] w]
    puts -nonewline $handle $text
    close $handle
}

# Fit one of the nine points
# The nominal element is balanced at its trip point by successive
# approximation. Each device's threshold is then raised by 1 mV in turn, and
# its early read gives its sensitivity against two input steps of 1 mV.
proc fit_deck {name vdd temp} {
    global devices input_step device_step
    set text [deck_start "Model fit at $vdd V and $temp C" "" $vdd $temp]
    append text ".control\nset num_threads=1\nsave v(out) v(vdd) v(saen) v(xcell.out1) v(xcell.out2)\n"
    append text [search_control -0.06 0.06 11 6n 15.5n]
    append text [balance_control $vdd]
    append text [response_control reference {$stop}]
    foreach {label step} [list plus $input_step minus -$input_step] {
        append text "let side = (trip + $step)/2\nalter vpos dc = \$&side\n"
        append text "let side = -(trip + $step)/2\nalter vneg dc = \$&side\n"
        append text [response_control $label {$stop}]
    }
    append text "let side = trip/2\nalter vpos dc = \$&side\nlet side = -trip/2\nalter vneg dc = \$&side\n"
    foreach device $devices {
        set parameter "@[dict get $device name]\[delvto\]"
        set label [dict get $device label]
        append text "let base = $parameter\necho \"delvto $label = \$&base\"\n"
        append text "let shifted = base + $device_step\nalter $parameter = \$&shifted\n"
        append text [response_control $label {$stop}]
        append text "alter $parameter = \$&base\n"
    }
    append text "quit\n.endc\n.end\n"
    write_deck $name $text
}

# Find one mismatch instance's trip point and read its thresholds back
proc agreement_deck {name seed} {
    global devices
    set text [deck_start "Model agreement, seed $seed" $seed "" ""]
    append text ".control\nset num_threads=1\nsave v(out) v(vdd) v(xcell.out1) v(xcell.out2)\n"
    append text [search_control -0.12 0.12 12 6n 15.5n]
    foreach device $devices {
        set label [dict get $device label]
        append text "let base = @[dict get $device name]\[delvto\]\necho \"delvto $label = \$&base\"\n"
    }
    append text "quit\n.endc\n.end\n"
    write_deck $name $text
}

# Read which side the select logic stresses
# The element fires with out driven high and then low by a 30 mV input,
# captures, fires again and goes through one stress cycle of the fixture.
# The drain that sits near the stress rail on the plateau is the selected
# side, and its Vds against the tail on that plateau is the stress drive.
proc capture_deck {name} {
    global pair corner_vdd
    set first [dict get $pair in1]
    set second [dict get $pair in2]
    set tail [dict get $pair tail]
    set text [deck_start "Model captured side" "" "" ""]
    append text ".control\nset num_threads=1\nsave v(out) v(vrail) v(xcell.$first) v(xcell.$second) v(xcell.$tail)\n"
    foreach {label difference} {high -0.03 low 0.03} {
        append text [string map [list @LABEL@ $label @HALF@ [expr {$difference / 2}] @FIRST@ $first @SECOND@ $second @TAIL@ $tail] {
alter vpos dc = @HALF@
alter vneg dc = -@HALF@
tran 10p 100n 0 20p
let fired = -10
let first = -10
let second = -10
let rail = -10
let vds1 = -10
let vds2 = -10
meas tran fired find v(out) at=26n
meas tran first avg v(xcell.@FIRST@) from=60n to=90n
meas tran second avg v(xcell.@SECOND@) from=60n to=90n
meas tran rail min v(vrail) from=60n to=90n
let drive1 = v(xcell.@FIRST@) - v(xcell.@TAIL@)
let drive2 = v(xcell.@SECOND@) - v(xcell.@TAIL@)
meas tran vds1 avg drive1 from=60n to=90n
meas tran vds2 avg drive2 from=60n to=90n
if fired < -5 or first < -5 or second < -5 or rail < -5 or vds1 < -5 or vds2 < -5
  echo "error: the capture run gave no readings"
  quit 1
end
echo "fired @LABEL@ = $&fired"
echo "drain1 @LABEL@ = $&first"
echo "drain2 @LABEL@ = $&second"
echo "rail @LABEL@ = $&rail"
echo "vds1 @LABEL@ = $&vds1"
echo "vds2 @LABEL@ = $&vds2"
setplot const
destroy all
}]
    }
    append text "quit\n.endc\n.end\n"
    write_deck $name $text
}

# Estimate the comparator noise
# ngspice has no periodic noise analysis and its devices are silent in
# transient, so the noise comes from .noise at the metastable point, with
# saen held high and the inputs balanced. Every noise term of every element
# device is written out, so that the negative thermal noise which the kit
# gives a fully-on nfet_g5v0d10v5 can be left out instead of cancelling the
# rest.
set noise_terms {1overf id igb igd igs rbdb rbpb rbpd rbps rbsb rd rg rs}
proc noise_writes {name} {
    global devices noise_terms folder
    set text "noise v(xcell.out1,xcell.out2) vpos dec 10 1e3 1e10 1\nsetplot noise1\n"
    append text "wrdata [file join $folder ${name}_total.txt] onoise_spectrum inoise_spectrum\n"
    set index 0
    foreach device $devices {
        set vectors [lmap term $noise_terms {string cat onoise. [dict get $device name] . $term}]
        append text "wrdata [file join $folder ${name}_device$index.txt] $vectors\n"
        incr index
    }
    append text "echo \"noise_written = $index\"\nquit\n.endc\n.end\n"
    return $text
}

proc noise_deck {name} {
    global corner_vdd
    set text [deck_start "Model noise at the metastable point" "" "" ""]
    append text ".nodeset v(xcell.out1)=[expr {$corner_vdd / 2}] v(xcell.out2)=[expr {$corner_vdd / 2}]\n"
    append text ".control\nset num_threads=1\n"
    append text "alter @vsaen\[pwl\] = \[ 0 $corner_vdd 1 $corner_vdd \]\nalter @vpos\[acmag\] = 1\n"
    append text "op\nlet split = v(xcell.out1) - v(xcell.out2)\necho \"metastable_split = \$&split\"\n"
    append text [noise_writes $name]
    write_deck $name $text
}

# Estimate the noise of a firing
# The same terms are taken at the operating point of the integration phase:
# saen high with the tail on, and out1 and out2 held near VDD by a bench
# source through hold_ohm each, so the input pair stays in saturation and the
# cross-coupled pair does not regenerate. The hold resistors are no element
# devices, so their noise is not summed.
set hold_ohm 1000
proc firing_noise_deck {name} {
    global corner_vdd netlist folder hold_ohm pair
    set held [file join $folder cell_held.spice]
    held_netlist $netlist $held hcisa_cell $hold_ohm
    set first [dict get $pair in1]
    set second [dict get $pair in2]
    set tail [dict get $pair tail]
    set text [deck_start "Model noise of the integration phase" "" "" "" $held]
    append text "vnoise_hold noise_hold 0 {vdd}\n"
    append text ".nodeset v(xcell.out1)=$corner_vdd v(xcell.out2)=$corner_vdd\n"
    append text ".control\nset num_threads=1\n"
    append text "alter @vsaen\[pwl\] = \[ 0 $corner_vdd 1 $corner_vdd \]\nalter @vpos\[acmag\] = 1\n"
    append text "op\n"
    append text "let out1 = v(xcell.out1)\nlet out2 = v(xcell.out2)\n"
    append text "let vds1 = v(xcell.$first) - v(xcell.$tail)\nlet vds2 = v(xcell.$second) - v(xcell.$tail)\n"
    foreach vector {out1 out2 vds1 vds2} {
        append text "echo \"firing_$vector = \$&$vector\"\n"
    }
    append text [noise_writes $name]
    write_deck $name $text
}

# Write every deck
set queue {}
foreach vdd $vdd_points {
    foreach temp $temp_points {
        set name "fit_${vdd}_$temp"
        fit_deck $name $vdd $temp
        lappend queue $name
    }
}
for {set sample 0} {$sample < $samples} {incr sample} {
    set name [format "agreement%02d" $sample]
    agreement_deck $name [expr {$first_seed + $sample}]
    lappend queue $name
}
capture_deck capture
noise_deck noise
firing_noise_deck noise_firing
lappend queue capture noise noise_firing

# Run them, two at a time
puts stderr "model: [llength $queue] decks in $folder"
lassign [deck_runner::run $folder $queue $parallel model] runs failures
array set outputs $runs
if {[llength $failures] > 0} {
    foreach failure $failures {
        puts stderr "model: $failure"
    }
    exit 1
}

# Read the fits
# Points run supply-major, as the model's tables do.
if {[catch {
    set systematic {}
    set table [dict create]
    set nominal [dict create]
    foreach vdd $vdd_points {
        foreach temp $temp_points {
            set name "fit_${vdd}_$temp"
            set values [figures $outputs($name)]
            lappend systematic [need $values trip_mv $name]
            set reference [need $values "response reference" $name]
            set plus [need $values "response plus" $name]
            set minus [need $values "response minus" $name]
            foreach device $devices {
                set label [dict get $device label]
                set read [need $values "response $label" $name]
                dict lappend table $label [sensitivity $reference $read $device_step $plus $minus $input_step]
                if {$vdd == $corner_vdd && $temp == $corner_temp} {
                    dict set nominal $label [need $values "delvto $label" $name]
                }
            }
            if {$vdd == $corner_vdd && $temp == $corner_temp} {
                set integration_ns [need $values integration_ns $name]
                set corner_systematic [lindex $systematic end]
            }
        }
    }
    if {[dict size $nominal] == 0} {
        error "the corner's own point ($corner_vdd V, $corner_temp C) is not one of the nine"
    }

    # Read the captured side
    set values [figures $outputs(capture)]
    foreach label {high low} {
        set fired [need $values "fired $label" capture]
        set first [need $values "drain1 $label" capture]
        set second [need $values "drain2 $label" capture]
        if {($label eq "high") != ($fired > $corner_vdd / 2)} {
            error "capture: a firing meant to give out $label gave $fired V"
        }
        if {$first > 1.0 && $second < 0.5} {
            dict set stressed $label 1
        } elseif {$second > 1.0 && $first < 0.5} {
            dict set stressed $label 2
        } else {
            error "capture: no single drain was stressed after out $label ($first V and $second V)"
        }
        set rail [need $values "rail $label" capture]
        if {$rail < 2.0} {
            error "capture: the stress rail fell to $rail V on the plateau after out $label"
        }
        dict set drive $label [need $values "vds[dict get $stressed $label] $label" capture]
    }
    if {[dict get $stressed high] == [dict get $stressed low]} {
        error "capture: side [dict get $stressed high] is stressed whatever was captured"
    }
    set captured_side [dict get $stressed high]

    # Take the stress drive as the mean of the two selected sides
    set stress_vds [expr {([dict get $drive high] + [dict get $drive low]) / 2.0}]
    puts stderr [format "model: selected Vds %.4f V (side %d) and %.4f V (side %d)" \
        [dict get $drive high] [dict get $stressed high] [dict get $drive low] [dict get $stressed low]]
} message]} {
    puts stderr "model: $message"
    exit 1
}

# Read the noise estimates
# Each spectrum is integrated over the band of one decision, from 1 kHz to
# 1/(2 T), with T the integration time from saen to the read level at the
# corner's point.
proc noise_sigma {name} {
    global folder devices band
    set paths {}
    for {set index 0} {$index < [llength $devices]} {incr index} {
        lappend paths [file join $folder ${name}_device$index.txt]
    }
    lassign [input_spectrum [file join $folder ${name}_total.txt] $paths] spectrum dropped
    return [list [expr {1000.0 * sqrt([integrate_density $spectrum 1e3 $band])}] $dropped]
}

if {[catch {
    set band [expr {1.0 / (2.0 * $integration_ns * 1e-9)}]
    set values [figures $outputs(noise)]
    set split [need $values metastable_split noise]
    if {abs($split) > 0.05} {
        error "noise: the operating point is not metastable (out1 - out2 = $split V)"
    }
    lassign [noise_sigma noise] noise_sigma_mv dropped

    # Check the integration point
    # Both outputs must sit between the read level and VDD, and each input
    # device must see a drain well above its tail.
    set values [figures $outputs(noise_firing)]
    foreach side {out1 out2} {
        set level [need $values firing_$side noise_firing]
        if {$level < 0.9 * $corner_vdd || $level > $corner_vdd} {
            error "noise_firing: $side sits at $level V, outside the read level to VDD"
        }
    }
    foreach side {vds1 vds2} {
        set level [need $values firing_$side noise_firing]
        if {abs($level) < 0.2} {
            error "noise_firing: input device Vds is $level V, too low for saturation"
        }
    }
    lassign [noise_sigma noise_firing] noise_firing_sigma_mv dropped_firing
} message]} {
    puts stderr "model: $message"
    exit 1
}
puts stderr [format "model: noise band 1 kHz to %.0f MHz, %d and %d negative device terms left out" \
    [expr {$band / 1e6}] $dropped $dropped_firing]

# Write the parameter file
set parameters [file join $folder model_params.txt]
set handle [open $parameters w]
puts $handle "hcipuf_column_model 2"
puts $handle "# Fitted at corner $env(SIGNOFF_CORNER) from $netlist"
puts $handle "vdd_points $vdd_points"
puts $handle "temp_points $temp_points"
puts $handle "systematic_mv $systematic"
puts $handle "# Noise of the integration phase (.noise estimate)"
puts $handle [format "noise_sigma_mv %.6f" $noise_firing_sigma_mv]
puts $handle [format "stress_vds_v %.6f" $stress_vds]
puts $handle "captured_side $captured_side"
puts $handle "noise_seed $noise_seed"
puts $handle "devices [llength $devices]"
set index 0
foreach device $devices {
    set label [dict get $device label]
    set side -
    if {[dict get $device gate] in {in1 in2}} {
        set side [dict get $device gate]
    }
    set seed [expr {1000 + $index}]
    puts $handle [concat device $label [dict get $device type] [dict get $device w] [dict get $device l] \
        [dict get $device mult] $side $seed [lmap value [dict get $table $label] {format %.6f $value}]]
    incr index
}
puts $handle "end"
close $handle

# Replay the mismatch instances in the model
# Each instance's drawn thresholds, less the nominal ones, go to the
# 16-element model, which gives its offsets at the corner's own point.
if {[catch {
    set thresholds [file join $folder model_thresholds.txt]
    set handle [open $thresholds w]
    set transistor {}
    for {set sample 0} {$sample < $samples} {incr sample} {
        set name [format "agreement%02d" $sample]
        set values [figures $outputs($name)]
        lappend transistor [need $values trip_mv $name]
        set shifts {}
        foreach device $devices {
            set label [dict get $device label]
            lappend shifts [format %.6f [expr {1000.0 * ([need $values "delvto $label" $name] - [dict get $nominal $label])}]]
        }
        puts $handle $shifts
    }
    close $handle
    set log [exec $replay +model_params=$parameters +model_thresholds=$thresholds +offsets_only \
        +offsets_vdd=$corner_vdd +offsets_temp=$corner_temp 2>@1]
    set handle [open [file join $folder model_replay.log] w]
    puts $handle $log
    close $handle
    set worst 0.0
    for {set sample 0} {$sample < $samples} {incr sample} {
        if {![regexp -line "^offset $sample = (\\S+)\$" $log -> modelled]} {
            error "the model printed no offset for instance $sample"
        }
        set error [expr {$modelled - [lindex $transistor $sample]}]
        puts stderr [format "model: instance %2d, transistors %8.3f mV, model %8.3f mV, error %6.3f mV" \
            $sample [lindex $transistor $sample] $modelled $error]
        set worst [expr {max($worst, abs($error))}]
    }
} message]} {
    puts stderr "model: $message"
    exit 1
}

# Run the 1600-element column with and without reinforcement
proc run_harness {label arguments} {
    global harness parameters folder
    if {[catch {exec $harness +model_params=$parameters {*}$arguments 2>@1} log]} {
        puts stderr "model: the $label run failed: $log"
        exit 1
    }
    set handle [open [file join $folder model_$label.log] w]
    puts $handle $log
    close $handle
    if {[catch {figures $log} values]} {
        puts stderr "model: the $label run: $values"
        exit 1
    }
    return $values
}
set reinforced [run_harness reinforced {}]
set unreinforced [run_harness unreinforced +unreinforced]
if {[catch {
    set error_rate [need $reinforced error_rate_pct reinforced]
    set error_rate_fresh [need $unreinforced error_rate_pct unreinforced]
    set ratio [need $reinforced min_offset_over_sigma reinforced]
    set lowest [need $reinforced min_offset_mv reinforced]
    set presigma [need $reinforced presigma_mv reinforced]
    set stress [need $reinforced stress_s reinforced]
    set stress_f [need $reinforced stress_f reinforced]
    set stress_shift [need $reinforced stress_shift_mv reinforced]
    set golden_ones [need $reinforced golden_ones reinforced]
} message]} {
    puts stderr "model: $message"
    exit 1
}

# Form the bit balance over model chips
# Chip 0 is the reinforced run above. Every other chip draws its thresholds
# and noise from its own seed base and needs only the stress and the golden
# majority at 1.8 V and 25 C.
set chips 10
set chip_seed_step 100000
proc golden_bits {label log} {
    set found [regexp -all -inline -line {^golden_bits: ([01]+)$} $log]
    if {[llength $found] != 2} {
        puts stderr "model: the $label run printed [expr {[llength $found] / 2}] golden responses, not one"
        exit 1
    }
    return [lindex $found 1]
}
set handle [open [file join $folder model_reinforced.log]]
set responses [list [golden_bits reinforced [read $handle]]]
close $handle
for {set chip 1} {$chip < $chips} {incr chip} {
    set label chip$chip
    run_harness $label [list +golden_only +seed_base=[expr {$chip * $chip_seed_step}]]
    set handle [open [file join $folder model_$label.log]]
    lappend responses [golden_bits $label [read $handle]]
    close $handle
}
if {[catch {
    if {[regexp -all 1 [lindex $responses 0]] != $golden_ones} {
        error "the golden response holds [regexp -all 1 [lindex $responses 0]] ones, not the $golden_ones printed"
    }
    set golden_ones_pct [expr {100.0 * $golden_ones / [string length [lindex $responses 0]]}]
    set shares [ones_shares $responses]
    set distances [word_distances $responses]
} message]} {
    puts stderr "model: bit balance: $message"
    exit 1
}

# Report
puts [format "systematic_mv = %.4f" $corner_systematic]
puts [format "offset_sigma_mv = %.4f" $presigma]
puts [format "stress_s = %.3f" $stress]
puts [format "stress_vds_v = %.4f" $stress_vds]
puts [format "stress_f = %.4f" $stress_f]
puts [format "stress_shift_mv = %.3f" $stress_shift]
puts "captured_side = $captured_side"
puts [format "noise_sigma_mv = %.4f" $noise_sigma_mv]
puts [format "noise_firing_sigma_mv = %.4f" $noise_firing_sigma_mv]
puts [format "offset_error_mv = %.4f" $worst]
puts [format "min_offset_mv = %.3f" $lowest]
puts [format "min_offset_over_sigma = %.4f" $ratio]
puts [format "min_offset_over_noise_sigma = %.3f" [expr {$lowest / $noise_sigma_mv}]]
puts [format "min_offset_over_firing_sigma = %.3f" [expr {$lowest / $noise_firing_sigma_mv}]]
puts [format "golden_ones_pct = %.3f" $golden_ones_pct]
puts "chips = $chips"
puts [format "ones_pct_mean = %.3f" [dict get $shares mean]]
puts [format "ones_pct_min = %.3f" [dict get $shares min]]
puts [format "ones_pct_max = %.3f" [dict get $shares max]]
puts [format "hamming_mean = %.4f" [dict get $distances mean]]
puts [format "hamming_pair_min = %.4f" [dict get $distances min]]
puts [format "hamming_pair_max = %.4f" [dict get $distances max]]
puts [format "error_rate_unreinforced_pct = %.4f" $error_rate_fresh]
puts [format "error_rate_pct = %.4f" $error_rate]
