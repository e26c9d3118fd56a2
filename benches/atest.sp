* atest: test-pin voltage against core collector current, bias channel selected
.include ../spice/lna_rf.sp
.include ../build/xschem/lna_mux.spice
.include ../build/xschem/lna_cmp.spice
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.8 vdd_lv=1.2

* The transfer is fixed, untrimmed, at k = R_E with typical sheet and head
* resistance at 27 C: four 17/0.5 um rppd strips in parallel, 2.947 ohm in a
* kit .op at res_typ.
.param k_ohm=2.947
.csparam k_transfer={k_ohm}

* supplies
vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}

* logic from kit cells: awake, bias channel selected, comparator clock low
vctl ctl_s 0 dc 0
xbpd pd_lv ctl_s vdd_lv 0 sg13g2_buf_1
xipd pd_lv_b ctl_s vdd_lv 0 sg13g2_inv_1
xisb sel_bias ctl_s vdd_lv 0 sg13g2_inv_1
xbsd sel_det ctl_s vdd_lv 0 sg13g2_buf_1
xbck clk ctl_s vdd_lv 0 sg13g2_buf_1

* quiet 50 ohm ports, tester input on atest
rrf rf_in 0 50
rload rf_out 0 50
ratest atest 0 1meg
catest atest 0 5p

xrf rf_in rf_out vcc 0 pd_lv pd_lv_b mid esense bias_sense det det_lo det_hi lna_rf
xmux vcc vdd_lv 0 sel_bias sel_det bias_sense esense det det_lo det_hi sig lo hi atest lna_mux
xcmplo vdd_lv 0 clk sig lo cmp_lo lna_cmp
xcmphi vdd_lv 0 clk hi sig cmp_hi lna_cmp
ccmplo cmp_lo 0 2f
ccmphi cmp_hi 0 2f

.option method=gear reltol=1e-4
.op

.control
set num_threads=1
run
let core_ma = @l.xrf.xlc.ls[i]*1000
let atest_mv = v(atest)*1000
let track_error_pct = abs(v(atest)/(k_transfer*@l.xrf.xlc.ls[i]) - 1)*100
print core_ma atest_mv track_error_pct
.endc
.end
