# lna_core layout: the RF core drawn by hand from the kit's devices
set out [lindex $argv end]

gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
gds read npn13G2_nx10.gds

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] rf.tcl]

# Kit cells

set cell(r_e) [poly_res rppd 17 0.5]
set cell(r_feed) [poly_res rppd 10 2]
set cell(r_b) [poly_res rppd 1 7.4]
set cell(r_sh) [poly_res rppd 2 1.2]
set cell(r_pdg) [poly_res rppd 0.5 3.3]
set cell(r_osh) [magic::gencell_makecell sg13g2::rsil w 4 l 1 bar 0 guard 0]
set cell(m_pd) [nmos 10 0.45 10]
foreach {key size} {c_30 30 c_be 10 c_out 14 c_tap 5 c_dsh 9.4 c_pdg 20} {
    set cell($key) [magic::gencell_makecell sg13g2::cap_cmim w $size l $size]
}

load lna_core -force
box values 0 0 0 0

# Geometry of the devices
# An npn13G2 bar is given for a cell whose first emitter sits at ex,ey, with
# the collector above the emitters (side 1) or below them (side -1).

proc bar {part ex ey side} {
    lassign [dict get {
        emitter {-0.925 17.575 -0.785 0.77}
        collector {-0.925 17.575 1.02 1.46}
        base {-0.975 17.625 -1.26 -1.02}
    } $part] left right low high
    if {$side < 0} {
        lassign [list [expr {-$high}] [expr {-$low}]] low high
    }
    return [list [expr {$ex + $left}] [expr {$ey + $low}] [expr {$ex + $right}] [expr {$ey + $high}]]
}

proc hbt {name ex ey side} {
    if {$side > 0} {
        place npn13G2_nx10 $name [expr {$ex - 3.28}] [expr {$ey - 3.26}]
    } else {
        place npn13G2_nx10 $name [expr {$ex - 3.28}] [expr {$ey - 3.71}] v
    }
}

# an rppd or rsil placed by its centre; returns its two heads as
# {x1 y1 x2 y2} boxes of metal1, upper head first
proc strip {key name xc yc w l} {
    global cell
    set half [expr {$l / 2.0}]
    set edge [expr {$key eq "r_osh" ? 0.35 : 0.43}]
    place $cell($key) $name [expr {$xc - $w / 2.0}] [expr {$yc - $half - $edge}]
    set heads {}
    foreach sign {1 -1} {
        set near [expr {$yc + $sign * ($half + 0.095)}]
        set far [expr {$yc + $sign * ($half + $edge - 0.045)}]
        lappend heads [list [expr {$xc - $w / 2.0 + 0.02}] [expr {min($near, $far)}] \
            [expr {$xc + $w / 2.0 - 0.02}] [expr {max($near, $far)}]]
    }
    return $heads
}

# a MIM placed by its lower left corner; returns {x1 y1 x2 y2} of its MIM layer
proc mim {key name x y {turn ""}} {
    global cell
    lassign [place $cell($key) $name $x $y $turn] x1 y1 x2 y2
    return [list [expr {$x1 + 0.6}] [expr {$y1 + 0.6}] [expr {$x2 - 0.6}] [expr {$y2 - 0.6}]]
}

# metal1 grown from a bar by the given extent, cut to metal2 over the growth;
# its metal2 starts the given back (um, default 0) from the bar's own edge
proc strap {box side extent {back 0}} {
    lassign $box x1 y1 x2 y2
    if {$side > 0} {
        set y3 [expr {$y1 + $extent}]
        rect metal1 $x1 $y1 $x2 $y3
        rect metal2 $x1 [expr {$y1 + $back}] $x2 $y3
        rect via1 [expr {$x1 + 0.065}] [expr {$y1 + 0.07}] [expr {$x2 - 0.065}] [expr {$y3 - 0.07}]
    } else {
        set y3 [expr {$y2 - $extent}]
        rect metal1 $x1 $y3 $x2 $y2
        rect metal2 $x1 $y3 $x2 [expr {$y2 - $back}]
        rect via1 [expr {$x1 + 0.065}] [expr {$y3 + 0.07}] [expr {$x2 - 0.065}] [expr {$y2 - 0.07}]
    }
}

