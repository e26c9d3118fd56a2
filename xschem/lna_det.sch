v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Diode power detector: an RF preamplifier, emitter followers on a PTAT current, taps that give the window edges as fractions of the reference level, and a lift on the lower edge that falls with temperature} -300 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vcc}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=vcas}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=rf}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=idet}
C {devices/opin.sym} -300 150 0 0 {name=p6 lab=det}
C {devices/opin.sym} -300 180 0 0 {name=p7 lab=det_lo}
C {devices/opin.sym} -300 210 0 0 {name=p8 lab=det_hi}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP_in l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=idet}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=idet}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vcc}
T {takes the 20 uA PTAT sink of the bias; wide, so MP_b stays saturated at 1.71 V and 85 C} -40 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 0 0 {name=MP_b l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 2 0 {name=l5 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=idet}
C {devices/lab_pin.sym} 340 30 2 0 {name=l7 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 340 0 2 0 {name=l8 sig_type=std_logic lab=vcc}
T {long, to mirror MP_in closely} 280 45 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 640 0 0 0 {name=Q_dd
model=npn13G2
spiceprefix=X
Nx=1
le=900e-9}
C {devices/lab_pin.sym} 660 -30 2 0 {name=l9 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 660 30 2 0 {name=l11 sig_type=std_logic lab=d_e}
C {devices/lab_pin.sym} 660 0 2 0 {name=l12 sig_type=std_logic lab=vss}
T {vb sits one Vbe above a chain like the followers} 600 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R_da
w=1e-6
l=21.27e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 960 -30 2 0 {name=l13 sig_type=std_logic lab=d_e}
C {devices/lab_pin.sym} 960 30 2 0 {name=l14 sig_type=std_logic lab=d_1}
T {32 units} 920 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=R_db
w=1e-6
l=1.077e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1280 -30 2 0 {name=l15 sig_type=std_logic lab=d_1}
C {devices/lab_pin.sym} 1280 30 2 0 {name=l16 sig_type=std_logic lab=d_2}
T {2 units} 1240 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R_dc
w=1e-6
l=44.15e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1600 -30 2 0 {name=l17 sig_type=std_logic lab=d_2}
C {devices/lab_pin.sym} 1600 30 2 0 {name=l18 sig_type=std_logic lab=vss}
T {66 units, 17.5 kOhm chain sets 20 uA} 1560 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=C_vb
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 190 2 0 {name=l19 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 0 250 2 0 {name=l20 sig_type=std_logic lab=vss}
T {1 pF keeps the tone off vb} -40 265 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 320 220 0 0 {name=R_bb_rf
w=0.5e-6
l=19e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 320 190 2 0 {name=l21 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 320 250 2 0 {name=l22 sig_type=std_logic lab=rf}
T {10 kOhm feeds the preamplifier base, high against the tap} 280 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 220 0 0 {name=MP_amp l=2u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 190 2 0 {name=l23 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 620 220 0 0 {name=l24 sig_type=std_logic lab=idet}
C {devices/lab_pin.sym} 660 250 2 0 {name=l25 sig_type=std_logic lab=vamp}
C {devices/lab_pin.sym} 660 220 2 0 {name=l26 sig_type=std_logic lab=vcc}
T {20 times MP_in: a switch in triode at 170 uA that opens in power-down} 600 265 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 960 220 0 0 {name=R_amp_pd
w=0.5e-6
l=384e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 960 190 2 0 {name=l27 sig_type=std_logic lab=vamp}
C {devices/lab_pin.sym} 960 250 2 0 {name=l28 sig_type=std_logic lab=vss}
T {200 kOhm holds vamp low in power-down, so Q_amp stays under its V_CE rating} 920 265 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1280 220 0 0 {name=C_vamp
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1280 190 2 0 {name=l29 sig_type=std_logic lab=vamp}
C {devices/lab_pin.sym} 1280 250 2 0 {name=l30 sig_type=std_logic lab=vss}
T {1 pF returns the preamplifier RF current locally} 1240 265 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1600 220 0 0 {name=Q_amp
model=npn13G2
spiceprefix=X
Nx=1
le=900e-9}
C {devices/lab_pin.sym} 1620 190 2 0 {name=l31 sig_type=std_logic lab=amp_c}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l32 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 1620 250 2 0 {name=l33 sig_type=std_logic lab=amp_e}
C {devices/lab_pin.sym} 1620 220 2 0 {name=l34 sig_type=std_logic lab=vss}
T {preamplifier: the tank gives only about 40 mV at -30 dBm, and the follower needs about 3 times that} 1560 265 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=R_amp_e
w=1e-6
l=6.46e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 0 410 2 0 {name=l35 sig_type=std_logic lab=amp_e}
C {devices/lab_pin.sym} 0 470 2 0 {name=l36 sig_type=std_logic lab=vss}
T {1.75 kOhm: 170 uA from vb, degenerated at DC} -40 485 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 320 440 0 0 {name=C_amp_e
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 320 410 2 0 {name=l37 sig_type=std_logic lab=amp_e}
C {devices/lab_pin.sym} 320 470 2 0 {name=l38 sig_type=std_logic lab=vss}
T {1 pF: emitter at RF ground} 280 485 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 640 440 0 0 {name=R_amp_c
w=1e-6
l=6.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 640 410 2 0 {name=l39 sig_type=std_logic lab=vamp}
C {devices/lab_pin.sym} 640 470 2 0 {name=l40 sig_type=std_logic lab=amp_c}
T {1.8 kOhm for more drive; the collector node limits the gain at 9.5 GHz} 600 485 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 960 440 0 0 {name=C_amp_c
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 960 410 2 0 {name=l41 sig_type=std_logic lab=amp_c}
C {devices/lab_pin.sym} 960 470 2 0 {name=l42 sig_type=std_logic lab=fb}
T {100 fF into the follower base} 920 485 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1280 440 0 0 {name=R_bb_fb
w=0.5e-6
l=19e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1280 410 2 0 {name=l43 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1280 470 2 0 {name=l44 sig_type=std_logic lab=fb}
T {matches the reference base drop} 1240 485 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1600 440 0 0 {name=Q_rf
model=npn13G2
spiceprefix=X
Nx=1
le=900e-9}
C {devices/lab_pin.sym} 1620 410 2 0 {name=l45 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l46 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1620 470 2 0 {name=l47 sig_type=std_logic lab=det_e}
C {devices/lab_pin.sym} 1620 440 2 0 {name=l48 sig_type=std_logic lab=vss}
T {RF follower on vcas, which keeps its V_CE under 1.6 V at 1.89 V and in power-down} 1560 485 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 660 0 0 {name=C_f_rf
model=cap_cmim
w=18.3e-6
l=18.3e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 630 2 0 {name=l49 sig_type=std_logic lab=det_e}
C {devices/lab_pin.sym} 0 690 2 0 {name=l50 sig_type=std_logic lab=vss}
T {0.5 pF, 9 ns with the chain, RF ground at the emitter} -40 705 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 320 660 0 0 {name=R_ra
w=1e-6
l=21.27e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 320 630 2 0 {name=l51 sig_type=std_logic lab=det_e}
C {devices/lab_pin.sym} 320 690 2 0 {name=l52 sig_type=std_logic lab=r_1}
T {32 units} 280 705 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 640 660 0 0 {name=R_rb
w=1e-6
l=1.077e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 640 630 2 0 {name=l53 sig_type=std_logic lab=r_1}
C {devices/lab_pin.sym} 640 690 2 0 {name=l54 sig_type=std_logic lab=det}
T {2 units} 600 705 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 960 660 0 0 {name=R_rc
w=1e-6
l=44.15e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 960 630 2 0 {name=l55 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 960 690 2 0 {name=l56 sig_type=std_logic lab=vss}
T {det at 66/100 of the RF emitter} 920 705 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1280 660 0 0 {name=C_det
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1280 630 2 0 {name=l57 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1280 690 2 0 {name=l58 sig_type=std_logic lab=vss}
T {100 fF holds the tap against comparator kickback} 1240 705 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 660 0 0 {name=R_bb_ref
w=0.5e-6
l=19e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1600 630 2 0 {name=l59 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1600 690 2 0 {name=l60 sig_type=std_logic lab=ref_b}
T {matches the RF base drop} 1560 705 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 880 0 0 {name=Q_ref
model=npn13G2
spiceprefix=X
Nx=1
le=900e-9}
C {devices/lab_pin.sym} 20 850 2 0 {name=l61 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} -20 880 0 0 {name=l62 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 20 910 2 0 {name=l63 sig_type=std_logic lab=det_hi}
C {devices/lab_pin.sym} 20 880 2 0 {name=l64 sig_type=std_logic lab=vss}
T {reference follower, a separate instance} -40 925 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 320 880 0 0 {name=C_f_ref
model=cap_cmim
w=18.3e-6
l=18.3e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 320 850 2 0 {name=l65 sig_type=std_logic lab=det_hi}
C {devices/lab_pin.sym} 320 910 2 0 {name=l66 sig_type=std_logic lab=vss}
T {same filter as the RF side} 280 925 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 640 880 0 0 {name=R_fa
w=1e-6
l=22.32e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 640 850 2 0 {name=l67 sig_type=std_logic lab=det_hi}
C {devices/lab_pin.sym} 640 910 2 0 {name=l68 sig_type=std_logic lab=det_lo}
T {33.6 units from det_hi} 600 925 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 960 880 0 0 {name=R_fb
w=1e-6
l=1.077e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 960 850 2 0 {name=l69 sig_type=std_logic lab=det_lo}
C {devices/lab_pin.sym} 960 910 2 0 {name=l70 sig_type=std_logic lab=f_1}
T {det_lo at 66.4/100, then lifted by R_lo_lift} 920 925 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1280 880 0 0 {name=R_fc
w=1e-6
l=43.10e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1280 850 2 0 {name=l71 sig_type=std_logic lab=f_1}
C {devices/lab_pin.sym} 1280 910 2 0 {name=l72 sig_type=std_logic lab=vss}
T {64.4 units} 1240 925 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 880 0 0 {name=C_lo
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1600 850 2 0 {name=l73 sig_type=std_logic lab=det_lo}
C {devices/lab_pin.sym} 1600 910 2 0 {name=l74 sig_type=std_logic lab=vss}
T {as on det} 1560 925 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 660 0 0 {name=MP_lift l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 630 2 0 {name=l87 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1900 660 0 0 {name=l88 sig_type=std_logic lab=idet}
C {devices/lab_pin.sym} 1940 690 2 0 {name=l89 sig_type=std_logic lab=lift}
C {devices/lab_pin.sym} 1940 660 2 0 {name=l90 sig_type=std_logic lab=vcc}
T {half of MP_in: 10 uA into Q_lift} 1880 705 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1920 880 0 0 {name=Q_lift
model=npn13G2
spiceprefix=X
Nx=1
le=900e-9}
C {devices/lab_pin.sym} 1940 850 2 0 {name=l91 sig_type=std_logic lab=lift}
C {devices/lab_pin.sym} 1900 880 0 0 {name=l92 sig_type=std_logic lab=lift}
C {devices/lab_pin.sym} 1940 910 2 0 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 880 2 0 {name=l94 sig_type=std_logic lab=vss}
T {diode on 10 uA, its Vbe falls with temperature} 1880 925 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1920 1100 0 0 {name=R_lo_lift
w=0.5e-6
l=395e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1920 1070 2 0 {name=l95 sig_type=std_logic lab=lift}
C {devices/lab_pin.sym} 1920 1130 2 0 {name=l96 sig_type=std_logic lab=det_lo}
T {205 kOhm: the lift falls with temperature, so the lower edge follows the detector's response instead of the PTAT taps} 1880 1145 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 1100 0 0 {name=C_w1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1070 2 0 {name=l75 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 0 1130 2 0 {name=l76 sig_type=std_logic lab=vss}
T {wire load estimate} -40 1145 0 0 0.15 0.15 {}
C {devices/capa.sym} 320 1100 0 0 {name=C_w5
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 320 1070 2 0 {name=l77 sig_type=std_logic lab=amp_c}
C {devices/lab_pin.sym} 320 1130 2 0 {name=l78 sig_type=std_logic lab=vss}
T {wire load estimate} 280 1145 0 0 0.15 0.15 {}
C {devices/capa.sym} 640 1100 0 0 {name=C_w6
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 640 1070 2 0 {name=l79 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 640 1130 2 0 {name=l80 sig_type=std_logic lab=vss}
T {wire load estimate} 600 1145 0 0 0.15 0.15 {}
C {devices/capa.sym} 960 1100 0 0 {name=C_w2
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 960 1070 2 0 {name=l81 sig_type=std_logic lab=det_e}
C {devices/lab_pin.sym} 960 1130 2 0 {name=l82 sig_type=std_logic lab=vss}
T {wire load estimate} 920 1145 0 0 0.15 0.15 {}
C {devices/capa.sym} 1280 1100 0 0 {name=C_w3
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1280 1070 2 0 {name=l83 sig_type=std_logic lab=det_hi}
C {devices/lab_pin.sym} 1280 1130 2 0 {name=l84 sig_type=std_logic lab=vss}
T {wire load estimate} 1240 1145 0 0 0.15 0.15 {}
C {devices/capa.sym} 1600 1100 0 0 {name=C_w4
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 1070 2 0 {name=l85 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1600 1130 2 0 {name=l86 sig_type=std_logic lab=vss}
T {wire load estimate} 1560 1145 0 0 0.15 0.15 {}
