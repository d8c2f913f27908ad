# Column model fit procedures

# Read a SPICE file into logical lines
# Continuation lines are joined and comments dropped. Names are lowercased,
# as ngspice does.
proc spice_lines {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach raw [split $text \n] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        regsub {\s[$;].*$} $line "" line
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "$path: continuation line before any statement"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return [lmap line $lines {string tolower $line}]
}

# Collect the subcircuits of a SPICE file
# Each entry maps a subcircuit's name to its ports and body lines.
proc spice_subcircuits {path} {
    set circuits [dict create]
    set name ""
    foreach line [spice_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]
        if {$keyword eq ".subckt"} {
            if {$name ne ""} {
                error "$path: subcircuit [lindex $words 1] opens inside $name"
            }
            set name [lindex $words 1]
            set ports [lmap word [lrange $words 2 end] {
                if {[string first = $word] >= 0} break
                set word
            }]
            dict set circuits $name [dict create ports $ports body {}]
        } elseif {$keyword eq ".ends"} {
            if {$name eq ""} {
                error "$path: .ends outside a subcircuit"
            }
            set name ""
        } elseif {$name ne ""} {
            dict with circuits $name {
                lappend body $line
            }
        }
    }
    if {$name ne ""} {
        error "$path: subcircuit $name has no .ends"
    }
    return $circuits
}

# List every kit MOS device of a cell
# Devices are found by their kit model, whatever their instance names, and
# the hierarchy of a schematic is followed through its own subcircuits. Each
# device gives its ngspice name under the cell instance, its type, W, L and
# mult, and its drain, gate and source on the cell's nets.
proc cell_devices {path cell {instance xcell}} {
    set circuits [spice_subcircuits $path]
    set cell [string tolower $cell]
    if {![dict exists $circuits $cell]} {
        error "$path: no subcircuit $cell"
    }
    set nets [dict create]
    foreach port [dict get $circuits $cell ports] {
        dict set nets $port $port
    }
    set devices {}
    collect_devices $circuits $cell $nets "" $instance devices
    if {[llength $devices] == 0} {
        error "$path: $cell holds no kit MOS device"
    }
    return $devices
}

