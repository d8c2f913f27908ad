#!/usr/bin/env tclsh
# Oxide watch list generator

set root [file dirname [file dirname [file normalize [info script]]]]
array set option [list \
    -column [file join $root benches oxide_column.spice] \
    -element [file join $root column hcipuf_element.spice] \
    -kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice] \
    -flat hcisa_cell \
    -out [file join $root benches oxide_watch.sp]]
foreach {key value} $argv {
    if {![info exists option($key)] && $key ne "-stress"} {
        puts stderr "oxide_watch: unknown option $key"
        exit 2
    }
    set option($key) $value
}

# Write the stress drain check beside the watch list unless told otherwise
if {![info exists option(-stress)]} {
    set option(-stress) [file join [file dirname $option(-out)] oxide_stress.sp]
}

set thin {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8
    sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__pfet_01v8_lvt}
set thick {sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__pfet_g5v0d10v5}
set passive {sky130_fd_pr__cap_mim_m3_1 sky130_fd_pr__cap_mim_m3_2 sky130_fd_pr__res_generic_po}
set instance xcol

proc fail {message} {
    puts stderr "oxide_watch: $message"
    exit 1
}

# Read a netlist with its includes into subckt definitions
proc read_netlist {path} {
    global subckt ports alias
    if {[catch {open $path} handle]} { fail "cannot read $path" }
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split [string tolower $text] \n] {
        set line [string trim [lindex [split $line ";"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} { fail "$path starts with a continuation line" }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            .include {
                set name [string trim [lindex $words 1] {"'}]
                if {[string match {*$pdk_root*} $name]} continue
                read_netlist [file join [file dirname $path] $name]
            }
            .subckt {
                if {$current ne ""} { fail "$path: .subckt $current has no .ends" }
                set current [lindex $words 1]
                set ports($current) {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0 || $word eq "params:"} break
                    lappend ports($current) $word
                }
                set subckt($current) {}
                set alias($current) {}
            }
            .ends {
                if {$current eq ""} { fail "$path: .ends without .subckt" }
                set current ""
            }
            rsense* {
                # A sense resistor of the benches' column joins an element's
                # net to the column's, so the second takes the first's name.
                if {$current eq ""} continue
                dict set alias($current) [lindex $words 2] [lindex $words 1]
            }
            x* {
                if {$current eq ""} continue
                set nodes {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} break
                    lappend nodes $word
                }
                if {[llength $nodes] < 2} { fail "$path: instance [lindex $words 0] names no subckt" }
                lappend subckt($current) [list [lindex $words 0] [lrange $nodes 0 end-1] [lindex $nodes end]]
            }
        }
    }
    if {$current ne ""} { fail "$path: .subckt $current has no .ends" }
}

# Load kit cells that the column uses but does not define
proc need_kit {name} {
    global subckt option
    if {[info exists subckt($name)]} return
    if {![string match sky130_fd_sc_hd__* $name]} { fail "subckt $name is not defined" }
    read_netlist $option(-kit)
    if {![info exists subckt($name)]} { fail "subckt $name is not in the kit" }
}

# Follow a net of a subckt through its sense resistors
proc resolve {name node} {
    global alias
    set seen {}
    while {[dict exists $alias($name) $node] && $node ni $seen} {
        lappend seen $node
        set node [dict get $alias($name) $node]
    }
    return $node
}

