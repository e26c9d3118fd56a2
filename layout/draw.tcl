# Drawing and routing procedures shared by the drawn blocks

# Drawing helpers

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc pad {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a cut between metal N and N+1, with both metals round it
proc via {level x y} {
    set below metal$level
    set above metal[expr {$level + 1}]
    if {$level == 5} {
        pad metal5 $x $y 1.0
        pad metal6 $x $y 2.0
        pad via5 $x $y 0.8
        return
    }
    pad $below $x $y 0.44
    pad $above $x $y 0.44
    pad via$level $x $y 0.3
}

# cuts from metal N up to metal M at x,y
proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

# a metal5 line from x to the net's trunk at height y
proc to_trunk {net y x {width 1.0}} {
    global trunk attach
    hwire metal5 $y $trunk($net) $x $width
    via 4 $trunk($net) $y
    lappend attach($net) $y
}

# a MIM's upper plate up through TopMetal1 to metal5 at y_line, and on to the trunk
proc top_plate {bounds y_line net} {
    lassign $bounds x1 y1 x2 y2
    set x_mid [expr {($x1 + $x2) / 2.0}]
    vwire metal6 $x_mid [expr {($y1 + $y2) / 2.0}] [expr {$y_line + 1.0}] 2.0
    via 5 $x_mid $y_line
    to_trunk $net $y_line $x_mid
}

# a MIM's lower plate up on metal5 by its left edge to y_line, and on to the trunk
proc bottom_plate {bounds width y_line net} {
    lassign $bounds x1 y1 x2 y2
    vwire metal5 [expr {$x1 + $width}] $y2 $y_line $width
    to_trunk $net $y_line [expr {$x1 + 1.5 * $width}]
}

# lower-left corner of a label, as {x y}
proc spot {name} {
    box values -1000 -1000 -1000 -1000
    findlabel $name
    set where [box values]
    if {[lindex $where 0] == -1000} {
        error "no label $name"
    }
    return [list [lindex $where 0] [lindex $where 1]]
}

# an instance with its Magic corner at x,y, optionally mirrored (getcell's
# orientation, such as v); returns its bounds
proc place {cell name x y {turn ""}} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    if {$turn eq ""} {
        getcell $cell
    } else {
        getcell $cell $turn
    }
    identify $name
    select cell $name
    set bounds [box values]
    select clear
    return $bounds
}

# a name for the layout picture, printed to the log
proc mark {name x y} {
    puts "MARK $name [snap $x] [snap $y]"
}

# Devices

proc hv_mos {type w l fingers} {
    return [magic::gencell_makecell sg13g2::sg13_hv_$type w $w l $l nf $fingers \
        guard 1 conn_gates 1 viagate 0 \
        viasrc 50 viadrn 50]
}
proc pmos {w l {fingers 1}} {
    return [hv_mos pmos $w $l $fingers]
}
proc nmos {w l {fingers 1}} {
    return [hv_mos nmos $w $l $fingers]
}
proc poly_res {kind w l} {
    return [magic::gencell_makecell sg13g2::$kind w $w l $l bar 0 guard 0]
}

# metal4 trunk positions from x = 1 um at the given pitch, returning the x
# where the devices may start, 3 um past the last trunk
proc bus {nets pitch} {
    global trunk
    set index 0
    foreach net $nets {
        set trunk($net) [expr {1.0 + $index * $pitch}]
        incr index
    }
    return [expr {$trunk([lindex $nets end]) + 3.0}]
}

# tracks of a channel, from y0 in steps of 1 um (negative steps go down)
proc channel {name y0 step nets} {
    global track
    set index 0
    foreach net $nets {
        set track($name,$net) [expr {$y0 + $index * $step}]
        incr index
    }
}

# a metal2 drop from x,y to the net's track
proc drop {x y chan net} {
    global track span
    set target $track($chan,$net)
    vwire metal2 $x $y $target
    via 2 $x $target
    lappend span($chan,$net) $x
}

# a metal4 line landing on the net's track
proc land {x chan net} {
    global track span
    via 3 $x $track($chan,$net)
    lappend span($chan,$net) $x
}

# an npn bar tapped at x,y and dropped to the net's track
proc tap {x y chan net} {
    pad metal1 $x $y 0.44
    pad via1 $x $y 0.3
    drop $x $y $chan $net
}

proc terminal {name chan net} {
    lassign [spot $name] x y
    drop $x $y $chan $net
}

# source and drain strips of a device, drains at the even ones
proc strips {inst fingers chan drain source} {
    if {$fingers == 1} {
        terminal $inst/D $chan $drain
        terminal $inst/S $chan $source
        return
    }
    lassign [spot $inst/D0] x0 y
    lassign [spot $inst/S1] x1 y
    set step [expr {$x1 - $x0}]
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set net [expr {$strip % 2 ? $source : $drain}]
        drop [expr {$x0 + $strip * $step}] $y $chan $net
    }
}

