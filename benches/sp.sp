* sp: S-parameters, stability and core current of the RF path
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

* 50 ohm ports
v1 rf_in 0 dc 0 ac 1 portnum=1 z0=50
v2 rf_out 0 dc 0 ac 1 portnum=2 z0=50

xrf rf_in rf_out vcc 0 pd_lv pd_lv_b mid esense bias_sense det det_lo det_hi lna_rf

.option method=gear reltol=1e-4

.control
set num_threads=1
save all @l.xrf.xlc.ls[i]
op
let core_ma = 1e3 * abs(@l.xrf.xlc.ls[i])
print core_ma

* 0.05 GHz grid: index 18 is 1 GHz, 183 to 193 span 9.25 to 9.75 GHz, 188 is 9.5 GHz
sp lin 599 0.1g 30g
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let k = (1 - abs(s_1_1)^2 - abs(s_2_2)^2 + abs(delta)^2) / (2 * abs(s_1_2 * s_2_1))
let mu = (1 - abs(s_1_1)^2) / (abs(s_2_2 - delta * conj(s_1_1)) + abs(s_1_2 * s_2_1))
let f_check = real(frequency[188]) / 1e9
let s21_db = db(s_2_1[188])
let s11_band = db(s_1_1[183,193])
let s11_max_db = vecmax(s11_band)
let s22_db = db(s_2_2[188])

* centring: 8.5 to 10.5 GHz is index 168 to 208
let s21_all = db(s_2_1)
let s21_peak_db = vecmax(s21_all[18,598])
let below_band = vecmax(s21_all[18,167])
let above_band = vecmax(s21_all[209,598])
let s21_out_of_band_max_db = max(below_band, above_band)
let s21_peak_gap_db = s21_peak_db - s21_db
let f_peak_ghz = -1
let index = 18
while index le 598
  if s21_all[index] ge s21_peak_db
    let f_peak_ghz = real(frequency[index]) / 1e9
  end
  let index = index + 1
end
let k_band = k[18,598]
let mu_band = mu[18,598]
let k_min = vecmin(k_band)
let mu_min = vecmin(mu_band)
let k_low = vecmin(k[0,17])
let mu_low = vecmin(mu[0,17])
print f_check
print s21_db
print s11_max_db
print s22_db
print s21_peak_db
print f_peak_ghz
print s21_out_of_band_max_db
print s21_peak_gap_db
print k_min
print mu_min
print k_low
print mu_low
.endc
.end
