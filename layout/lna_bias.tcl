# lna_bias layout, drawn in Magic from the kit's devices
set out [lindex $argv end]

gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

source [file join [file dirname [info script]] draw.tcl]

# Devices
# Every PMOS on the rail has 10 um fingers of 1 um, so the mirror, the ratio
# device M_ref and the outputs are built from one unit finger.

foreach {key width make} {
    ls_n 4 {nmos 4 0.45}
    ls_p 1 {pmos 1 0.45}
    rail 10 {pmos 10 0.45 20}
    vsw 10 {pmos 10 0.45 10}
    hold_p 0.5 {pmos 0.5 0.45}
    unit 10 {pmos 10 1}
    ref 10 {pmos 10 1 10}
    ip 10 {pmos 10 1 2}
    rep 10 {pmos 10 1 4}
    vcas 10 {pmos 10 1 8}
    kick 4 {pmos 4 0.45}
    switch_n 1 {nmos 1 0.45}
    hold_n 0.5 {nmos 0.5 0.45}
    startoff 0.5 {nmos 0.5 0.45}
    pull 0.3 {magic::gencell_makecell sg13g2::sg13_hv_nmos w 0.3 l 20 guard 0 viagate 0}
    vgen 4 {nmos 4 2}
    det_mirror 10 {nmos 10 2}
    det 2 {nmos 2 0.45}
    r_ptat 1 {poly_res rppd 1 10.1}
    r_m 0.5 {poly_res rppd 0.5 19.2}
    r_ref 2 {poly_res rppd 2 1.72}
    r_v 1 {poly_res rppd 1 2}
    r_rep 1 {poly_res rppd 1 19.135}
    r_hold1 0.5 {poly_res rhigh 0.5 23.665}
    r_hold2 0.5 {poly_res rhigh 0.5 22}
    c_rail 15 {magic::gencell_makecell sg13g2::cap_cmim w 15 l 15}
} {
    set cell($key) [{*}$make]
    set finger($key) $width
    load $cell($key)
    select top cell
    set size($key) [box values]
}

load lna_bias -force
box values 0 0 0 0

# Helpers of this block

# a via array filling a rectangle, both metals 0.06 um larger all round
proc cuts {level x1 y1 x2 y2} {
    set grow 0.06
    foreach layer [list metal$level metal[expr {$level + 1}]] {
        rect $layer [expr {$x1 - $grow}] [expr {$y1 - $grow}] \
            [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    rect via$level $x1 $y1 $x2 $y2
}

# stacked via arrays from metal N up to metal M over one rectangle
proc tower {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        cuts $level $x1 $y1 $x2 $y2
    }
}

# a cell placed with its left edge at x and its centre at height y
# A MOS cell lands 0.77 um off the box that getcell is given, so the cell is
# placed once, measured and placed again.
proc put {key name x y} {
    global cell
    lassign [place $cell($key) $name $x $y] x1 y1 x2 y2
    set dx [expr {$x - $x1}]
    set dy [expr {$y - ($y1 + $y2) / 2.0}]
    if {abs($dx) > 0.001 || abs($dy) > 0.001} {
        select cell $name
        delete
        select clear
        lassign [place $cell($key) $name [expr {$x + $dx}] [expr {$y + $dy}]] x1 y1 x2 y2
    }
    return $x2
}

# source and drain strip positions of a device, drain first
proc strip_list {inst fingers} {
    if {$fingers == 1} {
        return [list [spot $inst/D] [spot $inst/S]]
    }
    lassign [spot $inst/D0] x0 y
    lassign [spot $inst/S1] x1 y
    set list {}
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        lappend list [list [expr {$x0 + $strip * ($x1 - $x0)}] $y]
    }
    return $list
}

# Rows of MOS
# A row has a metal3 band over its centre line for its supply, joined to
# every strip of that net by a column of cuts. Where drains carry a row's
# main current, the supply band keeps below the centre line and the drains
# get a local band above it. Other drains drop on metal2 to the channel below
# the row, and gates rise to the channel above.

