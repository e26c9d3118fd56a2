# lna_core layout, drawn in Magic from the kit's devices
set out [lindex $argv end]

gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
gds read npn13G2_nx10.gds

source [file join [file dirname [info script]] draw.tcl]

# Devices

set cell(r_e) [poly_res rppd 17 0.5]
set cell(r_feed) [poly_res rppd 10 2]
set cell(r_sh) [poly_res rppd 2 1.2]
set cell(r_pdg) [poly_res rppd 0.5 3.3]
set cell(r_osh) [magic::gencell_makecell sg13g2::rsil w 4 l 1 bar 0 guard 0]
set cell(m_pd) [nmos 10 0.45 10]
foreach {key size} {c_30 30 c_be 10 c_out 14 c_tap 5 c_dsh 9.4 c_pdg 20} {
    set cell($key) [magic::gencell_makecell sg13g2::cap_cmim w $size l $size]
}

load lna_core -force
box values 0 0 0 0

# Routing plan
# As in the bias, terminals drop on metal2 to metal3 tracks, which meet metal4
# trunks at the left. The cascode row is wired inside its own channels. The
# input nets (in, bias, emit) have no trunks. They are wired directly under Q1,
# where their ports are labelled.

# The RF trunks alternate with quiet ones, and sit 2 um apart, to keep the
# mid and tank trunks from coupling.
set nets {vss vcc pd_lv esense vcas mid feed tank osh out det_rf pd_gate}
set ports {esense mid vcas tank out det_rf vss vcc pd_lv feed}
set left [bus $nets 2.0]

# Row 1: Q2, Q1, Q2b, then the clamps
# The Nx 10 cell has its first emitter 3.28 um right of and 3.26 um above its
# Magic corner, and the others at a pitch of 1.85 um.

set y_row 10.0
set ey [expr {$y_row + 3.26}]
channel row_below [expr {$ey - 4.4}] -1 {bias vcas tank}
channel row_above [expr {$ey + 4.4}] 1 {feed tank mid}
set row_top [expr {$ey + 4.4 + 3}]

# an Nx 10 npn, its bars tapped between the emitters, its emitter strap risen
# to its track at three points unless the caller wires it
proc npn10 {name x collector base {emitter ""}} {
    global ey
    place npn13G2_nx10 $name $x [expr {$ey - 3.26}]
    set e0 [expr {$x + 3.28}]
    for {set k 0} {$k < 10} {incr k} {
        set xe [expr {$e0 + $k * 1.85}]
        via 2 $xe $ey
        if {$k < 9} {
            set xm [expr {$xe + 0.925}]
            tap $xm [expr {$ey + 1.23}] row_above $collector
            tap $xm [expr {$ey - 1.24}] row_below $base
        }
    }
    hwire metal3 $ey [expr {$e0 - 0.22}] [expr {$e0 + 16.87}] 0.6
    if {$emitter ne ""} {
        foreach k {1 5 8} {
            set xe [expr {$e0 + $k * 1.85}]
            via 3 $xe $ey
            vwire metal4 $xe $ey $::track(row_above,$emitter) 0.6
            land $xe row_above $emitter
        }
    }
    return [expr {$x + 23.21}]
}

set x [npn10 Q2 [expr {$left + 2.0}] mid vcas tank]
set x_q1 [expr {$x + 3.0}]
set x [npn10 Q1 $x_q1 mid bias]
set x [npn10 Q2b [expr {$x + 3.0}] mid vcas tank]
set x [npn10 D_cl1 [expr {$x + 6.0}] feed tank tank]
set x [npn10 D_cl2 [expr {$x + 3.0}] feed tank tank]

# Input block under Q1: M_pd, C_in, C_be, D_in
# C_in's right edge sits under Q1's second and third emitters, where the base
# track drops on metal5 into C_in's lower plate. C_be lies under the right
# half of Q1, whose emitter strap drops on metal4 to C_be's lower plate.

set e0 [expr {$x_q1 + 3.28}]
channel input_above [expr {$track(row_below,tank) - 1.0}] -1 {pd_gate}
set block_top [expr {$track(input_above,pd_gate) - 1.2}]

set x_in [expr {$e0 + 4.5 - 31.2}]
lassign [place $cell(c_30) C_in $x_in [expr {$block_top - 31.2}]] in_x1 in_y1 in_x2 in_y2
lassign [place $cell(c_be) C_be [expr {$in_x2 + 3.0}] [expr {$block_top - 11.2}]] \
    be_x1 be_y1 be_x2 be_y2

# base track into C_in's lower plate, and C_be's upper plate over to it
set y_bias $track(row_below,bias)
foreach k {1 2} {
    set xe [expr {$e0 + $k * 1.85}]
    stack 3 5 $xe $y_bias
    lappend span(row_below,bias) $xe
}
rect metal5 [expr {$e0 + 1.35}] [expr {$in_y2 - 0.5}] [expr {$e0 + 4.2}] [expr {$y_bias + 0.5}]
set x_strap [expr {$e0 + 2.775}]
set y_bridge [expr {$block_top + 2.5}]
set be_mid [expr {($be_x1 + $be_x2) / 2.0}]
vwire metal6 $be_mid [expr {($be_y1 + $be_y2) / 2.0}] [expr {$y_bridge + 1.0}] 2.0
hwire metal6 $y_bridge $x_strap $be_mid 2.0
via 5 $x_strap $y_bridge
port_label bias metal5 $x_strap [expr {$y_bridge - 1.5}]

