* power: awake supply currents, then the self-test clocking both comparators
.include ../spice/despike_lna.sp
.include ../spice/seq_rtl.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.8 vdd_lv=1.2

* Awake with test_en low until 100 ns: core, bias and detector currents. Then the
* tester raises test_en; once the sequence is done the bias channel stays selected
* and both comparators are clocked, which is the highest vdd_lv draw.
.param t_test=100n t_end=700n

* supplies
vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}

* tester pins
vpd pd_s 0 dc 0
rpd pd_s pd 50
vte te_s 0 pwl(0 0 {t_test} 0 {t_test+100p} {vdd_lv})
rte te_s test_en 50
vck ck_s 0 pulse(0 {vdd_lv} 5n 100p 100p 4.9n 10n)
rck ck_s clk 50

* quiet 50 ohm ports
rrf rf_in 0 50
rload rf_out 0 50
ratest atest 0 1meg
catest atest 0 5p
cpass pass 0 5f

xdut rf_in rf_out vcc vdd_lv 0 pd test_en clk atest pass despike_lna

.option method=gear reltol=1e-4
.save v(pass) v(vcc) v(vdd_lv) i(vcc) i(vlv) v(xdut.cmp_lo) v(xdut.cmp_hi) v(xdut.sel_bias) v(xdut.sel_det) @l.xdut.xrf.xlc.ls[i]
.tran 100p {t_end}

.control
set num_threads=1
* ngspice lowers trtol from 7 to 1 in a deck with XSPICE 'A' devices (the
* sequencer's d_cosim) unless xtrtol is set. This bench has no tone and
* reads averages over whole cycles, which moved by at most 0.14% (lv_mw) at
* ngspice's default of 7 against 1 at tt, so it keeps 7.
set xtrtol=7
run
* awake, idle: whole cycles from 55 ns to 95 ns
meas tran icc_idle avg i(vcc) from=55n to=95n
meas tran icore avg @l.xdut.xrf.xlc.ls[i] from=55n to=95n
* clocked, channel selected: ten whole cycles at the end
meas tran icc_test avg i(vcc) from=595n to=695n
meas tran ilv_test avg i(vlv) from=595n to=695n
meas tran sel_bias_v avg v(xdut.sel_bias) from=595n to=695n
meas tran lv_v avg v(vdd_lv) from=595n to=695n
meas tran vcc_v avg v(vcc) from=595n to=695n
let core_ma = icore*1000
let bias_detector_ma = (-icc_idle - icore)*1000
let lv_mw = -ilv_test*lv_v*1000
let total_mw = (-icc_test*vcc_v - ilv_test*lv_v)*1000
meas tran cmp_lo_idle find v(xdut.cmp_lo) at=50n
meas tran cmp_hi_idle find v(xdut.cmp_hi) at=50n
print core_ma bias_detector_ma lv_mw total_mw sel_bias_v cmp_lo_idle cmp_hi_idle
.endc
.end
