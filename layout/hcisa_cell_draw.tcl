# Drawing procedures for the element layout

set mirror 1
set problems 0
set shapes {}

# Side names
# Side 2 is drawn as the mirror image of side 1 about x = 0, with every
# side net exchanged for its partner.
set side_nets {
    d1 d2 x1 x2 g1 g2 h1 h2 k1 k2 sel1 sel2 sel1b sel2b reset1 reset2
    in1 in2 out1 out2 p1 p2 a1 a2 n1 n2 m1 m2 w1 w2 set clear q qb hold1 hold2
}
foreach {a b} $side_nets {
    set partner($a) $b
    set partner($b) $a
}

proc side_net {net} {
    global mirror partner
    if {$mirror < 0 && [info exists partner($net)]} {return $partner($net)}
    return $net
}

proc problem {text} {
    global problems
    puts "layout problem: $text"
    incr problems
}

proc grid {v} {expr {round($v * 200.0) / 200.0}}

# Paint one rectangle, mirrored on side 2
proc rect {layer x0 y0 x1 y1 {net ""}} {
    global mirror shapes
    if {$mirror < 0} {lassign [list [expr {-$x1}] [expr {-$x0}]] x0 x1}
    lassign [list [grid [expr {min($x0, $x1)}]] [grid [expr {min($y0, $y1)}]] \
        [grid [expr {max($x0, $x1)}]] [grid [expr {max($y0, $y1)}]]] x0 y0 x1 y1
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
    if {$net ne ""} {lappend shapes [list $layer [side_net $net] $x0 $y0 $x1 $y1]}
}

# Draw a body once for each side
proc both {body} {
    global mirror
    foreach mirror {1 -1} {uplevel 1 $body}
    set mirror 1
}

# Device cells
# Gates are drawn with local interconnect only, and every gate gets its
# metal where the floorplan has room for it.
proc device_cell {type w l nf gates} {
    global cells
    set key [list $type $w $l $nf $gates]
    if {[info exists cells($key)]} {return $cells($key)}
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$type \
        w $w l $l nf $nf m 1 guard 0 viagate 0 \
        topc [expr {$gates eq "up"}] botc [expr {$gates eq "down"}]]
    writeall force $name
    set file [open $name.mag]
    set text [read $file]
    close $file
    set layer ""
    set sd {}
    set pads {}
    set diff {1e9 1e9 -1e9 -1e9}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} continue
        foreach v {x0 y0 x1 y1} {set $v [expr {[set $v] * 0.005}]}
        if {[regexp {diff$|mos$|moslvt$} $layer] && ![regexp {c$} $layer]} {
            set diff [list [expr {min([lindex $diff 0], $x0)}] [expr {min([lindex $diff 1], $y0)}] \
                [expr {max([lindex $diff 2], $x1)}] [expr {max([lindex $diff 3], $y1)}]]
        }
        if {$layer eq "viali"} {lappend sd [list [expr {($x0 + $x1) / 2.0}] $y0 $y1]}
        if {$layer eq "polycont"} {lappend pads [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]}
    }
    set sd [lsort -real -index 0 $sd]
    set pads [lsort -real -index 0 $pads]
    if {[llength $sd] != $nf + 1 || [llength $pads] != $nf} {
        problem "$name: found [llength $sd] diffusion contacts and [llength $pads] gate contacts"
    }
    set cells($key) [dict create name $name sd $sd pads $pads diff $diff]
    return $cells($key)
}

# Place a device
# x is the channel centre and y the diffusion edge on the gate side. The
# nets are given left to right as source or drain, gate, and the rest.
proc device {name type w l nf x y gates nets} {
    global pins pin_net mirror
    set cell [device_cell $type $w $l $nf $gates]
    lassign [dict get $cell diff] dx0 dy0 dx1 dy1
    set y0 [grid [expr {$y - ($gates eq "up" ? $dy1 : $dy0)}]]
    set x [grid $x]
    box values 0 0 0 0
    getcell [dict get $cell name] child 0 0 parent [expr {$mirror * $x}]um ${y0}um
    select clear
    set sd_nets [concat [list [lindex $nets 0]] [lrange $nets 2 end]]
    set keys [expr {$nf == 1 ? {l r} : {l m r}}]
    foreach contact [dict get $cell sd] key $keys net $sd_nets {
        lassign $contact cx cy0 cy1
        set pins($name,$key) [list [expr {$x + $cx}] [expr {$y0 + $cy0 - 0.06}] [expr {$y0 + $cy1 + 0.06}]]
        set pin_net($name,$key) $net
        lassign $pins($name,$key) px py0 py1
        record m1 $net [expr {$px - 0.115}] $py0 [expr {$px + 0.115}] $py1
    }
    set index 0
    foreach pad [dict get $cell pads] {
        lassign $pad cx cy
        set key [expr {$index == 0 ? "g" : "g$index"}]
        set pins($name,$key) [list [expr {$x + $cx}] [expr {$y0 + $cy}]]
        set pin_net($name,$key) [lindex $nets 1]
        incr index
    }
    set pins($name,diff) [list [expr {$x + $dx0}] [expr {$y0 + $dy0}] [expr {$x + $dx1}] [expr {$y0 + $dy1}]]
}