# Walk the hierarchy and collect thin devices as {path d g s b kit}
# kit is 1 for a device inside a kit standard cell and 0 for the project's
# own. Every transistor, thin or thick, also adds its two junctions as
# {node bulk type}, type n or p.
# Inside a drawn cell (-flat) the extracted netlist is flat, so a net of a
# part is named as Magic's match names it (xisolation.k1 becomes xisolation_k1).
proc walk {name path map {separator .} {kit 0}} {
    global subckt ports thin thick passive devices junctions option
    need_kit $name
    set inside [expr {$separator eq "_" || $name eq $option(-flat)}]
    if {[string match sky130_fd_sc_* $name]} { set kit 1 }
    foreach item $subckt($name) {
        lassign $item label nodes child
        set nets {}
        foreach node $nodes {
            set node [resolve $name $node]
            if {[dict exists $map $node]} {
                lappend nets [dict get $map $node]
            } elseif {$node in {0 gnd}} {
                lappend nets 0
            } else {
                lappend nets $path$separator$node
            }
        }
        if {$child in $thin || $child in $thick} {
            if {[llength $nets] != 4} { fail "$path.$label has [llength $nets] terminals" }
            lassign $nets d g s b
            set type [expr {[string match *pfet* $child] ? "p" : "n"}]
            foreach node [list $d $s] {
                if {$node ne $b} { lappend junctions [list $node $b $type] }
            }
            if {$child in $thin} { lappend devices [concat [list $path$separator$label] $nets $kit] }
        } elseif {$child in $passive} {
            continue
        } elseif {[string match sky130_fd_pr__* $child]} {
            fail "$path.$label uses $child, whose oxide class is unknown"
        } else {
            need_kit $child
            if {[llength $nets] != [llength $ports($child)]} {
                fail "$path.$label connects [llength $nets] nets to $child with [llength $ports($child)] ports"
            }
            set inner {}
            foreach port $ports($child) net $nets { dict set inner $port $net }
            if {$inside} {
                walk $child $path$separator$label $inner _ $kit
            } else {
                walk $child $path.$label $inner . $kit
            }
        }
    }
}

read_netlist $option(-column)
read_netlist $option(-element)
if {![info exists subckt(hcipuf_column)]} { fail "no subckt hcipuf_column in $option(-column)" }
set map {}
foreach port $ports(hcipuf_column) { dict set map $port $port }
set devices {}
set junctions {}
walk hcipuf_column $instance $map
if {[llength $devices] == 0} { fail "no thin device found" }

# Find the elements
set elements {}
foreach item $subckt(hcipuf_column) {
    lassign $item label nodes child
    if {$child eq "hcipuf_element"} { lappend elements [string range $label 2 end] }
}
if {[llength $elements] == 0} { fail "the column places no hcipuf_element" }
set elements [lsort -integer $elements]

# Collect the terminal pairs of one group of devices
# The input device of a side (gate on the element's in1 or in2) is marked so
# that the pairs across its drain can be masked during its own stress. Its
# drain-bulk pair is masked too, because with the source near ground it reads
# the stress Vds itself. A pair shared with any other device is never masked.
# With owner own, the devices of kit standard cells are left out.
proc pairs_of {group prefix sides {owner any}} {
    global devices
    set result {}
    foreach device $devices {
        set name [lindex $device 0]
        if {![string match $prefix.* $name]} continue
        if {$group eq "column" && [regexp {^xcol\.xe[0-9]+\.} $name]} continue
        lassign [lrange $device 1 end] d g s b kit
        if {$owner eq "own" && $kit} continue
        set side 0
        if {[dict exists $sides $g] && $d ne $s} { set side [dict get $sides $g] }
        foreach {first second kind} [list $g $s gs $g $d gd $d $s ds $g $b gb $d $b db $s $b sb] {
            if {$first eq $second} continue
            set key [lsort [list $first $second]]
            set masked [expr {$side != 0 && $kind in {gd ds db}} ? $side : 0]
            if {[dict exists $result $key] && [dict get $result $key] != $masked} {
                set masked 0
            }
            dict set result $key $masked
        }
    }
    return $result
}

# Write the pair checks of one group
# strip is a string map that shortens the printed net names. A pair of one
# of the project's own devices (a key of own_pairs) also updates the largest
# own pair, which where names with its element.
proc emit_pairs {handle pairs strip own_pairs where} {
    foreach {key masked} $pairs {
        lassign $key first second
        set label [string map $strip "$first $second"]
        puts $handle "let pair = -1"
        set difference "abs(v($first) - v($second))"
        if {$masked} { append difference " * (1 - side$masked)" }
        puts $handle "let pair = vecmax($difference)"
        puts $handle "let missing = missing + (pair lt 0)"
        puts $handle "if pair > worst"
        puts $handle "  let worst = pair"
        puts $handle "  let worst_time = 1e6 * vecmax(time * ($difference ge pair))"
        puts $handle "  set worst_pair = \"$label\""
        puts $handle "end"
        if {![dict exists $own_pairs $key]} continue
        puts $handle "if pair > own_max"
        puts $handle "  let own_max = pair"
        puts $handle "  let own_time = 1e6 * vecmax(time * ($difference ge pair))"
        puts $handle "  set own_where = \"$where$label\""
        puts $handle "end"
    }
}

