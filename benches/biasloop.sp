* biasloop: loop gain and phase margin of the self-biased PTAT loop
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

* loads: the core on ref and vcas, the detector on idet and vcas, the mux on bias_sense
rsrc rf_in 0 50
rload rf_out 0 50
xlb rf_in in lna_coil l={l_base}
xle emit esense lna_coil l={l_emitter}
xlc feed tank lna_coil l={l_tank}
xcore in ref emit esense mid vcas tank rf_out det_rf 0 vcc pd_lv feed lna_core
xdet vcc 0 vcas det_rf idet det det_lo det_hi lna_det
csense bias_sense 0 50f

* Loop opened between the Q_a diode (loop_out) and the base line (loop_in): the
* inductor closes it at DC, the capacitor injects at AC. The base line is a high
* impedance, so the loop_out side sees almost none of the load it loses.
xbias vcc 0 pd_lv pd_lv_b ref vcas idet bias_sense loop_out loop_in lna_bias
lbreak loop_out loop_in 1e6
vinj inject 0 dc 0 ac 1
cinj inject loop_in 1

.option method=gear reltol=1e-4

.control
set num_threads=1
op
print v(loop_out) v(loop_in)
ac dec 40 1k 100g

* The PTAT loop is positive feedback, closed-loop 1/(1 - T). In the negative-feedback
* form L = -T the margin is read where |L| falls through 1. With |T| below 1 at every
* frequency there is no crossing, and the margin is reported as 180 degrees.
let t_mag = mag(v(loop_out) / v(loop_in))
let t_phase = 180 / pi * cph(v(loop_out) / v(loop_in))
let loop_gain_db = db(vecmax(t_mag))
let dc_phase_deg = t_phase[0]
print loop_gain_db
print dc_phase_deg
let crossings = 0
let k = 1
let n = length(t_mag)
let pm = 180
while k < n
  if t_mag[k-1] >= 1 and t_mag[k] < 1
    let crossings = crossings + 1
    let l_phase = t_phase[k] + 180
    let pm = 180 - abs(l_phase - 360 * floor((l_phase + 180) / 360))
  end
  let k = k + 1
end
let phase_margin_deg = pm
print crossings
print phase_margin_deg
.endc
.end
