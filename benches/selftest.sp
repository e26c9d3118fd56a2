* selftest: the production tester's sequence on the whole macro
.include ../spice/despike_lna.sp
.include ../spice/seq_rtl.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.8 vdd_lv=1.2

* The tester's order: test_en rises with clk held low, the tone is applied, and clk
* starts once the tone is steady. The sequence ends 48 cycles after the first
* clock edge; from then on the bias channel stays selected and atest is read.
* A 9.5 GHz tone is most of the CPU time, so this bench applies it only from 50 ns
* before the first detector sample (410 ns) to just after the last one. That is
* twelve detector time constants at the slowest corner (4.1 ns at ss_cold). Its
* second source cancels the first exactly, because it starts 779 whole periods
* (82.0 ns) later.
.param tper=10n ncyc=52
.param t_on=5n t_clk=30n t_end=545n
.param t_tone={t_clk+38*tper} t_tone_off={t_tone+779/9.5g}
.csparam lv={vdd_lv} t_split={t_tone-5n}

* supplies
vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}

* tester pins: 50 ohm drivers with 100 ps edges; pd stays high throughout
vpd pd_s 0 {vdd_lv}
rpd pd_s pd 50
vte te_s 0 pwl(0 0 {t_on} 0 {t_on+100p} {vdd_lv})
rte te_s test_en 50
vck ck_s 0 pulse(0 {vdd_lv} {t_clk} 100p 100p {tper/2-100p} {tper} {ncyc})
rck ck_s clk 50

* -30 dBm available from a 50 ohm port
vrf rf_s rf_m dc 0 sin(0 20m 9.5g {t_tone})
vrf_off rf_m 0 dc 0 sin(0 -20m 9.5g {t_tone_off})
rrf rf_s rf_in 50
rload rf_out 0 50

* tester's meter on atest
ratest atest 0 1meg
catest atest 0 5p
cpass pass 0 5f

xdut rf_in rf_out vcc vdd_lv 0 pd test_en clk atest pass despike_lna

* Tolerance: reltol=1e-3 halves the CPU time of this run against the project's
* 1e-4. Gear's damping then reads the tone gain about 0.2 dB low (46.5 against
* 47.7 mV RMS at rf_out over 50 ns at tt, on the core before its load line was
* changed), which errs on the safe side of the gain row.
.option method=gear reltol=1e-3
.save v(pass) v(rf_out) v(atest) v(xdut.esense) v(xdut.sig) v(xdut.lo) v(xdut.hi) v(xdut.gclk_cmp)
.tran 100p {t_end}

.control
set num_threads=1
* Integration tolerance by phase. ngspice lowers trtol from 7 to 1 in a deck
* with XSPICE 'A' devices (the sequencer's d_cosim) unless xtrtol is set. The
* tone needs 1: at trtol 3 the tone gain read 1.0 dB lower, at 7 3.7 dB lower
* (tt). Before the tone only the logic, the bias channel and the detector's
* quiet level move, and there trtol 7 moved the bias margins by 0.01 mV. So
* the run keeps ngspice's default of 7 until 5 ns before the tone and 1 from
* then on. ngspice logs the pause at the stop as "doAnalyses: Too many
* iterations without convergence" and "run simulation interrupted"; the run
* then resumes.
set xtrtol=7
stop when time > $&t_split
run
set xtrtol=1
delete all
resume
meas tran pass_start find v(pass) at=25n
meas tran pass_end find v(pass) at=540n
meas tran out_rms rms v(rf_out) from=430n to=480n
meas tran atest_v avg v(atest) from=520n to=540n
meas tran esense_v avg v(xdut.esense) from=520n to=540n
let pass = (pass_end gt lv/2) * (pass_start lt lv/2)
let gain_db = 20*log10(out_rms*sqrt(2)/10m)
let atest_mv = atest_v*1000
let esense_mv = esense_v*1000
let atest_error_pct = 100*(atest_v/esense_v - 1)
print pass pass_start pass_end gain_db atest_mv esense_mv atest_error_pct

* window margins at the decision instants
* Step k is decided at the rising edge k+3 of the gated clock: edges 31 to 34 for
* the bias samples and 44 to 47 for the detector samples.
let half = lv/2
let below_lo = v(xdut.sig) - v(xdut.lo)
let below_hi = v(xdut.hi) - v(xdut.sig)
let bias_margin_mv = 1e3
let det_margin_mv = 1e3
foreach sample 1 2 3 4 5 6 7 8
  let edge = $sample + 30 + 9*($sample gt 4)
  meas tran t_decision when v(xdut.gclk_cmp)=$&half rise=$&edge
  meas tran at_lo find below_lo at=$&t_decision
  meas tran at_hi find below_hi at=$&t_decision
  let margin_lo_$sample = at_lo*1e3
  let margin_hi_$sample = at_hi*1e3
  let least = min(at_lo, at_hi)*1e3
  if $sample le 4
    let bias_margin_mv = min(bias_margin_mv, least)
  else
    let det_margin_mv = min(det_margin_mv, least)
  end
end
print margin_lo_1 margin_lo_2 margin_lo_3 margin_lo_4 margin_lo_5 margin_lo_6 margin_lo_7 margin_lo_8
print margin_hi_1 margin_hi_2 margin_hi_3 margin_hi_4 margin_hi_5 margin_hi_6 margin_hi_7 margin_hi_8
print bias_margin_mv det_margin_mv
.endc
.end
