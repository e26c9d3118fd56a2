v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd_lv}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=clk}
C {ipin.sym} -200 120 0 0 {name=p4 lab=inp}
C {ipin.sym} -200 160 0 0 {name=p5 lab=inn}
C {opin.sym} -200 200 0 0 {name=p6 lab=out}
T {StrongARM comparator, PMOS input pair for inputs from 0 to about 0.45 V, set-reset latch on q. The inputs are sampled onto hold capacitors, and the switches open before the StrongARM evaluates, so its kickback never reaches inp and inn.} -200 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=vdd_lv}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vdd_lv}
T {clock inverter} 160 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MCN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 540 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MT l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=vdd_lv}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=clkb_sa}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vdd_lv}
T {long tail switch limits the current to about 20 uA, so the input pair charge is small} 800 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 0 0 0 {name=M1 l=2.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 1 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1140 0 0 0 {name=l14 sig_type=std_logic lab=inp_s}
C {lab_pin.sym} 1180 30 0 1 {name=l15 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1180 0 0 1 {name=l16 sig_type=std_logic lab=vdd_lv}
T {20 um2: 1.8 mV offset sigma with the latch (cmp_offset)} 1120 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 0 0 0 {name=M2 l=2.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1460 0 0 0 {name=l18 sig_type=std_logic lab=inn_s}
C {lab_pin.sym} 1500 30 0 1 {name=l19 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1500 0 0 1 {name=l20 sig_type=std_logic lab=vdd_lv}
T {20 um2: 1.8 mV offset sigma with the latch (cmp_offset)} 1440 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1780 0 0 0 {name=l22 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1820 30 0 1 {name=l23 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1820 0 0 1 {name=l24 sig_type=std_logic lab=vdd_lv}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 220 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 1 {name=l25 sig_type=std_logic lab=pb}
C {lab_pin.sym} 180 220 0 0 {name=l26 sig_type=std_logic lab=xa}
C {lab_pin.sym} 220 250 0 1 {name=l27 sig_type=std_logic lab=xb}
C {lab_pin.sym} 220 220 0 1 {name=l28 sig_type=std_logic lab=vdd_lv}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 1 {name=l29 sig_type=std_logic lab=xa}
C {lab_pin.sym} 500 220 0 0 {name=l30 sig_type=std_logic lab=xb}
C {lab_pin.sym} 540 250 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 220 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 220 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 190 0 1 {name=l33 sig_type=std_logic lab=xb}
C {lab_pin.sym} 820 220 0 0 {name=l34 sig_type=std_logic lab=xa}
C {lab_pin.sym} 860 250 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 220 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 220 0 0 {name=MR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 190 0 1 {name=l37 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1140 220 0 0 {name=l38 sig_type=std_logic lab=clkb_sa}
C {lab_pin.sym} 1180 250 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 220 0 1 {name=l40 sig_type=std_logic lab=vss}
T {reset while clk is low} 1120 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 220 0 0 {name=MR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 190 0 1 {name=l41 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1460 220 0 0 {name=l42 sig_type=std_logic lab=clkb_sa}
C {lab_pin.sym} 1500 250 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 220 0 1 {name=l44 sig_type=std_logic lab=vss}
T {reset while clk is low} 1440 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 220 0 0 {name=MR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l45 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1780 220 0 0 {name=l46 sig_type=std_logic lab=clkb_sa}
C {lab_pin.sym} 1820 250 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 220 0 1 {name=l48 sig_type=std_logic lab=vss}
T {reset while clk is low} 1760 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 440 0 0 {name=MR4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 410 0 1 {name=l49 sig_type=std_logic lab=xb}
C {lab_pin.sym} 180 440 0 0 {name=l50 sig_type=std_logic lab=clkb_sa}
C {lab_pin.sym} 220 470 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 440 0 1 {name=l52 sig_type=std_logic lab=vss}
T {reset while clk is low} 160 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 440 0 0 {name=MXP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l53 sig_type=std_logic lab=vdd_lv}
C {lab_pin.sym} 500 440 0 0 {name=l54 sig_type=std_logic lab=xb}
C {lab_pin.sym} 540 470 0 1 {name=l55 sig_type=std_logic lab=xbn}
C {lab_pin.sym} 540 440 0 1 {name=l56 sig_type=std_logic lab=vdd_lv}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 440 0 0 {name=MXN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 410 0 1 {name=l57 sig_type=std_logic lab=xbn}
C {lab_pin.sym} 820 440 0 0 {name=l58 sig_type=std_logic lab=xb}
C {lab_pin.sym} 860 470 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 440 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 440 0 0 {name=MYP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 410 0 1 {name=l61 sig_type=std_logic lab=vdd_lv}
C {lab_pin.sym} 1140 440 0 0 {name=l62 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1180 470 0 1 {name=l63 sig_type=std_logic lab=xan}
C {lab_pin.sym} 1180 440 0 1 {name=l64 sig_type=std_logic lab=vdd_lv}
T {matches the xb inverter load} 1120 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 440 0 0 {name=MYN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 410 0 1 {name=l65 sig_type=std_logic lab=xan}
C {lab_pin.sym} 1460 440 0 0 {name=l66 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1500 470 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 440 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 440 0 0 {name=MD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 410 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 440 0 0 {name=l70 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1820 470 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 440 0 1 {name=l72 sig_type=std_logic lab=vss}
T {dummy gate, matches MR on xa} 1760 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 660 0 0 {name=MS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l73 sig_type=std_logic lab=vdd_lv}
C {lab_pin.sym} 180 660 0 0 {name=l74 sig_type=std_logic lab=xbn}
C {lab_pin.sym} 220 690 0 1 {name=l75 sig_type=std_logic lab=q}
C {lab_pin.sym} 220 660 0 1 {name=l76 sig_type=std_logic lab=vdd_lv}
T {set} 160 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 660 0 0 {name=MR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l77 sig_type=std_logic lab=q}
C {lab_pin.sym} 500 660 0 0 {name=l78 sig_type=std_logic lab=xa}
C {lab_pin.sym} 540 690 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 660 0 1 {name=l80 sig_type=std_logic lab=vss}
T {reset} 480 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 660 0 0 {name=MK l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 630 0 1 {name=l81 sig_type=std_logic lab=q}
C {lab_pin.sym} 820 660 0 0 {name=l82 sig_type=std_logic lab=qb}
C {lab_pin.sym} 860 690 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 660 0 1 {name=l84 sig_type=std_logic lab=vss}
T {keeps q = 0, weaker than MS} 800 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 660 0 0 {name=ML l=30u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 630 0 1 {name=l85 sig_type=std_logic lab=q}
C {lab_pin.sym} 1140 660 0 0 {name=l86 sig_type=std_logic lab=vdd_lv}
C {lab_pin.sym} 1180 690 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 660 0 1 {name=l88 sig_type=std_logic lab=vss}
T {about 1 uA: q = 1 droops 0.25 V in 5 ns on CQ but no high state survives a stopped clock} 1120 705 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1480 660 0 0 {name=CQ model=cap_cmim w=3.4u l=3.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1480 630 0 0 {name=l89 sig_type=std_logic lab=q}
C {lab_pin.sym} 1480 690 0 0 {name=l90 sig_type=std_logic lab=vss}
T {18 fF hold capacitance for q = 1} 1440 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 660 0 0 {name=MQP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l91 sig_type=std_logic lab=vdd_lv}
C {lab_pin.sym} 1780 660 0 0 {name=l92 sig_type=std_logic lab=q}
C {lab_pin.sym} 1820 690 0 1 {name=l93 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1820 660 0 1 {name=l94 sig_type=std_logic lab=vdd_lv}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 880 0 0 {name=MQN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 850 0 1 {name=l95 sig_type=std_logic lab=qb}
C {lab_pin.sym} 180 880 0 0 {name=l96 sig_type=std_logic lab=q}
C {lab_pin.sym} 220 910 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 880 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 880 0 0 {name=MOP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 850 0 1 {name=l99 sig_type=std_logic lab=vdd_lv}
C {lab_pin.sym} 500 880 0 0 {name=l100 sig_type=std_logic lab=qb}
C {lab_pin.sym} 540 910 0 1 {name=l101 sig_type=std_logic lab=out}
C {lab_pin.sym} 540 880 0 1 {name=l102 sig_type=std_logic lab=vdd_lv}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 880 0 0 {name=MON l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 850 0 1 {name=l103 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 880 0 0 {name=l104 sig_type=std_logic lab=qb}
C {lab_pin.sym} 860 910 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 880 0 1 {name=l106 sig_type=std_logic lab=vss}
C {capa.sym} 1160 880 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1160 850 0 0 {name=l107 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1160 910 0 0 {name=l108 sig_type=std_logic lab=vss}
T {wire load estimate} 1120 925 0 0 0.15 0.15 {}
C {capa.sym} 1480 880 0 0 {name=CW2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1480 850 0 0 {name=l109 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1480 910 0 0 {name=l110 sig_type=std_logic lab=vss}
T {wire load estimate} 1440 925 0 0 0.15 0.15 {}
C {capa.sym} 1800 880 0 0 {name=CW3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 850 0 0 {name=l111 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1800 910 0 0 {name=l112 sig_type=std_logic lab=vss}
T {wire load estimate} 1760 925 0 0 0.15 0.15 {}
C {capa.sym} 200 1100 0 0 {name=CW4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 1070 0 0 {name=l113 sig_type=std_logic lab=xa}
C {lab_pin.sym} 200 1130 0 0 {name=l114 sig_type=std_logic lab=vss}
T {wire load estimate} 160 1145 0 0 0.15 0.15 {}
C {capa.sym} 520 1100 0 0 {name=CW5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 1070 0 0 {name=l115 sig_type=std_logic lab=xb}
C {lab_pin.sym} 520 1130 0 0 {name=l116 sig_type=std_logic lab=vss}
T {wire load estimate} 480 1145 0 0 0.15 0.15 {}
C {capa.sym} 840 1100 0 0 {name=CW6 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 840 1070 0 0 {name=l117 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 840 1130 0 0 {name=l118 sig_type=std_logic lab=vss}
T {wire load estimate} 800 1145 0 0 0.15 0.15 {}
C {capa.sym} 1160 1100 0 0 {name=CW7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1160 1070 0 0 {name=l119 sig_type=std_logic lab=out}
C {lab_pin.sym} 1160 1130 0 0 {name=l120 sig_type=std_logic lab=vss}
T {wire load estimate} 1120 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1320 0 0 {name=MDP l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1290 0 1 {name=l201 sig_type=std_logic lab=vdd_lv}
C {lab_pin.sym} 180 1320 0 0 {name=l202 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 220 1350 0 1 {name=l203 sig_type=std_logic lab=clk_sa}
C {lab_pin.sym} 220 1320 0 1 {name=l204 sig_type=std_logic lab=vdd_lv}
T {long L: the StrongARM clock lags the switches} 160 1365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1320 0 0 {name=MDN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1290 0 1 {name=l205 sig_type=std_logic lab=clk_sa}
C {lab_pin.sym} 500 1320 0 0 {name=l206 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 540 1350 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1320 0 1 {name=l208 sig_type=std_logic lab=vss}
T {long L, as MDP} 480 1365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1320 0 0 {name=MEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1290 0 1 {name=l209 sig_type=std_logic lab=vdd_lv}
C {lab_pin.sym} 820 1320 0 0 {name=l210 sig_type=std_logic lab=clk_sa}
C {lab_pin.sym} 860 1350 0 1 {name=l211 sig_type=std_logic lab=clkb_sa}
C {lab_pin.sym} 860 1320 0 1 {name=l212 sig_type=std_logic lab=vdd_lv}
T {drives tail and resets} 800 1365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1320 0 0 {name=MEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1290 0 1 {name=l213 sig_type=std_logic lab=clkb_sa}
C {lab_pin.sym} 1140 1320 0 0 {name=l214 sig_type=std_logic lab=clk_sa}
C {lab_pin.sym} 1180 1350 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 1320 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1320 0 0 {name=MNP1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 1290 0 1 {name=l217 sig_type=std_logic lab=vdd_lv}
C {lab_pin.sym} 1460 1320 0 0 {name=l218 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1500 1350 0 1 {name=l219 sig_type=std_logic lab=trk_m}
C {lab_pin.sym} 1500 1320 0 1 {name=l220 sig_type=std_logic lab=vdd_lv}
T {weak pull-up: the switches close late in the reset} 1440 1365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1320 0 0 {name=MNP2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1290 0 1 {name=l221 sig_type=std_logic lab=trk_m}
C {lab_pin.sym} 1780 1320 0 0 {name=l222 sig_type=std_logic lab=clk_sa}
C {lab_pin.sym} 1820 1350 0 1 {name=l223 sig_type=std_logic lab=trk}
C {lab_pin.sym} 1820 1320 0 1 {name=l224 sig_type=std_logic lab=vdd_lv}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1540 0 0 {name=MNN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1510 0 1 {name=l225 sig_type=std_logic lab=trk}
C {lab_pin.sym} 180 1540 0 0 {name=l226 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 1570 0 1 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1540 0 1 {name=l228 sig_type=std_logic lab=vss}
T {opens the switches straight from clk} 160 1585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1540 0 0 {name=MNN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1510 0 1 {name=l229 sig_type=std_logic lab=trk}
C {lab_pin.sym} 500 1540 0 0 {name=l230 sig_type=std_logic lab=clk_sa}
C {lab_pin.sym} 540 1570 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1540 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1540 0 0 {name=MSA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1510 0 1 {name=l233 sig_type=std_logic lab=inp_s}
C {lab_pin.sym} 820 1540 0 0 {name=l234 sig_type=std_logic lab=trk}
C {lab_pin.sym} 860 1570 0 1 {name=l235 sig_type=std_logic lab=inp}
C {lab_pin.sym} 860 1540 0 1 {name=l236 sig_type=std_logic lab=vss}
T {sampling switch: small, so its channel charge moves sig by about 1 mV} 800 1585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1540 0 0 {name=MSB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1510 0 1 {name=l237 sig_type=std_logic lab=inn_s}
C {lab_pin.sym} 1140 1540 0 0 {name=l238 sig_type=std_logic lab=trk}
C {lab_pin.sym} 1180 1570 0 1 {name=l239 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1180 1540 0 1 {name=l240 sig_type=std_logic lab=vss}
T {matched to MSA} 1120 1585 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1480 1540 0 0 {name=CHA model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1480 1510 0 0 {name=l241 sig_type=std_logic lab=inp_s}
C {lab_pin.sym} 1480 1570 0 0 {name=l242 sig_type=std_logic lab=vss}
T {150 fF hold, beside the input gate} 1440 1585 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1540 0 0 {name=CHB model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1510 0 0 {name=l243 sig_type=std_logic lab=inn_s}
C {lab_pin.sym} 1800 1570 0 0 {name=l244 sig_type=std_logic lab=vss}
T {matched to CHA} 1760 1585 0 0 0.15 0.15 {}
C {capa.sym} 200 1760 0 0 {name=CW8 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 1730 0 0 {name=l245 sig_type=std_logic lab=inp_s}
C {lab_pin.sym} 200 1790 0 0 {name=l246 sig_type=std_logic lab=vss}
T {wire load estimate} 160 1805 0 0 0.15 0.15 {}
C {capa.sym} 520 1760 0 0 {name=CW9 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 1730 0 0 {name=l247 sig_type=std_logic lab=inn_s}
C {lab_pin.sym} 520 1790 0 0 {name=l248 sig_type=std_logic lab=vss}
T {wire load estimate} 480 1805 0 0 0.15 0.15 {}
C {capa.sym} 840 1760 0 0 {name=CW10 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 840 1730 0 0 {name=l249 sig_type=std_logic lab=clkb_sa}
C {lab_pin.sym} 840 1790 0 0 {name=l250 sig_type=std_logic lab=vss}
T {wire load estimate} 800 1805 0 0 0.15 0.15 {}
C {capa.sym} 1160 1760 0 0 {name=CW11 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1160 1730 0 0 {name=l251 sig_type=std_logic lab=trk}
C {lab_pin.sym} 1160 1790 0 0 {name=l252 sig_type=std_logic lab=vss}
T {wire load estimate} 1120 1805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1760 0 0 {name=MRT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1730 0 1 {name=l301 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1460 1760 0 0 {name=l302 sig_type=std_logic lab=clkb_sa}
C {lab_pin.sym} 1500 1790 0 1 {name=l303 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 1760 0 1 {name=l304 sig_type=std_logic lab=vss}
T {tail to ground in reset, so the hold nodes return to their samples} 1440 1805 0 0 0.15 0.15 {}
T {as MEP} 1120 1365 0 0 0.15 0.15 {}
T {as MNP1} 1760 1365 0 0 0.15 0.15 {}
T {as MNN1} 480 1585 0 0 0.15 0.15 {}
