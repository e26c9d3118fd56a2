# lna_bias layout, drawn in Magic from the kit's devices
set out [lindex $argv end]

gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

source [file join [file dirname [info script]] draw.tcl]

# Devices

set cell(ls_n) [nmos 4 0.45]
set cell(ls_p) [pmos 1 0.45]
set cell(rail) [pmos 10 0.45 20]
set cell(switch_n) [nmos 1 0.45]
set cell(mirror) [pmos 10 1]
set cell(unit) [pmos 20 1]
set cell(ref) [pmos 20 1 10]
set cell(vcas) [pmos 20 1 4]
set cell(rep) [pmos 20 1 2]
set cell(sense) [pmos 10 1]
set cell(pull) [magic::gencell_makecell sg13g2::sg13_hv_nmos w 0.3 l 20 guard 0 viagate 0]
set cell(startoff) [nmos 0.5 0.45]
set cell(kick) [pmos 4 0.45]
set cell(vsw) [pmos 10 0.45 10]
set cell(vgen) [nmos 4 2]
set cell(hold_p) [pmos 0.5 0.45]
set cell(hold_n) [nmos 0.5 0.45]
set cell(det_mirror) [nmos 10 2]
set cell(det) [nmos 2 0.45]
set cell(r_ptat) [poly_res rppd 1 10.1]
set cell(r_m) [poly_res rppd 0.5 24]
set cell(r_ref) [poly_res rppd 2 1.72]
set cell(r_b) [poly_res rppd 1 7.4]
set cell(r_v) [poly_res rppd 1 2]
set cell(r_rep) [poly_res rppd 1 28.7]
set cell(r_hold1) [poly_res rhigh 0.5 28.4]
set cell(r_hold2) [poly_res rhigh 0.5 24]
set cell(c_rail) [magic::gencell_makecell sg13g2::cap_cmim w 15 l 15]
set cell(c_ref) [magic::gencell_makecell sg13g2::cap_cmim w 30 l 30]

load lna_bias -force
box values 0 0 0 0

# Routing plan
# Every row has a channel of metal3 tracks above and below it. A terminal drops
# on metal2 to its net's track, and each track meets its net's metal4 trunk in
# the bus at the left.

set nets {vcc vss pd_lv pd_lv_b bias vcas idet bias_sense loop_out loop_in
    pd_hv pd_hv_b rail gate ptat_e start ref ref_b ref_e vcas_top vcas_g
    hold_top hold_bot det_n det_c}
set ports {vcc vss pd_lv pd_lv_b bias vcas idet bias_sense loop_out loop_in}
set index 0
foreach net $nets {
    set trunk($net) [expr {1.0 + $index * 1.2}]
    incr index
}
set left [expr {$trunk([lindex $nets end]) + 3.0}]


# Row 1: npn array with Q_a in the middle of eight Q_b, and Q_ref
# A cell's centre sits 3.28 um right of and 3.26 um above its Magic corner.

set npn_x 9.0
set npn_y 13.0
set array_y 8.0
set names {{Q_b6 Q_b7 Q_b8} {Q_b4 Q_a Q_b5} {Q_b1 Q_b2 Q_b3}}
for {set row 0} {$row < 3} {incr row} {
    for {set column 0} {$column < 3} {incr column} {
        set name [lindex $names $row $column]
        set x [expr {$left + 2.0 + $column * $npn_x}]
        set y [expr {$array_y + $row * $npn_y}]
        place npn13G2 $name $x $y
        set centre($name) [list [expr {$x + 3.28}] [expr {$y + 3.26}]]
        set npn_row($name) $row
    }
}
set x_ref [expr {$left + 2.0 + 3 * $npn_x + 4.0}]
place npn13G2 Q_ref $x_ref [expr {$array_y + $npn_y}]
set centre(Q_ref) [list [expr {$x_ref + 3.28}] [expr {$array_y + $npn_y + 3.26}]]
set npn_row(Q_ref) 1

set centre_y [expr {$array_y + 3.26}]
channel array0 [expr {$centre_y - 4.4}] -1 {loop_in ptat_e}
channel array1 [expr {$centre_y + 4.4}] 1 {gate loop_in loop_out ref_b ref_e}
channel array2 [expr {$centre_y + $npn_y + 4.4}] 1 {gate loop_out loop_in ref}
channel array3 [expr {$centre_y + 2 * $npn_y + 4.4}] 1 {gate}
set array_top [expr {$centre_y + 2 * $npn_y + 5.4}]

# collector bar above the emitter, base bar below, each dropped to a channel
proc npn_wires {name collector base} {
    global centre npn_row
    lassign $centre($name) x y
    set row $npn_row($name)
    foreach {dx dy chan net} [list 0.5 1.23 array[expr {$row + 1}] $collector -0.5 -1.24 array$row $base] {
        pad metal1 [expr {$x + $dx}] [expr {$y + $dy}] 0.44
        pad via1 [expr {$x + $dx}] [expr {$y + $dy}] 0.3
        drop [expr {$x + $dx}] [expr {$y + $dy}] $chan $net
    }
}
foreach name {Q_b1 Q_b2 Q_b3 Q_b4 Q_b5 Q_b6 Q_b7 Q_b8} {
    npn_wires $name gate loop_in
    lassign $centre($name) x y
    via 2 $x $y
    via 3 $x $y
}
npn_wires Q_a loop_out loop_out
npn_wires Q_ref ref ref_b

