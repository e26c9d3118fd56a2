* startup_curves: core current after power-down release, for the datasheet
.include ../../spice/lna_rf.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.8 vdd_lv=1.2
.param t_release=50n

* supplies
vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}

* the startup bench's release of pd through a 50 ohm driver
vpd pd_s 0 pwl(0 {vdd_lv} {t_release} {vdd_lv} {t_release+100p} 0)
rpd pd_s pd 50
xbpd pd_lv pd vdd_lv 0 sg13g2_buf_1
xipd pd_lv_b pd vdd_lv 0 sg13g2_inv_1

* quiet 50 ohm ports
rsrc rf_in 0 50
rload rf_out 0 50

xrf rf_in rf_out vcc 0 pd_lv pd_lv_b mid esense bias_sense det det_lo det_hi lna_rf

.option method=gear reltol=1e-4
.save @l.xrf.xlc.ls[i] v(pd) v(xrf.vcas)

.control
set num_threads=1
tran 50p 450n 0 100p
let core_ma = 1e3 * abs(@l.xrf.xlc.ls[i])
let pd_v = v(pd)
let vcas_v = v(xrf.vcas)
set wr_singlescale
set wr_vecnames
wrdata startup_curves.txt core_ma pd_v vcas_v
meas tran final_ma avg core_ma from=430n to=450n
print final_ma
.endc
.end