# The edge of Q1's, Q2's and Q2b's base bars lies 0.235 um from the
# emitter's metal2, both wider than 0.39 um along 18.5 um, so their base
# straps' metal2 stops 0.03 um short of that edge: 0.265 um clear, where M2.e
# asks 0.24 um. Via1 keeps 0.04 um of metal2 there and 0.065 um at its ends
# (V1.c1: 0.05 um on two opposite sides). The bias and vcas strips keep the
# same set-back. The clamps' bases share one metal2 piece with their emitters.
set base_back 0.03

set top 108.0

# Transistor column
# Q1 sits below the top edge with its collector down to Q2 and Q2b, which
# face it. The clamps sit under them, their bases and emitters up to the tank.

set ex1 67.28
set ey1 76.0
set ey2 68.0
set eyc 56.0
set x_q2b 92.88
hbt Q1 $ex1 $ey1 -1
hbt Q2 $ex1 $ey2 1
hbt Q2b $x_q2b $ey2 1
hbt D_cl1 $ex1 $eyc -1
hbt D_cl2 $x_q2b $eyc -1
mark Q1 [expr {$ex1 + 1.5}] $ey1
mark Q2 [expr {$ex1 + 1.5}] $ey2
mark Q2b [expr {$x_q2b + 8.3}] $ey2
mark D_cl1 [expr {$ex1 + 8.3}] $eyc
mark D_cl2 [expr {$x_q2b + 8.3}] $eyc
set x_left [expr {$ex1 - 0.925}]
set x_right [expr {$x_q2b + 17.575}]

# substrate ties
tie 62.85 52.4 63.45 89.4
tie 87.9 52.4 88.5 79.4
tie 113.5 52.4 114.1 71.6

# mid plate between the collectors
strap [bar collector $ex1 $ey1 -1] -1 1.43
foreach x [list $ex1 $x_q2b] {
    strap [bar collector $x $ey2 1] 1 1.43
}
rect metal2 $x_left [expr {$ey2 + 1.02}] $x_right [expr {$ey1 - 1.02}]
rect metal3 $x_left [expr {$ey2 + 1.4}] $x_right [expr {$ey1 - 1.4}]
rect via2 [expr {$x_left + 0.065}] [expr {$ey2 + 1.46}] [expr {$x_right - 0.065}] [expr {$ey1 - 1.46}]
port_label mid metal2 [expr {$ex1 + 8.3}] [expr {$ey1 - 1.8}]

# emit strap to the top edge, with TopMetal above C_be
lassign [bar emitter $ex1 $ey1 -1] x1 y1 x2 y2
rect via2 [expr {$x1 + 0.065}] [expr {$y1 + 0.07}] [expr {$x2 - 0.065}] [expr {$y1 + 1.485}]
slab 3 5 $x1 $y1 $x2 $top
slab 5 7 $x1 93.5 $x2 $top
port_label emit metal3 [expr {$ex1 + 8.3}] $ey1

# bias strip and stack
set base [bar base $ex1 $ey1 -1]
strap $base 1 1.08 $base_back
set y_base [expr {[lindex $base 1] + $base_back}]
rect metal2 44.5 $y_base [lindex $base 2] [expr {$y_base + 3.95}]
slab 2 6 44.5 $y_base 50.5 [expr {$y_base + 3.95}]

# tank plate over Q2, Q2b and the clamps
foreach x [list $ex1 $x_q2b] {
    lassign [bar emitter $x $ey2 1] x1 y1 x2 y2
    rect via2 [expr {$x1 + 0.065}] [expr {$y2 - 1.485}] [expr {$x2 - 0.065}] [expr {$y2 - 0.07}]
    set base [bar base $x $eyc -1]
    strap $base 1 1.08
    lassign [bar emitter $x $eyc -1] x1 y1 x2 y2
    rect metal2 [lindex $base 0] $y1 [lindex $base 2] [expr {[lindex $base 1] + 1.08}]
    rect via2 [expr {$x1 + 0.065}] [expr {$y1 + 0.07}] [expr {$x2 - 0.065}] [expr {[lindex $base 1] + 1.01}]
}
set y_tank [lindex [bar emitter $ex1 $eyc -1] 1]
set y_tank_top [lindex [bar emitter $ex1 $ey2 1] 3]
slab 3 7 $x_left $y_tank $x_right $y_tank_top
port_label tank metal3 [expr {$ex1 + 8.3}] $ey2

