* sigma_det: quiet detector levels of one mismatch sample, for the window's sigma budget
.include ../spice/lna_rf.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.8 vdd_lv=1.2
.option seed=1
.temp 27

vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
vpd pd_s 0 dc 0
xbpc pd_lv pd_s vdd_lv 0 sg13g2_buf_1
xipc pd_lv_b pd_s vdd_lv 0 sg13g2_inv_1
rrf rf_in 0 50
rload rf_out 0 50

xrf rf_in rf_out vcc 0 pd_lv pd_lv_b mid esense bias_sense det det_lo det_hi lna_rf

.control
set num_threads=1
op
* pair: the RF follower against the reference follower, before the taps
let pair_mv = (v(xrf.xdet.det_e) - v(det_hi))*1e3
* window: det against det_lo at the comparator, with the pair, the taps and the lift
let quiet_mv = (v(det) - v(det_lo))*1e3
let det_hi_mv = v(det_hi)*1e3
print pair_mv quiet_mv det_hi_mv
.endc
.end