# Record a shape of a cell for the wiring check
proc record {layer net x0 y0 x1 y1} {
    global mirror shapes
    if {$mirror < 0} {lassign [list [expr {-$x1}] [expr {-$x0}]] x0 x1}
    lappend shapes [list $layer [side_net $net] $x0 $y0 $x1 $y1]
}

# Terminal positions
proc px {name key} {global pins; lindex $pins($name,$key) 0}
proc top {name key} {global pins; lindex $pins($name,$key) end}
proc bottom {name key} {global pins; lindex $pins($name,$key) 1}
proc py {name key} {global pins; lindex $pins($name,$key) 1}
proc net_of {name key} {global pin_net; return $pin_net($name,$key)}

# Wires
# A wire is a Manhattan path through the given points, at the layer's
# minimum width unless a width is given.
proc wire {net layer points {width 0}} {
    array set minimum {li 0.17 m1 0.14 m2 0.14 m3 0.33 poly 0.15}
    if {$width == 0} {set width $minimum($layer)}
    set half [expr {$width / 2.0}]
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        if {$x1 eq ""} break
        if {$x0 != $x1 && $y0 != $y1} {problem "wire of $net bends without a corner at $x0 $y0"}
        rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
            [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}] $net
    }
}

# Contacts and vias with their landing pads
proc contact {net kind x y} {
    switch $kind {
        mcon {
            rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}] $net
            rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}] $net
            rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}] $net
        }
        via1 {
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] $net
            rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}] $net
            rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}] $net
        }
        via2 {
            rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] $net
            rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}] $net
            rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}] $net
        }
        m1m2 {contact $net via1 $x $y}
        lim2 {contact $net mcon $x $y; contact $net via1 $x $y}
        m1m3 {contact $net via1 $x $y; contact $net via2 $x $y}
        lim3 {contact $net mcon $x $y; contact $net via1 $x $y; contact $net via2 $x $y}
    }
}

# Gate contact
# A local interconnect stub runs from the gate pad to (x, y), where the
# contact lands.
proc gate {name kind x y {pad g}} {
    global pin_net
    set net $pin_net($name,$pad)
    lassign [list [px $name $pad] [py $name $pad]] gx gy
    if {$gx != $x} {wire $net li [list $gx $gy $x $gy]}
    if {$gy != $y} {wire $net li [list $x $gy $x $y]}
    contact $net $kind $x $y
}

# Join gate pads on local interconnect
proc gate_join {net x y0 y1 {x1 ""}} {
    if {$x1 eq ""} {set x1 $x}
    lassign [list [expr {min($x, $x1) - 0.165}] [expr {max($x, $x1) + 0.165}]] u0 u1
    rect li $u0 [expr {min($y0, $y1) - 0.085}] $u1 [expr {max($y0, $y1) + 0.085}] $net
    rect poly $u0 [expr {min($y0, $y1) - 0.165}] $u1 [expr {max($y0, $y1) + 0.165}]
}

