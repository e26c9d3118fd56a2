# lna_core layout, drawn in Magic: the amplifier row, R_E and C_vcas so far
set out [lindex $argv end]
set here [file dirname [info script]]

gds readonly true
gds read npn13G2_nx10.gds

source [file join $here draw.tcl]

set r_e [magic::gencell_makecell sg13g2::rppd w 40 l 1.5 bar 0 guard 0]
set c_vcas [magic::gencell_makecell sg13g2::cap_cmim w 30 l 30]

load lna_core -force
box values 0 0 0 0

# Amplifier row: Q2, Q1, Q2b
# A cell's first emitter sits 3.28 um right of and 3.26 um above its Magic
# corner, and its ten emitters are 1.85 um apart.

set pitch 25.7
set row_y 40.0
set x 36.0
foreach name {Q2 Q1 Q2b} {
    lassign [place npn13G2_nx10 $name $x $row_y] x1 y1 x2 y2
    set origin($name) [list [expr {$x1 + 3.28}] [expr {$y1 + 3.26}]]
    set x [expr {$x + $pitch}]
}
lassign $origin(Q2) x_q2 y_row
lassign $origin(Q1) x_q1 y_row
lassign $origin(Q2b) x_q2b y_row
set span 16.65
set x_axis [expr {$x_q1 + $span / 2.0}]

# mid: one Metal1 bar along the three collector bars
hwire metal1 [expr {$y_row + 1.24}] [expr {$x_q2 - 0.925}] [expr {$x_q2b + $span + 0.925}] 0.44
box values [snap [expr {$x_axis - 0.1}]] [snap [expr {$y_row + 1.14}]] \
    [snap [expr {$x_axis + 0.1}]] [snap [expr {$y_row + 1.34}]]
label mid c metal1

# Q1 emitter: the Metal2 bar of its ten emitters, labelled on the axis
# A label binds to paint of its own cell, so a patch of Metal2 goes under it.
rect metal2 [expr {$x_axis - 0.3}] [expr {$y_row - 0.3}] [expr {$x_axis + 0.3}] [expr {$y_row + 0.3}]
box values [snap [expr {$x_axis - 0.1}]] [snap [expr {$y_row - 0.1}]] \
    [snap [expr {$x_axis + 0.1}]] [snap [expr {$y_row + 0.1}]]
label emit c metal2

# Q1 base
hwire metal1 [expr {$y_row - 1.14}] [expr {$x_axis - 0.3}] [expr {$x_axis + 0.3}] 0.24
box values [snap [expr {$x_axis - 0.1}]] [snap [expr {$y_row - 1.24}]] \
    [snap [expr {$x_axis + 0.1}]] [snap [expr {$y_row - 1.04}]]
label bias c metal1

# R_E: four strips in a 2 by 2 block under Q1, symmetric about its emitter
# axis. The upper pair has esense on its lower heads, the lower pair on its
# upper heads, and the Kelvin sense is taken on the axis of the bar between.

set y_sense [expr {$y_row - 12.0}]
set gap 2.0
set strips {}
foreach {name side level} {R_E1 -1 1 R_E2 1 1 R_E3 -1 -1 R_E4 1 -1} {
    lassign [place $r_e $name 0 0] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    set left [expr {$side < 0 ? $x_axis - $gap / 2.0 - $width : $x_axis + $gap / 2.0}]
    set bottom [expr {$level > 0 ? $y_sense + 1.5 : $y_sense - 1.5 - $height}]
    select cell $name
    move to [snap $left] [snap $bottom]
    select clear
    lappend strips $name
}

# esense bar on Metal2 through the four inner heads, vss bars on the outer ones
lassign [spot R_E1/R2] x1 y_upper
lassign [spot R_E3/R1] x1 y_lower
lassign [spot R_E1/R1] x1 y_top
lassign [spot R_E3/R2] x1 y_bottom
lassign [spot R_E2/R1] x2 other
set x_left [expr {2 * $x_axis - $x2 - 20.0}]
set x_right [expr {$x2 + 20.0}]
rect metal2 $x_left $y_lower $x_right $y_upper
box values [snap [expr {$x_axis - 0.1}]] [snap [expr {$y_sense - 0.1}]] \
    [snap [expr {$x_axis + 0.1}]] [snap [expr {$y_sense + 0.1}]]
label esense c metal2
foreach y [list $y_top $y_bottom] {
    hwire metal2 $y $x_left $x_right 0.6
}
box values [snap [expr {$x_axis - 0.1}]] [snap [expr {$y_bottom - 0.1}]] \
    [snap [expr {$x_axis + 0.1}]] [snap [expr {$y_bottom + 0.1}]]
label vss c metal2
set x_strap [expr {$x_left + 0.5}]
vwire metal3 $x_strap $y_bottom $y_top 0.4
via 2 $x_strap $y_bottom
via 2 $x_strap $y_top

# C_vcas beside Q2's base
# The base bars leave each cell sideways on Metal1, because the emitters' Metal2
# covers the whole cell above them. Q2b's base joins Q2's on Metal3 under the row.

set y_base [expr {$y_row - 1.14}]
set x_stack [expr {$x_q2 - 4.5}]
set x_far [expr {$x_q2b + $span + 4.5}]
hwire metal1 $y_base $x_stack [expr {$x_q2 + 1.0}] 0.24
hwire metal1 $y_base [expr {$x_q2b + $span - 1.0}] $x_far 0.24
foreach x [list $x_stack $x_far] {
    pad metal1 $x $y_base 0.6
    via 1 $x $y_base
    via 2 $x $y_base
}
set y_link [expr {$y_row - 5.0}]
vwire metal3 $x_stack $y_base $y_link 0.4
vwire metal3 $x_far $y_base $y_link 0.4
hwire metal3 $y_link $x_stack $x_far 0.4

foreach level {3 4 5} {
    via $level $x_stack $y_base
}
lassign [place $c_vcas C_vcas [expr {$x_stack - 38.0}] [expr {$y_base - 16.0}]] x1 y1 x2 y2
hwire metal6 $y_base [expr {($x1 + $x2) / 2.0}] [expr {$x_stack + 1.0}] 2.0
box values [snap [expr {$x_stack - 0.1}]] [snap [expr {$y_base - 0.1}]] \
    [snap [expr {$x_stack + 0.1}]] [snap [expr {$y_base + 0.1}]]
label vcas c metal5

# C_vcas bottom plate to the vss strap
set x_tab [expr {$x2 - 1.0}]
vwire metal5 $x_tab [expr {($y1 + $y2) / 2.0}] $y_bottom 1.0
hwire metal5 $y_bottom $x_tab $x_strap 1.0
via 3 $x_strap $y_bottom
via 4 $x_strap $y_bottom

# Substrate tap on vss under the R_E block
set y_tap [expr {$y_bottom - 2.5}]
pad ptap $x_axis $y_tap 1.2
pad ptapc $x_axis $y_tap 0.3
pad metal1 $x_axis $y_tap 0.6
via 1 $x_axis $y_tap
vwire metal2 $x_axis $y_tap $y_bottom 0.4

select top cell
puts "BOUNDS [box values]"
gds write $out
quit -noprompt