# the guard ring joined to the source drop where that crosses it
# The cut sits on the ring's outer half, clear of the lower gate contact.
proc ring_to_source {inst fingers} {
    lassign [spot $inst/B] x y
    lassign [spot $inst/[expr {$fingers == 1 ? "S" : "S1"}]] x other
    rect metal1 [expr {$x - 0.22}] [expr {$y - 0.32}] [expr {$x + 0.22}] [expr {$y + 0.08}]
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.05}]
}

# Gate contacts carry metal1 only, so the gate drop starts with a cut. The
# cut fills the contact bar's height, since the ring leaves no room for a pad.
proc gate {inst chan net} {
    lassign [spot $inst/G] x y
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    drop $x [expr {$y - 0.105}] $chan $net
}

# a MOS device: drains and sources down, gate up
proc mos {inst fingers below above drain gate source {tied 1}} {
    strips $inst $fingers $below $drain $source
    gate $inst $above $gate
    if {$tied} {
        ring_to_source $inst $fingers
    }
}

# a row of cells from x, bottoms at y; returns the highest top
proc row {x y gap cells} {
    global cell
    set top $y
    foreach {key name} $cells {
        if {$key eq "gap"} {
            set x [expr {$x + $name}]
            continue
        }
        lassign [place $cell($key) $name $x $y] x1 y1 x2 y2
        set x [expr {$x2 + $gap}]
        set top [expr {max($top, $y2)}]
    }
    return $top
}

# a row of MOS from x, above cursor, between the channels name_below and
# name_above. Each device is {cell instance fingers drain gate source ?tied?}
# or {gap width}. Returns the cursor above the upper channel.
proc mos_row {name x cursor gap below above devices} {
    set y [expr {$cursor + 2.2 + [llength $below]}]
    channel ${name}_below [expr {$y - 1.2}] -1 $below
    set cells {}
    foreach device $devices {
        lappend cells {*}[lrange $device 0 1]
    }
    set top [row $x $y $gap $cells]
    channel ${name}_above [expr {$top + 1.2}] 1 $above

    foreach device $devices {
        set pins [lassign $device key inst fingers]
        if {$key ne "gap"} {
            mos $inst $fingers ${name}_below ${name}_above {*}$pins
        }
    }
    return [expr {$top + 1.2 + [llength $above]}]
}

# strips side by side, joined head to head, first strip's bottom head first
proc series {key name count x y step} {
    global cell
    set names {}
    for {set strip 1} {$strip <= $count} {incr strip} {
        set inst [expr {$count == 1 ? $name : "${name}_$strip"}]
        place $cell($key) $inst [expr {$x + ($strip - 1) * $step}] $y
        lappend names $inst
    }
    for {set strip 1} {$strip < $count} {incr strip} {
        set head [expr {$strip % 2 ? "R1" : "R2"}]
        lassign [spot [lindex $names [expr {$strip - 1}]]/$head] x1 y1
        lassign [spot [lindex $names $strip]/$head] x2 y2
        hwire metal1 $y1 $x1 $x2 0.28
        hwire metal2 $y1 $x1 $x2 0.36
    }
    return [expr {$x + $count * $step}]
}

# a port label on a small box of the given metal at x,y
proc port_label {net layer x y} {
    box values [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] \
        [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    label $net c $layer
}

# metal3 tracks to their metal4 trunks, and the port labels on the trunks' top ends
# A net with no trunk keeps its tracks local, between its own drops.
proc trunks {nets ports top_edge} {
    global track span trunk attach

    foreach key [array names span] {
        lassign [split $key ,] chan net
        set y $track($chan,$net)
        set x_end [expr {[tcl::mathfunc::max {*}$span($key)] + 0.22}]
        if {![info exists trunk($net)]} {
            hwire metal3 $y [expr {[tcl::mathfunc::min {*}$span($key)] - 0.22}] $x_end 0.4
            continue
        }
        hwire metal3 $y [expr {$trunk($net) - 0.22}] $x_end 0.4
        via 3 $trunk($net) $y
        lappend attach($net) $y
    }
    foreach net $nets {
        if {![info exists attach($net)]} {
            error "net $net reaches no track"
        }
        set low [expr {[tcl::mathfunc::min {*}$attach($net)] - 0.25}]
        set high [expr {[tcl::mathfunc::max {*}$attach($net)] + 0.25}]
        if {[lsearch $ports $net] >= 0} {
            set high [expr {max($high, $top_edge)}]
        }
        vwire metal4 $trunk($net) $low $high 0.5
    }

    # Port labels on the trunks' top ends
    foreach net $ports {
        set x $trunk($net)
        box values [snap [expr {$x - 0.1}]] [snap [expr {$top_edge - 0.5}]] \
            [snap [expr {$x + 0.1}]] [snap [expr {$top_edge - 0.3}]]
        label $net c metal4
    }
}

# the trunks, then the cell's GDS
proc finish {nets ports top_edge out} {
    trunks $nets $ports $top_edge
    select top cell
    puts "BOUNDS [box values]"
    gds write $out
    quit -noprompt
}