set band_full {-2.45 2.45}
set band_low {-2.45 -0.3}
set band_high {0.3 2.45}

# the part of a band that a strip's metal2 covers, or nothing
proc strip_span {key band y} {
    global finger
    set half [expr {0.25 * $finger($key) + 0.01}]
    lassign $band low high
    set y1 [expr {$y + max($low + 0.05, -$half + 0.05)}]
    set y2 [expr {$y + min($high - 0.05, $half - 0.05)}]
    if {$y2 - $y1 < 0.3} {
        return {}
    }
    return [list $y1 $y2]
}

# a strip joined to a band: a column of cuts, or for a short strip a metal2
# stub into the band below the centre line, clear of the gate's drop
proc to_band {key x y band} {
    set span [strip_span $key $band $y]
    if {$span ne {}} {
        lassign $span y1 y2
        rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
        return
    }
    lassign $band low high
    set y_cut [expr {$y + ($low + min($high, -0.3)) / 2.0}]
    vwire metal2 $x $y $y_cut
    via 2 $x $y_cut
}

# one device of a row
# options: tied 0 leaves the guard ring alone, up sends the drain to the
# channel above (a diode), strap puts the drain on the upper band, wide gives
# each drain strip a drop of two cuts
proc hook {row key inst fingers drain gate source args} {
    global rows band_high
    array set option {tied 1 up 0 strap 0 wide 0}
    array set option $args
    lassign $rows($row) y supply below above band

    set strips [strip_list $inst $fingers]
    set first_source {}
    set index 0
    foreach xy $strips {
        lassign $xy x
        set net [expr {$index % 2 ? $source : $drain}]
        if {$index % 2 && $first_source eq {}} {
            set first_source $x
        }
        if {$net eq $supply} {
            to_band $key $x $y $band
        } elseif {!($index % 2) && $option(strap)} {
            to_band $key $x $y $band_high
        } else {
            set chan [expr {!($index % 2) && $option(up) ? $above : $below}]
            if {!($index % 2) && $option(wide)} {
                wide_drop $x $y $chan $net
            } else {
                drop $x $y $chan $net
            }
        }
        incr index
    }
    gate $inst $above $gate

    # guard ring to the source, through a metal2 stub down the first source strip
    if {$option(tied)} {
        lassign [spot $inst/B] x_ring y_ring
        vwire metal2 $first_source $y [expr {$y_ring - 0.35}]
        ring_to_source $inst $fingers
    }

    # local upper band over the strapped drains
    if {$option(strap)} {
        lassign [lindex $strips 0] x_low
        lassign [lindex $strips end] x_high
        lassign $band_high low high
        rect metal3 [expr {$x_low - 0.3}] [expr {$y + $low}] [expr {$x_high + 0.3}] [expr {$y + $high}]
    }
}

# a row of devices from x on the row's centre line; returns the right end
# Each device is {key instance fingers drain gate source ?option value ...?}
# or {gap width}.
proc mos_line {row x gap devices} {
    global rows bounds
    lassign $rows($row) y
    foreach device $devices {
        lassign $device key inst
        if {$key eq "gap"} {
            set x [expr {$x + $inst}]
            continue
        }
        set x_end [put $key $inst $x $y]
        set bounds($inst) [list $x $x_end]
        set x [expr {$x_end + $gap}]
    }
    return $x_end
}

proc mos_hooks {row devices} {
    foreach device $devices {
        if {[lindex $device 0] ne "gap"} {
            hook $row {*}$device
        }
    }
}

# the supply band of a row from x1 to x2
proc supply_band {row x1 x2} {
    global rows
    lassign $rows($row) y supply below above band
    lassign $band low high
    rect metal3 $x1 [expr {$y + $low}] $x2 [expr {$y + $high}]
}

# a channel stacked above height y0: returns the height above its last track
proc stack_channel {name y0 nets} {
    channel $name [expr {$y0 + 1.2}] 1 $nets
    return [expr {$y0 + 1.2 + [llength $nets]}]
}

