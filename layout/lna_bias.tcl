# lna_bias layout, drawn in Magic from the kit's devices
set out [lindex $argv end]

gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

source [file join [file dirname [info script]] draw.tcl]

# Devices

foreach {key make} {
    ls_n {nmos 4 0.45}
    ls_p {pmos 1 0.45}
    rail {pmos 10 0.45 20}
    switch_n {nmos 1 0.45}
    mirror {pmos 10 1}
    unit {pmos 20 1}
    ref {pmos 20 1 10}
    vcas {pmos 20 1 4}
    rep {pmos 20 1 2}
    sense {pmos 10 1}
    pull {magic::gencell_makecell sg13g2::sg13_hv_nmos w 0.3 l 20 guard 0 viagate 0}
    startoff {nmos 0.5 0.45}
    kick {pmos 4 0.45}
    vsw {pmos 10 0.45 10}
    vgen {nmos 4 2}
    hold_p {pmos 0.5 0.45}
    hold_n {nmos 0.5 0.45}
    det_mirror {nmos 10 2}
    det {nmos 2 0.45}
    r_ptat {poly_res rppd 1 10.1}
    r_m {poly_res rppd 0.5 24}
    r_ref {poly_res rppd 2 1.72}
    r_b {poly_res rppd 1 7.4}
    r_v {poly_res rppd 1 2}
    r_rep {poly_res rppd 1 28.7}
    r_hold1 {poly_res rhigh 0.5 28.4}
    r_hold2 {poly_res rhigh 0.5 24}
    c_rail {magic::gencell_makecell sg13g2::cap_cmim w 15 l 15}
    c_ref {magic::gencell_makecell sg13g2::cap_cmim w 30 l 30}
} {
    set cell($key) [{*}$make]
}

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
set left [bus $nets 1.2]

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
    tap [expr {$x + 0.5}] [expr {$y + 1.23}] array[expr {$row + 1}] $collector
    tap [expr {$x - 0.5}] [expr {$y - 1.24}] array$row $base
}
foreach name {Q_b1 Q_b2 Q_b3 Q_b4 Q_b5 Q_b6 Q_b7 Q_b8} {
    npn_wires $name gate loop_in
    stack 2 4 {*}$centre($name)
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
stack 2 5 $x $y
to_trunk vss $y $x 0.6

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

set x [expr {$left + 2.0}]
set cursor [mos_row n $x $cursor 2.0 \
    {vss pd_hv_b pd_hv rail hold_bot vcas_g vcas det_n det_c idet start} \
    {pd_lv pd_lv_b pd_hv vcas_g det_n pd_hv_b} {
    {ls_n M_ls1 1 pd_hv_b pd_lv vss}
    {ls_n M_ls2 1 pd_hv pd_lv_b vss}
    {switch_n M_railoff 1 rail pd_hv vss}
    {hold_n M_hold2 1 hold_bot pd_hv vss}
    {vgen M_vd 1 vcas_g vcas_g vss}
    {vgen M_vs 1 vcas vcas_g vss}
    {det_mirror M_in_d 1 det_n det_n vss}
    {det_mirror M_in_m 1 det_c det_n vss}
    {det M_det 1 idet pd_hv_b det_c 0}
    {gap 8.0}
    {pull M_pull 1 start pd_hv_b vss 0}
    {startoff M_startoff 1 start pd_hv vss}
}]

# M_pull's narrow drain and source need more metal1 than their contacts give,
# and it has no ring, so that metal can grow outwards
foreach {side outward} {D -0.45 S 0.45} {
    lassign [spot M_pull/$side] x y
    rect metal1 $x [expr {$y - 0.105}] [expr {$x + $outward}] [expr {$y + 0.105}]
}

# Row 4: PMOS mirror on rail, M_a and M_b as A B B A between dummies

set x [expr {$left + 2.0}]
set cursor [mos_row m $x $cursor 3.0 \
    {rail loop_out gate det_n bias_sense vcas_g ref start} {gate start rail} {
    {mirror M_dummy1 1 rail rail rail}
    {mirror M_a1 1 loop_out gate rail}
    {mirror M_b1 1 gate gate rail}
    {mirror M_b2 1 gate gate rail}
    {mirror M_a2 1 loop_out gate rail}
    {mirror M_dummy2 1 rail rail rail}
    {unit M_ip 1 det_n gate rail}
    {rep M_rep 2 bias_sense gate rail}
    {vcas M_vcas 4 vcas_g gate rail}
    {ref M_ref 10 ref gate rail}
    {gap 8.0}
    {sense M_sense 1 start gate rail}
    {kick M_kick 1 loop_out start rail}
}]

# Row 5: PMOS switches on vcc

set x [expr {$left + 2.0}]
set cursor [mos_row p $x $cursor 3.0 \
    {vcc pd_hv_b pd_hv rail vcas_top hold_top} {pd_hv pd_hv_b} {
    {ls_p M_ls3 1 pd_hv_b pd_hv vcc}
    {ls_p M_ls4 1 pd_hv pd_hv_b vcc}
    {rail M_rail 20 rail pd_hv vcc}
    {vsw M_vsw 10 vcas_top pd_hv vcc}
    {hold_p M_hold1 1 hold_top pd_hv_b vcc}
}]

# Row 6: MIM capacitors, top plates up through TopMetal1, bottom plates on metal5
# C_rail's lines pass above C_ref, so that no metal5 line crosses a plate.

set y_c [expr {$cursor + 2.0}]
set bounds [place $cell(c_ref) C_ref [expr {$left + 2.0}] $y_c]
lassign $bounds x1 y1 x2 ref_top
to_trunk vss [expr {($y1 + $ref_top) / 2.0}] $x1 2.0
top_plate $bounds [expr {$ref_top + 2.5}] ref

set bounds [place $cell(c_rail) C_rail [expr {$x2 + 4.0}] $y_c]
top_plate $bounds [expr {$ref_top + 8.0}] rail
bottom_plate $bounds 2.0 [expr {$ref_top + 5.0}] vss
set top_edge [expr {$ref_top + 10.0}]

# Tracks, trunks and port labels, then the GDS

finish $nets $ports $top_edge $out
