* noise_curves: output noise and gain of the RF path against frequency, for the NF curve
.include ../../spice/lna_rf.sp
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

* Noiseless source as in the noise bench: the 290 K source noise is added
* afterwards from the source-to-output gain.
vsrc src 0 dc 0 ac 1
rsrc src rf_in 50 noisy=0
rload rf_out 0 50

xrf rf_in rf_out vcc 0 pd_lv pd_lv_b mid esense bias_sense det det_lo det_hi lna_rf

.option method=gear reltol=1e-4

.control
set num_threads=1

* 2 to 20 GHz in 0.1 GHz steps; index 75 is 9.5 GHz
noise v(rf_out) vsrc lin 181 2g 20g 1
setplot noise1
let noise_total = onoise_spectrum^2
let noise_load = onoise_rload^2
let noise_gain = (onoise_spectrum / inoise_spectrum)^2
set wr_singlescale
set wr_vecnames
wrdata noise_curves.txt noise_total noise_load noise_gain
let f_check = real(frequency[75]) / 1e9
print f_check
.endc
.end
