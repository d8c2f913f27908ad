# Row and channel drawing for the element layout

set taps {}
set trunks {}
set problems 0

# Mirror names
# A device left of the axis is repeated at -x with its nets read right to
# left and every side net exchanged.
set mirror_nets {
    d1 d2 x1 x2 g1 g2 h1 h2 k1 k2 sel1 sel2 sel1b sel2b reset1 reset2
    in1 in2 out1 out2 p1 p2 a1 a2 n1 n2 m1 m2 w1 w2 set clear q qb hold1 hold2
}
foreach {a b} $mirror_nets {
    set mirror_of($a) $b
    set mirror_of($b) $a
}

proc grid {v} {expr {round($v * 200.0) / 200.0}}

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

proc problem {text} {
    global problems
    puts "layout problem: $text"
    incr problems
}

# Declarations
proc channel {name tracks} {
    global channels channel_count
    set channels($name) {}
    set index 0
    foreach track $tracks {
        foreach net [split $track |] {
            if {$net ne "-"} {dict set channels($name) $net $index}
        }
        incr index
    }
    set channel_count($name) $index
}

proc row {name side gate_channel sd_channel devices} {
    global rows
    set rows($name) [dict create side $side gates $gate_channel sd $sd_channel devices {}]
    foreach {device x type w l nf nets} $devices {
        add_device $name $device $x $type $w $l $nf $nets
        if {$x < 0} {
            add_device $name ${device}_r [expr {-$x}] $type $w $l $nf [mirror_list $nets]
        }
    }
}

proc center {name devices} {
    foreach {device x type w l nf nets} $devices {
        add_device $name $device $x $type $w $l $nf $nets
    }
}

proc mirror_list {nets} {
    global mirror_of
    set sd [lreverse [concat [list [lindex $nets 0]] [lrange $nets 2 end]]]
    set result {}
    foreach net [linsert $sd 1 [lindex $nets 1]] {
        if {[info exists mirror_of($net)]} {lappend result $mirror_of($net)} else {lappend result $net}
    }
    return $result
}

proc add_device {row device x type w l nf nets} {
    global rows
    dict set rows($row) devices $device [dict create x $x type $type w $w l $l nf $nf nets $nets]
}

proc ring {name kind members margin} {
    global rings
    set rings($name) [dict create kind $kind members $members margin $margin]
}

proc tap {ring side net channel} {
    global taps
    lappend taps [list $ring $side $net $channel]
}

proc trunk {net x channels} {
    global trunks
    lappend trunks [list $net $x $channels]
}

proc ports {names} {
    global port_order
    set port_order $names
}

proc labels {map} {
    global label_name
    array set label_name $map
}

# Device cells
# Each cell comes from the kit's generator. Its contacts are read back from
# the saved cell, so that stubs land on the generator's own metal.
proc device_cell {type w l nf gates} {
    global cells
    set key [list $type $w $l $nf $gates]
    if {[info exists cells($key)]} {return $cells($key)}
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$type \
        w $w l $l nf $nf m 1 guard 0 \
        topc [expr {$gates eq "up"}] botc [expr {$gates eq "down"}]]
    writeall force $name
    set file [open $name.mag]
    set text [read $file]
    close $file
    set layer ""
    set sd {}
    set gate {}
    set bbox {1e9 1e9 -1e9 -1e9}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {$layer eq "checkpaint"} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} continue
        foreach v {x0 y0 x1 y1} {set $v [expr {[set $v] * 0.005}]}
        set bbox [list [expr {min([lindex $bbox 0], $x0)}] [expr {min([lindex $bbox 1], $y0)}] \
            [expr {max([lindex $bbox 2], $x1)}] [expr {max([lindex $bbox 3], $y1)}]]
        if {$layer ne "viali"} continue
        set contact [list [expr {($x0 + $x1) / 2.0}] $y0 $y1]
        if {abs(($y1 - $y0) - 0.17) < 0.001} {lappend gate $contact} else {lappend sd $contact}
    }
    set sd [lsort -real -index 0 $sd]
    set gate [lsort -real -index 0 $gate]
    set top -1e9
    set bottom 1e9
    foreach contact $sd {
        set top [expr {max($top, [lindex $contact 2] + 0.06)}]
        set bottom [expr {min($bottom, [lindex $contact 1] - 0.06)}]
    }
    if {[llength $sd] != $nf + 1 || [llength $gate] != $nf} {
        problem "$name: found [llength $sd] diffusion and [llength $gate] gate contacts"
    }
    foreach contact $gate {
        if {$gates eq "up" ? [lindex $contact 1] < $top : [lindex $contact 2] > $bottom} {
            problem "$name: a gate contact lies on the diffusion side"
        }
    }
    set cells($key) [dict create name $name sd $sd gate $gate bbox $bbox top $top bottom $bottom]
    return $cells($key)
}