# a track joined to a vertical metal4 line at x with a 2 by 2 array
proc meet {chan net x} {
    global track span
    set y $track($chan,$net)
    lappend span($chan,$net) $x
    cuts 3 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
}

# a drop of two cuts, for the drops that carry a line's whole current
proc wide_drop {x y chan net} {
    global track span
    set target $track($chan,$net)
    vwire metal2 $x $y $target 0.6
    cuts 2 [expr {$x - 0.15}] [expr {$target - 0.35}] [expr {$x + 0.15}] [expr {$target + 0.35}]
    lappend span($chan,$net) $x
}

# Floor plan
# From the bottom: the npn block with its resistors, the PMOS row on the rail,
# the PMOS row on vcc and the NMOS row. The hold resistors, R_rep and C_rail
# fill the corner left of the npn block. Small signals run on metal3 tracks
# to metal4 trunks at the left edge. The right edge carries vcas, the vss
# spine and ref as metal4 lines, so the lv logic at the left never runs
# beside a line that reaches the core.

set nets {pd_lv pd_lv_b pd_hv pd_hv_b rail hold_top hold_bot start idet
    det_n vcas_g gate loop_out loop_in}
set ports {pd_lv pd_lv_b idet loop_out loop_in}
set left [bus $nets 1.2]
set x0 [expr {$left + 2.0}]

# Channels and centre lines, from the bottom
# The ref track is drawn 1.4 um wide in a slot of three.

set npn_pitch_y 11.0
set cy0 9.0
set cy1 [expr {$cy0 + $npn_pitch_y}]
set cy2 [expr {$cy1 + $npn_pitch_y}]
channel low 3.4 -1 {hold_top hold_bot vcas}
channel array0 [expr {$cy0 - 4.4}] -1 {loop_in}
channel array1 [expr {$cy0 + 4.4}] 1 {gate loop_in loop_out}
channel array2 [expr {$cy1 + 4.4}] 1 {gate loop_out loop_in}

set y [stack_channel nm [expr {$cy2 + 3.7}] {gate bias_sense - ref - loop_out start
    det_n vcas_g}]
set pmos_half 6.36
set rows(m) [list [expr {$y + 1.2 + $pmos_half}] rail nm mp $band_full]
set y [stack_channel mp [expr {[lindex $rows(m) 0] + $pmos_half}] {gate start rail
    pd_hv_b pd_hv hold_top}]
set rows(p) [list [expr {$y + 1.2 + $pmos_half}] vcc mp pn $band_low]
set y [stack_channel pn [expr {[lindex $rows(p) 0] + $pmos_half}] {pd_hv pd_hv_b
    rail hold_bot start idet det_c vcas}]
set nmos_half 6.05
set rows(n) [list [expr {$y + 1.2 + $nmos_half}] vss pn nr $band_full]
set y_top [stack_channel nr [expr {[lindex $rows(n) 0] + $nmos_half}] {pd_lv pd_lv_b
    pd_hv pd_hv_b det_n vcas_g}]
set top_edge [expr {$y_top + 1.0}]

# Row m: PMOS on the rail
# M_ref sits in the common-centroid row of the mirror, in two halves outside
# M_a and M_b, between dummies.

set mirror {
    {kick M_kick 1 loop_out start rail}
    {unit M_sense 1 start gate rail}
    {ip M_ip 2 det_n gate rail}
    {rep M_rep 4 bias_sense gate rail}
    {gap 2.0}
    {unit M_dummy1 1 rail rail rail}
    {ref M_ref_1 10 ref gate rail wide 1}
    {unit M_a1 1 loop_out gate rail}
    {unit M_b1 1 gate gate rail}
    {unit M_b2 1 gate gate rail}
    {unit M_a2 1 loop_out gate rail}
    {ref M_ref_2 10 ref gate rail wide 1}
    {unit M_dummy2 1 rail rail rail}
    {gap 2.0}
    {vcas M_vcas 8 vcas_g gate rail}
}
set x_m_end [mos_line m $x0 1.0 $mirror]
set x_centroid [expr {([lindex $bounds(M_dummy1) 0] + [lindex $bounds(M_dummy2) 1]) / 2.0}]