proc collect_devices {circuits circuit nets prefix instance listName} {
    upvar 1 $listName devices
    foreach line [dict get $circuits $circuit body] {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        if {[string index $name 0] ne "x"} continue

        # Split nodes from parameters
        set nodes {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                dict set params $key $value
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        set mapped [lmap node $nodes {
            if {[dict exists $nets $node]} {
                dict get $nets $node
            } else {
                string cat $prefix $node
            }
        }]

        if {[regexp {^sky130_fd_pr__([np]fet_\w+)$} $model -> type]} {
            if {[llength $nodes] != 4} {
                error "$name: a kit MOS device needs four nodes"
            }
            if {[dict exists $params m] && [dict get $params m] != 1} {
                error "$name: m= gives every copy one shared mismatch draw"
            }
            foreach key {w l} {
                if {![dict exists $params $key] || ![string is double -strict [dict get $params $key]]} {
                    error "$name: no numeric $key"
                }
            }
            set mult 1
            if {[dict exists $params mult]} {
                set mult [dict get $params mult]
            }
            lassign $mapped drain gate source body
            lappend devices [dict create \
                name "m.$instance.$prefix$name.m$model" label "$prefix$name" \
                type $type w [dict get $params w] l [dict get $params l] mult $mult \
                drain $drain gate $gate source $source]
        } elseif {[dict exists $circuits $model]} {
            set ports [dict get $circuits $model ports]
            if {[llength $ports] != [llength $nodes]} {
                error "$name: $model takes [llength $ports] nodes, not [llength $nodes]"
            }
            set inner [dict create]
            foreach port $ports node $mapped {
                dict set inner $port $node
            }
            collect_devices $circuits $model $inner "$prefix$name." $instance devices
        } elseif {![string match sky130_fd_pr__* $model]} {
            error "$name: unknown subcircuit $model"
        }
    }
}

# Find the input pair and its drains
# Every device gated by in1 or in2 belongs to that side. The channel net
# that both sides share is the tail, and each side's other channel net is
# its drain.
proc input_sides {devices} {
    set sides [dict create]
    foreach side {in1 in2} {
        set channel {}
        foreach device $devices {
            if {[dict get $device gate] eq $side} {
                lappend channel [dict get $device drain] [dict get $device source]
            }
        }
        if {[llength $channel] == 0} {
            error "no device is gated by $side"
        }
        dict set sides $side [lsort -unique $channel]
    }
    set tail {}
    foreach net [dict get $sides in1] {
        if {$net in [dict get $sides in2]} {
            lappend tail $net
        }
    }
    if {[llength $tail] != 1} {
        error "the input sides share [llength $tail] channel nets, not one tail"
    }
    set result [dict create tail [lindex $tail 0]]
    foreach side {in1 in2} {
        set drains [lsearch -all -inline -exact -not [dict get $sides $side] [lindex $tail 0]]
        if {[llength $drains] != 1} {
            error "the $side side has [llength $drains] drain nets"
        }
        dict set result $side [lindex $drains 0]
    }
    return $result
}

# Find the cell's cross-coupled NMOS pairs
# A pair of nets that pull each other down to vss is a latch. The operating
# point can leave such a latch metastable, which moves the next decision by
# a fraction of a millivolt, so the decks give every latch a defined start.
proc latch_pairs {devices} {
    set pulls [dict create]
    foreach device $devices {
        if {![string match n* [dict get $device type]]} continue
        set drain [dict get $device drain]
        set source [dict get $device source]
        if {$source eq "vss" && $drain ne "vss"} {
            dict lappend pulls [dict get $device gate] $drain
        } elseif {$drain eq "vss" && $source ne "vss"} {
            dict lappend pulls [dict get $device gate] $source
        }
    }
    set pairs {}
    dict for {gate nets} $pulls {
        foreach net $nets {
            if {$net ne $gate && [dict exists $pulls $net] && $gate in [dict get $pulls $net]} {
                lappend pairs [lsort [list $gate $net]]
            }
        }
    }
    return [lsort -unique $pairs]
}

proc latch_nodesets {pairs vdd} {
    set text ""
    foreach pair $pairs {
        lassign $pair low high
        append text ".nodeset v(xcell.$low)=0 v(xcell.$high)=$vdd\n"
    }
    return $text
}

# Write a successive approximation of the trip point
# Each step fires once from a fresh start and keeps the half of the range
# that holds the trip point. out high means the difference in1 - in2 was
# still below it. Close to the trip point a firing can take longer than the
# short run, so such a step is run again up to the end of the firing (long).
# A step whose outputs have still not parted by half the supply stops the
# search, because its bit would be a guess.
proc search_control {low high steps stop long} {
    return [string map [list @LOW@ $low @HIGH@ $high @STEPS@ $steps @STOP@ $stop @LONG@ $long] {
let lo = @LOW@
let hi = @HIGH@
let step = 0
while step < @STEPS@
  let mid = (lo + hi)/2
  let side = mid/2
  alter vpos dc = $&side
  let side = -mid/2
  alter vneg dc = $&side
  tran 10p @STOP@ 0 20p
  let last = length(v(out)) - 1
  if abs(v(xcell.out1)[last] - v(xcell.out2)[last]) < v(vdd)[0]/2
    setplot const
    destroy all
    tran 10p @LONG@ 0 20p
    let last = length(v(out)) - 1
    if abs(v(xcell.out1)[last] - v(xcell.out2)[last]) < v(vdd)[0]/2
      echo "error: undecided at a difference of $&mid V"
      quit 1
    end
  end
  if v(out)[last] > v(vdd)[0]/2
    setplot const
    let lo = mid
  else
    setplot const
    let hi = mid
  end
  destroy all
  let step = step + 1
end
let margin = (hi - lo)/2
if lo < @LOW@ + margin or hi > @HIGH@ - margin
  echo "error: trip point at the edge of the search range"
  quit 1
end
let trip = (lo + hi)/2
let trip_mv = 1000*trip
echo "trip_mv = $&trip_mv"
}]
}

# Write the balanced firing
# One firing at the trip point fixes the read level, 0.9 VDD of common mode
# on the way down, and ends the short runs 0.2 ns after the element gets
# there. The time from saen to that level is the integration time.
proc balance_control {vdd} {
    return [string map [list @LEVEL@ [expr {0.9 * $vdd}] @HALF@ [expr {0.5 * $vdd}]] {
let side = trip/2
alter vpos dc = $&side
let side = -trip/2
alter vneg dc = $&side
tran 10p 6n 0 20p
let common = (v(xcell.out1) + v(xcell.out2))/2
let difference = v(xcell.out1) - v(xcell.out2)
let event = -1
let start = -1
meas tran event when common=@LEVEL@ fall=1
meas tran start when v(saen)=@HALF@ rise=1
if event < 0 or start < 0
  echo "error: the balanced firing never reached the read level"
  quit 1
end
let integration_ns = 1e9*(event - start)
echo "integration_ns = $&integration_ns"
let stop = event + 0.2e-9
set stop = "$&stop"
set level = "@LEVEL@"
setplot const
destroy all
}]
}

# Write one early read of the output differential
# The read is taken as the common mode of out1 and out2 falls through the
# level, so a device that only speeds the whole element up moves nothing.
proc response_control {label stop} {
    return [string map [list @LABEL@ $label @STOP@ $stop] {
tran 10p @STOP@ 0 20p
let common = (v(xcell.out1) + v(xcell.out2))/2
let difference = v(xcell.out1) - v(xcell.out2)
let response = 1e30
meas tran response find difference when common=$level fall=1
if response > 1e29
  echo "error: @LABEL@ never reached the read level"
  quit 1
end
echo "response @LABEL@ = $&response"
setplot const
destroy all
}]
}

# Check a number strictly
# Tcl takes nan and inf as doubles, so they are refused by name.
proc is_finite {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

# Read every "name = number" line of a run
proc figures {text} {
    set values [dict create]
    foreach {all name value} [regexp -all -inline -line {^(\S+(?: \S+)?) = (\S+)$} $text] {
        if {![is_finite $value]} {
            error "$name is $value, not a number"
        }
        dict set values $name $value
    }
    return $values
}

proc need {values name run} {
    if {![dict exists $values $name]} {
        error "$run printed no $name"
    }
    return [dict get $values $name]
}

# Turn early reads into offset sensitivities
# A shift of device k by delta moves the read as an input step of
# -sensitivity * delta would, and the input gain comes from two equal steps
# either side of the trip point.
proc sensitivity {reference device delta plus minus step} {
    set gain [expr {($plus - $minus) / (2.0 * $step)}]
    if {$gain == 0.0} {
        error "the early read does not move with the input"
    }
    return [expr {-($device - $reference) / ($gain * $delta)}]
}

# Integrate an input-referred noise density
# points holds frequency and density (V^2/Hz) pairs in rising frequency.
# The density is taken as a power law between points, and the band ends
# between points where it must.
proc integrate_density {points low high} {
    if {$low >= $high} {
        error "empty noise band"
    }
    set total 0.0
    set covered 0
    foreach {f1 s1} [lrange $points 0 end-2] {f2 s2} [lrange $points 2 end] {
        if {$f2 eq ""} break
        if {$f2 <= $low || $f1 >= $high} continue
        if {$s1 <= 0.0 || $s2 <= 0.0} {
            error "density $s1 or $s2 at $f1 Hz is not positive"
        }
        set slope [expr {log($s2 / $s1) / log($f2 / $f1)}]
        set a [expr {max($f1, $low)}]
        set b [expr {min($f2, $high)}]
        set sa [expr {$s1 * ($a / $f1) ** $slope}]
        if {abs($slope + 1.0) < 1e-9} {
            set part [expr {$sa * $a * log($b / $a)}]
        } else {
            set part [expr {$sa * $a / ($slope + 1.0) * (($b / $a) ** ($slope + 1.0) - 1.0)}]
        }
        set total [expr {$total + $part}]
        set covered [expr {$covered + ($b - $a)}]
    }
    if {abs($covered - ($high - $low)) > 1e-6 * ($high - $low)} {
        error "the noise spectrum does not cover $low to $high Hz"
    }
    return $total
}

# Copy a cell netlist with its outputs held near the supply
# Each of out1 and out2 gets a resistor to the global net noise_hold, which
# a deck drives at VDD. The copy lives in the run folder and only the noise
# deck of the firing reads it.
proc held_netlist {source target cell resistance} {
    set handle [open $source]
    set lines [split [read $handle] \n]
    close $handle
    set inside 0
    set held 0
    set text "* [file tail $source] with out1 and out2 held through $resistance ohm\n.global noise_hold\n"
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $cell]} {
            set inside 1
        } elseif {$inside && [lindex $words 0] eq ".ends"} {
            append text "rnoise_hold1 out1 noise_hold $resistance\nrnoise_hold2 out2 noise_hold $resistance\n"
            set inside 0
            incr held
        }
        append text $line\n
    }
    if {$held != 1} {
        error "$source: no closed subcircuit $cell to hold"
    }
    set handle [open $target w]
    puts -nonewline $handle $text
    close $handle
}