# Terminals
# A terminal is a metal1 stub from (x, y) to its net's track in a channel.
proc terminal {net channel x y} {
    global terminals
    lappend terminals [list $net $channel $x $y]
}

proc track_y {channel net} {
    global channels channel_y track_pitch
    if {![dict exists $channels($channel) $net]} {
        problem "net $net has no track in channel $channel"
        return 0
    }
    return [expr {$channel_y($channel) + $track_pitch * ([dict get $channels($channel) $net] + 0.5)}]
}

# Placement
proc place_row {name y} {
    global rows device_at row_box
    set side [dict get $rows($name) side]
    set low 1e9
    set high -1e9
    dict for {device spec} [dict get $rows($name) devices] {
        set gates [expr {$side eq "up" ? "down" : "up"}]
        set cell [device_cell [dict get $spec type] [dict get $spec w] [dict get $spec l] [dict get $spec nf] $gates]
        set edge [dict get $cell [expr {$side eq "up" ? "top" : "bottom"}]]
        set low [expr {min($low, [lindex [dict get $cell bbox] 1] - $edge)}]
        set high [expr {max($high, [lindex [dict get $cell bbox] 3] - $edge)}]
    }
    set reference [expr {$y + 0.3 - $low}]
    dict for {device spec} [dict get $rows($name) devices] {
        set gates [expr {$side eq "up" ? "down" : "up"}]
        set cell [device_cell [dict get $spec type] [dict get $spec w] [dict get $spec l] [dict get $spec nf] $gates]
        set edge [dict get $cell [expr {$side eq "up" ? "top" : "bottom"}]]
        set x [dict get $spec x]
        set y0 [grid [expr {$reference - $edge}]]
        box values 0 0 0 0
        getcell [dict get $cell name] child 0 0 parent [grid $x]um ${y0}um
        select clear
        set bbox [dict get $cell bbox]
        set device_at($device) [list [expr {$x + [lindex $bbox 0]}] [expr {$y0 + [lindex $bbox 1]}] \
            [expr {$x + [lindex $bbox 2]}] [expr {$y0 + [lindex $bbox 3]}]]
        lappend row_box($name) $device

        # Diffusion terminals, then gates
        set nets [dict get $spec nets]
        set sd_nets [concat [list [lindex $nets 0]] [lrange $nets 2 end]]
        set gate_net [lindex $nets 1]
        foreach contact [dict get $cell sd] net $sd_nets {
            lassign $contact cx cy0 cy1
            set ty [expr {$side eq "up" ? $y0 + $cy1 - 0.05 : $y0 + $cy0 + 0.05}]
            terminal $net [dict get $rows($name) sd] [expr {$x + $cx}] $ty
        }
        foreach contact [dict get $cell gate] {
            lassign $contact cx cy0 cy1
            terminal $gate_net [dict get $rows($name) gates] [expr {$x + $cx}] [expr {$y0 + ($cy0 + $cy1) / 2.0}]
        }
    }
    return [expr {$reference + $high + 0.3}]
}

# Guard rings and wells
proc draw_ring {name} {
    global rings rows row_box device_at ring_box
    set spec $rings($name)
    set box {1e9 1e9 -1e9 -1e9}
    set members {}
    foreach member [dict get $spec members] {
        if {[info exists rows($member)]} {
            set members [concat $members $row_box($member)]
        } else {
            lappend members $member
        }
    }
    foreach device $members {
        lassign $device_at($device) x0 y0 x1 y1
        set box [list [expr {min([lindex $box 0], $x0)}] [expr {min([lindex $box 1], $y0)}] \
            [expr {max([lindex $box 2], $x1)}] [expr {max([lindex $box 3], $y1)}]]
    }
    set margin [dict get $spec margin]
    lassign $box x0 y0 x1 y1
    set ring_box($name) [list [grid [expr {$x0 - $margin}]] [grid [expr {$y0 - $margin}]] \
        [grid [expr {$x1 + $margin}]] [grid [expr {$y1 + $margin}]]]
    lassign $ring_box($name) x0 y0 x1 y1
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    switch [dict get $spec kind] {
        nwell {sky130::nwell_draw}
        mvnwell {sky130::mvnwell_draw}
        psub {sky130::subconn_guard_draw}
        mvpsub {
            sky130::mvsubconn_guard_draw

            # Widen the tap to 0.34 um, since the thick-oxide marker that
            # grows from a minimum tap is narrower than its own width rule
            rect mvpsd [expr {$x0 - 0.17}] [expr {$y0 - 0.17}] [expr {$x1 + 0.17}] [expr {$y0 + 0.17}]
            rect mvpsd [expr {$x0 - 0.17}] [expr {$y1 - 0.17}] [expr {$x1 + 0.17}] [expr {$y1 + 0.17}]
            rect mvpsd [expr {$x0 - 0.17}] [expr {$y0 - 0.17}] [expr {$x0 + 0.17}] [expr {$y1 + 0.17}]
            rect mvpsd [expr {$x1 - 0.17}] [expr {$y0 - 0.17}] [expr {$x1 + 0.17}] [expr {$y1 + 0.17}]
        }
    }
}