# Write the junction checks of one group
proc emit_junctions {handle list strip} {
    foreach junction $list {
        lassign $junction node bulk type
        set label "[string map $strip $node] on [string map $strip $bulk]"
        if {$type eq "p"} {
            set bias "v($node) - v($bulk)"
        } else {
            set bias "v($bulk) - v($node)"
        }
        puts $handle "let bias = -1e30"
        puts $handle "let bias = vecmax($bias)"
        puts $handle "let missing = missing + (bias lt -1e29)"
        puts $handle "if bias > junction_max"
        puts $handle "  let junction_max = bias"
        puts $handle "  let junction_time = 1e6 * vecmax(time * (($bias) ge bias))"
        puts $handle "  set junction_where = \"$label\""
        puts $handle "end"
    }
}

# Name a net of element index as the template does
# Nets inside the element and the column nets that reach this element alone
# (out3 of xe3) take the loop variable, so that every element gives the same
# template.
proc generic {net index} {
    global instance own
    set prefix $instance.xe$index.
    if {[string match $prefix* $net]} {
        return "$instance.xe{\$e}.[string range $net [string length $prefix] end]"
    }
    if {[dict exists $own $net] && [dict get $own $net] == $index
            && [regexp "^(\\D+)$index\$" $net -> stem]} {
        return "$stem{\$e}"
    }
    return $net
}

# Find the column nets that reach one element only
set users {}
foreach item $subckt(hcipuf_column) {
    lassign $item label nodes child
    if {$child ne "hcipuf_element"} continue
    set resolved {}
    foreach node $nodes { lappend resolved [resolve hcipuf_column $node] }
    foreach node [lsort -unique $resolved] { dict lappend users $node [string range $label 2 end] }
}
set own {}
dict for {node list} $users {
    if {[llength $list] == 1} { dict set own $node [lindex $list 0] }
}

# Build one template for every element and check that they agree
# own_template holds the pairs of the project's own devices alone.
set template ""
foreach index $elements {
    set sides [dict create in1 1 in2 2]
    set generic_pairs {}
    foreach {key masked} [pairs_of element $instance.xe$index $sides] {
        set named {}
        foreach net $key { lappend named [generic $net $index] }
        dict set generic_pairs $named $masked
    }
    set generic_own {}
    foreach {key masked} [pairs_of element $instance.xe$index $sides own] {
        set named {}
        foreach net $key { lappend named [generic $net $index] }
        dict set generic_own $named 1
    }
    if {$template eq ""} {
        set template $generic_pairs
        set own_template $generic_own
        set first $index
    } elseif {$generic_pairs ne $template || $generic_own ne $own_template} {
        fail "element xe$index differs from element xe$first"
    }
}
foreach {key masked} $template {
    if {$masked} { set has_side($masked) 1 }
}
if {![info exists has_side(1)] || ![info exists has_side(2)]} {
    fail "no input device on in1 and in2 found in the elements"
}
set column_pairs [pairs_of column $instance {}]
set column_own {}
foreach {key masked} [pairs_of column $instance {} own] { dict set column_own $key 1 }

# Collect the junctions of one group
# The forward bias of a junction is its node above the bulk for p type, and
# below it for n type.
proc junctions_of {group prefix} {
    global junctions
    set result {}
    foreach junction $junctions {
        lassign $junction node bulk type
        set inside [string match $prefix.* $node]
        if {$group eq "column" && [regexp {^xcol\.xe[0-9]+\.} $node]} continue
        if {$group eq "element" && !$inside && ![string match $prefix.* $bulk]} continue
        dict set result [list $node $bulk $type] 1
    }
    return [dict keys $result]
}

