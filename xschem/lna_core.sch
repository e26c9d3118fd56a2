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
C {devices/iopin.sym} -300 300 0 0 {name=p11 lab=vcc}
C {devices/iopin.sym} -300 330 0 0 {name=p12 lab=pd_lv}
C {devices/iopin.sym} -300 360 0 0 {name=p13 lab=feed}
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
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l3 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 320 30 0 0 {name=l4 sig_type=std_logic lab=emit}
T {C_be 0.15 pF: adds to Q1 Cpi for the noise match with a 1.1 nH Lb and M_pd on in} 280 50 0 0 0.2 0.2 {}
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
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 960 230 0 0 {name=l23 sig_type=std_logic lab=tank}
C {devices/lab_pin.sym} 960 290 0 0 {name=l24 sig_type=std_logic lab=out}
T {C_out 0.29 pF: upper leg of the output tap and DC block; with C_osh the tank sees about 200 ohm} 920 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 260 0 0 {name=C_tap
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1280 230 0 0 {name=l25 sig_type=std_logic lab=tank}
C {devices/lab_pin.sym} 1280 290 0 0 {name=l26 sig_type=std_logic lab=det_rf}
T {C_tap 38 fF: with C_dsh, det_rf gets a fifth of the tank swing, the drive the detector window was set for} 1240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 260 0 0 {name=R_sh
w=2e-6
l=1.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l27 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1600 290 0 0 {name=l28 sig_type=std_logic lab=vss}
T {R_sh 190 ohm: lowers the output Q so the peak stays near 9.5 GHz at every corner; loss below 3 GHz keeps mu above 1} 1560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=C_osh
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 490 0 0 {name=l29 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 0 550 0 0 {name=l30 sig_type=std_logic lab=osh}
T {C_osh 0.29 pF: lower leg of the output tap, steps the 50 ohm load up to the tank} -40 570 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 780 0 0 {name=D_in
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 20 750 0 0 {name=l45 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} -20 780 2 0 {name=l46 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 20 810 0 0 {name=l47 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 20 780 0 0 {name=l48 sig_type=std_logic lab=vss}
T {D_in Nx 1, base-collector diode: holds Q1's reverse V_EB under 0.8 V when the tone drives the base low} -40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 780 0 0 {name=D_cl1
model=npn13G2
spiceprefix=X
Nx=10}
C {devices/lab_pin.sym} 340 750 0 0 {name=l49 sig_type=std_logic lab=feed}
C {devices/lab_pin.sym} 300 780 2 0 {name=l50 sig_type=std_logic lab=tank}
C {devices/lab_pin.sym} 340 810 0 0 {name=l51 sig_type=std_logic lab=tank}
C {devices/lab_pin.sym} 340 780 0 0 {name=l52 sig_type=std_logic lab=vss}
T {D_cl1 Nx 10, base-collector diode: clamps the tank upswing to about 1 V above feed} 280 830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 780 0 0 {name=D_cl2
model=npn13G2
spiceprefix=X
Nx=10}
C {devices/lab_pin.sym} 660 750 0 0 {name=l53 sig_type=std_logic lab=feed}
C {devices/lab_pin.sym} 620 780 2 0 {name=l54 sig_type=std_logic lab=tank}
C {devices/lab_pin.sym} 660 810 0 0 {name=l55 sig_type=std_logic lab=tank}
C {devices/lab_pin.sym} 660 780 0 0 {name=l56 sig_type=std_logic lab=vss}
T {D_cl2: second clamp instance, halves the clamp current density} 600 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 780 0 0 {name=R_feed
w=10e-6
l=2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 960 750 0 0 {name=l57 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 960 810 0 0 {name=l58 sig_type=std_logic lab=feed}
T {R_feed 59 ohm: tank 0.3 V under vcas for V_EB room in Q2; its drop grows with the overdriven current} 920 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 780 0 0 {name=C_feed1
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1600 750 0 0 {name=l59 sig_type=std_logic lab=feed}
C {devices/lab_pin.sym} 1600 810 0 0 {name=l60 sig_type=std_logic lab=vss}
T {C_feed1 1.35 pF: RF ground at the supply end of Lc} 1560 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1040 0 0 {name=C_feed2
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 1010 0 0 {name=l61 sig_type=std_logic lab=feed}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l62 sig_type=std_logic lab=vss}
T {C_feed2 1.35 pF: second half of the feed bypass} -40 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1040 0 0 {name=M_pd
l=0.45u
w=100u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 340 1010 0 0 {name=l63 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 300 1040 2 0 {name=l64 sig_type=std_logic lab=pd_gate}
C {devices/lab_pin.sym} 340 1070 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 1040 0 0 {name=l66 sig_type=std_logic lab=vss}
T {M_pd 100/0.45 um hv: shorts in to vss in power-down, so the tone can not switch Q1 on and swing the tank} 280 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 1040 0 0 {name=C_dsh
model=cap_cmim
w=9.4e-6
l=9.4e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 640 1010 0 0 {name=l67 sig_type=std_logic lab=det_rf}
C {devices/lab_pin.sym} 640 1070 0 0 {name=l68 sig_type=std_logic lab=vss}
T {C_dsh 0.13 pF: lower leg of the detector tap} 600 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 960 1040 0 0 {name=R_osh
w=4e-6
l=1e-6
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 960 1010 0 0 {name=l69 sig_type=std_logic lab=osh}
C {devices/lab_pin.sym} 960 1070 0 0 {name=l70 sig_type=std_logic lab=vss}
T {R_osh 4 ohm rsil: loss above 20 GHz keeps mu above 1 at 30 GHz} 920 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 1040 0 0 {name=R_pdg
w=0.5e-6
l=3.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1280 1010 0 0 {name=l71 sig_type=std_logic lab=pd_lv}
C {devices/lab_pin.sym} 1280 1070 0 0 {name=l72 sig_type=std_logic lab=pd_gate}
T {R_pdg 2 kohm: keeps the RF that M_pd couples into its gate off the logic buffer} 1240 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1040 0 0 {name=C_pdg
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1600 1010 0 0 {name=l73 sig_type=std_logic lab=pd_gate}
C {devices/lab_pin.sym} 1600 1070 0 0 {name=l74 sig_type=std_logic lab=vss}
T {C_pdg 0.6 pF: holds the M_pd gate at RF ground} 1560 1090 0 0 0.2 0.2 {}
