* RF path: core, coils, bias and detector
.include lna_coil.sp
.include ../build/xschem/lna_core.spice
.include ../build/xschem/lna_bias.spice
.include ../build/xschem/lna_det.spice

* coil values, shared with the loop bench
.param l_base=1.1n l_emitter=210p l_tank=0.78n

.subckt lna_rf rf_in rf_out vcc vss pd_lv pd_lv_b mid esense bias_sense det det_lo det_hi

* coils
xlb rf_in in lna_coil l={l_base}
xle emit esense lna_coil l={l_emitter}
xlc feed tank lna_coil l={l_tank}

xcore in ref emit esense mid vcas tank rf_out det_rf vss vcc pd_lv feed lna_core

* the PTAT loop is closed here; the loop bench opens it at these two ports
xbias vcc vss pd_lv pd_lv_b ref vcas idet bias_sense ptat_loop ptat_loop lna_bias

xdet vcc vss vcas det_rf idet det det_lo det_hi lna_det
.ends lna_rf
