* model_op: operating point of the RF path for the model's device fixtures
.include ../spice/lna_rf.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.8 vdd_lv=1.2

* supplies
vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}

* awake: power-down held low through kit cells
vpd pd 0 dc 0
xbpd pd_lv pd vdd_lv 0 sg13g2_buf_1
xipd pd_lv_b pd vdd_lv 0 sg13g2_inv_1

* the sp bench's ports hold both RF pins at 0 V
v1 rf_in 0 dc 0
v2 rf_out 0 dc 0

xrf rf_in rf_out vcc 0 pd_lv pd_lv_b mid esense bias_sense det det_lo det_hi lna_rf

.option method=gear reltol=1e-4

.control
set num_threads=1
save all @l.xrf.xlc.ls[i] @l.xrf.xle.ls[i]
op
let op_vcc = v(vcc)
let op_in = v(xrf.in)
let op_bias = v(xrf.xcore.bias)
let op_emit = v(xrf.emit)
let op_mid = v(mid)
let op_vcas = v(xrf.vcas)
let op_tank = v(xrf.tank)
let op_feed = v(xrf.feed)
let op_det_rf = v(xrf.det_rf)
let op_idet = v(xrf.idet)
let op_pd_gate = v(xrf.xcore.pd_gate)
let op_core_ma = 1e3 * abs(@l.xrf.xlc.ls[i])
let op_emitter_ma = 1e3 * abs(@l.xrf.xle.ls[i])
print op_vcc op_in op_bias op_emit op_mid op_vcas op_tank op_feed op_det_rf op_idet op_pd_gate
print op_core_ma op_emitter_ma
.endc
.end
