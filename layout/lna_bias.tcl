# lna_bias layout, drawn in Magic from the kit's devices
set out [lindex $argv end]

gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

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

# Devices

proc pmos {w l {fingers 1}} {
    return [magic::gencell_makecell sg13g2::sg13_hv_pmos w $w l $l nf $fingers \
        guard 1 conn_gates 1 viagate 0 \
        viasrc 50 viadrn 50]
}
proc nmos {w l {fingers 1}} {
    return [magic::gencell_makecell sg13g2::sg13_hv_nmos w $w l $l nf $fingers \
        guard 1 conn_gates 1 viagate 0 \
        viasrc 50 viadrn 50]
}
proc poly_res {kind w l} {
    return [magic::gencell_makecell sg13g2::$kind w $w l $l bar 0 guard 0]
}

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

# Tracks and trunks

foreach key [array names span] {
    lassign [split $key ,] chan net
    set y $track($chan,$net)
    set x_end [expr {[tcl::mathfunc::max {*}$span($key)] + 0.22}]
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

select top cell
puts "BOUNDS [box values]"

gds write $out
quit -noprompt
