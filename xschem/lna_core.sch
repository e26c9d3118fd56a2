v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -100 0 1 {name=p1 lab=in}
C {devices/iopin.sym} -300 160 0 1 {name=p2 lab=ref}
N -300 160 -200 160 {lab=ref}
N -200 160 200 160 {lab=ref}
N 200 160 200 70 {lab=ref}
N 200 10 200 0 {lab=bias}
C {devices/iopin.sym} -300 120 0 1 {name=p3 lab=emit}
C {devices/iopin.sym} -300 290 0 1 {name=p4 lab=esense}
C {devices/iopin.sym} 1800 -60 0 0 {name=p5 lab=mid}
C {devices/iopin.sym} -300 -160 0 1 {name=p6 lab=vcas}
C {devices/iopin.sym} 1800 -220 0 0 {name=p7 lab=tank}
C {devices/iopin.sym} 1800 40 0 0 {name=p8 lab=out}
C {devices/iopin.sym} 1800 -160 0 0 {name=p9 lab=det_rf}
C {devices/iopin.sym} -300 -520 0 1 {name=p10 lab=vss}
N -300 -520 -220 -520 {lab=}
C {lab_pin.sym} -220 -520 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -300 -560 0 1 {name=p11 lab=vcc}
N -300 -560 -220 -560 {lab=}
C {lab_pin.sym} -220 -560 0 1 {name=l4 sig_type=std_logic lab=vcc}
C {devices/iopin.sym} -300 -70 0 1 {name=p12 lab=pd_lv}
C {devices/iopin.sym} 1800 -380 0 0 {name=p13 lab=feed}
T {lna_core} -300 -720 0 0 0.5 0.5 {}
T {Common-emitter npn with an inverse-mode cascode. Lb, Le and the tank coil Lc are outside the cell, ahead of in, between emit and esense, and between feed and tank.} -300 -660 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 200 -70 0 0 {name=C_in
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 460 30 0 0 {name=C_be
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=10}
C {sg13g2_pr/npn13G2.sym} 600 -160 2 1 {name=Q2
model=npn13G2
spiceprefix=X
Nx=10}
C {sg13g2_pr/npn13G2.sym} 800 -160 2 1 {name=Q2b
model=npn13G2
spiceprefix=X
Nx=10}
C {sg13g2_pr/cap_cmim.sym} 400 -130 0 0 {name=C_vcas
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 100 230 0 0 {name=R_E1
w=17e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=11.8}
C {sg13g2_pr/rppd.sym} 250 230 0 0 {name=R_E2
w=17e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=11.8}
C {sg13g2_pr/rppd.sym} 400 230 0 0 {name=R_E3
w=17e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=11.8}
C {sg13g2_pr/rppd.sym} 550 230 0 0 {name=R_E4
w=17e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=11.8}
C {sg13g2_pr/cap_cmim.sym} 1100 -190 0 0 {name=C_out
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1450 -190 0 0 {name=C_tap
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1200 70 0 0 {name=R_sh
w=2e-6
l=1.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=191}
C {sg13g2_pr/cap_cmim.sym} 1340 70 0 0 {name=C_osh
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 280 30 0 0 {name=D_in
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 600 -300 0 0 {name=D_cl1
model=npn13G2
spiceprefix=X
Nx=10}
C {sg13g2_pr/npn13G2.sym} 800 -300 0 0 {name=D_cl2
model=npn13G2
spiceprefix=X
Nx=10}
C {sg13g2_pr/rppd.sym} 700 -430 0 0 {name=R_feed
w=10e-6
l=2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=59}
C {sg13g2_pr/cap_cmim.sym} 1000 -350 0 0 {name=C_feed1
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1250 -350 0 0 {name=C_feed2
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 10 0 0 {name=M_pd
l=0.45u
w=100u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1600 -130 0 0 {name=C_dsh
model=cap_cmim
w=9.4e-6
l=9.4e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rsil.sym} 1340 150 0 0 {name=R_osh
w=4e-6
l=1e-6
model=rsil
body=vss
spiceprefix=X
b=0
m=1
value=4}
C {sg13g2_pr/rppd.sym} -160 -20 0 1 {name=R_pdg
w=0.5e-6
l=3.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=1.84k}
C {sg13g2_pr/cap_cmim.sym} -60 40 0 0 {name=C_pdg
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X}
N 620 0 680 0 {lab=}
C {gnd.sym} 680 0 0 0 {name=l5 lab=vss global=false}
N 620 -160 680 -160 {lab=}
C {gnd.sym} 680 -160 0 0 {name=l6 lab=vss global=false}
N 820 -160 880 -160 {lab=}
C {gnd.sym} 880 -160 0 0 {name=l7 lab=vss global=false}
N 620 -130 620 -80 {lab=mid}
N 620 -80 620 -30 {lab=mid}
N 620 -80 820 -80 {lab=mid}
N 820 -80 820 -130 {lab=mid}
N 820 -80 820 -60 {lab=mid}
N 820 -60 1800 -60 {lab=mid}
C {lab_wire.sym} 1000 -60 0 0 {name=l8 sig_type=std_logic lab=mid}
N -300 -160 400 -160 {lab=vcas}
N 400 -160 560 -160 {lab=vcas}
N 560 -160 580 -160 {lab=vcas}
N 560 -160 560 -110 {lab=vcas}
N 560 -110 760 -110 {lab=vcas}
N 760 -110 760 -160 {lab=vcas}
N 760 -160 780 -160 {lab=vcas}
C {lab_wire.sym} 300 -160 0 0 {name=l9 sig_type=std_logic lab=vcas}
C {gnd.sym} 400 -100 0 0 {name=l11 lab=vss global=false}
N 620 -190 620 -220 {lab=tank}
N 820 -190 820 -220 {lab=tank}
T {Q1 Nx 10 at 5 mA: low base resistance} 700 40 0 0 0.15 0.15 {}
T {for NF, 0.5 mA per finger} 700 55 0 0 0.15 0.15 {}
T {Q2 inverse mode: with Q2b it holds} 900 -30 0 0 0.15 0.15 {}
T {mid up under full drive} 900 -15 0 0 0.15 0.15 {}
T {Q2b: second cascode instance beside Q2,} 900 0 0 0 0.15 0.15 {}
T {halves the inverse current density} 900 15 0 0 0.15 0.15 {}
T {C_vcas 1.35 pF: holds the Q2 base} 300 -270 0 0 0.15 0.15 {}
T {at RF ground up to 30 GHz} 300 -255 0 0 0.15 0.15 {}
N -300 -100 100 -100 {lab=in}
N 100 -100 200 -100 {lab=in}
C {lab_wire.sym} 0 -100 0 0 {name=l12 sig_type=std_logic lab=in}
N 200 -40 200 0 {lab=bias}
N 200 0 300 0 {lab=bias}
N 300 0 460 0 {lab=bias}
N 460 0 580 0 {lab=bias}
C {lab_wire.sym} 520 0 0 0 {name=l13 sig_type=std_logic lab=bias}
T {C_in 1.35 pF: DC block, small} 120 -145 0 0 0.15 0.15 {}
T {share of the input reactance} 120 -130 0 0 0.15 0.15 {}
N 100 10 100 40 {lab=}
C {gnd.sym} 100 40 0 0 {name=l14 lab=vss global=false}
N 100 -20 100 -100 {lab=in}
T {M_pd 100/0.45 um hv: shorts in to vss in power-down,} -280 380 0 0 0.15 0.15 {}
T {so the tone can not switch Q1 on and swing the tank} -280 395 0 0 0.15 0.15 {}
N -300 -70 -160 -70 {lab=pd_lv}
N -160 -70 -160 -50 {lab=pd_lv}
N -160 10 -160 10 {lab=pd_gate}
N -160 10 -60 10 {lab=pd_gate}
N -60 10 60 10 {lab=pd_gate}
C {lab_wire.sym} 20 10 0 0 {name=l15 sig_type=std_logic lab=pd_gate}
C {gnd.sym} -60 70 0 0 {name=l16 lab=vss global=false}
T {R_pdg 2 kohm: keeps the RF that M_pd} -280 -260 0 0 0.15 0.15 {}
T {couples into its gate off the logic buffer} -280 -245 0 0 0.15 0.15 {}
T {C_pdg 0.6 pF: holds the M_pd} -280 -230 0 0 0.15 0.15 {}
T {gate at RF ground} -280 -215 0 0 0.15 0.15 {}
N 300 30 360 30 {lab=}
C {gnd.sym} 360 30 0 0 {name=l17 lab=vss global=false}
N 300 0 300 0 {lab=bias}
N 260 30 260 120 {lab=emit}
N 300 60 300 120 {lab=emit}
N 460 60 460 120 {lab=emit}
N 620 30 620 120 {lab=emit}
N -300 120 260 120 {lab=emit}
N 260 120 300 120 {lab=emit}
N 300 120 460 120 {lab=emit}
N 460 120 620 120 {lab=emit}
C {lab_wire.sym} 100 120 0 0 {name=l18 sig_type=std_logic lab=emit}
T {D_in Nx 1, base-collector diode: holds Q1 reverse} 240 127 0 0 0.15 0.15 {}
T {V_EB under 0.8 V when the tone drives the base low} 240 140 0 0 0.15 0.15 {}
T {C_be 0.15 pF: adds to Q1 Cpi for the noise} 480 80 0 0 0.15 0.15 {}
T {match with a 1.1 nH Lb and M_pd on in} 480 95 0 0 0.15 0.15 {}
N -300 290 30 290 {lab=esense}
N 30 290 30 200 {lab=esense}
N 30 200 100 200 {lab=esense}
C {lab_wire.sym} -100 290 0 0 {name=l19 sig_type=std_logic lab=esense}
N 100 260 100 280 {lab=}
C {gnd.sym} 100 280 0 0 {name=l20 lab=vss global=false}
N 250 260 250 280 {lab=}
C {gnd.sym} 250 280 0 0 {name=l21 lab=vss global=false}
N 100 200 250 200 {lab=esense}
N 400 260 400 280 {lab=}
C {gnd.sym} 400 280 0 0 {name=l22 lab=vss global=false}
N 250 200 400 200 {lab=esense}
N 550 260 550 280 {lab=}
C {gnd.sym} 550 280 0 0 {name=l23 lab=vss global=false}
N 400 200 550 200 {lab=esense}
T {R_E: four strips of 17/0.5 um, 2.9 ohm in all. The shortest strip has the most head resistance (35 percent), which holds atest over the res corners.} 0 340 0 0 0.15 0.15 {}
C {vdd.sym} 700 -460 0 0 {name=l24 lab=vcc global=false}
N 700 -400 700 -380 {lab=feed}
N 620 -300 680 -300 {lab=}
C {gnd.sym} 680 -300 0 0 {name=l25 lab=vss global=false}
N 620 -330 620 -380 {lab=feed}
N 580 -300 580 -250 {lab=tank}
N 580 -250 620 -250 {lab=tank}
N 620 -270 620 -250 {lab=tank}
N 620 -250 620 -220 {lab=tank}
N 820 -300 880 -300 {lab=}
C {gnd.sym} 880 -300 0 0 {name=l26 lab=vss global=false}
N 820 -330 820 -380 {lab=feed}
N 780 -300 780 -250 {lab=tank}
N 780 -250 820 -250 {lab=tank}
N 820 -270 820 -250 {lab=tank}
N 820 -250 820 -220 {lab=tank}
N 620 -380 700 -380 {lab=feed}
N 700 -380 820 -380 {lab=feed}
N 820 -380 1000 -380 {lab=feed}
N 1000 -380 1250 -380 {lab=feed}
N 1250 -380 1800 -380 {lab=feed}
C {lab_wire.sym} 1400 -380 0 0 {name=l27 sig_type=std_logic lab=feed}
C {gnd.sym} 1000 -320 0 0 {name=l28 lab=vss global=false}
C {gnd.sym} 1250 -320 0 0 {name=l29 lab=vss global=false}
T {R_feed 59 ohm: tank 0.3 V under vcas for V_EB room in Q2;} 480 -560 0 0 0.15 0.15 {}
T {its drop grows with the overdriven current} 480 -545 0 0 0.15 0.15 {}
T {D_cl1 Nx 10, base-collector diode: clamps the tank} 300 -340 0 0 0.15 0.15 {}
T {upswing to about 1 V above feed} 300 -325 0 0 0.15 0.15 {}
T {D_cl2 halves the clamp current density} 300 -310 0 0 0.15 0.15 {}
T {C_feed1, C_feed2 1.35 pF: RF ground} 1000 -460 0 0 0.15 0.15 {}
T {at the supply end of Lc} 1000 -445 0 0 0.15 0.15 {}
N 620 -220 820 -220 {lab=tank}
N 820 -220 1100 -220 {lab=tank}
N 1100 -220 1450 -220 {lab=tank}
N 1450 -220 1800 -220 {lab=tank}
C {lab_wire.sym} 1000 -220 0 0 {name=l30 sig_type=std_logic lab=tank}
N 1100 -160 1100 40 {lab=out}
N 1100 40 1200 40 {lab=out}
N 1200 40 1340 40 {lab=out}
N 1340 40 1800 40 {lab=out}
C {lab_wire.sym} 1600 40 0 0 {name=l31 sig_type=std_logic lab=out}
N 1200 100 1200 120 {lab=}
C {gnd.sym} 1200 120 0 0 {name=l32 lab=vss global=false}
N 1340 100 1340 120 {lab=osh}
C {lab_pin.sym} 1340 110 0 0 {name=l33 sig_type=std_logic lab=osh}
N 1340 180 1340 200 {lab=}
C {gnd.sym} 1340 200 0 0 {name=l34 lab=vss global=false}
N 1450 -160 1600 -160 {lab=det_rf}
N 1600 -160 1800 -160 {lab=det_rf}
C {gnd.sym} 1600 -100 0 0 {name=l35 lab=vss global=false}
T {C_out 0.29 pF: upper leg of the output tap and DC block;} 1110 -290 0 0 0.15 0.15 {}
T {with C_osh the tank sees about 200 ohm} 1110 -275 0 0 0.15 0.15 {}
T {C_tap 38 fF: with C_dsh, det_rf gets a fifth of the tank swing,} 1470 -320 0 0 0.15 0.15 {}
T {the drive the detector window was set for} 1470 -305 0 0 0.15 0.15 {}
T {C_dsh 0.13 pF: lower leg of the detector tap} 1470 -285 0 0 0.15 0.15 {}
T {R_sh 190 ohm: lowers the output Q so the peak stays near 9.5 GHz} 1100 240 0 0 0.15 0.15 {}
T {at every corner; loss below 3 GHz keeps mu above 1} 1100 255 0 0 0.15 0.15 {}
T {C_osh 0.29 pF: lower leg of the output tap,} 1100 275 0 0 0.15 0.15 {}
T {steps the 50 ohm load up to the tank} 1100 290 0 0 0.15 0.15 {}
T {R_osh 4 ohm rsil: loss above 20 GHz} 1100 310 0 0 0.15 0.15 {}
T {keeps mu above 1 at 30 GHz} 1100 325 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 40 0 0 {name=R_b
w=1e-6
l=7.4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=1.98k}
C {sg13g2_pr/cap_cmim.sym} -200 190 0 0 {name=C_ref
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {gnd.sym} -200 220 0 0 {name=l36 lab=vss global=false}
C {lab_wire.sym} -100 160 0 0 {name=l37 sig_type=std_logic lab=ref}
T {R_b 2 kohm: RF isolation of the bias line, noise factor share 0.03;} -280 420 0 0 0.15 0.15 {}
T {Q1's base current meets no other resistance, so M R_b on the Q_ref side matches it} -280 435 0 0 0.15 0.15 {}
T {C_ref 1.35 pF: RF ground at the DC end of R_b, 2.7 ns with R_b} -280 455 0 0 0.15 0.15 {}