# Row p: PMOS switches on vcc, M_rail above the centroid so the rail comes
# straight down

lassign $size(rail) x1 y1 x2 y2
set x_rail [expr {$x_centroid - ($x2 - $x1) / 2.0}]
set switches {
    {ls_p M_ls3 1 pd_hv_b pd_hv vcc}
    {ls_p M_ls4 1 pd_hv pd_hv_b vcc}
    {hold_p M_hold1 1 hold_top pd_hv_b vcc}
}
set mains {
    {rail M_rail 20 rail pd_hv vcc strap 1}
    {vsw M_vsw 10 vcas_top pd_hv vcc strap 1}
}
mos_line p $x0 2.0 $switches
set x_p_end [mos_line p $x_rail 2.0 $mains]
lassign $rows(p) y_p
set x_rv [expr {$x_p_end + 2.0}]
put r_v R_v [expr {$x_rv - 0.5}] $y_p

# Row n: NMOS, the level shifter at the left end, the vcas pair at the right

set shifter {
    {ls_n M_ls1 1 pd_hv_b pd_lv vss}
    {ls_n M_ls2 1 pd_hv pd_lv_b vss}
}
set others {
    {switch_n M_railoff 1 rail pd_hv vss}
    {hold_n M_hold2 1 hold_bot pd_hv vss}
    {startoff M_startoff 1 start pd_hv vss}
    {pull M_pull 1 start pd_hv_b vss tied 0}
    {det M_det 1 idet pd_hv_b det_c tied 0}
    {det_mirror M_in_m 1 det_c det_n vss}
    {det_mirror M_in_d 1 det_n det_n vss up 1}
    {vgen M_vd 1 vcas_g vcas_g vss up 1 wide 1}
    {vgen M_vs 1 vcas vcas_g vss wide 1}
}
set x [mos_line n $x0 2.0 $shifter]
set x_n_end [mos_line n [expr {$x + 6.0}] 2.0 $others]

# Right edge lines

set x_dev_end [expr {max($x_m_end, $x_rv + 1.0, $x_n_end)}]
set x_vcas [expr {$x_dev_end + 2.0}]
set x_spine [expr {$x_vcas + 3.5}]
set x_ref [expr {$x_spine + 5.0}]

# The npn block
# Q_a sits in the middle of eight Q_b. A cell's centre sits 3.28 um right of
# and 3.26 um above its Magic corner. The emitters of the Q_b join on
# metal1 through the middle of each cell, between its base and collector
# bars, and R_ptat hangs from that ring. Q_ref's emitter runs on metal1 to
# R_ref, whose lower end is the vss port. R_ptat's lower end sits beside it,
# and the PTAT loop's own return and the spine from the rest of the block
# land there too.

set x_rref $x_spine
set x_qref $x_ref
set x_rptat [expr {$x_rref - 2.5}]
set x_ring_right [expr {$x_rptat - 2.0}]
set npn_pitch_x 9.0
set x_col2 [expr {$x_ring_right - 4.1}]
set x_col0 [expr {$x_col2 - 2 * $npn_pitch_x}]
set x_ring_left [expr {$x_col0 - 4.1}]

set names {{Q_b1 Q_b2 Q_b3} {Q_b4 Q_a Q_b5} {Q_b6 Q_b7 Q_b8}}
set row_y [list $cy0 $cy1 $cy2]
for {set row 0} {$row < 3} {incr row} {
    for {set column 0} {$column < 3} {incr column} {
        set name [lindex $names $row $column]
        set x [expr {$x_col0 + $column * $npn_pitch_x}]
        set y [lindex $row_y $row]
        place npn13G2 $name [expr {$x - 3.28}] [expr {$y - 3.26}]
        set centre($name) [list $x $y]
        set npn_row($name) $row
    }
}
place npn13G2 Q_ref [expr {$x_qref - 3.28}] [expr {$cy0 - 3.26}]