# vcas strip and stack
foreach x [list $ex1 $x_q2b] {
    strap [bar base $x $ey2 1] -1 1.08 $base_back
}
set y_vcas [expr {[lindex [bar base $ex1 $ey2 1] 3] - $base_back}]
rect metal2 57.2 [expr {$y_vcas - 3.95}] [lindex [bar base $x_q2b $ey2 1] 2] $y_vcas
slab 2 6 57.2 [expr {$y_vcas - 3.95}] 61.6 $y_vcas

# clamp collectors to feed
foreach x [list $ex1 $x_q2b] {
    strap [bar collector $x $eyc -1] -1 1.43
}
set y_feed [expr {$eyc - 1.02}]
rect metal2 $x_left [expr {$y_feed - 3.98}] $x_right $y_feed
rect metal3 $x_left [expr {$y_feed - 3.98}] 116.0 [expr {$y_tank - 0.62}]
rect via2 [expr {$x_left + 0.065}] [expr {$y_feed - 3.91}] [expr {$x_right - 0.065}] [expr {$y_tank - 0.69}]
slab 3 6 112.2 [expr {$y_feed - 3.98}] 117.0 [expr {$y_feed - 1.5}]

# Input side
# C_in's lower plate reaches the bias stack on metal5, C_be sits on the
# emitter strap with its upper plate across to the same stack on TopMetal1.