# Read a wrdata file into rows of words
proc read_columns {path} {
    set handle [open $path]
    set rows {}
    foreach line [split [read $handle] \n] {
        if {[string trim $line] eq ""} continue
        lappend rows [regexp -all -inline {\S+} $line]
    }
    close $handle
    return $rows
}

# Sum the element's own noise terms, input-referred
# The total file holds frequency, output density, frequency and input
# density. Each device file holds frequency and density pairs, one a term,
# in V/sqrt(Hz). A negative density shows as nan and is left out. The gain
# is the ratio of the total output and input densities. The result is the
# spectrum as frequency and V^2/Hz pairs and the count of terms left out.
proc input_spectrum {total_path device_paths} {
    set totals [read_columns $total_path]
    set count [llength $totals]
    if {$count == 0} {
        error "$total_path holds no frequency"
    }
    set output_density [lrepeat $count 0.0]
    set dropped 0
    foreach path $device_paths {
        set rows [read_columns $path]
        if {[llength $rows] != $count} {
            error "$path has [llength $rows] frequencies, not $count"
        }
        set row 0
        foreach columns $rows {
            if {[llength $columns] % 2 != 0} {
                error "$path row [expr {$row + 1}] holds an odd number of values"
            }
            set sum [lindex $output_density $row]
            foreach {frequency density} $columns {
                if {[is_finite $density]} {
                    set sum [expr {$sum + $density**2}]
                } elseif {[string match -nocase *nan* $density]} {
                    if {$row == 0} {
                        incr dropped
                    }
                } else {
                    error "$path row [expr {$row + 1}]: $density is not a density"
                }
            }
            lset output_density $row $sum
            incr row
        }
    }
    set spectrum {}
    foreach columns $totals sum $output_density {
        if {[llength $columns] != 4} {
            error "$total_path: a row holds [llength $columns] values, not 4"
        }
        lassign $columns frequency total - input
        if {![is_finite $frequency] || ![is_finite $input] || ![is_finite $total] || $input <= 0.0} {
            error "no input-referred density at $frequency Hz"
        }
        set gain [expr {$total / $input}]
        lappend spectrum $frequency [expr {$sum / $gain**2}]
    }
    return [list $spectrum $dropped]
}