# collector bars up to the channel above, base bars down to the channel below
set above {array1 array2 nm}
set below {array0 array1 array2}
proc npn_taps {name collector base} {
    global centre npn_row above below
    lassign $centre($name) x y
    set row $npn_row($name)
    tap [expr {$x + 0.5}] [expr {$y + 1.23}] [lindex $above $row] $collector
    tap [expr {$x - 0.5}] [expr {$y - 1.24}] [lindex $below $row] $base
}
foreach name {Q_b1 Q_b2 Q_b3 Q_b4 Q_b5 Q_b6 Q_b7 Q_b8} {
    npn_taps $name gate loop_in
}
npn_taps Q_a loop_out loop_out

# ptat_e ring on metal1
set half 0.7
foreach y [list $cy0 $cy2] {
    rect metal1 [expr {$x_ring_left - 0.5}] [expr {$y - $half}] [expr {$x_ring_right + 0.5}] [expr {$y + $half}]
}
rect metal1 [expr {$x_ring_left - 0.5}] [expr {$cy1 - $half}] [expr {$x_col0 + 0.35}] [expr {$cy1 + $half}]
rect metal1 [expr {$x_col2 - 0.35}] [expr {$cy1 - $half}] [expr {$x_ring_right + 0.5}] [expr {$cy1 + $half}]
foreach x [list $x_ring_left $x_ring_right] {
    vwire metal1 $x [expr {$cy0 - $half}] [expr {$cy2 + $half}] 1.4
}

# R_ptat between the ring and R_ref, its lower head level with R_ref's
set y_rptat [expr {$cy0 - 1.1 - 1.14 + 5.33}]
put r_ptat R_ptat [expr {$x_rptat - 0.5}] $y_rptat
lassign [spot R_ptat/R1] x y
rect metal1 $x_ring_right [expr {$y - 0.14}] [expr {$x + 0.49}] [expr {$y + 0.6}]

# PTAT return: Q_a's emitter down the gap right of it on metal2, then on a
# metal1 strap under the array to the port
set y_strap 2.0
set strap_half 1.5
lassign $centre(Q_a) x_a y_a
set x_gap [expr {$x_a + $npn_pitch_x / 2.0}]
rect metal2 [expr {$x_a - 0.5}] [expr {$y_a - 0.5}] [expr {$x_gap + 0.5}] [expr {$y_a + 0.5}]
vwire metal2 $x_gap [expr {$y_a + 0.5}] [expr {$y_strap - 0.6}] 1.0
cuts 1 [expr {$x_gap - 0.4}] [expr {$y_strap - 0.6}] [expr {$x_gap + 0.4}] [expr {$y_strap + 0.6}]
rect metal1 [expr {$x_gap - 2.5}] [expr {$y_strap - $strap_half}] [expr {$x_rref + 1.0}] [expr {$y_strap + $strap_half}]

# Q_ref and R_ref
# The emitter leaves its cell on metal1 between the bars, then widens
# above R_ref's upper head.
set y_rref [expr {$cy0 - 1.1}]
put r_ref R_ref [expr {$x_rref - 1.0}] $y_rref
lassign [spot R_ref/R1] x y_head
rect metal1 [expr {$x_qref - 1.2}] [expr {$cy0 - $half}] [expr {$x_qref + 0.35}] [expr {$cy0 + $half}]
rect metal1 [expr {$x_rref - 0.98}] [expr {$y_head - 0.145}] [expr {$x_qref - 1.2}] [expr {$cy0 + 3.0}]

