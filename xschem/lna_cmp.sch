v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -640 0 1 {name=p1 lab=vdd_lv}
C {iopin.sym} -200 -600 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 400 0 0 {name=p3 lab=clk}
C {ipin.sym} -200 -160 0 0 {name=p4 lab=inp}
C {ipin.sym} -200 -470 0 0 {name=p5 lab=inn}
C {opin.sym} 2900 40 0 0 {name=p6 lab=out}
N -200 -640 -120 -640 {lab=}
C {lab_pin.sym} -120 -640 0 1 {name=l1 sig_type=std_logic lab=vdd_lv}
N -200 -600 -120 -600 {lab=}
C {lab_pin.sym} -120 -600 0 1 {name=l2 sig_type=std_logic lab=vss}
T {lna_cmp} -200 -860 0 0 0.5 0.5 {}
T {StrongARM comparator with a PMOS input pair, for inputs from 0 to about 0.45 V, and a set-reset latch on q.} -200 -780 0 0 0.3 0.3 {}
T {The inputs are sampled onto hold capacitors, and the switches open before the StrongARM evaluates, so its kickback never reaches inp and inn.} -200 -750 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 350 0 0 {name=MCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 450 0 0 {name=MCN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -460 0 0 {name=MT l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -300 0 0 {name=M1 l=2.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -300 0 1 {name=M2 l=2.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -110 0 1 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -110 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 50 0 1 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 50 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -170 0 0 {name=MR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -170 0 1 {name=MR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 30 0 0 {name=MR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 30 0 1 {name=MR4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -90 0 0 {name=MXP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 10 0 0 {name=MXN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MYP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MYN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 50 0 0 {name=MD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -40 0 0 {name=MS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 120 0 0 {name=MR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 70 0 0 {name=MK l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 70 0 0 {name=ML l=30u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2400 180 0 0 {name=CQ model=cap_cmim w=3.4u l=3.4u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -10 0 0 {name=MQP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 90 0 0 {name=MQN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 -10 0 0 {name=MOP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 90 0 0 {name=MON l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {capa.sym} 1400 540 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 1530 540 0 0 {name=CW2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 1660 540 0 0 {name=CW3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 1790 540 0 0 {name=CW4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 1920 540 0 0 {name=CW5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 2050 540 0 0 {name=CW6 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 2180 540 0 0 {name=CW7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 350 0 0 {name=MDP l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 450 0 0 {name=MDN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 350 0 0 {name=MEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 450 0 0 {name=MEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 280 0 0 {name=MNP1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 370 0 0 {name=MNP2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 480 0 0 {name=MNN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 480 0 0 {name=MNN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -210 0 0 {name=MSA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -520 0 0 {name=MSB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 420 -270 0 1 {name=CHA model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 420 -550 0 1 {name=CHB model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {capa.sym} 2310 540 0 0 {name=CW8 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 2440 540 0 0 {name=CW9 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 2570 540 0 0 {name=CW10 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 2700 540 0 0 {name=CW11 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -370 0 0 {name=MRT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -520 0 0 {name=l3 sig_type=std_logic lab=trk}
N 220 -490 220 -470 {lab=}
N 220 -470 -200 -470 {lab=}
N 220 -550 220 -580 {lab=inn_s}
N 220 -580 420 -580 {lab=inn_s}
N 420 -580 1200 -580 {lab=inn_s}
N 1200 -580 1200 -300 {lab=inn_s}
N 1200 -300 1140 -300 {lab=inn_s}
C {lab_wire.sym} 700 -580 0 0 {name=l4 sig_type=std_logic lab=inn_s}
N 220 -520 310 -520 {lab=}
C {gnd.sym} 310 -520 0 0 {name=l5 lab=vss global=false}
C {gnd.sym} 420 -520 0 0 {name=l6 lab=vss global=false}
T {matched to CHA} 360 -495 0 0 0.15 0.15 {}
C {lab_pin.sym} 180 -210 0 0 {name=l7 sig_type=std_logic lab=trk}
N 220 -180 220 -160 {lab=}
N 220 -160 -200 -160 {lab=}
N 220 -240 220 -300 {lab=inp_s}
N 220 -300 420 -300 {lab=inp_s}
N 420 -300 860 -300 {lab=inp_s}
C {lab_wire.sym} 700 -300 0 0 {name=l8 sig_type=std_logic lab=inp_s}
N 220 -210 310 -210 {lab=}
C {gnd.sym} 310 -210 0 0 {name=l9 lab=vss global=false}
T {sampling switch: small, so its channel} 240 -150 0 0 0.15 0.15 {}
T {charge moves sig by about 1 mV} 240 -135 0 0 0.15 0.15 {}
T {MSB matched to MSA} 240 -120 0 0 0.15 0.15 {}
C {gnd.sym} 420 -240 0 0 {name=l10 lab=vss global=false}
T {150 fF hold, beside the input gate} 360 -215 0 0 0.15 0.15 {}
N 1000 -460 1000 -490 {lab=}
C {vdd.sym} 1000 -490 0 0 {name=l11 lab=vdd_lv global=false}
C {lab_pin.sym} 960 -460 0 0 {name=l12 sig_type=std_logic lab=clkb_sa}
N 1000 -430 1000 -400 {lab=}
N 700 -400 900 -400 {lab=}
N 900 -400 1000 -400 {lab=}
N 1000 -400 1100 -400 {lab=}
C {lab_wire.sym} 1060 -400 0 0 {name=l13 sig_type=std_logic lab=tail}
T {long L: about 20 uA, so the} 1010 -550 0 0 0.15 0.15 {}
T {input pair charge is small} 1010 -535 0 0 0.15 0.15 {}
N 900 -400 900 -330 {lab=}
N 1100 -400 1100 -330 {lab=}
N 900 -300 1000 -300 {lab=}
N 1000 -300 1100 -300 {lab=}
N 1000 -300 1000 -240 {lab=}
C {lab_pin.sym} 1000 -240 0 1 {name=l14 sig_type=std_logic lab=vdd_lv}
T {M1, M2: 20 um2, 1.8 mV offset} 1240 -330 0 0 0.15 0.15 {}
T {sigma with the latch (cmp_offset)} 1240 -315 0 0 0.15 0.15 {}
N 900 50 900 80 {lab=}
N 1100 50 1100 80 {lab=}
C {gnd.sym} 900 80 0 0 {name=l15 lab=vss global=false}
C {gnd.sym} 1100 80 0 0 {name=l16 lab=vss global=false}
N 900 -270 900 -200 {lab=pa}
N 900 -200 900 -140 {lab=pa}
N 1100 -270 1100 -200 {lab=pb}
N 1100 -200 1100 -140 {lab=pb}
C {lab_wire.sym} 900 -180 0 0 {name=l17 sig_type=std_logic lab=pa}
C {lab_wire.sym} 1100 -180 0 1 {name=l18 sig_type=std_logic lab=pb}
N 900 -80 900 -10 {lab=xa}
N 900 -10 900 0 {lab=xa}
N 900 0 900 20 {lab=xa}
N 1100 -80 1100 -40 {lab=xb}
N 1100 -40 1100 0 {lab=xb}
N 1100 0 1100 20 {lab=xb}
N 940 -110 940 -40 {lab=xb}
N 940 -40 940 50 {lab=xb}
N 1060 -110 1060 -10 {lab=xa}
N 1060 -10 1060 50 {lab=xa}
N 1060 50 1060 120 {lab=xa}
N 940 -40 1100 -40 {lab=xb}
N 1060 -10 900 -10 {lab=xa}
N 900 -110 830 -110 {lab=}
C {lab_pin.sym} 830 -110 0 0 {name=l19 sig_type=std_logic lab=vdd_lv}
N 1100 -110 1170 -110 {lab=}
C {lab_pin.sym} 1170 -110 0 1 {name=l20 sig_type=std_logic lab=vdd_lv}
N 700 -370 700 -340 {lab=}
C {gnd.sym} 700 -340 0 0 {name=l21 lab=vss global=false}
C {lab_pin.sym} 660 -370 0 0 {name=l22 sig_type=std_logic lab=clkb_sa}
T {tail to ground in reset, so the hold} 520 -450 0 0 0.15 0.15 {}
T {nodes return to their samples} 520 -435 0 0 0.15 0.15 {}
N 700 -170 700 -140 {lab=}
C {gnd.sym} 700 -140 0 0 {name=l23 lab=vss global=false}
C {lab_pin.sym} 660 -170 0 0 {name=l24 sig_type=std_logic lab=clkb_sa}
N 900 -200 700 -200 {lab=}
N 700 30 700 60 {lab=}
C {gnd.sym} 700 60 0 0 {name=l25 lab=vss global=false}
C {lab_pin.sym} 660 30 0 0 {name=l26 sig_type=std_logic lab=clkb_sa}
N 900 0 700 0 {lab=}
N 1300 -170 1300 -140 {lab=}
C {gnd.sym} 1300 -140 0 0 {name=l27 lab=vss global=false}
C {lab_pin.sym} 1340 -170 0 1 {name=l28 sig_type=std_logic lab=clkb_sa}
N 1100 -200 1300 -200 {lab=}
N 1300 30 1300 60 {lab=}
C {gnd.sym} 1300 60 0 0 {name=l29 lab=vss global=false}
C {lab_pin.sym} 1340 30 0 1 {name=l30 sig_type=std_logic lab=clkb_sa}
N 1100 0 1300 0 {lab=}
T {MR1 to MR4, MRT: reset while clk is low} 680 110 0 0 0.15 0.15 {}
N 1100 -40 1420 -40 {lab=xb}
N 1420 -40 1580 -40 {lab=xb}
C {lab_wire.sym} 1380 -40 0 0 {name=l31 sig_type=std_logic lab=xb}
N 1620 -90 1620 -120 {lab=}
N 1620 10 1620 40 {lab=}
C {vdd.sym} 1620 -120 0 0 {name=l32 lab=vdd_lv global=false}
C {gnd.sym} 1620 40 0 0 {name=l33 lab=vss global=false}
N 1580 -90 1580 -40 {lab=}
N 1580 -40 1580 10 {lab=}
N 1620 -60 1620 -40 {lab=}
N 1620 -40 1620 -20 {lab=}
N 1620 -40 1840 -40 {lab=xbn}
C {lab_wire.sym} 1760 -40 0 0 {name=l34 sig_type=std_logic lab=xbn}
N 1460 20 1460 50 {lab=}
N 1460 50 1460 80 {lab=}
C {gnd.sym} 1460 80 0 0 {name=l35 lab=vss global=false}
N 1420 50 1420 -40 {lab=}
T {dummy gate,} 1330 60 0 0 0.15 0.15 {}
T {matches MR on xa} 1330 75 0 0 0.15 0.15 {}
N 1060 120 1580 120 {lab=xa}
N 1580 120 1840 120 {lab=xa}
C {lab_wire.sym} 1380 120 0 0 {name=l36 sig_type=std_logic lab=xa}
N 1620 200 1620 170 {lab=}
N 1620 300 1620 330 {lab=}
C {vdd.sym} 1620 170 0 0 {name=l37 lab=vdd_lv global=false}
C {gnd.sym} 1620 330 0 0 {name=l38 lab=vss global=false}
N 1580 200 1580 250 {lab=}
N 1580 250 1580 300 {lab=}
N 1620 230 1620 250 {lab=}
N 1620 250 1620 270 {lab=}
N 1580 120 1580 250 {lab=}
N 1620 250 1700 250 {lab=xan}
C {lab_pin.sym} 1700 250 0 1 {name=l39 sig_type=std_logic lab=xan}
T {matches the xb} 1640 350 0 0 0.15 0.15 {}
T {inverter load} 1640 365 0 0 0.15 0.15 {}
N 1880 -40 1880 -70 {lab=}
C {vdd.sym} 1880 -70 0 0 {name=l40 lab=vdd_lv global=false}
T {set} 1900 -95 0 0 0.15 0.15 {}
N 1880 120 1880 150 {lab=}
C {gnd.sym} 1880 150 0 0 {name=l41 lab=vss global=false}
T {reset} 1900 170 0 0 0.15 0.15 {}
N 1880 -10 1880 40 {lab=q}
N 1880 40 1880 90 {lab=q}
N 1880 40 2020 40 {lab=q}
N 2020 40 2180 40 {lab=q}
N 2180 40 2400 40 {lab=q}
N 2400 40 2440 40 {lab=q}
C {lab_wire.sym} 1960 40 0 0 {name=l42 sig_type=std_logic lab=q}
N 2020 70 2020 100 {lab=}
C {gnd.sym} 2020 100 0 0 {name=l43 lab=vss global=false}
C {lab_pin.sym} 1980 70 0 0 {name=l44 sig_type=std_logic lab=vdd_lv}
T {about 1 uA: q = 1 droops 0.25 V in 5 ns} 1900 290 0 0 0.15 0.15 {}
T {on CQ, but no high state survives} 1900 305 0 0 0.15 0.15 {}
T {a stopped clock} 1900 320 0 0 0.15 0.15 {}
N 2180 70 2180 100 {lab=}
C {gnd.sym} 2180 100 0 0 {name=l45 lab=vss global=false}
T {keeps q = 0,} 2200 130 0 0 0.15 0.15 {}
T {weaker than MS} 2200 145 0 0 0.15 0.15 {}
N 2400 40 2400 150 {lab=q}
C {gnd.sym} 2400 210 0 0 {name=l46 lab=vss global=false}
T {18 fF hold for q = 1} 2300 230 0 0 0.15 0.15 {}
N 2480 -10 2480 -40 {lab=}
N 2480 90 2480 120 {lab=}
C {vdd.sym} 2480 -40 0 0 {name=l47 lab=vdd_lv global=false}
C {gnd.sym} 2480 120 0 0 {name=l48 lab=vss global=false}
N 2440 -10 2440 40 {lab=}
N 2440 40 2440 90 {lab=}
N 2480 20 2480 40 {lab=}
N 2480 40 2480 60 {lab=}
N 2480 40 2580 40 {lab=qb}
N 2580 40 2660 40 {lab=qb}
C {lab_wire.sym} 2620 40 0 0 {name=l49 sig_type=std_logic lab=qb}
N 2580 40 2580 270 {lab=qb}
N 2580 270 2140 270 {lab=qb}
N 2140 270 2140 70 {lab=qb}
N 2700 -10 2700 -40 {lab=}
N 2700 90 2700 120 {lab=}
C {vdd.sym} 2700 -40 0 0 {name=l50 lab=vdd_lv global=false}
C {gnd.sym} 2700 120 0 0 {name=l51 lab=vss global=false}
N 2660 -10 2660 40 {lab=}
N 2660 40 2660 90 {lab=}
N 2700 20 2700 40 {lab=}
N 2700 40 2700 60 {lab=}
N 2700 40 2900 40 {lab=out}
N -200 400 80 400 {lab=clk}
N 120 350 120 320 {lab=}
N 120 450 120 480 {lab=}
C {vdd.sym} 120 320 0 0 {name=l52 lab=vdd_lv global=false}
C {gnd.sym} 120 480 0 0 {name=l53 lab=vss global=false}
N 80 350 80 400 {lab=}
N 80 400 80 450 {lab=}
N 120 380 120 400 {lab=}
N 120 400 120 420 {lab=}
N 120 400 300 400 {lab=clkb}
C {lab_wire.sym} 220 400 0 0 {name=l54 sig_type=std_logic lab=clkb}
T {clock inverter} 60 500 0 0 0.15 0.15 {}
N 340 350 340 320 {lab=}
N 340 450 340 480 {lab=}
C {vdd.sym} 340 320 0 0 {name=l55 lab=vdd_lv global=false}
C {gnd.sym} 340 480 0 0 {name=l56 lab=vss global=false}
N 300 350 300 400 {lab=}
N 300 400 300 450 {lab=}
N 340 380 340 400 {lab=}
N 340 400 340 420 {lab=}
N 340 400 520 400 {lab=clk_sa}
C {lab_wire.sym} 440 400 0 0 {name=l57 sig_type=std_logic lab=clk_sa}
T {long L: the StrongARM} 280 500 0 0 0.15 0.15 {}
T {clock lags the switches} 280 515 0 0 0.15 0.15 {}
N 560 350 560 320 {lab=}
N 560 450 560 480 {lab=}
C {vdd.sym} 560 320 0 0 {name=l58 lab=vdd_lv global=false}
C {gnd.sym} 560 480 0 0 {name=l59 lab=vss global=false}
N 520 350 520 400 {lab=}
N 520 400 520 450 {lab=}
N 560 380 560 400 {lab=}
N 560 400 560 420 {lab=}
N 560 400 660 400 {lab=clkb_sa}
C {lab_pin.sym} 660 400 0 1 {name=l60 sig_type=std_logic lab=clkb_sa}
T {drives tail and resets} 500 500 0 0 0.15 0.15 {}
N 900 280 900 250 {lab=}
C {vdd.sym} 900 250 0 0 {name=l61 lab=vdd_lv global=false}
C {lab_pin.sym} 860 280 0 0 {name=l62 sig_type=std_logic lab=clk}
C {lab_pin.sym} 860 370 0 0 {name=l63 sig_type=std_logic lab=clk_sa}
N 900 310 900 340 {lab=trk_m}
C {lab_pin.sym} 900 325 0 0 {name=l64 sig_type=std_logic lab=trk_m}
N 900 370 1010 370 {lab=}
C {lab_pin.sym} 1010 370 0 1 {name=l65 sig_type=std_logic lab=vdd_lv}
N 900 480 900 510 {lab=}
C {gnd.sym} 900 510 0 0 {name=l66 lab=vss global=false}
N 1100 480 1100 510 {lab=}
C {gnd.sym} 1100 510 0 0 {name=l67 lab=vss global=false}
C {lab_pin.sym} 860 480 0 0 {name=l68 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1060 480 0 0 {name=l69 sig_type=std_logic lab=clk_sa}
N 900 400 900 430 {lab=trk}
N 900 430 900 450 {lab=trk}
N 900 430 1100 430 {lab=trk}
N 1100 430 1100 450 {lab=trk}
N 1100 430 1200 430 {lab=trk}
C {lab_pin.sym} 1200 430 0 1 {name=l70 sig_type=std_logic lab=trk}
T {weak pull-up: the switches} 1020 250 0 0 0.15 0.15 {}
T {close late in the reset} 1020 265 0 0 0.15 0.15 {}
T {MNN1 opens the switches straight from clk} 760 560 0 0 0.15 0.15 {}
N 1400 510 1400 490 {lab=}
C {lab_pin.sym} 1400 490 0 1 {name=l71 sig_type=std_logic lab=tail}
C {gnd.sym} 1400 570 0 0 {name=l72 lab=vss global=false}
N 1530 510 1530 490 {lab=}
C {lab_pin.sym} 1530 490 0 1 {name=l73 sig_type=std_logic lab=pa}
C {gnd.sym} 1530 570 0 0 {name=l74 lab=vss global=false}
N 1660 510 1660 490 {lab=}
C {lab_pin.sym} 1660 490 0 1 {name=l75 sig_type=std_logic lab=pb}
C {gnd.sym} 1660 570 0 0 {name=l76 lab=vss global=false}
N 1790 510 1790 490 {lab=}
C {lab_pin.sym} 1790 490 0 1 {name=l77 sig_type=std_logic lab=xa}
C {gnd.sym} 1790 570 0 0 {name=l78 lab=vss global=false}
N 1920 510 1920 490 {lab=}
C {lab_pin.sym} 1920 490 0 1 {name=l79 sig_type=std_logic lab=xb}
C {gnd.sym} 1920 570 0 0 {name=l80 lab=vss global=false}
N 2050 510 2050 490 {lab=}
C {lab_pin.sym} 2050 490 0 1 {name=l81 sig_type=std_logic lab=clkb}
C {gnd.sym} 2050 570 0 0 {name=l82 lab=vss global=false}
N 2180 510 2180 490 {lab=}
C {lab_pin.sym} 2180 490 0 1 {name=l83 sig_type=std_logic lab=out}
C {gnd.sym} 2180 570 0 0 {name=l84 lab=vss global=false}
N 2310 510 2310 490 {lab=}
C {lab_pin.sym} 2310 490 0 1 {name=l85 sig_type=std_logic lab=inp_s}
C {gnd.sym} 2310 570 0 0 {name=l86 lab=vss global=false}
N 2440 510 2440 490 {lab=}
C {lab_pin.sym} 2440 490 0 1 {name=l87 sig_type=std_logic lab=inn_s}
C {gnd.sym} 2440 570 0 0 {name=l88 lab=vss global=false}
N 2570 510 2570 490 {lab=}
C {lab_pin.sym} 2570 490 0 1 {name=l89 sig_type=std_logic lab=clkb_sa}
C {gnd.sym} 2570 570 0 0 {name=l90 lab=vss global=false}
N 2700 510 2700 490 {lab=}
C {lab_pin.sym} 2700 490 0 1 {name=l91 sig_type=std_logic lab=trk}
C {gnd.sym} 2700 570 0 0 {name=l92 lab=vss global=false}
T {wire load estimates} 1400 420 0 0 0.2 0.2 {}
