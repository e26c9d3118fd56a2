v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -640 0 1 {name=p1 lab=vcc}
C {devices/iopin.sym} -400 -600 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=vcas}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=rf}
C {devices/iopin.sym} -400 -340 0 1 {name=p5 lab=idet}
C {devices/opin.sym} 2560 335 0 0 {name=p6 lab=det}
C {devices/opin.sym} 2560 -25 0 0 {name=p7 lab=det_lo}
C {devices/opin.sym} 2560 -130 0 0 {name=p8 lab=det_hi}
N -400 -640 -320 -640 {lab=}
C {lab_pin.sym} -320 -640 0 1 {name=l1 sig_type=std_logic lab=vcc}
N -400 -600 -320 -600 {lab=}
C {lab_pin.sym} -320 -600 0 1 {name=l2 sig_type=std_logic lab=vss}
N -400 -560 -320 -560 {lab=}
C {lab_pin.sym} -320 -560 0 1 {name=l3 sig_type=std_logic lab=vcas}
T {lna_det} -400 -800 0 0 0.5 0.5 {}
T {Diode power detector: an RF preamplifier, emitter followers on a PTAT current, taps that give the window edges as fractions of the reference level, and a lift on the lower edge that falls with temperature.} -400 -740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MP_in l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=MP_b l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 300 -200 0 0 {name=Q_dd
model=npn13G2
spiceprefix=X
Nx=1
le=900e-9}
C {sg13g2_pr/rppd.sym} 320 -110 0 0 {name=R_da
w=1e-6
l=21.27e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=5.57k}
C {sg13g2_pr/rppd.sym} 320 -20 0 0 {name=R_db
w=1e-6
l=1.077e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=348}
C {sg13g2_pr/rppd.sym} 320 70 0 0 {name=R_dc
w=1e-6
l=44.15e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=11.5k}
C {sg13g2_pr/cap_cmim.sym} 420 -250 0 0 {name=C_vb
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 600 -130 0 0 {name=R_bb_rf
w=0.5e-6
l=19e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=9.9k}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -400 0 0 {name=MP_amp l=2u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 840 -170 0 0 {name=R_amp_pd
w=0.5e-6
l=384e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=197k}
C {sg13g2_pr/cap_cmim.sym} 960 -170 0 0 {name=C_vamp
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 700 -30 0 0 {name=Q_amp
model=npn13G2
spiceprefix=X
Nx=1
le=900e-9}
C {sg13g2_pr/rppd.sym} 720 60 0 0 {name=R_amp_e
w=1e-6
l=6.46e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=1.74k}
C {sg13g2_pr/cap_cmim.sym} 880 60 0 0 {name=C_amp_e
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 720 -140 0 0 {name=R_amp_c
w=1e-6
l=6.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=1.79k}
C {sg13g2_pr/cap_cmim.sym} 1100 -10 0 0 {name=C_amp_c
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1180 -200 0 0 {name=R_bb_fb
w=0.5e-6
l=19e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=9.9k}
C {sg13g2_pr/npn13G2.sym} 1260 80 0 0 {name=Q_rf
model=npn13G2
spiceprefix=X
Nx=1
le=900e-9}
C {sg13g2_pr/cap_cmim.sym} 1440 170 0 0 {name=C_f_rf
model=cap_cmim
w=18.3e-6
l=18.3e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1280 200 0 0 {name=R_ra
w=1e-6
l=21.27e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=5.57k}
C {sg13g2_pr/rppd.sym} 1280 290 0 0 {name=R_rb
w=1e-6
l=1.077e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=348}
C {sg13g2_pr/rppd.sym} 1280 380 0 0 {name=R_rc
w=1e-6
l=44.15e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=11.5k}
C {sg13g2_pr/cap_cmim.sym} 1500 365 0 0 {name=C_det
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1700 -250 0 0 {name=R_bb_ref
w=0.5e-6
l=19e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=9.9k}
C {sg13g2_pr/npn13G2.sym} 1760 -190 0 0 {name=Q_ref
model=npn13G2
spiceprefix=X
Nx=1
le=900e-9}
C {sg13g2_pr/cap_cmim.sym} 1960 -100 0 0 {name=C_f_ref
model=cap_cmim
w=18.3e-6
l=18.3e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1780 -70 0 0 {name=R_fa
w=1e-6
l=22.32e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=5.84k}
C {sg13g2_pr/rppd.sym} 1780 40 0 0 {name=R_fb
w=1e-6
l=1.077e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=348}
C {sg13g2_pr/rppd.sym} 1780 130 0 0 {name=R_fc
w=1e-6
l=43.10e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=11.2k}
C {sg13g2_pr/cap_cmim.sym} 1960 5 0 0 {name=C_lo
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 60 0 0 {name=MP_lift l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 2200 210 0 0 {name=Q_lift
model=npn13G2
spiceprefix=X
Nx=1
le=900e-9}
C {sg13g2_pr/rppd.sym} 2440 40 2 0 {name=R_lo_lift
w=0.5e-6
l=395e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=205k}
C {devices/capa.sym} 500 190 0 0 {name=C_w1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1000 -50 0 0 {name=C_w5
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1140 110 0 0 {name=C_w6
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1540 170 0 0 {name=C_w2
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 2060 -100 0 0 {name=C_w3
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 510 -250 0 0 {name=C_w4
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
N 20 -400 20 -430 {lab=}
C {vdd.sym} 20 -430 0 0 {name=l4 lab=vcc global=false}
N 320 -400 320 -430 {lab=}
C {vdd.sym} 320 -430 0 0 {name=l5 lab=vcc global=false}
N 720 -400 720 -430 {lab=}
C {vdd.sym} 720 -430 0 0 {name=l6 lab=vcc global=false}
N -400 -340 -20 -340 {lab=idet}
N -20 -400 -20 -340 {lab=idet}
N 20 -370 20 -340 {lab=idet}
N -20 -340 20 -340 {lab=idet}
N 20 -340 260 -340 {lab=idet}
N 260 -340 260 -400 {lab=idet}
N 260 -400 280 -400 {lab=idet}
N 260 -340 660 -340 {lab=idet}
N 660 -340 660 -400 {lab=idet}
N 660 -400 680 -400 {lab=idet}
C {lab_wire.sym} -200 -340 0 0 {name=l7 sig_type=std_logic lab=idet}
T {MP_in 16/2 um: takes the 20 uA PTAT sink of the bias; wide,} -300 -520 0 0 0.15 0.15 {}
T {so MP_b stays saturated at 1.71 V and 85 C} -300 -505 0 0 0.15 0.15 {}
T {MP_b 16/2 um: long,} 340 -520 0 0 0.15 0.15 {}
T {to mirror MP_in closely} 340 -505 0 0 0.15 0.15 {}
T {MP_amp 160/2 um, ten times MP_in: a switch in triode} 760 -520 0 0 0.15 0.15 {}
T {at 170 uA that opens in power-down} 760 -505 0 0 0.15 0.15 {}
N 320 -370 320 -280 {lab=vb}
N 320 -200 380 -200 {lab=}
C {gnd.sym} 380 -200 0 0 {name=l8 lab=vss global=false}
N 320 -280 320 -260 {lab=vb}
N 320 -260 320 -230 {lab=vb}
N 280 -200 260 -200 {lab=vb}
N 260 -200 260 -260 {lab=vb}
N 260 -260 320 -260 {lab=vb}
C {gnd.sym} 320 100 0 0 {name=l9 lab=vss global=false}
N 320 -170 320 -140 {lab=d_e}
C {lab_pin.sym} 320 -155 0 0 {name=l10 sig_type=std_logic lab=d_e}
N 320 -80 320 -50 {lab=d_1}
C {lab_pin.sym} 320 -65 0 0 {name=l11 sig_type=std_logic lab=d_1}
N 320 10 320 40 {lab=d_2}
C {lab_pin.sym} 320 25 0 0 {name=l12 sig_type=std_logic lab=d_2}
T {Q_dd: vb sits one Vbe above} -300 -230 0 0 0.15 0.15 {}
T {a chain like the followers} -300 -215 0 0 0.15 0.15 {}
T {R_da 32, R_db 2, R_dc 66 units:} -300 -120 0 0 0.15 0.15 {}
T {the 17.5 kOhm chain sets 20 uA} -300 -105 0 0 0.15 0.15 {}
N 320 -280 420 -280 {lab=vb}
N 420 -280 510 -280 {lab=vb}
N 510 -280 600 -280 {lab=vb}
C {gnd.sym} 420 -220 0 0 {name=l13 lab=vss global=false}
C {gnd.sym} 510 -220 0 0 {name=l14 lab=vss global=false}
T {C_vb 1 pF keeps} 400 -195 0 0 0.15 0.15 {}
T {the tone off vb} 400 -180 0 0 0.15 0.15 {}
C {lab_wire.sym} 370 -280 0 0 {name=l15 sig_type=std_logic lab=vb}
N 720 -370 720 -200 {lab=vamp}
N 600 -280 1180 -280 {lab=vb}
N 1180 -280 1700 -280 {lab=vb}
N 720 -200 840 -200 {lab=vamp}
N 840 -200 960 -200 {lab=vamp}
C {gnd.sym} 840 -140 0 0 {name=l16 lab=vss global=false}
C {gnd.sym} 960 -140 0 0 {name=l17 lab=vss global=false}
C {lab_wire.sym} 780 -200 0 0 {name=l18 sig_type=std_logic lab=vamp}
N 720 -200 720 -170 {lab=vamp}
N 720 -30 780 -30 {lab=}
C {gnd.sym} 780 -30 0 0 {name=l19 lab=vss global=false}
N 720 -110 720 -80 {lab=amp_c}
N 720 -80 720 -60 {lab=amp_c}
C {gnd.sym} 720 90 0 0 {name=l20 lab=vss global=false}
C {gnd.sym} 880 90 0 0 {name=l21 lab=vss global=false}
N 720 0 720 15 {lab=amp_e}
N 720 15 720 30 {lab=amp_e}
N 720 15 880 15 {lab=amp_e}
N 880 15 880 30 {lab=amp_e}
C {lab_wire.sym} 800 15 0 0 {name=l22 sig_type=std_logic lab=amp_e}
N 600 -280 600 -160 {lab=vb}
N 600 -100 600 -30 {lab=rf}
N 600 -30 680 -30 {lab=rf}
N -400 160 500 160 {lab=rf}
N 500 160 600 160 {lab=rf}
N 600 160 600 -30 {lab=rf}
C {gnd.sym} 500 220 0 0 {name=l23 lab=vss global=false}
C {lab_wire.sym} 0 160 0 0 {name=l24 sig_type=std_logic lab=rf}
T {R_bb_rf 10 kOhm feeds the preamplifier base, high against the tap} 360 240 0 0 0.15 0.15 {}
T {Q_amp: the tank gives only about 40 mV at -30 dBm,} 360 255 0 0 0.15 0.15 {}
T {and the follower needs about 3 times that} 360 270 0 0 0.15 0.15 {}
T {R_amp_pd 200 kOhm holds vamp low in power-down,} 900 -250 0 0 0.15 0.15 {}
T {so Q_amp stays under its V_CE rating} 900 -235 0 0 0.15 0.15 {}
T {C_vamp 1 pF returns the preamplifier RF current locally} 900 -220 0 0 0.15 0.15 {}
T {R_amp_c 1.8 kOhm for more drive; the collector} 460 -60 0 0 0.15 0.15 {}
T {node limits the gain at 9.5 GHz} 460 -45 0 0 0.15 0.15 {}
T {R_amp_e 1.75 kOhm: 170 uA from vb,} 940 100 0 0 0.15 0.15 {}
T {degenerated at DC} 940 115 0 0 0.15 0.15 {}
T {C_amp_e 1 pF: emitter at RF ground} 940 130 0 0 0.15 0.15 {}
N 720 -80 1000 -80 {lab=amp_c}
N 1000 -80 1100 -80 {lab=amp_c}
C {gnd.sym} 1000 -20 0 0 {name=l25 lab=vss global=false}
C {lab_wire.sym} 860 -80 0 0 {name=l26 sig_type=std_logic lab=amp_c}
N 1100 -80 1100 -40 {lab=amp_c}
N 1100 20 1100 80 {lab=fb}
N 1100 80 1140 80 {lab=fb}
N 1140 80 1180 80 {lab=fb}
N 1180 80 1240 80 {lab=fb}
C {gnd.sym} 1140 140 0 0 {name=l27 lab=vss global=false}
N 1180 -280 1180 -230 {lab=vb}
N 1180 -170 1180 80 {lab=fb}
C {lab_wire.sym} 1200 80 0 0 {name=l28 sig_type=std_logic lab=fb}
T {C_amp_c 100 fF into} 900 -40 0 0 0.15 0.15 {}
T {the follower base} 900 -25 0 0 0.15 0.15 {}
T {R_bb_fb 10 kOhm: matches} 1200 -150 0 0 0.15 0.15 {}
T {the reference base drop} 1200 -135 0 0 0.15 0.15 {}
N 1280 80 1340 80 {lab=}
C {gnd.sym} 1340 80 0 0 {name=l29 lab=vss global=false}
N 1280 50 1280 10 {lab=}
C {lab_pin.sym} 1280 10 0 1 {name=l30 sig_type=std_logic lab=vcas}
N 1280 110 1280 140 {lab=det_e}
C {gnd.sym} 1280 410 0 0 {name=l31 lab=vss global=false}
N 1280 140 1280 170 {lab=det_e}
N 1280 140 1440 140 {lab=det_e}
N 1440 140 1540 140 {lab=det_e}
C {lab_wire.sym} 1360 140 0 0 {name=l32 sig_type=std_logic lab=det_e}
C {gnd.sym} 1440 200 0 0 {name=l33 lab=vss global=false}
C {gnd.sym} 1540 200 0 0 {name=l34 lab=vss global=false}
N 1280 230 1280 260 {lab=r_1}
C {lab_pin.sym} 1280 245 0 0 {name=l35 sig_type=std_logic lab=r_1}
N 1280 320 1280 335 {lab=det}
N 1280 335 1280 350 {lab=det}
N 1280 335 1500 335 {lab=det}
N 1500 335 2560 335 {lab=det}
C {gnd.sym} 1500 395 0 0 {name=l36 lab=vss global=false}
C {lab_wire.sym} 2000 335 0 0 {name=l37 sig_type=std_logic lab=det}
T {Q_rf: RF follower on vcas, which keeps its} 1360 -20 0 0 0.15 0.15 {}
T {V_CE under 1.6 V at 1.89 V and in power-down} 1360 -5 0 0 0.15 0.15 {}
T {C_f_rf 0.5 pF: 9 ns with the chain,} 1600 160 0 0 0.15 0.15 {}
T {RF ground at the emitter} 1600 175 0 0 0.15 0.15 {}
T {R_ra 32, R_rb 2, R_rc 66 units:} 1020 200 0 0 0.15 0.15 {}
T {det at 66/100 of the RF emitter} 1020 215 0 0 0.15 0.15 {}
T {C_det 100 fF holds the tap} 1560 390 0 0 0.15 0.15 {}
T {against comparator kickback} 1560 405 0 0 0.15 0.15 {}
N 1700 -280 1700 -280 {lab=vb}
N 1780 -190 1840 -190 {lab=}
C {gnd.sym} 1840 -190 0 0 {name=l38 lab=vss global=false}
N 1700 -220 1700 -190 {lab=ref_b}
N 1700 -190 1740 -190 {lab=ref_b}
C {lab_pin.sym} 1700 -190 0 0 {name=l39 sig_type=std_logic lab=ref_b}
N 1780 -220 1780 -260 {lab=}
C {lab_pin.sym} 1780 -260 0 1 {name=l40 sig_type=std_logic lab=vcas}
N 1780 -160 1780 -130 {lab=det_hi}
C {gnd.sym} 1780 160 0 0 {name=l41 lab=vss global=false}
N 1780 -130 1780 -100 {lab=det_hi}
N 1780 -130 1960 -130 {lab=det_hi}
N 1960 -130 2060 -130 {lab=det_hi}
N 2060 -130 2560 -130 {lab=det_hi}
C {gnd.sym} 1960 -70 0 0 {name=l42 lab=vss global=false}
C {gnd.sym} 2060 -70 0 0 {name=l43 lab=vss global=false}
C {lab_wire.sym} 2250 -130 0 0 {name=l44 sig_type=std_logic lab=det_hi}
N 1780 -40 1780 -25 {lab=det_lo}
N 1780 -25 1780 10 {lab=det_lo}
N 1780 -25 1960 -25 {lab=det_lo}
N 1960 -25 2440 -25 {lab=det_lo}
N 2440 -25 2560 -25 {lab=det_lo}
C {gnd.sym} 1960 35 0 0 {name=l45 lab=vss global=false}
C {lab_wire.sym} 2250 -25 0 0 {name=l46 sig_type=std_logic lab=det_lo}
N 1780 70 1780 100 {lab=f_1}
C {lab_pin.sym} 1780 85 0 0 {name=l47 sig_type=std_logic lab=f_1}
T {Q_ref: reference follower, a separate instance} 1830 -330 0 0 0.15 0.15 {}
T {R_bb_ref 10 kOhm: matches the RF base drop} 1830 -315 0 0 0.15 0.15 {}
T {C_f_ref 0.5 pF: same filter as the RF side} 1830 190 0 0 0.15 0.15 {}
T {det_hi is the top of the taps: 100/100} 1830 205 0 0 0.15 0.15 {}
T {R_fa 33.6, R_fb 2, R_fc 64.4 units: det_lo at} 1830 220 0 0 0.15 0.15 {}
T {66.4/100, then lifted by R_lo_lift} 1830 235 0 0 0.15 0.15 {}
T {C_lo 100 fF as on det} 1830 250 0 0 0.15 0.15 {}
T {C_w1 to C_w6: wire load estimates} 1830 265 0 0 0.15 0.15 {}
N 2220 60 2220 30 {lab=vcc}
C {vdd.sym} 2220 30 0 0 {name=l48 lab=vcc global=false}
N 2180 60 2160 60 {lab=idet}
C {lab_pin.sym} 2160 60 0 0 {name=l49 sig_type=std_logic lab=idet}
N 2220 90 2220 130 {lab=lift}
N 2220 130 2220 180 {lab=lift}
N 2180 210 2160 210 {lab=lift}
N 2160 210 2160 130 {lab=lift}
N 2160 130 2220 130 {lab=lift}
N 2220 210 2260 210 {lab=vss}
C {gnd.sym} 2260 210 0 0 {name=l50 lab=vss global=false}
N 2220 240 2220 260 {lab=vss}
C {gnd.sym} 2220 260 0 0 {name=l51 lab=vss global=false}
N 2440 10 2440 -25 {lab=det_lo}
N 2440 70 2440 130 {lab=lift}
N 2440 130 2220 130 {lab=lift}
C {lab_wire.sym} 2330 130 0 0 {name=l52 sig_type=std_logic lab=lift}
T {MP_lift 8/2 um: half of MP_in, 10 uA} 2160 280 0 0 0.15 0.15 {}
T {Q_lift: its Vbe falls with temperature} 2160 295 0 0 0.15 0.15 {}
T {R_lo_lift 205 kOhm: a lift on det_lo that} 2160 310 0 0 0.15 0.15 {}
T {falls as the detector's response does} 2160 325 0 0 0.15 0.15 {}