# R_ref's lower head down to the strap, R_ptat's beside it: the vss port
# is on this pad
lassign [spot R_ref/R2] x y_low
rect metal1 [expr {$x_rref - 0.98}] [expr {$y_strap - $strap_half}] [expr {$x_rref + 0.98}] [expr {$y_low + 0.145}]
rect metal1 [expr {$x_rptat - 0.48}] [expr {$y_low - 0.6}] $x_rref [expr {$y_low + 0.145}]
port_label vss metal1 $x_rref [expr {$y_low - 0.3}]

# the spine lands beside the port, on a tower of arrays
set y_land [expr {$y_strap + 0.1}]
tower 1 4 [expr {$x_rref - 0.8}] [expr {$y_land - 0.7}] [expr {$x_rref + 0.8}] [expr {$y_land + 0.7}]

# Q_ref's collector up to the ref line, which is metal2 and metal4 side by
# side, its base along metal1 to R_m
set ref_left [expr {$x_qref - 0.7}]
set ref_right [expr {$x_qref + 2.8}]
rect metal1 [expr {$x_qref - 0.925}] [expr {$cy0 + 1.01}] [expr {$ref_right + 0.2}] [expr {$cy0 + 3.4}]
tower 1 4 $ref_left [expr {$cy0 + 1.4}] $ref_right [expr {$cy0 + 3.2}]

# R_m in five strips right of Q_ref: ref_b at its lower left end, level with
# Q_ref's base bar, and ref at its upper right end
series r_m R_m 5 [expr {$x_qref + 4.25}] [expr {$cy0 - 1.29}] 2.0
lassign [spot R_m_1/R2] x y
rect metal1 [expr {$x_qref + 0.9}] [expr {$cy0 - 1.26}] [expr {$x + 0.2}] [expr {$cy0 - 1.02}]
rect metal2 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
lassign [spot R_m_5/R1] x y
vwire metal2 $x $y [expr {$y + 1.5}]
cuts 2 [expr {$x - 0.35}] [expr {$y + 1.0}] [expr {$x + 0.35}] [expr {$y + 1.7}]
hwire metal3 [expr {$y + 1.35}] $x_ref $x 0.8
cuts 3 [expr {$x_ref - 0.35}] [expr {$y + 1.0}] [expr {$x_ref + 0.35}] [expr {$y + 1.7}]

# Hold resistors and C_rail left of the npn block, their ends at the bottom

set x [expr {$x0 + 1.0}]
set x [series r_hold1 R_hold1 6 $x 4.0 2.0]
set x [series r_hold2 R_hold2 12 [expr {$x + 1.0}] 4.0 2.0]
terminal R_hold1_1/R2 low vcas
terminal R_hold1_6/R2 low hold_top
terminal R_hold2_1/R2 low vcas
terminal R_hold2_12/R2 low hold_bot

# R_rep in three strips: bias_sense at the top, where its port is, and vss
# at the bottom, on the PTAT strap drawn on to here
set x [series r_rep R_rep 3 [expr {$x + 1.0}] 4.0 2.5]
lassign [spot R_rep_3/R1] x_top y_top
drop $x_top $y_top nm bias_sense
port_label bias_sense metal2 $x_top $y_top
lassign [spot R_rep_1/R2] x_low y
rect metal1 [expr {$x_low - 0.48}] [expr {$y_strap - $strap_half}] [expr {$x_gap - 2.5}] [expr {$y_strap + $strap_half}]
rect metal1 [expr {$x_low - 0.48}] $y_strap [expr {$x_low + 0.48}] [expr {$y + 0.14}]
set x_cap [expr {$x + 3.0 + 8.1}]
set y_cap $cy1
place $cell(c_rail) C_rail [expr {$x_cap - 8.1}] [expr {$y_cap - 8.1}]

# Supply bands and the rail
# The rail band of row m is doubled on metal4, and meets M_rail's drains
# through a metal4 plate over M_rail. C_rail's upper plate reaches that
# plate on TopMetal1.

