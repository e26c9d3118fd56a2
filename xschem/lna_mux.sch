v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1200 0 1 {name=p1 lab=vcc}
C {devices/iopin.sym} -400 -1160 0 1 {name=p2 lab=vdd_lv}
C {devices/iopin.sym} -400 -1120 0 1 {name=p3 lab=vss}
C {devices/ipin.sym} -400 -950 0 0 {name=p4 lab=sel_bias}
C {devices/ipin.sym} -400 -650 0 0 {name=p5 lab=sel_det}
C {devices/ipin.sym} -400 -350 0 0 {name=p6 lab=bias_sense}
C {devices/ipin.sym} -400 670 0 0 {name=p7 lab=esense}
C {devices/ipin.sym} -400 -380 0 0 {name=p8 lab=det}
C {devices/ipin.sym} -400 330 0 0 {name=p9 lab=det_lo}
C {devices/ipin.sym} -400 0 0 0 {name=p10 lab=det_hi}
C {devices/opin.sym} 2400 -120 0 0 {name=p11 lab=sig}
C {devices/opin.sym} 2400 480 0 0 {name=p12 lab=lo}
C {devices/opin.sym} 2400 180 0 0 {name=p13 lab=hi}
C {devices/opin.sym} 2400 780 0 0 {name=p14 lab=atest}
N -400 -1200 -320 -1200 {lab=}
C {lab_pin.sym} -320 -1200 0 1 {name=l1 sig_type=std_logic lab=vcc}
N -400 -1160 -320 -1160 {lab=}
C {lab_pin.sym} -320 -1160 0 1 {name=l2 sig_type=std_logic lab=vdd_lv}
N -400 -1120 -320 -1120 {lab=}
C {lab_pin.sym} -320 -1120 0 1 {name=l3 sig_type=std_logic lab=vss}
T {lna_mux} -400 -1350 0 0 0.5 0.5 {}
T {Test mux: hv transmission gates onto sig, lo and hi, with select level shifters, the replica divider and the bias-window ladder on the detector reference.} -400 -1290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -990 0 0 {name=MI_bsp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -910 0 0 {name=MI_bsn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -910 0 0 {name=ML_bs1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -910 0 0 {name=ML_bs2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -1010 0 1 {name=ML_bs3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -1010 0 0 {name=ML_bs4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -690 0 0 {name=MI_dsp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -610 0 0 {name=MI_dsn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -610 0 0 {name=ML_ds1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -610 0 0 {name=ML_ds2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -710 0 1 {name=ML_ds3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -710 0 0 {name=ML_ds4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 -290 0 0 {name=R_bd1
w=1e-6
l=38.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=9.94k}
C {sg13g2_pr/rppd.sym} 0 -170 0 0 {name=R_bd2
w=1e-6
l=38.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=9.94k}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -80 0 0 {name=MN_bd l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 250 40 0 0 {name=R_l1
w=1e-6
l=49.7e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=12.9k}
C {sg13g2_pr/rppd.sym} 250 200 0 0 {name=R_l2
w=1e-6
l=41.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=10.7k}
C {sg13g2_pr/rppd.sym} 250 430 0 0 {name=R_l3
w=1e-6
l=62.0e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=16.1k}
C {sg13g2_pr/sg13_hv_nmos.sym} 230 520 0 0 {name=MN_lad l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=MN_bsig l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -200 0 0 {name=MP_bsig l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MN_blo l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 400 0 0 {name=MP_blo l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MN_bhi l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 100 0 0 {name=MP_bhi l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -200 0 0 {name=MN_dsig l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -200 0 0 {name=MP_dsig l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 400 0 0 {name=MN_dlo l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 400 0 0 {name=MP_dlo l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 100 0 0 {name=MN_dhi l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 100 0 0 {name=MP_dhi l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 700 0 0 {name=MN_at l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 700 0 0 {name=MP_at l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 840 0 0 {name=MN_atpd l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -1020 0 0 {name=MNR_p1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -920 0 0 {name=MNR_p2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -830 0 0 {name=MNR_n1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -830 0 0 {name=MNR_n2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -60 0 0 {name=MZ_sig l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 540 0 0 {name=MZ_lo l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 240 0 0 {name=MZ_hi l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1860 -90 0 0 {name=C_sig
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1860 510 0 0 {name=C_lo
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1860 210 0 0 {name=C_hi
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/capa.sym} 2060 -90 0 0 {name=C_w1
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 2060 510 0 0 {name=C_w2
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 2060 210 0 0 {name=C_w3
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1560 810 0 0 {name=C_w4
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
N -80 -990 -80 -1020 {lab=}
C {vdd.sym} -80 -1020 0 0 {name=l4 lab=vdd_lv global=false}
N -80 -910 -80 -880 {lab=}
C {gnd.sym} -80 -880 0 0 {name=l5 lab=vss global=false}
N -120 -990 -120 -950 {lab=}
N -120 -950 -120 -910 {lab=}
N -400 -950 -120 -950 {lab=sel_bias}
N -80 -960 -80 -950 {lab=}
N -80 -950 -80 -940 {lab=}
N 220 -1010 220 -1040 {lab=}
C {vdd.sym} 220 -1040 0 0 {name=l6 lab=vcc global=false}
N 420 -1010 420 -1040 {lab=}
C {vdd.sym} 420 -1040 0 0 {name=l7 lab=vcc global=false}
N 220 -910 220 -880 {lab=}
C {gnd.sym} 220 -880 0 0 {name=l8 lab=vss global=false}
N 420 -910 420 -880 {lab=}
C {gnd.sym} 420 -880 0 0 {name=l9 lab=vss global=false}
N 220 -980 220 -970 {lab=}
N 220 -970 220 -940 {lab=}
N 420 -980 420 -955 {lab=}
N 420 -955 420 -940 {lab=}
N 220 -970 340 -970 {lab=bs_hv_b}
N 340 -970 340 -1010 {lab=bs_hv_b}
N 340 -1010 380 -1010 {lab=bs_hv_b}
N 420 -955 300 -955 {lab=bs_hv}
N 300 -955 300 -1010 {lab=bs_hv}
N 300 -1010 260 -1010 {lab=bs_hv}
N 220 -970 160 -970 {lab=bs_hv_b}
C {lab_pin.sym} 160 -970 0 0 {name=l10 sig_type=std_logic lab=bs_hv_b}
N 420 -955 480 -955 {lab=bs_hv}
C {lab_pin.sym} 480 -955 0 1 {name=l11 sig_type=std_logic lab=bs_hv}
N -80 -950 -20 -950 {lab=bs_b_lv}
N -20 -950 -20 -850 {lab=bs_b_lv}
N -20 -850 340 -850 {lab=bs_b_lv}
N 340 -850 340 -910 {lab=bs_b_lv}
N 340 -910 380 -910 {lab=bs_b_lv}
C {lab_wire.sym} 260 -850 0 0 {name=l12 sig_type=std_logic lab=bs_b_lv}
N -120 -910 -120 -830 {lab=sel_bias}
N -120 -830 140 -830 {lab=sel_bias}
N 140 -830 140 -910 {lab=sel_bias}
N 140 -910 180 -910 {lab=sel_bias}
T {MI_bsp 0.6/0.13 um, MI_bsn 0.3/0.13 um:} -300 -870 0 0 0.15 0.15 {}
T {select complement at vdd_lv} -300 -855 0 0 0.15 0.15 {}
T {ML_bs1, ML_bs2 4/0.45 um: wide, since} 560 -920 0 0 0.15 0.15 {}
T {they have only 1.14 V of gate drive cold} 560 -905 0 0 0.15 0.15 {}
T {ML_bs3, ML_bs4 1/0.45 um:} 560 -1030 0 0 0.15 0.15 {}
T {weak cross-coupled loads} 560 -1015 0 0 0.15 0.15 {}
N -80 -690 -80 -720 {lab=}
C {vdd.sym} -80 -720 0 0 {name=l13 lab=vdd_lv global=false}
N -80 -610 -80 -580 {lab=}
C {gnd.sym} -80 -580 0 0 {name=l14 lab=vss global=false}
N -120 -690 -120 -650 {lab=}
N -120 -650 -120 -610 {lab=}
N -400 -650 -120 -650 {lab=sel_det}
N -80 -660 -80 -650 {lab=}
N -80 -650 -80 -640 {lab=}
N 220 -710 220 -740 {lab=}
C {vdd.sym} 220 -740 0 0 {name=l15 lab=vcc global=false}
N 420 -710 420 -740 {lab=}
C {vdd.sym} 420 -740 0 0 {name=l16 lab=vcc global=false}
N 220 -610 220 -580 {lab=}
C {gnd.sym} 220 -580 0 0 {name=l17 lab=vss global=false}
N 420 -610 420 -580 {lab=}
C {gnd.sym} 420 -580 0 0 {name=l18 lab=vss global=false}
N 220 -680 220 -670 {lab=}
N 220 -670 220 -640 {lab=}
N 420 -680 420 -655 {lab=}
N 420 -655 420 -640 {lab=}
N 220 -670 340 -670 {lab=ds_hv_b}
N 340 -670 340 -710 {lab=ds_hv_b}
N 340 -710 380 -710 {lab=ds_hv_b}
N 420 -655 300 -655 {lab=ds_hv}
N 300 -655 300 -710 {lab=ds_hv}
N 300 -710 260 -710 {lab=ds_hv}
N 220 -670 160 -670 {lab=ds_hv_b}
C {lab_pin.sym} 160 -670 0 0 {name=l19 sig_type=std_logic lab=ds_hv_b}
N 420 -655 480 -655 {lab=ds_hv}
C {lab_pin.sym} 480 -655 0 1 {name=l20 sig_type=std_logic lab=ds_hv}
N -80 -650 -20 -650 {lab=ds_b_lv}
N -20 -650 -20 -550 {lab=ds_b_lv}
N -20 -550 340 -550 {lab=ds_b_lv}
N 340 -550 340 -610 {lab=ds_b_lv}
N 340 -610 380 -610 {lab=ds_b_lv}
C {lab_wire.sym} 260 -550 0 0 {name=l21 sig_type=std_logic lab=ds_b_lv}
N -120 -610 -120 -530 {lab=sel_det}
N -120 -530 140 -530 {lab=sel_det}
N 140 -530 140 -610 {lab=sel_det}
N 140 -610 180 -610 {lab=sel_det}
T {MI_dsp 0.6/0.13 um, MI_dsn 0.3/0.13 um:} -300 -570 0 0 0.15 0.15 {}
T {select complement at vdd_lv} -300 -555 0 0 0.15 0.15 {}
T {ML_ds1, ML_ds2 4/0.45 um: wide, since} 560 -620 0 0 0.15 0.15 {}
T {they have only 1.14 V of gate drive cold} 560 -605 0 0 0.15 0.15 {}
T {ML_ds3, ML_ds4 1/0.45 um:} 560 -730 0 0 0.15 0.15 {}
T {weak cross-coupled loads} 560 -715 0 0 0.15 0.15 {}
N 820 -1020 820 -1050 {lab=}
C {vdd.sym} 820 -1050 0 0 {name=l22 lab=vdd_lv global=false}
N 820 -920 900 -920 {lab=}
C {vdd.sym} 900 -920 0 0 {name=l23 lab=vdd_lv global=false}
N 820 -830 820 -800 {lab=}
C {gnd.sym} 820 -800 0 0 {name=l24 lab=vss global=false}
N 1040 -830 1040 -800 {lab=}
C {gnd.sym} 1040 -800 0 0 {name=l25 lab=vss global=false}
N 820 -990 820 -950 {lab=nor_m}
C {lab_pin.sym} 820 -970 0 1 {name=l26 sig_type=std_logic lab=nor_m}
N 820 -890 820 -875 {lab=idle}
N 820 -875 820 -860 {lab=idle}
N 820 -875 1040 -875 {lab=idle}
N 1040 -875 1040 -860 {lab=idle}
N 1040 -875 1140 -875 {lab=idle}
C {lab_pin.sym} 1140 -875 0 1 {name=l27 sig_type=std_logic lab=idle}
C {lab_pin.sym} 780 -1020 0 0 {name=l28 sig_type=std_logic lab=sel_bias}
C {lab_pin.sym} 780 -830 0 0 {name=l29 sig_type=std_logic lab=sel_bias}
C {lab_pin.sym} 780 -920 0 0 {name=l30 sig_type=std_logic lab=sel_det}
C {lab_pin.sym} 1000 -830 0 0 {name=l31 sig_type=std_logic lab=sel_det}
T {MNR idle NOR at lv sizes like MI:} 1100 -1010 0 0 0.15 0.15 {}
T {idle is high with neither channel selected} 1100 -995 0 0 0.15 0.15 {}
N -400 -350 0 -350 {lab=bias_sense}
N 0 -350 0 -320 {lab=bias_sense}
N 0 -80 0 -50 {lab=}
C {gnd.sym} 0 -50 0 0 {name=l32 lab=vss global=false}
N 0 -260 0 -230 {lab=btap}
N 0 -230 0 -200 {lab=btap}
C {lab_wire.sym} 300 -230 0 0 {name=l33 sig_type=std_logic lab=btap}
N 0 -140 0 -110 {lab=bbot}
C {lab_pin.sym} 0 -125 0 0 {name=l34 sig_type=std_logic lab=bbot}
C {lab_pin.sym} -40 -80 0 0 {name=l35 sig_type=std_logic lab=bs_hv}
T {R_bd1 10 kOhm: halves the loaded} -380 -310 0 0 0.15 0.15 {}
T {replica, low enough against} -380 -295 0 0 0.15 0.15 {}
T {comparator kickback} -380 -280 0 0 0.15 0.15 {}
T {R_bd2 matched to R_bd1} -380 -180 0 0 0.15 0.15 {}
T {MN_bd opens the divider} -380 -100 0 0 0.15 0.15 {}
T {unless bias is selected} -380 -85 0 0 0.15 0.15 {}
N -400 0 250 0 {lab=det_hi}
N 250 0 250 10 {lab=det_hi}
N 250 520 250 550 {lab=}
C {gnd.sym} 250 550 0 0 {name=l36 lab=vss global=false}
N 250 70 250 170 {lab=hi_b}
C {lab_wire.sym} 450 70 0 0 {name=l37 sig_type=std_logic lab=hi_b}
N 250 230 250 370 {lab=lo_b}
N 250 370 250 400 {lab=lo_b}
C {lab_wire.sym} 450 370 0 0 {name=l38 sig_type=std_logic lab=lo_b}
N 250 460 250 490 {lab=lbot}
C {lab_pin.sym} 250 475 0 0 {name=l39 sig_type=std_logic lab=lbot}
C {lab_pin.sym} 210 520 0 0 {name=l40 sig_type=std_logic lab=bs_hv}
T {R_l1 13 kOhm, R_l2 10.8 kOhm, R_l3 16.2 kOhm:} -380 60 0 0 0.15 0.15 {}
T {the bias window is 0.405 to 0.675 of the} -380 75 0 0 0.15 0.15 {}
T {detector reference, which follows the same} -380 90 0 0 0.15 0.15 {}
T {PTAT law as the replica} -380 105 0 0 0.15 0.15 {}
T {MN_lad opens the window ladder} -380 530 0 0 0.15 0.15 {}
T {unless bias is selected} -380 545 0 0 0.15 0.15 {}
N 620 -200 700 -200 {lab=}
C {gnd.sym} 700 -200 0 0 {name=l41 lab=vss global=false}
N 880 -200 960 -200 {lab=}
C {vdd.sym} 960 -200 0 0 {name=l42 lab=vcc global=false}
N 620 -230 880 -230 {lab=}
N 620 -170 880 -170 {lab=}
C {lab_pin.sym} 580 -200 0 0 {name=l43 sig_type=std_logic lab=bs_hv}
C {lab_pin.sym} 840 -200 0 0 {name=l44 sig_type=std_logic lab=bs_hv_b}
N 0 -230 620 -230 {lab=btap}
N 880 -170 880 -120 {lab=sig}
N 1120 -200 1200 -200 {lab=}
C {gnd.sym} 1200 -200 0 0 {name=l45 lab=vss global=false}
N 1380 -200 1460 -200 {lab=}
C {vdd.sym} 1460 -200 0 0 {name=l46 lab=vcc global=false}
N 1120 -230 1380 -230 {lab=}
N 1120 -170 1380 -170 {lab=}
C {lab_pin.sym} 1080 -200 0 0 {name=l47 sig_type=std_logic lab=ds_hv}
C {lab_pin.sym} 1340 -200 0 0 {name=l48 sig_type=std_logic lab=ds_hv_b}
N -400 -380 1120 -380 {lab=det}
N 1120 -380 1120 -230 {lab=det}
N 1380 -170 1380 -120 {lab=sig}
N 880 -120 1380 -120 {lab=sig}
N 1380 -120 1660 -120 {lab=sig}
N 1660 -120 1860 -120 {lab=sig}
N 1860 -120 2060 -120 {lab=sig}
N 2060 -120 2400 -120 {lab=sig}
C {lab_wire.sym} 2200 -120 0 0 {name=l49 sig_type=std_logic lab=sig}
N 620 100 700 100 {lab=}
C {gnd.sym} 700 100 0 0 {name=l50 lab=vss global=false}
N 880 100 960 100 {lab=}
C {vdd.sym} 960 100 0 0 {name=l51 lab=vcc global=false}
N 620 70 880 70 {lab=}
N 620 130 880 130 {lab=}
C {lab_pin.sym} 580 100 0 0 {name=l52 sig_type=std_logic lab=bs_hv}
C {lab_pin.sym} 840 100 0 0 {name=l53 sig_type=std_logic lab=bs_hv_b}
N 250 70 620 70 {lab=hi_b}
N 880 130 880 180 {lab=hi}
N 1120 100 1200 100 {lab=}
C {gnd.sym} 1200 100 0 0 {name=l54 lab=vss global=false}
N 1380 100 1460 100 {lab=}
C {vdd.sym} 1460 100 0 0 {name=l55 lab=vcc global=false}
N 1120 70 1380 70 {lab=}
N 1120 130 1380 130 {lab=}
C {lab_pin.sym} 1080 100 0 0 {name=l56 sig_type=std_logic lab=ds_hv}
C {lab_pin.sym} 1340 100 0 0 {name=l57 sig_type=std_logic lab=ds_hv_b}
N 250 0 1120 0 {lab=det_hi}
N 1120 0 1120 70 {lab=det_hi}
N 1380 130 1380 180 {lab=hi}
N 880 180 1380 180 {lab=hi}
N 1380 180 1660 180 {lab=hi}
N 1660 180 1860 180 {lab=hi}
N 1860 180 2060 180 {lab=hi}
N 2060 180 2400 180 {lab=hi}
C {lab_wire.sym} 2200 180 0 0 {name=l58 sig_type=std_logic lab=hi}
N 620 400 700 400 {lab=}
C {gnd.sym} 700 400 0 0 {name=l59 lab=vss global=false}
N 880 400 960 400 {lab=}
C {vdd.sym} 960 400 0 0 {name=l60 lab=vcc global=false}
N 620 370 880 370 {lab=}
N 620 430 880 430 {lab=}
C {lab_pin.sym} 580 400 0 0 {name=l61 sig_type=std_logic lab=bs_hv}
C {lab_pin.sym} 840 400 0 0 {name=l62 sig_type=std_logic lab=bs_hv_b}
N 250 370 620 370 {lab=lo_b}
N 880 430 880 480 {lab=lo}
N 1120 400 1200 400 {lab=}
C {gnd.sym} 1200 400 0 0 {name=l63 lab=vss global=false}
N 1380 400 1460 400 {lab=}
C {vdd.sym} 1460 400 0 0 {name=l64 lab=vcc global=false}
N 1120 370 1380 370 {lab=}
N 1120 430 1380 430 {lab=}
C {lab_pin.sym} 1080 400 0 0 {name=l65 sig_type=std_logic lab=ds_hv}
C {lab_pin.sym} 1340 400 0 0 {name=l66 sig_type=std_logic lab=ds_hv_b}
N -400 330 1120 330 {lab=det_lo}
N 1120 330 1120 370 {lab=det_lo}
N 1380 430 1380 480 {lab=lo}
N 880 480 1380 480 {lab=lo}
N 1380 480 1660 480 {lab=lo}
N 1660 480 1860 480 {lab=lo}
N 1860 480 2060 480 {lab=lo}
N 2060 480 2400 480 {lab=lo}
C {lab_wire.sym} 2200 480 0 0 {name=l67 sig_type=std_logic lab=lo}
T {bias channel: btap, hi_b and lo_b} 600 -420 0 0 0.15 0.15 {}
T {hv gates 2/0.45 um nmos, 4/0.45 um pmos: 1.6 to 2.7 kOhm} 600 -405 0 0 0.15 0.15 {}
T {from 0.3 to 0.6 V at tt, below the divider's 5 kOhm} 600 -390 0 0 0.15 0.15 {}
T {detector channel: det, det_hi and det_lo} 1100 -420 0 0 0.15 0.15 {}
T {same gates as the bias channel} 1100 -405 0 0 0.15 0.15 {}
N 620 700 700 700 {lab=}
C {gnd.sym} 700 700 0 0 {name=l68 lab=vss global=false}
N 880 700 960 700 {lab=}
C {vdd.sym} 960 700 0 0 {name=l69 lab=vcc global=false}
N 620 670 880 670 {lab=}
N 620 730 880 730 {lab=}
C {lab_pin.sym} 580 700 0 0 {name=l70 sig_type=std_logic lab=bs_hv}
C {lab_pin.sym} 840 700 0 0 {name=l71 sig_type=std_logic lab=bs_hv_b}
N -400 670 620 670 {lab=esense}
N 880 730 880 780 {lab=atest}
N 880 780 1120 780 {lab=atest}
N 1120 780 1560 780 {lab=atest}
N 1560 780 2400 780 {lab=atest}
N 1120 840 1120 870 {lab=}
C {gnd.sym} 1120 870 0 0 {name=l72 lab=vss global=false}
N 1120 780 1120 810 {lab=atest}
C {lab_pin.sym} 1080 840 0 0 {name=l73 sig_type=std_logic lab=bs_hv_b}
T {MN_at, MP_at 10/0.45 um: atest follows} 420 840 0 0 0.15 0.15 {}
T {the R_E drop with bias selected; 0.23 kOhm at} 420 855 0 0 0.15 0.15 {}
T {15 mV, 0.02% of a 1 MOhm meter} 420 870 0 0 0.15 0.15 {}
T {MN_atpd 1/0.45 um: atest to ground otherwise,} 1160 900 0 0 0.15 0.15 {}
T {only against leakage} 1160 915 0 0 0.15 0.15 {}
C {gnd.sym} 1560 840 0 0 {name=l74 lab=vss global=false}
T {C_w4 20 fF: wire load estimate, to the pad} 1580 860 0 0 0.15 0.15 {}
N 1660 -60 1660 -30 {lab=}
C {gnd.sym} 1660 -30 0 0 {name=l75 lab=vss global=false}
N 1660 -120 1660 -90 {lab=sig}
C {lab_pin.sym} 1620 -60 0 0 {name=l76 sig_type=std_logic lab=idle}
C {gnd.sym} 1860 -60 0 0 {name=l77 lab=vss global=false}
C {gnd.sym} 2060 -60 0 0 {name=l78 lab=vss global=false}
N 1660 240 1660 270 {lab=}
C {gnd.sym} 1660 270 0 0 {name=l79 lab=vss global=false}
N 1660 180 1660 210 {lab=hi}
C {lab_pin.sym} 1620 240 0 0 {name=l80 sig_type=std_logic lab=idle}
C {gnd.sym} 1860 240 0 0 {name=l81 lab=vss global=false}
C {gnd.sym} 2060 240 0 0 {name=l82 lab=vss global=false}
N 1660 540 1660 570 {lab=}
C {gnd.sym} 1660 570 0 0 {name=l83 lab=vss global=false}
N 1660 480 1660 510 {lab=lo}
C {lab_pin.sym} 1620 540 0 0 {name=l84 sig_type=std_logic lab=idle}
C {gnd.sym} 1860 540 0 0 {name=l85 lab=vss global=false}
C {gnd.sym} 2060 540 0 0 {name=l86 lab=vss global=false}
T {MZ 0.3/0.5 um: comparator inputs to ground while idle} 1700 -220 0 0 0.15 0.15 {}
T {C_sig 0.6 pF: sig feeds two comparator inputs,} 1700 -205 0 0 0.15 0.15 {}
T {so twice the kickback of lo or hi} 1700 -190 0 0 0.15 0.15 {}
T {C_hi, C_lo 0.3 pF against kickback} 1700 -175 0 0 0.15 0.15 {}
T {C_w1 to C_w3 10 fF: wire load estimates} 1700 -160 0 0 0.15 0.15 {}
