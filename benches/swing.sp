* swing: output swing of the RF path against input drive, one drive per run
.include ../spice/lna_rf.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.8 vdd_lv=1.2
.param drive_dbm=-30

* supplies
vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}

* awake
vpd pd 0 dc 0
xbpd pd_lv pd vdd_lv 0 sg13g2_buf_1
xipd pd_lv_b pd vdd_lv 0 sg13g2_inv_1

* tone of drive_dbm available from a 50 ohm port
vrf rf_s 0 dc 0 sin(0 {sqrt(0.4 * 10**(drive_dbm / 10))} 9.5g 0)
rrf rf_s rf_in 50
rload rf_out 0 50

xrf rf_in rf_out vcc 0 pd_lv pd_lv_b mid esense bias_sense det det_lo det_hi lna_rf

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(rf_out) v(xrf.det_rf) v(xrf.tank)
tran 2p 3.2n 0 2p
* 20 whole periods after 10 periods of settling
linearize v(rf_out) v(xrf.det_rf) v(xrf.tank)
wrdata swing_out.txt v(rf_out) v(xrf.det_rf) v(xrf.tank)
.endc
.end