# emitter strap down to C_be's lower plate, and D_in's emitter to the same bar
set y_emit [expr {$be_y2 + 0.5}]
set x_din [expr {$be_x2 + 2.5}]
place npn13G2 D_in $x_din [expr {$block_top - 6.97}]
set xc [expr {$x_din + 3.28}]
set yc [expr {$block_top - 6.97 + 3.26}]
rect metal5 [expr {$e0 + 10.6}] [expr {$be_y2 - 0.5}] [expr {$e0 + 15.3}] [expr {$be_y2 + 1.0}]
foreach k {6 8} {
    set xe [expr {$e0 + $k * 1.85}]
    via 3 $xe $ey
    vwire metal4 $xe $y_emit $ey 0.6
    via 4 $xe $y_emit
}
hwire metal4 $y_emit [expr {$e0 + 6 * 1.85}] $xc 0.6
vwire metal4 $xc $yc $y_emit 0.6
port_label emit metal4 $xc $y_emit

# D_in: collector to the base track, base joined to the emitter on metal2
tap [expr {$xc + 0.5}] [expr {$yc + 1.23}] row_below bias
pad metal1 [expr {$xc - 0.5}] [expr {$yc - 1.24}] 0.44
pad via1 [expr {$xc - 0.5}] [expr {$yc - 1.24}] 0.3
rect metal2 [expr {$xc - 0.72}] [expr {$yc - 1.46}] [expr {$xc - 0.28}] [expr {$yc + 0.22}]
rect metal2 [expr {$xc - 0.72}] [expr {$yc - 0.22}] [expr {$xc + 0.22}] [expr {$yc + 0.22}]
stack 2 4 $xc $yc

# M_pd at the left of C_in, its drains up to C_in's upper plate on TopMetal1
place $cell(m_pd) M_pd [expr {$in_x1 - 4.0 - 9.78}] [expr {$block_top - 11.64}]
channel input_below [expr {$block_top - 11.64 - 1.2}] -1 {in vss}
mos M_pd 10 input_below input_above in pd_gate vss
set x_stack [expr {$in_x1 - 1.5}]
set y_in $track(input_below,in)
stack 3 6 $x_stack $y_in
lappend span(input_below,in) $x_stack
hwire metal6 $y_in $x_stack [expr {($in_x1 + $in_x2) / 2.0}] 2.0
port_label in metal6 $x_stack $y_in

# Row 2: resistors, R_E's four strips centred on Q1

set below {vss vcc pd_gate}
set y_res [expr {$row_top + 2.2 + [llength $below]}]
channel res_below [expr {$y_res - 1.2}] -1 $below
set x_centre [expr {$x_q1 + 3.28 + 8.325}]
set x [expr {$x_centre - 2 * 17.0 - 1.5 * 2.0}]
foreach name {R_E1 R_E2 R_E3 R_E4} {
    place $cell(r_e) $name $x $y_res
    set x [expr {$x + 19.0}]
}
set x [expr {$x + 2.0}]
foreach {key name} {r_feed R_feed r_sh R_sh r_osh R_osh r_pdg R_pdg} {
    lassign [place $cell($key) $name $x $y_res] x1 y1 x2 y2
    set x [expr {$x2 + 3.0}]
}
set res_top [expr {$y_res + 4.2}]
set above {esense feed out osh pd_lv}
channel res_above [expr {$res_top + 1.2}] 1 $above
set cursor [expr {$res_top + 1.2 + [llength $above]}]

foreach name {R_E1 R_E2 R_E3 R_E4} {
    terminal $name/R1 res_above esense
    terminal $name/R2 res_below vss
}
terminal R_feed/R1 res_above feed
terminal R_feed/R2 res_below vcc
terminal R_sh/R1 res_above out
terminal R_sh/R2 res_below vss
terminal R_osh/R1 res_above osh
terminal R_osh/R2 res_below vss
terminal R_pdg/R1 res_above pd_lv
terminal R_pdg/R2 res_below pd_gate

# Row 3: MIM capacitors, top plates up through TopMetal1, bottom plates on metal5
# Each cap's two metal5 lines lie above those of the caps to its left, so that
# no line crosses another cap's metal5.

set caps {
    c_30 C_vcas vcas vss
    c_out C_out tank out
    c_out C_osh out osh
    c_tap C_tap tank det_rf
    c_dsh C_dsh det_rf vss
    c_30 C_feed1 feed vss
    c_30 C_feed2 feed vss
    c_pdg C_pdg pd_gate vss
}
set y_c [expr {$cursor + 2.0}]
set x [expr {$left + 2.0}]
set placed {}
foreach {key name top bottom} $caps {
    set bounds [place $cell($key) $name $x $y_c]
    lappend placed [list $bounds $top $bottom]
    set x [expr {[lindex $bounds 2] + 4.0}]
}
set caps_top $y_c
foreach item $placed {
    set caps_top [expr {max($caps_top, [lindex $item 0 3])}]
}
set y_line [expr {$caps_top + 3.0}]
foreach item $placed {
    lassign $item bounds top bottom
    bottom_plate $bounds 1.0 $y_line $bottom
    set y_line [expr {$y_line + 1.5}]
    top_plate $bounds $y_line $top
    set y_line [expr {$y_line + 2.5}]
}
set top_edge [expr {$y_line + 2.0}]

# Tracks, trunks and port labels, then the GDS

finish $nets $ports $top_edge $out
