* pdcurrent: power-down supply current with the tester's clock running
.include ../spice/despike_lna.sp
.include ../spice/seq_gates.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.8 vdd_lv=1.2

* The sequencer is the synthesised netlist on the kit's cells here, so its leakage and
* the clock pin of the gate count. The current is taken from a transient, because a
* failed operating point would leave the latches at their metastable point.
.param t_end=300n

* supplies
vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}

* tester pins: power-down high, test_en low, clock running
vpd pd_s 0 {vdd_lv}
rpd pd_s pd 50
vte te_s 0 dc 0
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
.save v(vcc) v(vdd_lv) i(vcc) i(vlv) v(xdut.cmp_lo) v(xdut.cmp_hi) v(pass) v(xdut.gclk)
.tran 100p {t_end}

.control
set num_threads=1
run
* ten whole clock cycles at the end, after the bias has discharged
meas tran icc avg i(vcc) from=195n to=295n
meas tran ilv avg i(vlv) from=195n to=295n
meas tran gclk_max max v(xdut.gclk) from=195n to=295n
meas tran cmp_lo_v avg v(xdut.cmp_lo) from=195n to=295n
meas tran cmp_hi_v avg v(xdut.cmp_hi) from=195n to=295n
let vcc_ua = -icc*1e6
let lv_ua = -ilv*1e6
let total_ua = vcc_ua + lv_ua
print total_ua vcc_ua lv_ua gclk_max cmp_lo_v cmp_hi_v
* vdd_lv current against time, one point a cycle
meas tran ilv_100n find i(vlv) at=100n
meas tran ilv_150n find i(vlv) at=150n
meas tran ilv_200n find i(vlv) at=200n
meas tran ilv_250n find i(vlv) at=250n
.endc
.end