# Wells, guard rings and tap strips
# A ring is given by the centre line of its tap and the net that the tap
# carries, which only the wiring check reads.
proc well {kind net x0 y0 x1 y1} {
    global mirror
    lassign [expr {$mirror < 0 ? [list [expr {-$x1}] [expr {-$x0}]] : [list $x0 $x1]}] left right
    box values [grid $left]um [grid $y0]um [grid $right]um [grid $y1]um
    switch $kind {
        nwell {sky130::nwell_draw}
        mvnwell {sky130::mvnwell_draw}
        psub {sky130::subconn_guard_draw}
        mvpsub {
            sky130::mvsubconn_guard_draw

            # Widen the tap to 0.34 um, since the thick-oxide marker that
            # grows from a minimum tap is narrower than its own width rule
            foreach {u0 v0 u1 v1} [list \
                $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
                rect mvpsd [expr {$u0 - 0.17}] [expr {$v0 - 0.17}] [expr {$u1 + 0.17}] [expr {$v1 + 0.17}]
            }
        }
    }
    foreach {u0 v0 u1 v1} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        record li $net [expr {$u0 - 0.085}] [expr {$v0 - 0.085}] [expr {$u1 + 0.085}] [expr {$v1 + 0.085}]
    }
}

# Horizontal tap strip, 0.34 um wide, for the thin devices
proc strip {kind net x0 x1 y} {
    array set layers {psub {psd psc} nwell {nsd nsc}}
    lassign $layers($kind) diffusion cut
    rect $diffusion $x0 [expr {$y - 0.17}] $x1 [expr {$y + 0.17}]
    rect $cut [expr {$x0 + 0.1}] [expr {$y - 0.085}] [expr {$x1 - 0.1}] [expr {$y + 0.085}]
    rect li $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}] $net
}

# Tie a ring or strip to metal at (x, y)
proc tap {net x y} {contact $net mcon $x $y}

# Extend a source or drain stripe on metal1 to height y and land a via there
proc drop {name key y {kind via1}} {
    global pins pin_net
    lassign $pins($name,$key) x y0 y1
    set net $pin_net($name,$key)
    if {$y < $y0 + 0.16} {
        wire $net m1 [list $x $y $x [expr {$y0 + 0.1}]] 0.23
    } elseif {$y > $y1 - 0.16} {
        wire $net m1 [list $x [expr {$y1 - 0.1}] $x $y] 0.23
    }
    if {$kind ne ""} {contact $net $kind $x $y}
}

# Labels
proc name_net {net layer x y} {
    global mirror label_name
    set net [side_net $net]
    set x [expr {$mirror * $x}]
    box values [grid [expr {$x - 0.05}]]um [grid [expr {$y - 0.05}]]um \
        [grid [expr {$x + 0.05}]]um [grid [expr {$y + 0.05}]]um
    set text $net
    if {[info exists label_name($net)]} {set text $label_name($net)}
    label $text c $layer
    return $net
}

proc port_label {net layer x y} {
    global port_order
    set net [name_net $net $layer $x $y]
    set index [lsearch $port_order $net]
    if {$index < 0} {problem "$net is not a port"}
    port make [expr {$index + 1}]
}

# Wiring check
# Shapes of different nets on one layer must neither touch nor stand
# closer than the layer's spacing. Magic's rules see the spacing too, but
# only this check names the nets of a short before LVS does.
proc check_wiring {} {
    global shapes
    array set space {li 0.17 m1 0.14 m2 0.14 m3 0.3}
    foreach layer {li m1 m2 m3} {
        set list {}
        foreach shape $shapes {
            set kind [lindex $shape 0]
            if {$kind eq $layer} {lappend list $shape}
        }
        set list [lsort -real -index 2 $list]
        set count [llength $list]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $list $i] - net x0 y0 x1 y1
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $list $j] - other u0 v0 u1 v1
                if {$u0 >= $x1 + $space($layer)} break
                if {$net eq $other} continue
                if {$v0 >= $y1 + $space($layer) - 1e-6 || $y0 >= $v1 + $space($layer) - 1e-6} continue
                if {$u0 >= $x1 + $space($layer) - 1e-6} continue
                set dx [expr {max(0, $u0 - $x1, $x0 - $u1)}]
                set dy [expr {max(0, $v0 - $y1, $y0 - $v1)}]
                if {hypot($dx, $dy) >= $space($layer) - 1e-6} continue
                set kind [expr {$u0 <= $x1 && $v0 <= $y1 && $y0 <= $v1 ? "short" : "spacing"}]
                problem "$kind on $layer between $net and $other near ($u0, $v0)"
            }
        }
    }
}

# Write the cell
# The placed devices are flattened before the GDS is written, so that
# Magic generates one thick-oxide marker over each group of thick devices.
proc finish {top} {
    global problems
    check_wiring
    select top cell
    puts "cell box: [box values] (internal units)"
    save ${top}_placed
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
