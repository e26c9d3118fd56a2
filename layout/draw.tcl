# Drawing procedures shared by the block layouts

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

proc place {cell name x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $cell
    identify $name
    select cell $name
    set bounds [box values]
    select clear
    return $bounds
}
