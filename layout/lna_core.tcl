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
# trunks at the left. The cascode row is wired inside its own channels.

# The RF trunks alternate with quiet ones, and sit 2 um apart, to keep the
# input, mid and tank trunks from coupling.
set nets {in vss bias vcc emit pd_lv esense vcas mid feed tank osh out det_rf pd_gate}
set ports {in bias emit esense mid vcas tank out det_rf vss vcc pd_lv feed}
set left [bus $nets 2.0]

# Row 1: D_in, then Q2, Q1, Q2b, then the clamps
# The Nx 10 cell has its first emitter 3.28 um right of and 3.26 um above its
# Magic corner, and the others at a pitch of 1.85 um.

set y_row 10.0
set ey [expr {$y_row + 3.26}]
channel row_below [expr {$ey - 4.4}] -1 {bias vcas tank emit}
channel row_above [expr {$ey + 4.4}] 1 {emit bias feed tank mid}
set row_top [expr {$ey + 4.4 + 5}]

# an Nx 10 npn, its bars tapped between the emitters, its emitter strap risen
# to its track at three points
proc npn10 {name x collector base emitter} {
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
    foreach k {1 5 8} {
        set xe [expr {$e0 + $k * 1.85}]
        via 3 $xe $ey
        vwire metal4 $xe $ey $::track(row_above,$emitter) 0.6
        land $xe row_above $emitter
    }
    return [expr {$x + 23.21}]
}

# D_in from the kit's Nx 1 cell, base and emitter joined
set x [expr {$left + 2.0}]
place npn13G2 D_in $x $y_row
set xc [expr {$x + 3.28}]
tap [expr {$xc + 0.5}] [expr {$ey + 1.23}] row_above bias
tap [expr {$xc - 0.5}] [expr {$ey - 1.24}] row_below emit
via 2 $xc $ey
via 3 $xc $ey
vwire metal4 $xc $ey $track(row_above,emit) 0.6
land $xc row_above emit

set x [npn10 Q2 [expr {$x + 10.0}] mid vcas tank]
set x_q1 [expr {$x + 3.0}]
set x [npn10 Q1 $x_q1 mid bias emit]
set x [npn10 Q2b [expr {$x + 3.0}] mid vcas tank]
set x [npn10 D_cl1 [expr {$x + 6.0}] feed tank tank]
set x [npn10 D_cl2 [expr {$x + 3.0}] feed tank tank]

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

# Row 3: power-down switch on in

set cursor [mos_row n [expr {$left + 2.0}] $cursor 2.0 {in vss} {pd_gate} {
    {m_pd M_pd 10 in pd_gate vss}
}]

# Row 4: MIM capacitors, top plates up through TopMetal1, bottom plates on metal5
# Each cap's two metal5 lines lie above those of the caps to its left, so that
# no line crosses another cap's metal5.

set caps {
    c_30 C_in in bias
    c_be C_be bias emit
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
    lassign [place $cell($key) $name $x $y_c] x1 y1 x2 y2
    lappend placed [list $x1 $y1 $x2 $y2 $top $bottom]
    set x [expr {$x2 + 4.0}]
}
set caps_top $y_c
foreach item $placed {
    set caps_top [expr {max($caps_top, [lindex $item 3])}]
}
set y_line [expr {$caps_top + 3.0}]
foreach item $placed {
    lassign $item x1 y1 x2 y2 top bottom
    vwire metal5 [expr {$x1 + 1.0}] $y2 [expr {$y_line + 0.5}] 1.0
    hwire metal5 $y_line $trunk($bottom) [expr {$x1 + 1.5}] 1.0
    via 4 $trunk($bottom) $y_line
    lappend attach($bottom) $y_line
    set y_line [expr {$y_line + 1.5}]
    set x_mid [expr {($x1 + $x2) / 2.0}]
    set y_mid [expr {($y1 + $y2) / 2.0}]
    vwire metal6 $x_mid $y_mid [expr {$y_line + 1.0}] 2.0
    via 5 $x_mid $y_line
    hwire metal5 $y_line $trunk($top) $x_mid 1.0
    via 4 $trunk($top) $y_line
    lappend attach($top) $y_line
    set y_line [expr {$y_line + 2.5}]
}
set top_edge [expr {$y_line + 2.0}]

# Tracks, trunks and port labels

trunks $nets $ports $top_edge

select top cell
puts "BOUNDS [box values]"

gds write $out
quit -noprompt