# Build one junction template for every element
set junction_template ""
foreach index $elements {
    set named {}
    foreach junction [junctions_of element $instance.xe$index] {
        lassign $junction node bulk type
        lappend named [list [generic $node $index] [generic $bulk $index] $type]
    }
    set named [lsort -unique $named]
    if {$junction_template eq ""} {
        set junction_template $named
    } elseif {$named ne $junction_template} {
        fail "the junctions of element xe$index differ from those of xe$first"
    }
}
set column_junctions {}
foreach junction [junctions_of column $instance] {
    if {![regexp {^xcol\.xe[0-9]+\.} [lindex $junction 0]]} { lappend column_junctions $junction }
}
set column_junctions [lsort -unique $column_junctions]

# Collect the nets to save
set saved [dict create vddh 1]
foreach index $elements {
    dict set saved $instance.xe$index.xcell.g1 1
    dict set saved $instance.xe$index.xcell.g2 1
    foreach {key masked} $template {
        foreach net $key {
            dict set saved [string map [list "{\$e}" $index] $net] 1
        }
    }
}
foreach {key masked} $column_pairs {
    foreach net $key { dict set saved $net 1 }
}
foreach index $elements {
    foreach junction $junction_template {
        foreach net [lrange $junction 0 1] {
            dict set saved [string map [list "{\$e}" $index] $net] 1
        }
    }
}
foreach junction $column_junctions {
    foreach net [lrange $junction 0 1] { dict set saved $net 1 }
}
dict unset saved 0
foreach {key masked} [concat $template $column_pairs] {
    if {"0" in $key} { fail "a thin device touches node 0; tie the column's vss to a named net" }
}