lassign $rows(n) y_n
lassign $rows(m) y_m
lassign $rows(p) y_p
supply_band n $x0 [expr {$x_spine + 1.5}]
supply_band m $x0 $x_m_end
rect metal4 $x0 [expr {$y_m - 2.45}] $x_m_end [expr {$y_m + 2.45}]
cuts 3 [expr {$x0 + 0.3}] [expr {$y_m - 2.35}] [expr {$x_m_end - 0.3}] [expr {$y_m + 2.35}]
supply_band p $x0 $x_p_end
cuts 3 [expr {$x_spine - 1.3}] [expr {$y_n - 2.35}] [expr {$x_spine + 1.3}] [expr {$y_n + 2.35}]

lassign $bounds(M_rail) x_plate_left x_plate_right
rect metal4 $x_plate_left [expr {$y_m - 2.45}] $x_plate_right [expr {$y_p + 2.45}]
cuts 3 [expr {$x_plate_left + 0.3}] [expr {$y_m - 2.35}] [expr {$x_plate_right - 0.3}] [expr {$y_m + 2.35}]
cuts 3 [expr {$x_plate_left + 0.3}] [expr {$y_p + 0.4}] [expr {$x_plate_right - 0.3}] [expr {$y_p + 2.35}]
meet mp rail $x_centroid

# C_rail's upper plate lands on the rail plate beside the channel's rail cut
set y_rail_land $track(mp,hold_top)
vwire metal6 $x_cap $y_cap [expr {$y_rail_land + 1.0}] 2.0
hwire metal6 $y_rail_land $x_cap [expr {$x_centroid + 1.0}] 2.0
via 5 $x_centroid $y_rail_land
cuts 4 [expr {$x_centroid - 0.35}] [expr {$y_rail_land - 0.35}] [expr {$x_centroid + 0.35}] [expr {$y_rail_land + 0.35}]
hwire metal5 $y_cap [expr {$x_cap + 8.1}] [expr {$x_spine + 1.5}] 2.0
cuts 4 [expr {$x_spine - 1.3}] [expr {$y_cap - 0.8}] [expr {$x_spine + 1.3}] [expr {$y_cap + 0.8}]

# vcc: the band of row p up a wide metal4 and metal5 stub over M_vsw to the
# top edge, so that M_vsw's sources see little of M_rail's current
lassign $bounds(M_vsw) x1 x2
set x_vcc [expr {($x1 + $x2) / 2.0}]
rect metal4 [expr {$x_vcc - 1.5}] [expr {$y_p - 2.45}] [expr {$x_vcc + 1.5}] $top_edge
rect metal5 [expr {$x_vcc - 1.5}] [expr {$y_p - 2.45}] [expr {$x_vcc + 1.5}] $top_edge
cuts 3 [expr {$x_vcc - 1.3}] [expr {$y_p - 2.35}] [expr {$x_vcc + 1.3}] [expr {$y_p - 0.4}]
cuts 4 [expr {$x_vcc - 1.3}] [expr {$y_p - 2.35}] [expr {$x_vcc + 1.3}] [expr {$y_p - 0.4}]
cuts 4 [expr {$x_vcc - 1.3}] [expr {$top_edge - 2.4}] [expr {$x_vcc + 1.3}] [expr {$top_edge - 0.1}]
port_label vcc metal4 $x_vcc [expr {$top_edge - 0.5}]

# vcas_top: M_vsw's upper band across to R_v's upper head, which gets a pad of
# metal1 to metal3 with arrays
set pad 0.9
rect metal3 $x1 [expr {$y_p + 0.3}] [expr {$x_rv + $pad}] [expr {$y_p + 2.45}]
lassign [spot R_v/R1] x y
rect metal1 [expr {$x - 0.48}] [expr {$y - 0.145}] [expr {$x + 0.48}] [expr {$y + 0.5}]
tower 1 3 [expr {$x - $pad + 0.06}] [expr {$y + 0.5}] [expr {$x + $pad - 0.06}] [expr {$y_p + 4.5}]

