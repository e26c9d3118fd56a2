* noise: noise figure at 9.5 GHz, source at 290 K, circuit at the corner temperature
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

* awake
vpd pd 0 dc 0
xbpd pd_lv pd vdd_lv 0 sg13g2_buf_1
xipd pd_lv_b pd vdd_lv 0 sg13g2_inv_1

* The source resistor is noiseless: the post script adds its 290 K noise from the
* source-to-output gain, whatever the corner temperature. A resistor's own temp
* parameter would make ngspice 45 give its noise 300.15 K too hot.
vsrc src 0 dc 0 ac 1
rsrc src rf_in 50 noisy=0
rload rf_out 0 50

xrf rf_in rf_out vcc 0 pd_lv pd_lv_b mid esense bias_sense det det_lo det_hi lna_rf

.option method=gear reltol=1e-4

.control
set num_threads=1
noise v(rf_out) vsrc lin 1 9.5g 9.5g 1
setplot noise1

* The load resistor is the receiver that follows, so its noise is left out of NF.
let noise_total = onoise_spectrum^2
let noise_load = onoise_rload^2
let noise_gain = (onoise_spectrum / inoise_spectrum)^2
print noise_total
print noise_load
print noise_gain

* largest contributions at the output, V^2/Hz
* Extraction renumbers the resistors and Q2 of the drawn core and bias, so only
* Q1, which keeps its name, and the coils are listed.
let c_lb = onoise_r.xrf.xlb.rs^2
let c_q1 = onoise_q.xrf.xcore.xq1.qnpn13g2^2
let c_q1_rbi = onoise_q.xrf.xcore.xq1.qnpn13g2_rbi^2
let c_q1_ic = onoise_q.xrf.xcore.xq1.qnpn13g2_ic^2
let c_le = onoise_r.xrf.xle.rs^2
let c_lc = onoise_r.xrf.xlc.rs^2
print c_lb
print c_q1
print c_q1_rbi
print c_q1_ic
print c_le
print c_lc
.endc
.end
