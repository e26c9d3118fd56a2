# Metal stacks, cut arrays and substrate ties for the RF core

# Cut areas sit inside their metals by the enclosure rules. Magic fills an
# area with cuts itself: Via1 to Via4 at 0.22 um spacing while the area is
# under 1.43 um in one direction, at 0.29 um once it is larger both ways.
# Areas keep 0.2 um from their box edges, so that the arrays of two boxes
# that abut stay a legal distance apart.
proc inset {level} {
    switch $level {
        5 {return 0.35}
        6 {return 0.05}
        default {return 0.2}
    }
}

# metals lo to hi over a box, joined by a cut array at every level between
proc slab {lo hi x1 y1 x2 y2} {
    for {set level $lo} {$level <= $hi} {incr level} {
        rect metal$level $x1 $y1 $x2 $y2
    }
    for {set level $lo} {$level < $hi} {incr level} {
        set d [inset $level]
        rect via$level [expr {$x1 + $d}] [expr {$y1 + $d}] [expr {$x2 - $d}] [expr {$y2 - $d}]
    }
}

# one metal over several boxes
proc plate {layer boxes} {
    foreach item $boxes {
        rect $layer {*}$item
    }
}

# a substrate tie: p+ strip with its contact row and metal1
proc tie {x1 y1 x2 y2} {
    rect ptap $x1 $y1 $x2 $y2
    rect ptapc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect metal1 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}