# vcas: the port on R_v's lower head, then across to the vcas line, which
# runs from M_vs down to the hold resistors
lassign [spot R_v/R2] x y
rect metal1 [expr {$x - 0.48}] [expr {$y - 0.5}] [expr {$x + 0.48}] [expr {$y + 0.145}]
port_label vcas metal1 $x [expr {$y - 0.1}]
set y_vcas [expr {$y_p - 3.6}]
tower 1 3 [expr {$x - $pad + 0.06}] [expr {$y_vcas - 0.8}] [expr {$x + $pad - 0.06}] [expr {$y - 0.5}]
hwire metal3 $y_vcas $x [expr {$x_vcas + 0.5}] 1.2
cuts 3 [expr {$x_vcas - 0.35}] [expr {$y_vcas - 0.45}] [expr {$x_vcas + 0.35}] [expr {$y_vcas + 0.45}]
vwire metal4 $x_vcas $track(low,vcas) $track(pn,vcas) 1.0
meet pn vcas $x_vcas
meet low vcas $x_vcas

# vss spine from the port up to row n
rect metal4 [expr {$x_spine - 1.5}] [expr {$y_land - 0.7}] [expr {$x_spine + 1.5}] [expr {$y_n + 2.45}]

# ref: from M_ref's drains down to Q_ref's collector, on a wide metal3 track
# doubled on metal5
set y_ref $track(nm,ref)
foreach layer {metal2 metal4} {
    rect $layer [expr {$ref_left - 0.06}] [expr {$cy0 + 1.4}] [expr {$ref_right + 0.06}] [expr {$y_ref + 0.7}]
}
lassign $bounds(M_ref_1) x1 x2
hwire metal3 $y_ref $x1 [expr {$ref_right + 0.06}] 1.4
hwire metal5 $y_ref [expr {($x1 + $x2) / 2.0 - 1.0}] [expr {$ref_right + 0.06}] 3.0
foreach half {M_ref_1 M_ref_2} {
    lassign $bounds($half) x1 x2
    set x [expr {($x1 + $x2) / 2.0}]
    tower 3 5 [expr {$x - 0.8}] [expr {$y_ref - 0.6}] [expr {$x + 0.8}] [expr {$y_ref + 0.6}]
}
tower 2 5 $ref_left [expr {$y_ref - 0.6}] $ref_right [expr {$y_ref + 0.6}]
port_label ref metal4 $x_ref [expr {$cy0 + 4.0}]

# Device wiring

mos_hooks m $mirror
mos_hooks p $switches
mos_hooks p $mains
mos_hooks n $shifter
mos_hooks n $others

# M_pull's narrow drain and source need more metal1 than their contacts give,
# and it has no ring, so that metal can grow outwards
foreach {side outward} {D -0.45 S 0.45} {
    lassign [spot M_pull/$side] x y
    rect metal1 $x [expr {$y - 0.105}] [expr {$x + $outward}] [expr {$y + 0.105}]
}

# Names for the layout picture, at the middle of each group's cells

proc mark_group {name cells} {
    set xs {}
    set ys {}
    foreach inst $cells {
        select cell $inst
        lassign [box values] x1 y1 x2 y2
        select clear
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    mark $name [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}] \
        [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
}
mark_group Q_a,Q_b {Q_a Q_b1 Q_b2 Q_b3 Q_b4 Q_b5 Q_b6 Q_b7 Q_b8}
mark_group Q_ref {Q_ref}
mark_group M_ref {M_ref_1}
mark_group M_ref {M_ref_2}
mark_group M_a,M_b {M_a1 M_b1 M_b2 M_a2}
mark_group M_rail {M_rail}
mark_group M_vsw {M_vsw}
mark_group C_rail {C_rail}
mark_group R_m {R_m_1 R_m_5}
mark_group R_hold {R_hold1_1 R_hold2_12}
mark_group R_rep {R_rep_1 R_rep_3}

# Tracks, trunks and port labels, then the GDS

finish $nets $ports $top_edge $out
