* strike: 50 fC double-exponential strike at the cascode junction during a -40 dBm tone
.include ../spice/lna_rf.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.8 vdd_lv=1.2

* -40 dBm available from 50 ohm is 6.32 mV peak at the open source
.param a_tone={sqrt(8 * 50 * 1e-7)}

* Double exponential I0 (exp(-t/50p) - exp(-t/5p)) with I0 = Q / (tau_fall - tau_rise):
* 50 fC / 45 ps = 1.111 mA, peak 0.77 mA at 12.8 ps.
.param t_strike=3n q_strike=50f tau_rise=5p tau_fall=50p
.param i_strike={q_strike / (tau_fall - tau_rise)}

* supplies
vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}

* awake
vpd pd 0 dc 0
xbpd pd_lv pd vdd_lv 0 sg13g2_buf_1
xipd pd_lv_b pd vdd_lv 0 sg13g2_inv_1

* tone from t = 0
vtone tone 0 dc 0 sin(0 {a_tone} 9.5g)
rsrc tone rf_in 50
rload rf_out 0 50

* strike from mid to vss through a current probe
vprobe mid strike_node dc 0
istrike strike_node 0 dc 0 exp(0 {i_strike} {t_strike} {tau_rise} {t_strike} {tau_fall})

xrf rf_in rf_out vcc 0 pd_lv pd_lv_b mid esense bias_sense det det_lo det_hi lna_rf

* Unstruck twin in the same run. It shares every time step with the struck copy,
* so the difference of the two is the strike alone, free of step error.
rsrc_twin tone twin_in 50
rload_twin twin_out 0 50
xtwin twin_in twin_out vcc 0 pd_lv pd_lv_b twin_mid twin_esense twin_bias_sense twin_det
+ twin_det_lo twin_det_hi lna_rf

.option method=gear reltol=1e-4
.save v(rf_out) v(twin_out) i(vprobe)

.control
set num_threads=1
tran 1p 8n 0 2p
meas tran q_total integ i(vprobe) from=0 to=8n
let strike_charge_fc = q_total * 1e15
print strike_charge_fc
wrdata strike_out.txt v(rf_out) v(twin_out)
.endc
.end
