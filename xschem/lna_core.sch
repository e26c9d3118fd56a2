v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lna_core} 0 -200 0 0 0.5 0.5 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=bias}
C {devices/iopin.sym} -300 60 0 0 {name=p3 lab=emit}
C {devices/iopin.sym} -300 90 0 0 {name=p4 lab=esense}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=mid}
C {devices/iopin.sym} -300 150 0 0 {name=p6 lab=vcas}
C {devices/iopin.sym} -300 180 0 0 {name=p7 lab=tank}
C {devices/iopin.sym} -300 210 0 0 {name=p8 lab=out}
C {devices/iopin.sym} -300 240 0 0 {name=p9 lab=det_rf}
C {devices/iopin.sym} -300 270 0 0 {name=p10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C_in
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=bias}
T {C_in 1.35 pF: DC block, small share of the input reactance} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=C_be
model=cap_cmim
w=12e-6
l=12e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l3 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 320 30 0 0 {name=l4 sig_type=std_logic lab=emit}
T {C_be about 0.22 pF: adds to Q1 Cpi so Lb comes down to 1.2 nH (noise)} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=10}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l5 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 620 0 2 0 {name=l6 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 660 30 0 0 {name=l7 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 660 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {Q1 Nx 10 at 5 mA: low base resistance for NF, 0.5 mA per finger} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 0 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=10}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l9 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 940 0 2 0 {name=l10 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 980 30 0 0 {name=l11 sig_type=std_logic lab=tank}
C {devices/lab_pin.sym} 980 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {Q2 inverse mode: collector on mid, emitter on tank; with Q2b it holds mid up under full drive} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1280 780 0 0 {name=Q2b
model=npn13G2
spiceprefix=X
Nx=10}
C {devices/lab_pin.sym} 1300 750 0 0 {name=l41 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1260 780 2 0 {name=l42 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1300 810 0 0 {name=l43 sig_type=std_logic lab=tank}
C {devices/lab_pin.sym} 1300 780 0 0 {name=l44 sig_type=std_logic lab=vss}
T {Q2b: second cascode instance beside Q2, halves the inverse current density} 1240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 0 0 0 {name=C_vcas
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l14 sig_type=std_logic lab=vss}
T {C_vcas 1.35 pF: holds the Q2 base at RF ground up to 30 GHz} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R_E1
w=17e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l15 sig_type=std_logic lab=esense}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l16 sig_type=std_logic lab=vss}
T {R_E strip 1 of 4: 17/0.5 um, 2.9 ohm in all, shortest strip for the most head resistance (35 percent), which holds atest over the res corners} 1560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R_E2
w=17e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 0 230 0 0 {name=l17 sig_type=std_logic lab=esense}
C {devices/lab_pin.sym} 0 290 0 0 {name=l18 sig_type=std_logic lab=vss}
T {R_E strip 2 of 4: 17/0.5 um, 2.9 ohm in all, shortest strip for the most head resistance (35 percent), which holds atest over the res corners} -40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 260 0 0 {name=R_E3
w=17e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 320 230 0 0 {name=l19 sig_type=std_logic lab=esense}
C {devices/lab_pin.sym} 320 290 0 0 {name=l20 sig_type=std_logic lab=vss}
T {R_E strip 3 of 4: 17/0.5 um, 2.9 ohm in all, shortest strip for the most head resistance (35 percent), which holds atest over the res corners} 280 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 260 0 0 {name=R_E4
w=17e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 640 230 0 0 {name=l21 sig_type=std_logic lab=esense}
C {devices/lab_pin.sym} 640 290 0 0 {name=l22 sig_type=std_logic lab=vss}
T {R_E strip 4 of 4: 17/0.5 um, 2.9 ohm in all, shortest strip for the most head resistance (35 percent), which holds atest over the res corners} 600 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 260 0 0 {name=C_out
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 960 230 0 0 {name=l23 sig_type=std_logic lab=tank}
C {devices/lab_pin.sym} 960 290 0 0 {name=l24 sig_type=std_logic lab=out}
T {C_out 1.35 pF: DC block, the 50 ohm load sits on the tank} 920 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 260 0 0 {name=C_tap
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1280 230 0 0 {name=l25 sig_type=std_logic lab=tank}
C {devices/lab_pin.sym} 1280 290 0 0 {name=l26 sig_type=std_logic lab=det_rf}
T {C_tap about 100 fF: detector drive from the tank} 1240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 260 0 0 {name=R_sh
w=2e-6
l=1.0e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l27 sig_type=std_logic lab=tank}
C {devices/lab_pin.sym} 1600 290 0 0 {name=l28 sig_type=std_logic lab=tank_damp}
T {R_sh 165 ohm: with the 50 ohm load, a 38 ohm load line holds the 0 dBm swing inside Q2's V_CE room} 1560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=C_sh
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 490 0 0 {name=l29 sig_type=std_logic lab=tank_damp}
C {devices/lab_pin.sym} 0 550 0 0 {name=l30 sig_type=std_logic lab=vss}
T {C_sh 0.94 pF: keeps R_sh free of DC} -40 570 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 520 0 0 {name=C_w1
m=1
value=5f}
C {devices/lab_pin.sym} 320 490 0 0 {name=l31 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 320 550 0 0 {name=l32 sig_type=std_logic lab=vss}
T {wire load estimate} 280 570 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 520 0 0 {name=C_w2
m=1
value=20f}
C {devices/lab_pin.sym} 640 490 0 0 {name=l33 sig_type=std_logic lab=tank}
C {devices/lab_pin.sym} 640 550 0 0 {name=l34 sig_type=std_logic lab=vss}
T {wire load estimate: tank runs to both Q2 instances and C_out} 600 570 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 520 0 0 {name=C_w3
m=1
value=5f}
C {devices/lab_pin.sym} 960 490 0 0 {name=l35 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 960 550 0 0 {name=l36 sig_type=std_logic lab=vss}
T {wire load estimate} 920 570 0 0 0.2 0.2 {}
C {devices/capa.sym} 1280 520 0 0 {name=C_w4
m=1
value=5f}
C {devices/lab_pin.sym} 1280 490 0 0 {name=l37 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1280 550 0 0 {name=l38 sig_type=std_logic lab=vss}
T {wire load estimate} 1240 570 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 520 0 0 {name=C_w5
m=1
value=5f}
C {devices/lab_pin.sym} 1600 490 0 0 {name=l39 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1600 550 0 0 {name=l40 sig_type=std_logic lab=vss}
T {wire load estimate} 1560 570 0 0 0.2 0.2 {}