# Write the watch list
# Nets are probed by their hierarchical names and devices are never named, so
# the list still reads a netlist whose devices have been renumbered.
if {[catch {open $option(-out) w} handle]} { fail "cannot write $option(-out)" }
puts $handle "* Oxide watch list of the PUF column"
puts $handle "* Generated by benches/oxide_watch.tcl from the column, element and kit netlists."
puts $handle "* Run the generator again after any netlist change instead of editing this file."
puts $handle ""
puts $handle "* Nets"
set line ".save"
foreach net [lsort [dict keys $saved]] {
    if {[string length $line] > 90} {
        puts $handle $line
        set line "+"
    }
    append line " v($net)"
}
puts $handle $line
puts $handle ""
puts $handle ".control"
puts $handle "let missing = 0"
puts $handle "let oxide_max = -1"
puts $handle "set oxide_where = none"
puts $handle "let own_max = -1"
puts $handle "let own_time = -1"
puts $handle "set own_where = none"
puts $handle ""
puts $handle "* Check each element"
puts $handle "* A side counts as stressed while its own switch is on and the other one is off."
puts $handle "foreach e [join $elements]"
puts $handle "let half = 0.5 * v(vddh)"
puts $handle "let side1 = (v($instance.xe{\$e}.xcell.g1) lt half) * (v($instance.xe{\$e}.xcell.g2) gt half)"
puts $handle "let side2 = (v($instance.xe{\$e}.xcell.g2) lt half) * (v($instance.xe{\$e}.xcell.g1) gt half)"
puts $handle "let worst = -1"
puts $handle "let worst_time = -1"
puts $handle "set worst_pair = none"
emit_pairs $handle $template [list "$instance.xe{\$e}." "" "$instance." ""] $own_template "xe\$e "
puts $handle "echo \"oxide: xe\$e worst pair \$worst_pair at \$&worst V, \$&worst_time us\""
puts $handle "if worst > oxide_max"
puts $handle "  let oxide_max = worst"
puts $handle "  set oxide_where = \"xe\$e \$worst_pair\""
puts $handle "end"
puts $handle "end"
puts $handle ""
puts $handle "* Check the drivers and the column blocks"
puts $handle "let worst = -1"
puts $handle "let worst_time = -1"
puts $handle "set worst_pair = none"
emit_pairs $handle $column_pairs [list "$instance." ""] $column_own ""
puts $handle "echo \"oxide: column blocks worst pair \$worst_pair at \$&worst V, \$&worst_time us\""
puts $handle "if worst > oxide_max"
puts $handle "  let oxide_max = worst"
puts $handle "  set oxide_where = \"\$worst_pair\""
puts $handle "end"
puts $handle ""
puts $handle "* Find the largest junction forward bias"
puts $handle "* Every n junction against its bulk and every p junction against its well."
puts $handle "let junction_max = -1e30"
puts $handle "let junction_time = -1"
puts $handle "set junction_where = none"
puts $handle "foreach e [join $elements]"
emit_junctions $handle $junction_template [list "$instance.xe{\$e}." "xe{\$e}." "$instance." ""]
puts $handle "end"
emit_junctions $handle $column_junctions [list "$instance." ""]
puts $handle "echo \"junction: largest forward bias \$&junction_max V at \$junction_where, \$&junction_time us\""
puts $handle ""
puts $handle "* Fail unless every pair was read"
puts $handle "if missing > 0 or oxide_max < 0 or junction_max < -1e29"
puts $handle "  echo \"error: \$&missing watched pairs could not be read\""
puts $handle "  quit 1"
puts $handle "end"
puts $handle "echo \"oxide: largest pair overall in \$oxide_where\""
puts $handle "let thin_oxide_max_v = oxide_max"
puts $handle ""
puts $handle "* Give the largest pair over the project's own devices"
puts $handle "* Kit standard cells are left out. It is a part of the pairs above, so a"
puts $handle "* reading above the overall figure means a garbled list."
puts $handle "if own_max < 0 or own_max > oxide_max"
puts $handle "  echo \"error: no largest pair over the project's own devices\""
puts $handle "  quit 1"
puts $handle "end"
puts $handle "echo \"own_oxide: largest pair over the project's own devices in \$own_where at \$&own_max V, \$&own_time us\""
puts $handle "let own_oxide_max_v = own_max"
puts $handle ".endc"
close $handle

# Find the selected-side nets of each element
# The input device of a side has its gate on in1 or in2. Its drain and source
# give the stress Vds, and the polarity net of the same side selects it.
set stress_template ""
foreach index $elements {
    set nets {}
    foreach side {1 2} {
        set found {}
        foreach device $devices {
            lassign $device name d g s b
            if {[string match $instance.xe$index.* $name] && $g eq "in$side" && $d ne $s} {
                lappend found [list [generic $d $index] [generic $s $index]]
            }
        }
        if {[llength $found] != 1} {
            fail "element xe$index has [llength $found] input devices on in$side, wanted one"
        }
        set polarity "$instance.xe{\$e}.xcell.p$side"
        if {[lsearch -exact [concat {*}[dict keys $template]] $polarity] < 0} {
            fail "element xe$index has no polarity net xcell.p$side"
        }
        lappend nets {*}[lindex $found 0] $polarity
    }
    if {$stress_template eq ""} {
        set stress_template $nets
    } elseif {$nets ne $stress_template} {
        fail "the input devices of element xe$index differ from those of xe$first"
    }
}
lassign $stress_template drain1 source1 polarity1 drain2 source2 polarity2

