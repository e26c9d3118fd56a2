* det_law: detector levels against tone power, and their settling after the tone starts
.include ../spice/lna_rf.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.8 vdd_lv=1.2

* The tone starts at 20 ns, once the bias has settled from its operating point.
.param tone_dbm=-30 t_tone=20n t_end=140n

vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
vpd pd_s 0 dc 0
xbpc pd_lv pd_s vdd_lv 0 sg13g2_buf_1
xipc pd_lv_b pd_s vdd_lv 0 sg13g2_inv_1

* tone from a 50 ohm port, available power tone_dbm
vrf rf_s 0 dc 0 sin(0 {2*sqrt(0.1*10**(tone_dbm/10))} 9.5g {t_tone})
rrf rf_s rf_in 50
rload rf_out 0 50

xrf rf_in rf_out vcc 0 pd_lv pd_lv_b mid esense bias_sense det det_lo det_hi lna_rf
csig det 0 0.6p
clo det_lo 0 0.3p
chi det_hi 0 0.3p

.option method=gear reltol=1e-3
.save v(det) v(det_lo) v(det_hi) v(rf_out)
.tran 100p {t_end}

.control
set num_threads=1
let levels = vector(1)
foreach level -30 -33 -36 -39 -100
  alterparam tone_dbm = $level
  reset
  run
  meas tran quiet_det avg v(det) from=15n to=19.9n
  meas tran quiet_lo avg v(det_lo) from=15n to=19.9n
  meas tran det_v avg v(det) from=120n to=140n
  meas tran lo_v avg v(det_lo) from=120n to=140n
  meas tran hi_v avg v(det_hi) from=120n to=140n
  meas tran out_rms rms v(rf_out) from=120n to=140n
  let margin_mv = (det_v - lo_v)*1e3
  let upper_mv = (hi_v - det_v)*1e3
  let shift_mv = (det_v - quiet_det)*1e3
  let gain_db = 20*log10(out_rms*sqrt(2)/sqrt(0.1*10^($level/10)))
  let quiet_margin_mv = (quiet_det - quiet_lo)*1e3
  echo level $level dBm: margin_mv $&margin_mv upper_mv $&upper_mv shift_mv $&shift_mv gain_db $&gain_db hi_v $&hi_v quiet_margin_mv $&quiet_margin_mv
  foreach at 25 30 35 40 50 60 80 100
    let t_at = $at*1e-9
    meas tran d_at find v(det) at=$&t_at
    let residual_pct = (det_v - d_at)/(det_v - quiet_det)*100
    echo level $level at $at ns: residual_pct $&residual_pct
  end
end
.endc
.end
