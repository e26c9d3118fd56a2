* sp_curves: S-parameters of the RF path against frequency, for the datasheet and the Touchstone files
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

* 50 ohm ports
v1 rf_in 0 dc 0 ac 1 portnum=1 z0=50
v2 rf_out 0 dc 0 ac 1 portnum=2 z0=50

xrf rf_in rf_out vcc 0 pd_lv pd_lv_b mid esense bias_sense det det_lo det_hi lna_rf

.option method=gear reltol=1e-4

.control
set num_threads=1
op

* the sp bench's grid, 0.05 GHz steps; index 188 is 9.5 GHz
sp lin 599 0.1g 30g
let s11_re = real(s_1_1)
let s11_im = imag(s_1_1)
let s21_re = real(s_2_1)
let s21_im = imag(s_2_1)
let s12_re = real(s_1_2)
let s12_im = imag(s_1_2)
let s22_re = real(s_2_2)
let s22_im = imag(s_2_2)
set wr_singlescale
set wr_vecnames
wrdata sp_curves.txt s11_re s11_im s21_re s21_im s12_re s12_im s22_re s22_im
let s21_db = db(s_2_1[188])
print s21_db
.endc
.end