# Write the stress drain check
# The bench gives stress_reads (times at which the rail is up), vds_floor and
# vds_ceiling before it includes this list.
if {[catch {open $option(-stress) w} handle]} { fail "cannot write $option(-stress)" }
puts $handle "* Stress drain check of the PUF column"
puts $handle "* Generated by benches/oxide_watch.tcl from the column, element and kit netlists."
puts $handle "* Run the generator again after any netlist change instead of editing this file."
puts $handle ""
puts $handle "* Nets"
set line ".save v(vdd)"
foreach index $elements {
    foreach net [lsort -unique $stress_template] {
        if {[string length $line] > 90} {
            puts $handle $line
            set line "+"
        }
        append line " v([string map [list "{\$e}" $index] $net])"
    }
}
puts $handle $line
puts $handle ""
puts $handle ".control"
puts $handle "* Read the selected drain of every element at each stress reading"
puts $handle "* The side whose polarity net is high is selected, and its drain is read"
puts $handle "* against its source (the tail). A reading that fails keeps its start value."
puts $handle "let vds_outside = 0"
puts $handle "let vds_min = 1e30"
puts $handle "let vds_max = -1e30"
puts $handle "set vds_min_where = none"
puts $handle "set vds_max_where = none"
puts $handle "let reading = 0"
puts $handle "while reading lt length(stress_reads)"
puts $handle "let read_at = stress_reads\[reading\]"
puts $handle "let read_us = 1e6 * read_at"
puts $handle "let vdd_at = -1e30"
puts $handle "meas tran vdd_at find v(vdd) at=\$&read_at"
puts $handle "if vdd_at < -1e29"
puts $handle "  echo \"error: no VDD reading at \$&read_us us\""
puts $handle "  quit 1"
puts $handle "end"
puts $handle "foreach e [join $elements]"
foreach {label net} [list drain1_at $drain1 source1_at $source1 polarity1_at $polarity1 \
        drain2_at $drain2 source2_at $source2 polarity2_at $polarity2] {
    puts $handle "let $label = -1e30"
    puts $handle "meas tran $label find v($net) at=\$&read_at"
}
puts $handle "if drain1_at < -1e29 or source1_at < -1e29 or polarity1_at < -1e29\
    or drain2_at < -1e29 or source2_at < -1e29 or polarity2_at < -1e29"
puts $handle "  echo \"error: xe\$e has no stress reading at \$&read_us us\""
puts $handle "  quit 1"
puts $handle "end"
puts $handle "let polarity = polarity1_at - polarity2_at"
puts $handle "if abs(polarity) < 0.5 * vdd_at"
puts $handle "  echo \"error: xe\$e holds no polarity at \$&read_us us\""
puts $handle "  quit 1"
puts $handle "end"
puts $handle "let selected = drain2_at - source2_at"
puts $handle "set side = 2"
puts $handle "if polarity > 0"
puts $handle "  let selected = drain1_at - source1_at"
puts $handle "  set side = 1"
puts $handle "end"
puts $handle "if selected < vds_min"
puts $handle "  let vds_min = selected"
puts $handle "  set vds_min_where = \"xe\$e side \$side at \$&read_us us\""
puts $handle "end"
puts $handle "if selected > vds_max"
puts $handle "  let vds_max = selected"
puts $handle "  set vds_max_where = \"xe\$e side \$side at \$&read_us us\""
puts $handle "end"
puts $handle "if selected < vds_floor or selected > vds_ceiling"
puts $handle "  echo \"error: xe\$e selected Vds \$&selected V on side \$side at \$&read_us us\""
puts $handle "  let vds_outside = vds_outside + 1"
puts $handle "end"
puts $handle "end"
puts $handle "let reading = reading + 1"
puts $handle "end"
puts $handle ""
puts $handle "* Fail unless every selected drain was inside the window"
puts $handle "if vds_outside > 0 or vds_min > vds_max"
puts $handle "  echo \"error: \$&vds_outside selected drains outside \$&vds_floor to \$&vds_ceiling V\""
puts $handle "  quit 1"
puts $handle "end"
puts $handle "let readings = length(stress_reads)"
puts $handle "echo \"stress: selected Vds \$&vds_min to \$&vds_max V over [llength $elements] elements\
    and \$&readings readings (lowest \$vds_min_where, highest \$vds_max_where)\""
puts $handle ".endc"
close $handle

puts "oxide_watch: [llength $devices] thin devices, [expr {[dict size $template] / 1}] pairs an element,\
    [dict size $column_pairs] column pairs ([dict size $column_own] of the project's own devices),\
    [llength $junction_template] junctions an element,\
    [llength $column_junctions] column junctions, [dict size $saved] nets saved"
