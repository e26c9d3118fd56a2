v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -760 0 1 {name=p1 lab=vcc}
C {devices/iopin.sym} -300 -720 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -350 0 1 {name=p3 lab=pd_lv}
C {devices/iopin.sym} -300 -250 0 1 {name=p4 lab=pd_lv_b}
C {devices/iopin.sym} 2400 -360 0 0 {name=p5 lab=ref}
C {devices/iopin.sym} 2400 600 0 0 {name=p6 lab=vcas}
C {devices/iopin.sym} 2400 900 0 0 {name=p7 lab=idet}
C {devices/iopin.sym} 2400 -500 0 0 {name=p8 lab=bias_sense}
C {devices/iopin.sym} -300 -30 0 1 {name=p9 lab=loop_out}
C {devices/iopin.sym} -300 150 0 1 {name=p10 lab=loop_in}
N -300 -760 -220 -760 {lab=}
C {lab_pin.sym} -220 -760 0 1 {name=l1 sig_type=std_logic lab=vcc}
N -300 -720 -220 -720 {lab=}
C {lab_pin.sym} -220 -720 0 1 {name=l2 sig_type=std_logic lab=vss}
N -300 -30 -220 -30 {lab=}
C {lab_pin.sym} -220 -30 0 1 {name=l3 sig_type=std_logic lab=loop_out}
T {lna_bias} -300 -900 0 0 0.5 0.5 {}
T {PTAT loop on a switched rail, with the reference that feeds the base of Q1, the cascode bias vcas, a replica for the bias test and the detector current idet.} -300 -840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -350 0 0 {name=M_ls1
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -350 0 0 {name=M_ls2
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -500 0 1 {name=M_ls3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -500 0 0 {name=M_ls4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -500 0 0 {name=M_rail
l=0.45u
w=200u
ng=20
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -350 0 0 {name=M_railoff
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 -395 0 0 {name=C_rail
model=cap_cmim
w=15e-6
l=15e-6
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -100 0 1 {name=M_a
l=1u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -100 0 0 {name=M_b
l=1u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 660 50 0 0 {name=Q_a
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 920 60 0 0 {name=Q_b1
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 1060 60 0 0 {name=Q_b2
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 1200 60 0 0 {name=Q_b3
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 1340 60 0 0 {name=Q_b4
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 1480 60 0 0 {name=Q_b5
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 1620 60 0 0 {name=Q_b6
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 1760 60 0 0 {name=Q_b7
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 1900 60 0 0 {name=Q_b8
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/rppd.sym} 2060 150 0 0 {name=R_ptat
w=1e-6
l=10.1e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=2.68k}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 0 {name=M_sense
l=1u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 50 0 0 {name=M_pull
l=20u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 50 0 0 {name=M_startoff
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -100 0 0 {name=M_kick
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -560 0 0 {name=M_ref
l=1u
w=200u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1000 -440 0 1 {name=R_m
w=0.5e-6
l=96e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=49.5k}
C {sg13g2_pr/npn13G2.sym} 1100 -380 0 0 {name=Q_ref
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/rppd.sym} 1120 -290 0 0 {name=R_ref
w=2e-6
l=1.72e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=258}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 450 0 0 {name=M_vsw
l=0.45u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 320 530 0 0 {name=R_v
w=1e-6
l=2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=587}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 450 0 0 {name=M_vcas
l=1u
w=80u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 650 0 1 {name=M_vd
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 650 0 0 {name=M_vs
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 450 0 0 {name=M_hold1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 560 530 0 0 {name=R_hold1
w=0.5e-6
l=142e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=420k}
C {sg13g2_pr/rhigh.sym} 560 640 0 0 {name=R_hold2
w=0.5e-6
l=264e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=781k}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 730 0 0 {name=M_hold2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -560 0 0 {name=M_rep
l=1u
w=40u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1720 -440 0 0 {name=R_rep
w=1e-6
l=57.4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=14.9k}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 850 0 0 {name=M_ip
l=1u
w=20u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1050 0 1 {name=M_in_d
l=2u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1050 0 0 {name=M_in_m
l=2u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 960 0 0 {name=M_det
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 120 -500 120 -530 {lab=}
C {vdd.sym} 120 -530 0 0 {name=l4 lab=vcc global=false}
N 320 -500 320 -530 {lab=}
C {vdd.sym} 320 -530 0 0 {name=l5 lab=vcc global=false}
N 120 -350 120 -320 {lab=}
C {gnd.sym} 120 -320 0 0 {name=l6 lab=vss global=false}
N 320 -350 320 -320 {lab=}
C {gnd.sym} 320 -320 0 0 {name=l7 lab=vss global=false}
N -300 -350 80 -350 {lab=pd_lv}
N -300 -250 260 -250 {lab=pd_lv_b}
N 260 -250 260 -350 {lab=pd_lv_b}
N 260 -350 280 -350 {lab=pd_lv_b}
N 120 -470 120 -440 {lab=pd_hv_b}
N 120 -440 120 -420 {lab=pd_hv_b}
N 120 -420 120 -380 {lab=pd_hv_b}
N 320 -470 320 -440 {lab=pd_hv}
N 320 -440 320 -400 {lab=pd_hv}
N 320 -400 320 -380 {lab=pd_hv}
N 160 -500 180 -500 {lab=pd_hv}
N 180 -500 180 -440 {lab=pd_hv}
N 180 -440 320 -440 {lab=pd_hv}
N 280 -500 260 -500 {lab=pd_hv_b}
N 260 -500 260 -420 {lab=pd_hv_b}
N 260 -420 120 -420 {lab=pd_hv_b}
N 120 -440 60 -440 {lab=pd_hv_b}
C {lab_pin.sym} 60 -440 0 0 {name=l8 sig_type=std_logic lab=pd_hv_b}
T {cross-coupled hv pmos loads,} 20 -600 0 0 0.15 0.15 {}
T {weaker than the nmos} 20 -585 0 0 0.15 0.15 {}
T {wide hv nmos: switches on 1.14 V} 60 -280 0 0 0.15 0.15 {}
T {gate drive when cold} 60 -265 0 0 0.15 0.15 {}
N 580 -500 580 -530 {lab=}
C {vdd.sym} 580 -530 0 0 {name=l9 lab=vcc global=false}
N 580 -350 580 -320 {lab=}
C {gnd.sym} 580 -320 0 0 {name=l10 lab=vss global=false}
N 320 -400 540 -400 {lab=pd_hv}
C {lab_wire.sym} 480 -400 0 0 {name=l11 sig_type=std_logic lab=pd_hv}
N 540 -500 540 -400 {lab=pd_hv}
N 540 -400 540 -350 {lab=pd_hv}
N 580 -470 580 -425 {lab=rail}
N 580 -425 580 -380 {lab=rail}
C {gnd.sym} 700 -365 0 0 {name=l12 lab=vss global=false}
N 580 -425 700 -425 {lab=rail}
N 700 -425 800 -425 {lab=rail}
C {lab_pin.sym} 800 -425 0 1 {name=l13 sig_type=std_logic lab=rail}
T {M_rail: 15 mV drop at 0.4 mA} 600 -600 0 0 0.15 0.15 {}
T {M_railoff holds the rail} 600 -290 0 0 0.15 0.15 {}
T {at vss in power-down} 600 -275 0 0 0.15 0.15 {}
N 120 -100 120 -130 {lab=}
C {vdd.sym} 120 -130 0 0 {name=l14 lab=rail global=false}
C {lab_pin.sym} 80 -100 0 0 {name=l15 sig_type=std_logic lab=gate}
N 120 50 120 80 {lab=}
C {gnd.sym} 120 80 0 0 {name=l16 lab=vss global=false}
C {lab_pin.sym} 80 50 0 0 {name=l17 sig_type=std_logic lab=pd_hv_b}
N 320 50 320 80 {lab=}
C {gnd.sym} 320 80 0 0 {name=l18 lab=vss global=false}
C {lab_pin.sym} 280 50 0 0 {name=l19 sig_type=std_logic lab=pd_hv}
N 440 -100 440 -130 {lab=}
C {vdd.sym} 440 -130 0 0 {name=l20 lab=rail global=false}
N 120 -70 120 -10 {lab=start}
N 120 -10 120 20 {lab=start}
N 120 -10 320 -10 {lab=start}
N 320 -10 320 20 {lab=start}
N 320 -10 400 -10 {lab=start}
N 400 -10 400 -100 {lab=start}
C {lab_wire.sym} 220 -10 0 0 {name=l21 sig_type=std_logic lab=start}
T {M_sense: half copy of the PTAT current} -60 -200 0 0 0.15 0.15 {}
T {lifts start once running} -60 -185 0 0 0.15 0.15 {}
T {M_pull: 0.7 to 1.5 uA, a fifth} 0 120 0 0 0.15 0.15 {}
T {of the half copy or less} 0 135 0 0 0.15 0.15 {}
T {M_startoff: start low in power-down,} 240 180 0 0 0.15 0.15 {}
T {so the kick is ready at release} 240 195 0 0 0.15 0.15 {}
T {M_kick injects into Q_a} 340 -200 0 0 0.15 0.15 {}
T {while the loop is off} 340 -185 0 0 0.15 0.15 {}
N 680 -100 680 -130 {lab=}
C {vdd.sym} 680 -130 0 0 {name=l22 lab=rail global=false}
N 840 -100 840 -130 {lab=}
C {vdd.sym} 840 -130 0 0 {name=l23 lab=rail global=false}
N 720 -100 760 -100 {lab=gate}
N 760 -100 800 -100 {lab=gate}
N 760 -100 760 -40 {lab=gate}
N 760 -40 840 -40 {lab=gate}
T {M_a, M_b: wide, long hv pmos for matching and headroom,} 560 -240 0 0 0.15 0.15 {}
T {two fingers each, drawn A B B A} 560 -225 0 0 0.15 0.15 {}
N 680 50 740 50 {lab=}
C {gnd.sym} 740 50 0 0 {name=l24 lab=vss global=false}
C {gnd.sym} 680 80 0 0 {name=l25 lab=vss global=false}
N 440 -70 440 -30 {lab=loop_out}
N 440 -30 680 -30 {lab=loop_out}
C {lab_wire.sym} 600 -30 0 0 {name=l26 sig_type=std_logic lab=loop_out}
N 680 -70 680 -30 {lab=loop_out}
N 680 -30 680 0 {lab=loop_out}
N 680 0 680 20 {lab=loop_out}
N 640 50 640 0 {lab=loop_out}
N 640 0 680 0 {lab=loop_out}
T {Q_a: unit diode of the} 600 200 0 0 0.15 0.15 {}
T {delta-Vbe pair} 600 215 0 0 0.15 0.15 {}
N 840 -70 840 -40 {lab=gate}
N 840 -40 840 0 {lab=gate}
C {lab_wire.sym} 1000 0 0 0 {name=l27 sig_type=std_logic lab=gate}
N 940 60 1000 60 {lab=}
C {gnd.sym} 1000 60 0 0 {name=l28 lab=vss global=false}
N 840 0 940 0 {lab=gate}
N 940 0 940 30 {lab=gate}
N 940 90 940 120 {lab=ptat_e}
N 900 60 900 150 {lab=loop_in}
N 1080 60 1140 60 {lab=}
C {gnd.sym} 1140 60 0 0 {name=l29 lab=vss global=false}
N 940 0 1080 0 {lab=gate}
N 1080 0 1080 30 {lab=gate}
N 1080 90 1080 120 {lab=ptat_e}
N 1040 60 1040 150 {lab=loop_in}
N 940 120 1080 120 {lab=ptat_e}
N 900 150 1040 150 {lab=loop_in}
N 1220 60 1280 60 {lab=}
C {gnd.sym} 1280 60 0 0 {name=l30 lab=vss global=false}
N 1080 0 1220 0 {lab=gate}
N 1220 0 1220 30 {lab=gate}
N 1220 90 1220 120 {lab=ptat_e}
N 1180 60 1180 150 {lab=loop_in}
N 1080 120 1220 120 {lab=ptat_e}
N 1040 150 1180 150 {lab=loop_in}
N 1360 60 1420 60 {lab=}
C {gnd.sym} 1420 60 0 0 {name=l31 lab=vss global=false}
N 1220 0 1360 0 {lab=gate}
N 1360 0 1360 30 {lab=gate}
N 1360 90 1360 120 {lab=ptat_e}
N 1320 60 1320 150 {lab=loop_in}
N 1220 120 1360 120 {lab=ptat_e}
N 1180 150 1320 150 {lab=loop_in}
N 1500 60 1560 60 {lab=}
C {gnd.sym} 1560 60 0 0 {name=l32 lab=vss global=false}
N 1360 0 1500 0 {lab=gate}
N 1500 0 1500 30 {lab=gate}
N 1500 90 1500 120 {lab=ptat_e}
N 1460 60 1460 150 {lab=loop_in}
N 1360 120 1500 120 {lab=ptat_e}
N 1320 150 1460 150 {lab=loop_in}
N 1640 60 1700 60 {lab=}
C {gnd.sym} 1700 60 0 0 {name=l33 lab=vss global=false}
N 1500 0 1640 0 {lab=gate}
N 1640 0 1640 30 {lab=gate}
N 1640 90 1640 120 {lab=ptat_e}
N 1600 60 1600 150 {lab=loop_in}
N 1500 120 1640 120 {lab=ptat_e}
N 1460 150 1600 150 {lab=loop_in}
N 1780 60 1840 60 {lab=}
C {gnd.sym} 1840 60 0 0 {name=l34 lab=vss global=false}
N 1640 0 1780 0 {lab=gate}
N 1780 0 1780 30 {lab=gate}
N 1780 90 1780 120 {lab=ptat_e}
N 1740 60 1740 150 {lab=loop_in}
N 1640 120 1780 120 {lab=ptat_e}
N 1600 150 1740 150 {lab=loop_in}
N 1920 60 1980 60 {lab=}
C {gnd.sym} 1980 60 0 0 {name=l35 lab=vss global=false}
N 1780 0 1920 0 {lab=gate}
N 1920 0 1920 30 {lab=gate}
N 1920 90 1920 120 {lab=ptat_e}
N 1880 60 1880 150 {lab=loop_in}
N 1780 120 1920 120 {lab=ptat_e}
N 1740 150 1880 150 {lab=loop_in}
N -300 150 900 150 {lab=loop_in}
C {lab_wire.sym} 500 150 0 0 {name=l36 sig_type=std_logic lab=loop_in}
N 2060 180 2060 200 {lab=}
C {gnd.sym} 2060 200 0 0 {name=l37 lab=vss global=false}
N 1900 120 2060 120 {lab=ptat_e}
C {lab_wire.sym} 2000 120 0 0 {name=l38 sig_type=std_logic lab=ptat_e}
T {Q_b: 8 unit instances, ln 8 = 2.08} 1300 200 0 0 0.15 0.15 {}
T {2.7 kohm: Vt ln 8 / 20 uA} 2080 220 0 0 0.15 0.15 {}
N 1120 -560 1120 -590 {lab=}
C {vdd.sym} 1120 -590 0 0 {name=l39 lab=rail global=false}
C {lab_pin.sym} 1080 -560 0 0 {name=l40 sig_type=std_logic lab=gate}
N 1120 -380 1180 -380 {lab=}
C {gnd.sym} 1180 -380 0 0 {name=l41 lab=vss global=false}
N 1120 -260 1120 -240 {lab=}
C {gnd.sym} 1120 -240 0 0 {name=l42 lab=vss global=false}
N 1120 -350 1120 -320 {lab=}
N 1120 -530 1120 -490 {lab=ref}
N 1120 -490 1120 -410 {lab=ref}
N 1120 -490 1000 -490 {lab=ref}
N 1000 -490 1000 -470 {lab=ref}
N 1000 -410 1000 -380 {lab=ref_b}
N 1000 -380 1080 -380 {lab=ref_b}
C {lab_wire.sym} 1050 -380 0 0 {name=l43 sig_type=std_logic lab=ref_b}
C {lab_wire.sym} 1120 -335 0 1 {name=l44 sig_type=std_logic lab=ref_e}
N 1120 -490 1400 -490 {lab=ref}
C {lab_wire.sym} 1200 -490 0 0 {name=l46 sig_type=std_logic lab=ref}
N 1400 -490 1400 -360 {lab=ref}
N 1400 -360 2400 -360 {lab=ref}
T {Qref feed: 10 units, 200 uA} 1000 -660 0 0 0.15 0.15 {}
T {R_m 50 kohm = 25 R_b: matches the} 840 -300 0 0 0.15 0.15 {}
T {R_b drop of Q1 base current} 840 -285 0 0 0.15 0.15 {}
T {Q_ref Nx 1 at 0.2 mA against} 1200 -330 0 0 0.15 0.15 {}
T {Q1 Nx 10 at 5 mA} 1200 -315 0 0 0.15 0.15 {}
T {R_ref 260 ohm: sets the 25:1} 1200 -280 0 0 0.15 0.15 {}
T {ratio with R_E} 1200 -265 0 0 0.15 0.15 {}
T {ref leaves for the core, where R_b feeds Q1's base} 1500 -440 0 0 0.15 0.15 {}
T {and C_ref holds the line at RF ground} 1500 -425 0 0 0.15 0.15 {}
N 1720 -560 1720 -590 {lab=}
C {vdd.sym} 1720 -590 0 0 {name=l47 lab=rail global=false}
C {lab_pin.sym} 1680 -560 0 0 {name=l48 sig_type=std_logic lab=gate}
N 1720 -410 1720 -390 {lab=}
C {gnd.sym} 1720 -390 0 0 {name=l49 lab=vss global=false}
N 1720 -530 1720 -500 {lab=bias_sense}
N 1720 -500 1720 -470 {lab=bias_sense}
N 1720 -500 2400 -500 {lab=bias_sense}
T {replica: 40 uA into} 1920 -460 0 0 0.15 0.15 {}
T {15 kohm, 0.6 V at 27 C} 1920 -445 0 0 0.15 0.15 {}
N 20 450 20 420 {lab=}
C {vdd.sym} 20 420 0 0 {name=l50 lab=rail global=false}
C {lab_pin.sym} -20 450 0 0 {name=l51 sig_type=std_logic lab=gate}
N 20 650 20 680 {lab=}
C {gnd.sym} 20 680 0 0 {name=l52 lab=vss global=false}
N 160 650 160 680 {lab=}
C {gnd.sym} 160 680 0 0 {name=l53 lab=vss global=false}
N 60 650 90 650 {lab=vcas_g}
N 90 650 120 650 {lab=vcas_g}
N 90 650 90 560 {lab=vcas_g}
N 90 560 20 560 {lab=vcas_g}
N 20 480 20 560 {lab=vcas_g}
N 20 560 20 620 {lab=vcas_g}
C {lab_wire.sym} 20 520 0 1 {name=l54 sig_type=std_logic lab=vcas_g}
T {80 uA into the nmos mirror} -80 370 0 0 0.15 0.15 {}
T {hv nmos sink: vcas sits above} 80 740 0 0 0.15 0.15 {}
T {the npn V_CE rating} 80 755 0 0 0.15 0.15 {}
N 320 450 320 420 {lab=}
C {vdd.sym} 320 420 0 0 {name=l55 lab=vcc global=false}
C {lab_pin.sym} 280 450 0 0 {name=l56 sig_type=std_logic lab=pd_hv}
N 320 480 320 500 {lab=vcas_top}
C {lab_pin.sym} 320 490 0 0 {name=l57 sig_type=std_logic lab=vcas_top}
T {vcas supply switch: wide, so vcas holds} 240 310 0 0 0.15 0.15 {}
T {while Q2 draws base current under full drive} 240 325 0 0 0.15 0.15 {}
T {R_v 590 ohm: vcas 0.07 to 0.1 V below vcc,} 240 340 0 0 0.15 0.15 {}
T {detector followers under 1.6 V} 240 355 0 0 0.15 0.15 {}
N 560 450 560 420 {lab=}
C {vdd.sym} 560 420 0 0 {name=l58 lab=vcc global=false}
C {lab_pin.sym} 520 450 0 0 {name=l59 sig_type=std_logic lab=pd_hv_b}
N 560 730 560 760 {lab=}
C {gnd.sym} 560 760 0 0 {name=l60 lab=vss global=false}
C {lab_pin.sym} 520 730 0 0 {name=l61 sig_type=std_logic lab=pd_hv}
N 560 480 560 500 {lab=hold_top}
C {lab_pin.sym} 560 490 0 0 {name=l62 sig_type=std_logic lab=hold_top}
N 560 670 560 700 {lab=hold_bot}
C {lab_pin.sym} 560 685 0 0 {name=l63 sig_type=std_logic lab=hold_bot}
N 160 620 160 600 {lab=vcas}
N 160 600 320 600 {lab=vcas}
N 320 600 560 600 {lab=vcas}
N 560 600 2400 600 {lab=vcas}
N 320 560 320 600 {lab=vcas}
N 560 560 560 600 {lab=vcas}
N 560 600 560 610 {lab=vcas}
C {lab_wire.sym} 900 600 0 0 {name=l64 sig_type=std_logic lab=vcas}
T {power-down hold: vcas about 0.65 vcc, 1.5 uA} 700 440 0 0 0.15 0.15 {}
T {rhigh 420 kohm and 780 kohm} 700 455 0 0 0.15 0.15 {}
N 1020 850 1020 820 {lab=}
C {vdd.sym} 1020 820 0 0 {name=l65 lab=rail global=false}
C {lab_pin.sym} 980 850 0 0 {name=l66 sig_type=std_logic lab=gate}
N 1020 1050 1020 1080 {lab=}
C {gnd.sym} 1020 1080 0 0 {name=l67 lab=vss global=false}
N 1160 1050 1160 1080 {lab=}
C {gnd.sym} 1160 1080 0 0 {name=l68 lab=vss global=false}
N 1060 1050 1090 1050 {lab=det_n}
N 1090 1050 1120 1050 {lab=det_n}
N 1090 1050 1090 1000 {lab=det_n}
N 1090 1000 1020 1000 {lab=det_n}
N 1020 880 1020 1000 {lab=det_n}
N 1020 1000 1020 1020 {lab=det_n}
C {lab_wire.sym} 1020 940 0 1 {name=l69 sig_type=std_logic lab=det_n}
C {lab_pin.sym} 1120 960 0 0 {name=l70 sig_type=std_logic lab=pd_hv_b}
N 1160 960 1250 960 {lab=}
C {gnd.sym} 1250 960 0 0 {name=l71 lab=vss global=false}
N 1160 990 1160 1020 {lab=det_c}
C {lab_pin.sym} 1160 1005 0 0 {name=l72 sig_type=std_logic lab=det_c}
N 1160 930 1160 900 {lab=idet}
N 1160 900 2400 900 {lab=idet}
T {M_ip: 20 uA PTAT from the loop gate line,} 960 760 0 0 0.15 0.15 {}
T {matched like the replica} 960 775 0 0 0.15 0.15 {}
T {20 um2 each: a single npn mirror here} 960 1140 0 0 0.15 0.15 {}
T {spread idet by 30 percent over five seeds} 960 1155 0 0 0.15 0.15 {}
T {M_det: cascode and power-down} 1280 940 0 0 0.15 0.15 {}
T {switch for the idet sink} 1280 955 0 0 0.15 0.15 {}