# Q_b emitters: a metal4 ring through the outer eight, down to its track
lassign $centre(Q_b6) x_low y_low
lassign $centre(Q_b3) x_high y_high
hwire metal4 $y_low $x_low $x_high 0.6
hwire metal4 $y_high $x_low $x_high 0.6
vwire metal4 $x_low $y_low $y_high 0.6
vwire metal4 $x_high $y_low $y_high 0.6
vwire metal4 [expr {$x_low + 2.0}] $track(array0,ptat_e) $y_low 0.6
land [expr {$x_low + 2.0}] array0 ptat_e

# Q_a emitter to vss on metal5, over the ring
lassign $centre(Q_a) x y
via 2 $x $y
via 3 $x $y
via 4 $x $y
hwire metal5 $y $trunk(vss) $x 0.6
via 4 $trunk(vss) $y
lappend attach(vss) $y

# Q_ref emitter down to its track
lassign $centre(Q_ref) x y
drop [expr {$x + 0.5}] $y array1 ref_e

# Row 2: resistors, long ones as strips in series

set below {vss bias vcas bias_sense ref ref_b}
set y_res [expr {$array_top + 2.2 + [llength $below]}]
channel res_below [expr {$y_res - 1.2}] -1 $below
set x [expr {$left + 2.0}]
set x [series r_ptat R_ptat 1 $x $y_res 3.0]
set x [series r_ref R_ref 1 $x $y_res 4.0]
set x [series r_b R_b 1 $x $y_res 3.0]
set x [series r_v R_v 1 $x $y_res 3.0]
set x [series r_rep R_rep 2 $x $y_res 2.5]
set x [series r_m R_m 4 [expr {$x + 1.0}] $y_res 2.0]
set x [series r_hold1 R_hold1 5 [expr {$x + 1.0}] $y_res 2.0]
set x [series r_hold2 R_hold2 11 [expr {$x + 1.0}] $y_res 2.0]
set res_top [expr {$y_res + 31.0}]
set above {ptat_e ref_e ref vcas_top hold_top hold_bot}
channel res_above [expr {$res_top + 1.2}] 1 $above
set cursor [expr {$res_top + 1.2 + [llength $above]}]

terminal R_ptat/R1 res_above ptat_e
terminal R_ptat/R2 res_below vss
terminal R_ref/R1 res_above ref_e
terminal R_ref/R2 res_below vss
terminal R_b/R1 res_above ref
terminal R_b/R2 res_below bias
terminal R_v/R1 res_above vcas_top
terminal R_v/R2 res_below vcas
terminal R_rep_1/R2 res_below bias_sense
terminal R_rep_2/R2 res_below vss
terminal R_m_1/R2 res_below ref
terminal R_m_4/R2 res_below ref_b
terminal R_hold1_1/R2 res_below vcas
terminal R_hold1_5/R1 res_above hold_top
terminal R_hold2_1/R2 res_below vcas
terminal R_hold2_11/R1 res_above hold_bot

# Row 3: NMOS, the start-up pair apart at the right

set below {vss pd_hv_b pd_hv rail hold_bot vcas_g vcas det_n det_c idet start}
set y_n [expr {$cursor + 2.2 + [llength $below]}]
channel n_below [expr {$y_n - 1.2}] -1 $below
set n_top [row [expr {$left + 2.0}] $y_n 2.0 {
    ls_n M_ls1 ls_n M_ls2 switch_n M_railoff hold_n M_hold2
    vgen M_vd vgen M_vs det_mirror M_in_d det_mirror M_in_m det M_det
    gap 8.0 pull M_pull startoff M_startoff}]
set above {pd_lv pd_lv_b pd_hv vcas_g det_n pd_hv_b}
channel n_above [expr {$n_top + 1.2}] 1 $above
set cursor [expr {$n_top + 1.2 + [llength $above]}]

mos M_ls1 1 n_below n_above pd_hv_b pd_lv vss
mos M_ls2 1 n_below n_above pd_hv pd_lv_b vss
mos M_railoff 1 n_below n_above rail pd_hv vss
mos M_hold2 1 n_below n_above hold_bot pd_hv vss
mos M_vd 1 n_below n_above vcas_g vcas_g vss
mos M_vs 1 n_below n_above vcas vcas_g vss
mos M_in_d 1 n_below n_above det_n det_n vss
mos M_in_m 1 n_below n_above det_c det_n vss
mos M_det 1 n_below n_above idet pd_hv_b det_c 0
mos M_pull 1 n_below n_above start pd_hv_b vss 0

