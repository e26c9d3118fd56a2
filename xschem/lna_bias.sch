v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lna_bias} 0 -200 0 0 0.5 0.5 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vcc}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 60 0 0 {name=p3 lab=pd_lv}
C {devices/iopin.sym} -300 90 0 0 {name=p4 lab=pd_lv_b}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=bias}
C {devices/iopin.sym} -300 150 0 0 {name=p6 lab=vcas}
C {devices/iopin.sym} -300 180 0 0 {name=p7 lab=idet}
C {devices/iopin.sym} -300 210 0 0 {name=p8 lab=bias_sense}
C {devices/iopin.sym} -300 240 0 0 {name=p9 lab=loop_out}
C {devices/iopin.sym} -300 270 0 0 {name=p10 lab=loop_in}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M_ls1
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=pd_hv_b}
C {devices/lab_pin.sym} -20 0 2 0 {name=l2 sig_type=std_logic lab=pd_lv}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {level shifter: wide hv nmos switches on 1.14 V gate drive when cold} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=M_ls2
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l5 sig_type=std_logic lab=pd_hv}
C {devices/lab_pin.sym} 300 0 2 0 {name=l6 sig_type=std_logic lab=pd_lv_b}
C {devices/lab_pin.sym} 340 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=M_ls3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 660 30 0 0 {name=l9 sig_type=std_logic lab=pd_hv_b}
C {devices/lab_pin.sym} 620 0 2 0 {name=l10 sig_type=std_logic lab=pd_hv}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l11 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 660 0 0 0 {name=l12 sig_type=std_logic lab=vcc}
T {cross-coupled hv pmos loads, weaker than the nmos} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=M_ls4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 980 30 0 0 {name=l13 sig_type=std_logic lab=pd_hv}
C {devices/lab_pin.sym} 940 0 2 0 {name=l14 sig_type=std_logic lab=pd_hv_b}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l15 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=M_rail
l=0.45u
w=200u
ng=20
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l17 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 1260 0 2 0 {name=l18 sig_type=std_logic lab=pd_hv}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l19 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l20 sig_type=std_logic lab=vcc}
T {bias rail switch: 15 mV drop at 0.4 mA} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=M_railoff
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l21 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 1580 0 2 0 {name=l22 sig_type=std_logic lab=pd_hv}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {holds the rail at vss in power-down} 1560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=C_rail
model=cap_cmim
w=15e-6
l=15e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 230 0 0 {name=l25 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 0 290 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 260 0 0 {name=M_a
l=1u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 340 290 0 0 {name=l27 sig_type=std_logic lab=loop_out}
C {devices/lab_pin.sym} 300 260 2 0 {name=l28 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 340 230 0 0 {name=l29 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 340 260 0 0 {name=l30 sig_type=std_logic lab=rail}
T {PTAT mirror: wide, long hv pmos for matching and headroom, two fingers each, drawn A B B A} 280 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 260 0 0 {name=M_b
l=1u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 660 290 0 0 {name=l31 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 620 260 2 0 {name=l32 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 660 230 0 0 {name=l33 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 660 260 0 0 {name=l34 sig_type=std_logic lab=rail}
C {sg13g2_pr/npn13G2.sym} 960 260 0 0 {name=Q_a
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 980 230 0 0 {name=l35 sig_type=std_logic lab=loop_out}
C {devices/lab_pin.sym} 940 260 2 0 {name=l36 sig_type=std_logic lab=loop_out}
C {devices/lab_pin.sym} 980 290 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 260 0 0 {name=l38 sig_type=std_logic lab=vss}
T {Q_a: unit diode of the delta-Vbe pair} 920 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1280 260 0 0 {name=Q_b1
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l39 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1260 260 2 0 {name=l40 sig_type=std_logic lab=loop_in}
C {devices/lab_pin.sym} 1300 290 0 0 {name=l41 sig_type=std_logic lab=ptat_e}
C {devices/lab_pin.sym} 1300 260 0 0 {name=l42 sig_type=std_logic lab=vss}
T {Q_b: 8 unit instances, ln 8 = 2.08} 1240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 260 0 0 {name=Q_b2
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l43 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1580 260 2 0 {name=l44 sig_type=std_logic lab=loop_in}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l45 sig_type=std_logic lab=ptat_e}
C {devices/lab_pin.sym} 1620 260 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 520 0 0 {name=Q_b3
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 20 490 0 0 {name=l47 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} -20 520 2 0 {name=l48 sig_type=std_logic lab=loop_in}
C {devices/lab_pin.sym} 20 550 0 0 {name=l49 sig_type=std_logic lab=ptat_e}
C {devices/lab_pin.sym} 20 520 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 520 0 0 {name=Q_b4
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 340 490 0 0 {name=l51 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 300 520 2 0 {name=l52 sig_type=std_logic lab=loop_in}
C {devices/lab_pin.sym} 340 550 0 0 {name=l53 sig_type=std_logic lab=ptat_e}
C {devices/lab_pin.sym} 340 520 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 520 0 0 {name=Q_b5
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 660 490 0 0 {name=l55 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 620 520 2 0 {name=l56 sig_type=std_logic lab=loop_in}
C {devices/lab_pin.sym} 660 550 0 0 {name=l57 sig_type=std_logic lab=ptat_e}
C {devices/lab_pin.sym} 660 520 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 520 0 0 {name=Q_b6
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 980 490 0 0 {name=l59 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 940 520 2 0 {name=l60 sig_type=std_logic lab=loop_in}
C {devices/lab_pin.sym} 980 550 0 0 {name=l61 sig_type=std_logic lab=ptat_e}
C {devices/lab_pin.sym} 980 520 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1280 520 0 0 {name=Q_b7
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1300 490 0 0 {name=l63 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1260 520 2 0 {name=l64 sig_type=std_logic lab=loop_in}
C {devices/lab_pin.sym} 1300 550 0 0 {name=l65 sig_type=std_logic lab=ptat_e}
C {devices/lab_pin.sym} 1300 520 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 520 0 0 {name=Q_b8
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1620 490 0 0 {name=l67 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1580 520 2 0 {name=l68 sig_type=std_logic lab=loop_in}
C {devices/lab_pin.sym} 1620 550 0 0 {name=l69 sig_type=std_logic lab=ptat_e}
C {devices/lab_pin.sym} 1620 520 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=R_ptat
w=1e-6
l=10.1e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 0 750 0 0 {name=l71 sig_type=std_logic lab=ptat_e}
C {devices/lab_pin.sym} 0 810 0 0 {name=l72 sig_type=std_logic lab=vss}
T {R_ptat 2.7 kohm: Vt ln 8 / 20 uA} -40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 780 0 0 {name=M_sense
l=1u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 340 810 0 0 {name=l73 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 300 780 2 0 {name=l74 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 340 750 0 0 {name=l75 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 340 780 0 0 {name=l76 sig_type=std_logic lab=rail}
T {start-up: half copy of the PTAT current lifts start once running} 280 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 780 0 0 {name=M_pull
l=20u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 660 750 0 0 {name=l77 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 620 780 2 0 {name=l78 sig_type=std_logic lab=pd_hv_b}
C {devices/lab_pin.sym} 660 810 0 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 780 0 0 {name=l80 sig_type=std_logic lab=vss}
T {weak pull-down, 0.7 to 1.5 uA, a fifth of the half copy or less} 600 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 780 0 0 {name=M_startoff
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 980 750 0 0 {name=l81 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 940 780 2 0 {name=l82 sig_type=std_logic lab=pd_hv}
C {devices/lab_pin.sym} 980 810 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 780 0 0 {name=l84 sig_type=std_logic lab=vss}
T {start low in power-down, so the kick is ready at release} 920 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 780 0 0 {name=M_kick
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1300 810 0 0 {name=l85 sig_type=std_logic lab=loop_out}
C {devices/lab_pin.sym} 1260 780 2 0 {name=l86 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1300 750 0 0 {name=l87 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 1300 780 0 0 {name=l88 sig_type=std_logic lab=rail}
T {injects into Q_a while the loop is off} 1240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 780 0 0 {name=M_ref
l=1u
w=200u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1620 810 0 0 {name=l89 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1580 780 2 0 {name=l90 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1620 750 0 0 {name=l91 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 1620 780 0 0 {name=l92 sig_type=std_logic lab=rail}
T {Qref feed: 10 units, 200 uA} 1560 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=R_m
w=0.5e-6
l=96e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 0 1010 0 0 {name=l93 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l94 sig_type=std_logic lab=ref_b}
T {R_m 50 kohm = 25 R_b: matches the R_b drop of Q1 base current} -40 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 1040 0 0 {name=Q_ref
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 340 1010 0 0 {name=l95 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 300 1040 2 0 {name=l96 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 340 1070 0 0 {name=l97 sig_type=std_logic lab=ref_e}
C {devices/lab_pin.sym} 340 1040 0 0 {name=l98 sig_type=std_logic lab=vss}
T {Q_ref Nx 1 at 0.2 mA against Q1 Nx 10 at 5 mA} 280 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1040 0 0 {name=R_ref
w=2e-6
l=1.72e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 640 1010 0 0 {name=l99 sig_type=std_logic lab=ref_e}
C {devices/lab_pin.sym} 640 1070 0 0 {name=l100 sig_type=std_logic lab=vss}
T {R_ref 260 ohm: sets the 25:1 ratio with R_E} 600 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1040 0 0 {name=R_b
w=1e-6
l=7.4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 960 1010 0 0 {name=l101 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 960 1070 0 0 {name=l102 sig_type=std_logic lab=bias}
T {R_b 2 kohm: RF isolation, noise factor share 0.03} 920 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 1040 0 0 {name=C_ref
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1280 1010 0 0 {name=l103 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1280 1070 0 0 {name=l104 sig_type=std_logic lab=vss}
T {C_ref 1.35 pF: RF ground at the far end of R_b} 1240 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1040 0 0 {name=M_vsw
l=0.45u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1620 1070 0 0 {name=l105 sig_type=std_logic lab=vcas_top}
C {devices/lab_pin.sym} 1580 1040 2 0 {name=l106 sig_type=std_logic lab=pd_hv}
C {devices/lab_pin.sym} 1620 1010 0 0 {name=l107 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1620 1040 0 0 {name=l108 sig_type=std_logic lab=vcc}
T {vcas supply switch: wide, so vcas holds while Q2 draws base current under full drive} 1560 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=R_v
w=1e-6
l=2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l109 sig_type=std_logic lab=vcas_top}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l110 sig_type=std_logic lab=vcas}
T {R_v 590 ohm: vcas 0.07 to 0.1 V below vcc, detector followers under 1.6 V} -40 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1300 0 0 {name=M_vcas
l=1u
w=80u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 340 1330 0 0 {name=l111 sig_type=std_logic lab=vcas_g}
C {devices/lab_pin.sym} 300 1300 2 0 {name=l112 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 340 1270 0 0 {name=l113 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 340 1300 0 0 {name=l114 sig_type=std_logic lab=rail}
T {80 uA into the nmos mirror} 280 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1300 0 0 {name=M_vd
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 660 1270 0 0 {name=l115 sig_type=std_logic lab=vcas_g}
C {devices/lab_pin.sym} 620 1300 2 0 {name=l116 sig_type=std_logic lab=vcas_g}
C {devices/lab_pin.sym} 660 1330 0 0 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 1300 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1300 0 0 {name=M_vs
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 980 1270 0 0 {name=l119 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 940 1300 2 0 {name=l120 sig_type=std_logic lab=vcas_g}
C {devices/lab_pin.sym} 980 1330 0 0 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 1300 0 0 {name=l122 sig_type=std_logic lab=vss}
T {hv nmos sink: vcas sits above the npn V_CE rating} 920 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1300 0 0 {name=M_hold1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1300 1330 0 0 {name=l123 sig_type=std_logic lab=hold_top}
C {devices/lab_pin.sym} 1260 1300 2 0 {name=l124 sig_type=std_logic lab=pd_hv_b}
C {devices/lab_pin.sym} 1300 1270 0 0 {name=l125 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1300 1300 0 0 {name=l126 sig_type=std_logic lab=vcc}
T {power-down hold: vcas about 0.65 vcc, 1.5 uA} 1240 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 1300 0 0 {name=R_hold1
w=0.5e-6
l=142e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1600 1270 0 0 {name=l127 sig_type=std_logic lab=hold_top}
C {devices/lab_pin.sym} 1600 1330 0 0 {name=l128 sig_type=std_logic lab=vcas}
T {rhigh 420 kohm} 1560 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1560 0 0 {name=R_hold2
w=0.5e-6
l=264e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l129 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 0 1590 0 0 {name=l130 sig_type=std_logic lab=hold_bot}
T {rhigh 780 kohm} -40 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1560 0 0 {name=M_hold2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 340 1530 0 0 {name=l131 sig_type=std_logic lab=hold_bot}
C {devices/lab_pin.sym} 300 1560 2 0 {name=l132 sig_type=std_logic lab=pd_hv}
C {devices/lab_pin.sym} 340 1590 0 0 {name=l133 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 1560 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1560 0 0 {name=M_rep
l=1u
w=40u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 660 1590 0 0 {name=l135 sig_type=std_logic lab=bias_sense}
C {devices/lab_pin.sym} 620 1560 2 0 {name=l136 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 660 1530 0 0 {name=l137 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 660 1560 0 0 {name=l138 sig_type=std_logic lab=rail}
T {replica: 40 uA} 600 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1560 0 0 {name=R_rep
w=1e-6
l=57.4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 960 1530 0 0 {name=l139 sig_type=std_logic lab=bias_sense}
C {devices/lab_pin.sym} 960 1590 0 0 {name=l140 sig_type=std_logic lab=vss}
T {R_rep 15 kohm: 0.6 V at 27 C} 920 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1560 0 0 {name=M_ip
l=1u
w=20u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1300 1590 0 0 {name=l141 sig_type=std_logic lab=det_n}
C {devices/lab_pin.sym} 1260 1560 2 0 {name=l142 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1300 1530 0 0 {name=l143 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 1300 1560 0 0 {name=l144 sig_type=std_logic lab=rail}
T {M_ip: 20 uA PTAT from the loop gate line, matched like the replica} 1240 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1780 0 0 {name=M_in_d
l=2u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1300 1750 0 0 {name=l241 sig_type=std_logic lab=det_n}
C {devices/lab_pin.sym} 1260 1780 2 0 {name=l242 sig_type=std_logic lab=det_n}
C {devices/lab_pin.sym} 1300 1810 0 0 {name=l243 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 1780 0 0 {name=l244 sig_type=std_logic lab=vss}
T {20 um2 each: a single npn mirror here spread idet by 30 percent over five seeds} 1240 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1780 0 0 {name=M_in_m
l=2u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1620 1750 0 0 {name=l245 sig_type=std_logic lab=det_c}
C {devices/lab_pin.sym} 1580 1780 2 0 {name=l246 sig_type=std_logic lab=det_n}
C {devices/lab_pin.sym} 1620 1810 0 0 {name=l247 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1780 0 0 {name=l248 sig_type=std_logic lab=vss}
T {sinks idet for the detector} 1560 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1560 0 0 {name=M_det
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l145 sig_type=std_logic lab=idet}
C {devices/lab_pin.sym} 1580 1560 2 0 {name=l146 sig_type=std_logic lab=pd_hv_b}
C {devices/lab_pin.sym} 1620 1590 0 0 {name=l147 sig_type=std_logic lab=det_c}
C {devices/lab_pin.sym} 1620 1560 0 0 {name=l148 sig_type=std_logic lab=vss}
T {cascode and power-down switch for the idet sink} 1560 1610 0 0 0.2 0.2 {}
