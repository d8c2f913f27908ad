# Element systematic offset against the mismatch sigma

set root [pwd]
source [file join [file dirname [file normalize [info script]]] deck_runner.tcl]
set folder $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set schematic [file join $root cells hcisa_cell.spice]
set fixture [file join $root benches element_fixture.spice]
set stdcells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

set samples 32
set first_seed 7001
set parallel 2

# Trip point search, 13 halvings of +-120 mV (0.03 mV)
set search {
.control
set num_threads=1
let lo = -0.12
let hi = 0.12
let step = 0
save v(out) v(vdd)
while step < 13
  let mid = (lo + hi)/2
  let side = mid/2
  alter vpos dc = $&side
  let side = -mid/2
  alter vneg dc = $&side
  tran 10p 6n 0 20p
  if v(out)[length(v(out)) - 1] > v(vdd)[0]/2
    setplot const
    let lo = mid
  else
    setplot const
    let hi = mid
  end
  destroy all
  let step = step + 1
end
if lo < -0.1199 or hi > 0.1199
  echo "error: trip point outside the search range"
  quit 1
end
let trip_mv = 1000*(lo + hi)/2
echo "trip_mv = $&trip_mv"
quit
.endc
}

# Write one search deck
# A seed switches the kit's mismatch on. The seed option goes above the
# header because ngspice keeps the first seed it reads.
proc write_deck {name seed cells} {
    global folder header stdcells fixture search
    set deck [file join $folder $name.sp]
    set out [open $deck w]
    puts $out "* Element trip point search, $name"
    if {$seed ne ""} {
        puts $out ".option seed=$seed"
    }
    puts $out ".include \"$header\""
    if {$seed ne ""} {
        puts $out ".param MC_MM_SWITCH=1"
    }
    puts $out ".include \"$stdcells\""
    puts $out ".include \"$cells\""
    puts $out ".include \"$fixture\""
    puts $out $search
    puts $out ".end"
    close $out
    return $deck
}

# Write the nominal deck and the mismatch decks
set queue [list nominal]
write_deck nominal "" $netlist
for {set sample 0} {$sample < $samples} {incr sample} {
    set name [format "mismatch%02d" $sample]
    write_deck $name [expr {$first_seed + $sample}] $schematic
    lappend queue $name
}

# Run the searches, two at a time
puts stderr "systematic: [llength $queue] searches in $folder"
lassign [deck_runner::run $folder $queue $parallel systematic] runs failures
foreach {name text} $runs {
    if {![regexp -line {^trip_mv = (\S+)} $text -> trip] || ![string is double -strict $trip]} {
        lappend failures "$name: no trip point printed"
    } else {
        set results($name) $trip
        puts stderr [format "systematic: %s trip %.3f mV" $name $trip]
    }
}

# Report
if {[llength $failures] > 0} {
    foreach failure $failures {
        puts stderr "systematic: $failure"
    }
    exit 1
}
set offset $results(nominal)
set sum 0.0
for {set sample 0} {$sample < $samples} {incr sample} {
    set sum [expr {$sum + $results([format "mismatch%02d" $sample])}]
}
set mean [expr {$sum / $samples}]
set squares 0.0
for {set sample 0} {$sample < $samples} {incr sample} {
    set squares [expr {$squares + ($results([format "mismatch%02d" $sample]) - $mean)**2}]
}
set sigma [expr {sqrt($squares / ($samples - 1))}]
# Refuse a spread below the search resolution
# Equal trip points leave a rounding-level sigma, which would make any offset
# look negligible.
set resolution [expr {240.0 / 2**13}]
if {$sigma < $resolution} {
    puts stderr "systematic: the mismatch runs gave no spread above the search resolution"
    exit 1
}
puts [format "offset_mv = %.4f" $offset]
puts [format "sigma_mv = %.4f" $sigma]
puts [format "offset_over_sigma = %.4f" [expr {abs($offset) / $sigma}]]