# M_pull's narrow drain and source need more metal1 than their contacts give,
# and it has no ring, so that metal can grow outwards
foreach {side outward} {D -0.45 S 0.45} {
    lassign [spot M_pull/$side] x y
    rect metal1 $x [expr {$y - 0.105}] [expr {$x + $outward}] [expr {$y + 0.105}]
}
mos M_startoff 1 n_below n_above start pd_hv vss

# Row 4: PMOS mirror on rail, M_a and M_b as A B B A between dummies

set below {rail loop_out gate det_n bias_sense vcas_g ref start}
set y_m [expr {$cursor + 2.2 + [llength $below]}]
channel m_below [expr {$y_m - 1.2}] -1 $below
set m_top [row [expr {$left + 2.0}] $y_m 3.0 {
    mirror M_dummy1 mirror M_a1 mirror M_b1 mirror M_b2 mirror M_a2 mirror M_dummy2
    unit M_ip rep M_rep vcas M_vcas ref M_ref
    gap 8.0 sense M_sense kick M_kick}]
set above {gate start rail}
channel m_above [expr {$m_top + 1.2}] 1 $above
set cursor [expr {$m_top + 1.2 + [llength $above]}]

mos M_dummy1 1 m_below m_above rail rail rail
mos M_a1 1 m_below m_above loop_out gate rail
mos M_b1 1 m_below m_above gate gate rail
mos M_b2 1 m_below m_above gate gate rail
mos M_a2 1 m_below m_above loop_out gate rail
mos M_dummy2 1 m_below m_above rail rail rail
mos M_ip 1 m_below m_above det_n gate rail
mos M_rep 2 m_below m_above bias_sense gate rail
mos M_vcas 4 m_below m_above vcas_g gate rail
mos M_ref 10 m_below m_above ref gate rail
mos M_sense 1 m_below m_above start gate rail
mos M_kick 1 m_below m_above loop_out start rail

# Row 5: PMOS switches on vcc

set below {vcc pd_hv_b pd_hv rail vcas_top hold_top}
set y_p [expr {$cursor + 2.2 + [llength $below]}]
channel p_below [expr {$y_p - 1.2}] -1 $below
set p_top [row [expr {$left + 2.0}] $y_p 3.0 {
    ls_p M_ls3 ls_p M_ls4 rail M_rail vsw M_vsw hold_p M_hold1}]
set above {pd_hv pd_hv_b}
channel p_above [expr {$p_top + 1.2}] 1 $above
set cursor [expr {$p_top + 1.2 + [llength $above]}]

mos M_ls3 1 p_below p_above pd_hv_b pd_hv vcc
mos M_ls4 1 p_below p_above pd_hv pd_hv_b vcc
mos M_rail 20 p_below p_above rail pd_hv vcc
mos M_vsw 10 p_below p_above vcas_top pd_hv vcc
mos M_hold1 1 p_below p_above hold_top pd_hv_b vcc

# Row 6: MIM capacitors, top plates up through TopMetal1, bottom plates on metal5
# C_rail's lines pass above C_ref, so that no metal5 line crosses a plate.

set y_c [expr {$cursor + 2.0}]
lassign [place $cell(c_ref) C_ref [expr {$left + 2.0}] $y_c] x1 y1 x2 y2
set ref_top $y2
set x_mid [expr {($x1 + $x2) / 2.0}]
set y_mid [expr {($y1 + $y2) / 2.0}]
hwire metal5 $y_mid $trunk(vss) $x1 2.0
via 4 $trunk(vss) $y_mid
lappend attach(vss) $y_mid
set y_line [expr {$y2 + 2.5}]
vwire metal6 $x_mid $y_mid [expr {$y_line + 1.0}] 2.0
via 5 $x_mid $y_line
hwire metal5 $y_line $trunk(ref) $x_mid 1.0
via 4 $trunk(ref) $y_line
lappend attach(ref) $y_line

lassign [place $cell(c_rail) C_rail [expr {$x2 + 4.0}] $y_c] x1 y1 x2 y2
set x_mid [expr {($x1 + $x2) / 2.0}]
set y_mid [expr {($y1 + $y2) / 2.0}]
set y_line [expr {$ref_top + 8.0}]
vwire metal6 $x_mid $y_mid [expr {$y_line + 1.0}] 2.0
via 5 $x_mid $y_line
hwire metal5 $y_line $trunk(rail) $x_mid 1.0
via 4 $trunk(rail) $y_line
lappend attach(rail) $y_line
set y_line [expr {$ref_top + 5.0}]
vwire metal5 [expr {$x1 + 2.0}] $y2 $y_line 2.0
hwire metal5 $y_line $trunk(vss) [expr {$x1 + 3.0}] 1.0
via 4 $trunk(vss) $y_line
lappend attach(vss) $y_line
set top_edge [expr {$ref_top + 10.0}]

# Tracks, trunks and port labels

trunks $nets $ports $top_edge

select top cell
puts "BOUNDS [box values]"

gds write $out
quit -noprompt