proc draw_tap {ring side net channel} {
    global ring_box
    lassign $ring_box($ring) x0 y0 x1 y1
    set x [expr {$side eq "left" ? $x0 : $x1}]
    set y [track_y $channel $net]
    set y [expr {min(max($y, $y0 + 0.6), $y1 - 0.6)}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    terminal $net $channel $x $y
}

# Wiring
proc draw_wires {} {
    global terminals trunks extent stubs trunk_rects pads
    foreach terminal $terminals {
        lassign $terminal net channel x y
        set ty [track_y $channel $net]
        set y0 [expr {min($y, $ty)}]
        set y1 [expr {max($y, $ty)}]

        # Stub at minimum width, widened to a pad at the via
        rect m1 [expr {$x - 0.07}] $y0 [expr {$x + 0.07}] $y1
        rect m1 [expr {$x - 0.13}] [expr {$ty - 0.18}] [expr {$x + 0.13}] [expr {$ty + 0.18}]
        rect via1 [expr {$x - 0.13}] [expr {$ty - 0.13}] [expr {$x + 0.13}] [expr {$ty + 0.13}]
        rect m2 [expr {$x - 0.18}] [expr {$ty - 0.13}] [expr {$x + 0.18}] [expr {$ty + 0.13}]
        lappend stubs($channel) [list $net [expr {$x - 0.07}] $y0 [expr {$x + 0.07}] $y1]
        lappend stubs($channel) [list $net [expr {$x - 0.13}] [expr {$ty - 0.18}] [expr {$x + 0.13}] [expr {$ty + 0.18}]]
        lappend pads($channel,$net) [list [expr {$x - 0.18}] [expr {$x + 0.18}]]
        lappend extent($channel,$net) $x
    }
    foreach trunk $trunks {
        lassign $trunk net x channels
        set ys {}
        foreach channel $channels {
            set ty [track_y $channel $net]
            lappend ys $ty
            rect via2 [expr {$x - 0.14}] [expr {$ty - 0.14}] [expr {$x + 0.14}] [expr {$ty + 0.14}]
            rect m2 [expr {$x - 0.19}] [expr {$ty - 0.14}] [expr {$x + 0.19}] [expr {$ty + 0.14}]
            lappend pads($channel,$net) [list [expr {$x - 0.19}] [expr {$x + 0.19}]]
            lappend extent($channel,$net) $x
        }
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        rect m3 [expr {$x - 0.19}] $y0 [expr {$x + 0.19}] $y1
        lappend trunk_rects [list $net [expr {$x - 0.19}] $y0 [expr {$x + 0.19}] $y1]
    }

    # Tracks at minimum width between the pads
    foreach key [array names extent] {
        lassign [split $key ,] channel net
        set ty [track_y $channel $net]
        set x0 [expr {[tcl::mathfunc::min {*}$extent($key)] - 0.19}]
        set x1 [expr {[tcl::mathfunc::max {*}$extent($key)] + 0.19}]
        rect m2 $x0 [expr {$ty - 0.07}] $x1 [expr {$ty + 0.07}]
        set segment($channel,$net) [list $x0 $x1]

        # Fill between pads that stand too close for a notch
        set previous {}
        foreach pad [lsort -real -index 0 $pads($key)] {
            if {$previous ne "" && [lindex $pad 0] - [lindex $previous 1] < 0.3} {
                rect m2 [lindex $previous 0] [expr {$ty - 0.14}] [lindex $pad 1] [expr {$ty + 0.14}]
            }
            set previous $pad
        }
    }
    return [array get segment]
}

# Spacing checks on the wiring drawn here
proc overlap {a b space} {
    lassign $a x0 y0 x1 y1
    lassign $b u0 v0 u1 v1
    expr {$x0 < $u1 + $space && $u0 < $x1 + $space && $y0 < $v1 + $space && $v0 < $y1 + $space}
}

proc check_wires {segments} {
    global stubs trunk_rects channels
    foreach channel [array names stubs] {
        set list $stubs($channel)
        for {set i 0} {$i < [llength $list]} {incr i} {
            for {set j [expr {$i + 1}]} {$j < [llength $list]} {incr j} {
                set a [lindex $list $i]
                set b [lindex $list $j]
                if {[lindex $a 0] ne [lindex $b 0] && [overlap [lrange $a 1 4] [lrange $b 1 4] 0.14]} {
                    problem "stubs of [lindex $a 0] and [lindex $b 0] meet in channel $channel near x = [lindex $a 1]"
                }
            }
        }
    }
    for {set i 0} {$i < [llength $trunk_rects]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $trunk_rects]} {incr j} {
            set a [lindex $trunk_rects $i]
            set b [lindex $trunk_rects $j]
            if {[lindex $a 0] ne [lindex $b 0] && [overlap [lrange $a 1 4] [lrange $b 1 4] 0.3]} {
                problem "trunks of [lindex $a 0] and [lindex $b 0] meet near x = [lindex $a 1]"
            }
        }
    }
    set keys [dict keys $segments]
    foreach k1 $keys {
        foreach k2 $keys {
            if {$k1 >= $k2} continue
            lassign [split $k1 ,] c1 n1
            lassign [split $k2 ,] c2 n2
            if {$c1 ne $c2} continue
            if {[dict get $channels($c1) $n1] != [dict get $channels($c2) $n2]} continue
            lassign [dict get $segments $k1] a0 a1
            lassign [dict get $segments $k2] b0 b1
            if {$a0 < $b1 + 0.14 && $b0 < $a1 + 0.14} {
                problem "tracks of $n1 and $n2 meet in channel $c1"
            }
        }
    }
}

