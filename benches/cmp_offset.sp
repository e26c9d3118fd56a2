* cmp_offset: input offset of one comparator in one mismatch sample, from a slow ramp
.include ../build/xschem/lna_cmp.spice
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ_mismatch
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd_lv=1.2 vcm=0.23
.option seed=1
.temp 27

* inp ramps from -8 to +8 mV about inn over 160 cycles, 0.1 mV a cycle. Both
* inputs see the same source resistance and capacitance as in the mux.
.param tper=10n t_ramp=20n t_span=1600n
vlv vdd_lv 0 {vdd_lv}
vp inp_s 0 pwl(0 {vcm-8m} {t_ramp} {vcm-8m} {t_ramp+t_span} {vcm+8m})
vn inn_s 0 {vcm}
rp inp_s inp 10k
rn inn_s inn 10k
cp inp 0 0.3p
cn inn 0 0.3p
vck ck_s 0 pulse(0 {vdd_lv} 5n 100p 100p {tper/2-100p} {tper})
rck ck_s clk 50
xbcc gclk clk vdd_lv 0 sg13g2_buf_2
xcmp vdd_lv 0 gclk inp inn out lna_cmp
cload out 0 5f

.option method=gear reltol=1e-4
.save v(out) v(inp) v(inn) v(gclk)
.tran 100p {t_ramp+t_span+10n}

.control
set num_threads=1
run
meas tran t_flip when v(out)=0.6 rise=1 from=15n
let offset_mv = (-8 + 16*(t_flip - 20e-9)/1600e-9)
print offset_mv
.endc
.end