# Check golden responses for the bit balance
# Each chip is a string of 0 and 1, element 0 first, cut into 16-bit words.
proc check_responses {chips least} {
    if {[llength $chips] < $least} {
        error "[llength $chips] chips, fewer than $least"
    }
    set length [string length [lindex $chips 0]]
    foreach chip $chips {
        if {![regexp {^[01]+$} $chip]} {
            error "a response holds a character other than 0 and 1"
        }
        if {[string length $chip] != $length || $length % 16 != 0} {
            error "responses of [string length $chip] and $length bits do not form equal 16-bit words"
        }
    }
}

# Share of ones of each chip, %, as mean, smallest and largest
proc ones_shares {chips} {
    check_responses $chips 1
    set shares [lmap chip $chips {
        expr {100.0 * [regexp -all 1 $chip] / [string length $chip]}
    }]
    set sum 0.0
    foreach share $shares {
        set sum [expr {$sum + $share}]
    }
    return [dict create mean [expr {$sum / [llength $shares]}] \
        min [tcl::mathfunc::min {*}$shares] max [tcl::mathfunc::max {*}$shares]]
}

# Mean Hamming distance of 16-bit words between chips
# Word w of chip a is compared with word w of chip b, for every pair. Each
# pair's mean is its distance summed over the words over the word count,
# and the result gives the mean over pairs, the smallest and the largest.
proc word_distances {chips} {
    check_responses $chips 2
    set words [expr {[string length [lindex $chips 0]] / 16}]
    set means {}
    set count [llength $chips]
    for {set a 0} {$a < $count} {incr a} {
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            set first [lindex $chips $a]
            set second [lindex $chips $b]
            set distance 0
            for {set i 0} {$i < [string length $first]} {incr i} {
                if {[string index $first $i] ne [string index $second $i]} {
                    incr distance
                }
            }
            lappend means [expr {double($distance) / $words}]
        }
    }
    set sum 0.0
    foreach mean $means {
        set sum [expr {$sum + $mean}]
    }
    return [dict create mean [expr {$sum / [llength $means]}] \
        min [tcl::mathfunc::min {*}$means] max [tcl::mathfunc::max {*}$means] pairs [llength $means]]
}