# Labels on each net's first track, ports numbered in schematic order
proc draw_labels {segments} {
    global stack port_order label_name
    set done {}
    foreach channel $stack {
        foreach key [lsort [dict keys $segments]] {
            lassign [split $key ,] c net
            if {$c ne $channel || [lsearch $done $net] >= 0} continue
            lappend done $net
            lassign [dict get $segments $key] x0 x1
            set xc [expr {($x0 + $x1) / 2.0}]
            set ty [track_y $channel $net]
            box values [grid [expr {$xc - 0.1}]]um [grid [expr {$ty - 0.1}]]um \
                [grid [expr {$xc + 0.1}]]um [grid [expr {$ty + 0.1}]]um
            set text $net
            if {[info exists label_name($net)]} {set text $label_name($net)}
            label $text c metal2
            set index [lsearch $port_order $net]
            if {$index >= 0} {port make [expr {$index + 1}]}
        }
    }
    foreach port $port_order {
        if {[lsearch $done $port] < 0} {problem "port $port has no track"}
    }
}

# Build the cell
proc draw {top} {
    global stack channels channel_count channel_y rows rings taps track_pitch channel_margin problems
    load ${top}_placed
    select top cell
    set y 0.0
    foreach item $stack {
        if {[info exists channels($item)]} {
            set size $channel_count($item)
            set channel_y($item) [expr {$y + $channel_margin}]
            set y [expr {$y + 2 * $channel_margin + $size * $track_pitch}]
            puts "channel $item: $size tracks from y = [format %.2f $channel_y($item)] um"
        } else {
            set y [place_row $item $y]
            puts "row $item: [dict size [dict get $rows($item) devices]] devices, top at y = [format %.2f $y] um"
        }
    }
    foreach name [lsort [array names rings]] {draw_ring $name}
    foreach item $taps {draw_tap {*}$item}
    set segments [draw_wires]
    check_wires $segments
    draw_labels $segments
    select top cell
    set area [box values]
    puts "cell box: $area (internal units)"
    save ${top}_placed

    # Flatten the placed devices, so that the thick-oxide marker of
    # neighbouring devices is generated as one area
    flatten $top
    load $top
    save $top
    gds write $top.gds
    puts "wrote [file join [pwd] $top.mag] and $top.gds"
    if {$problems > 0} {
        puts "layout: $problems problems"
        exit 1
    }
    quit -noprompt
}