lassign [mim c_30 C_in 12.0 54.8] x1 y1 x2 y2
mark C_in [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
rect metal5 43.0 $y_base 50.5 85.0
lassign [mim c_be C_be 69.8 80.5] x1 y1 x2 y2
mark C_be [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
rect metal6 44.5 79.0 [expr {$x1 + 1.1}] [expr {$y2 + 0.6}]

# D_in beside the bias stack
set ex 54.78
set ey 86.21
place npn13G2 D_in [expr {$ex - 3.28}] [expr {$ey - 3.71}] v
mark D_in $ex [expr {$ey + 4.5}]
rect metal1 [expr {$ex - 0.925}] [expr {$ey - 2.21}] [expr {$ex + 0.925}] [expr {$ey - 1.01}]
rect via1 [expr {$ex - 0.86}] [expr {$ey - 2.14}] [expr {$ex + 0.86}] [expr {$ey - 1.08}]
rect metal2 [expr {$ex - 0.925}] [expr {$y_base + 3.9}] [expr {$ex + 0.925}] [expr {$ey - 1.04}]
rect metal1 [expr {$ex - 0.975}] [expr {$ey + 1.02}] [expr {$ex + 0.975}] [expr {$ey + 2.09}]
rect via1 [expr {$ex - 0.91}] [expr {$ey + 1.09}] [expr {$ex + 0.91}] [expr {$ey + 2.02}]
rect metal2 [expr {$ex - 0.975}] [expr {$ey - 0.77}] [expr {$ex + 0.975}] [expr {$ey + 2.09}]
rect metal3 [expr {$ex - 0.975}] [expr {$ey - 0.77}] [expr {$ex1 - 0.8}] [expr {$ey + 2.09}]
rect via2 [expr {$ex - 0.91}] [expr {$ey - 0.7}] [expr {$ex + 0.91}] [expr {$ey + 2.02}]
tie 58.6 82.6 59.2 89.4
tie 50.45 82.6 51.05 89.4
rect metal1 58.6 88.8 63.45 89.4
rect metal1 50.45 89.3 59.2 89.9

# R_b from the base strip, C_ref at its far end
strip r_b R_b 52.5 72.975 1 7.4
mark R_b 54.8 71.0
slab 2 6 51.1 66.6 53.9 69.2
rect metal6 51.1 46.5 53.9 69.2
rect metal6 41.0 46.5 53.9 50.5
lassign [mim c_30 C_ref 12.0 19.0] x1 y1 x2 y2
mark C_ref [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
rect metal6 0 32.0 14.0 36.0
port_label ref metal6 0.5 34.0

# M_pd at the top left
set x_pd 1.96
set y_pd 95.46
place $cell(m_pd) M_pd $x_pd $y_pd
mark M_pd [expr {$x_pd + 4.66}] [expr {$y_pd + 5.59}]
for {set k 0} {$k <= 10} {incr k} {
    set x [expr {$x_pd + 0.51 + $k * 0.83}]
    if {$k % 2 == 0} {
        rect metal2 [expr {$x - 0.1}] [expr {$y_pd - 2.06}] [expr {$x + 0.1}] [expr {$y_pd + 3.1}]
    } else {
        rect metal2 [expr {$x - 0.1}] [expr {$y_pd - 0.32}] [expr {$x + 0.1}] [expr {$y_pd + 3.1}]
        rect metal1 [expr {$x - 0.22}] [expr {$y_pd - 0.32}] [expr {$x + 0.22}] [expr {$y_pd + 0.08}]
        rect metal2 [expr {$x - 0.22}] [expr {$y_pd - 0.32}] [expr {$x + 0.22}] [expr {$y_pd + 0.08}]
        rect via1 [expr {$x - 0.15}] [expr {$y_pd - 0.25}] [expr {$x + 0.15}] [expr {$y_pd + 0.05}]
    }
}
set y_drain [expr {$y_pd - 2.06}]
rect metal2 [expr {$x_pd + 0.3}] [expr {$y_drain - 0.6}] 11.3 $y_drain
slab 2 5 7.5 90.2 11.3 $y_drain
rect metal6 0 90.2 14.0 $y_drain
rect metal6 7.5 84.0 14.0 $y_drain
rect via5 7.85 90.55 10.95 [expr {$y_drain - 0.35}]
port_label in metal6 0.5 92.0

# The gate bar carries metal1 only and the ring leaves no room for pads, so
# one row of cuts runs along the bar itself, as tall as the bar.
set y [expr {$y_pd + 10.81}]
rect via1 [expr {$x_pd + 0.6}] [expr {$y - 0.105}] [expr {$x_pd + 8.72}] [expr {$y + 0.105}]
rect metal2 [expr {$x_pd + 0.45}] [expr {$y - 0.105}] 17.3 107.9
slab 2 6 12.0 103.5 17.3 107.9
rect metal6 17.0 103.5 20.0 107.9

# C_pdg and R_pdg at M_pd's gate
lassign [mim c_pdg C_pdg 18.0 86.8] x1 y1 x2 y2
mark C_pdg [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
lassign [strip r_pdg R_pdg 15.0 96.5 0.5 3.3] upper lower
mark R_pdg 16.5 89.5
rect metal2 [lindex $upper 0] [lindex $upper 1] [lindex $upper 2] 103.6
rect metal2 14.7 94.2 15.3 94.8
rect via2 14.85 94.3 15.15 94.7
rect metal3 0 94.2 15.3 94.8
port_label pd_lv metal3 0.5 94.5

# C_vcas and the vcas port
lassign [mim c_30 C_vcas 56.0 20.0] x1 y1 x2 y2
mark C_vcas [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
rect metal6 57.2 45.0 61.6 $y_vcas
rect metal6 60.0 0 64.0 25.0
port_label vcas metal6 62.0 0.5

# R_E: four strips in two columns. The sense bar between the rows feeds the
# facing heads, with the esense label at its centre. The sense bar and its
# tongue up to Le at the top edge stay on metal1 and metal2, so that the
# outer bars can climb to a plate of metal3 to metal5 over the whole block.
# The vss label sits on the plate's metal3 at its centre, and the plane
# reaches it from above on TopMetal.
set x_re1 101.0
set x_re2 119.4
set y_lo 81.945
set y_hi 99.0
foreach {name x y} [list R_E1 $x_re1 $y_lo R_E2 $x_re2 $y_lo R_E3 $x_re1 $y_hi R_E4 $x_re2 $y_hi] {
    strip r_e $name $x $y 17 0.5
}
set x_mid [expr {($x_re1 + $x_re2) / 2}]
set y_mid [expr {($y_lo + $y_hi) / 2}]
mark R_E $x_mid [expr {$y_hi + 3.5}]
set x1 [expr {$x_re1 - 8.48}]
set x2 [expr {$x_re2 + 8.48}]
set bars [list 75.6 [expr {$y_lo - 0.345}] [expr {$y_lo + 0.345}] [expr {$y_hi - 0.345}] \
    [expr {$y_hi + 0.345}] 107.4]
# The plate is cut by two slits, bridged at mid height, to stay under 30 um.
set cuts [list $x1 [expr {$x_mid - 8.2}] [expr {$x_mid - 7.2}] [expr {$x_mid + 7.2}] \
    [expr {$x_mid + 8.2}] $x2]
foreach {lo hi} $bars side {outer inner outer} {
    set layers {metal1 metal2}
    if {$side eq "outer"} {
        lappend layers metal3
        rect via2 [expr {$x1 + 0.1}] [expr {$lo + 0.1}] [expr {$x2 - 0.1}] [expr {$hi - 0.1}]
    }
    foreach layer $layers {
        rect $layer $x1 $lo $x2 $hi
    }
    rect via1 [expr {$x1 + 0.1}] [expr {$lo + 0.65}] [expr {$x2 - 0.1}] [expr {$hi - 0.65}]
}
foreach {left right} $cuts {
    slab 3 5 $left 75.6 $right 107.4
}
foreach {left right} [lrange $cuts 1 end-1] {
    slab 3 5 $left [expr {$y_mid - 4.5}] $right [expr {$y_mid + 4.5}]
}
foreach layer {metal1 metal2} {
    rect $layer 85.9 [expr {$y_lo + 0.345}] $x1 [expr {$y_hi - 0.345}]
    rect $layer 85.9 [expr {$y_lo + 0.345}] 91.9 $top
}
rect via1 86.1 [expr {$y_lo + 0.545}] 91.7 [expr {$top - 0.2}]
port_label esense metal1 $x_mid $y_mid
port_label vss metal3 $x_mid $y_mid

# The plane's way to the vss label: C_feed1's lower plate, extended left,
# and the plane under it climb to a TopMetal1 and TopMetal2 finger, whose
# only cuts down to the strap sit round the label.
rect metal5 131.0 77.3 138.6 107.4
slab 1 5 131.2 77.3 137.0 107.4
slab 1 2 137.0 77.3 138.5 107.5
rect metal6 98.5 80.0 137.0 100.0
rect via5 131.35 80.35 136.65 99.65
rect metal7 99.0 80.0 137.0 100.0
rect via6 99.05 80.05 136.95 99.95
rect via5 [expr {$x_mid - 6.8}] [expr {$y_mid - 7.0}] [expr {$x_mid + 6.8}] [expr {min($y_mid + 7.0, 99.4)}]

# tank to the top edge
rect metal7 87.0 $y_tank 97.0 $top

# C_out, C_tap, out and det_rf
lassign [mim c_out C_out 114.0 55.3] x1 y1 x2 y2
mark C_out [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
rect metal6 110.0 56.5 116.0 68.5
lassign [mim c_tap C_tap 119.0 46.5] x1 y1 x2 y2
mark C_tap [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
rect metal6 120.0 51.0 124.0 57.0
rect metal5 129.0 57.5 134.5 69.0
slab 5 7 130.5 57.5 134.5 69.0
rect metal7 130.5 59.0 192.0 65.0
rect metal5 125.0 46.5 130.5 52.5
slab 5 7 126.5 47.0 130.5 52.5
rect metal7 126.5 45.5 192.0 49.5

# feed MIMs at the feed port
lassign [mim c_30 C_feed1 138.0 76.8 180] x1 y1 x2 y2
mark C_feed1 [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
lassign [mim c_30 C_feed2 138.0 44.0] x1 y1 x2 y2
mark C_feed2 [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
rect metal6 145.0 74.0 160.0 78.0
rect metal5 140.0 75.0 167.0 77.0
rect metal6 111.0 103.0 139.5 $top
slab 6 7 111.0 103.0 137.5 $top
port_label feed metal7 113.0 [expr {$top - 0.5}]
rect metal6 112.2 41.0 117.0 [expr {$y_feed - 1.5}]
rect metal6 112.2 41.0 145.0 45.0

# R_feed and vcc
lassign [strip r_feed R_feed 177.0 105.93 10 2] upper lower
mark R_feed 177.0 102.0
rect metal2 [expr {[lindex $upper 0] + 0.05}] [lindex $upper 1] [expr {[lindex $upper 2] - 0.05}] $top
port_label vcc metal2 177.0 [expr {$top - 0.4}]
slab 2 6 170.5 101.3 182.0 [lindex $lower 3]
rect metal6 167.0 101.3 172.0 104.6

# The kit's head carries one row of cuts, too few for the core current, so
# each head gets metal1 beyond it with rows of its own.
lassign $upper x1 y1 x2 y2
rect metal1 $x1 $y1 $x2 [expr {$top - 0.05}]
rect via1 [expr {$x1 + 0.18}] [expr {$y2 + 0.185}] [expr {$x2 - 0.18}] [expr {$top - 0.1}]
lassign $lower x1 y1 x2 y2
rect metal1 $x1 [expr {$y1 - 1.145}] $x2 $y2
rect via1 [expr {$x1 + 0.18}] [expr {$y1 - 1.045}] [expr {$x2 - 0.18}] [expr {$y1 - 0.245}]

# C_osh, R_sh, R_osh and C_dsh
lassign [mim c_out C_osh 172.0 53.0] x1 y1 x2 y2
mark C_osh [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
rect metal6 186.0 59.0 192.0 65.0
slab 6 7 187.3 59.0 192.0 65.0
slab 2 7 188.2 59.0 192.0 65.0
port_label out metal7 191.5 62.0
lassign [strip r_sh R_sh 190.0 55.5 2 1.2] upper lower
mark R_sh 190.0 53.0
rect metal2 [lindex $upper 0] [lindex $upper 1] [lindex $upper 2] 59.1
lassign [strip r_osh R_osh 178.0 50.2 4 1] upper lower
mark R_osh 178.0 48.0
rect metal5 176.0 51.5 180.0 53.5
slab 2 5 176.3 50.75 179.7 53.0
lassign [mim c_dsh C_dsh 172.0 37.0] x1 y1 x2 y2
mark C_dsh [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
rect metal6 178.0 43.5 192.0 49.5
slab 6 7 183.0 45.5 192.0 49.5
port_label det_rf metal7 191.5 47.5

# vss plane
# Metal1 and metal2 strips under the decoupling MIMs, whose lower plates
# drop onto them, and links between. Strips stay under 30 um wide, with
# 1 um slits bridged at points. The plane reaches R_E's strap only through
# the finger above the vss label.

proc ground {x1 y1 x2 y2} {
    slab 1 2 $x1 $y1 $x2 $y2
}
foreach item {
    {0.3 0.5 11.3 89.6} {11.3 30.0 12.5 34.0} {27.0 30.0 28.2 34.0}
    {11.3 87.3 18.5 89.6} {12.0 89.6 18.5 93.5}
    {43.7 20.5 55.5 50.4} {42.7 30.0 43.7 33.0} {55.5 30.0 56.5 33.0}
    {71.0 38.0 72.2 42.0}
    {88.5 20.5 138.5 34.5} {88.5 35.5 138.5 50.4} {100.0 34.5 104.0 35.5} {125.0 34.5 129.0 35.5}
    {140.0 74.7 167.0 77.3}
    {168.7 44.5 172.5 47.1} {176.0 47.1 180.0 48.9} {182.1 37.5 191.5 41.0} {189.0 41.0 191.0 53.9}
} {
    ground {*}$item
}
foreach item {
    {18.5 87.3 38.7 107.5}
    {12.5 19.5 27.0 49.7} {28.2 19.5 42.7 49.7}
    {56.5 20.5 71.0 50.4} {72.2 20.5 88.5 50.4}
    {138.5 44.5 153.0 74.7} {154.2 44.5 168.7 74.7}
    {138.5 77.3 153.0 107.5} {154.2 77.3 168.7 107.5}
    {172.5 37.5 182.1 47.1}
} {
    slab 1 5 {*}$item
}
rect metal1 1.9 89.6 2.5 95.5
rect metal1 62.85 50.0 63.45 52.6
rect metal1 87.9 50.0 88.5 52.6
rect metal1 113.5 50.0 114.1 52.6
rect metal1 176.0 48.9 180.0 49.5
rect metal1 189.0 53.9 191.0 54.6

# Output of the build

select top cell
puts "BOUNDS [box values]"
gds write $out
quit -noprompt
