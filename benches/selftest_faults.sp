* selftest_faults: the self-test must fail a dead amplifier, a bias out of its window and a gain loss
.include ../spice/despike_lna.sp
.include ../spice/seq_rtl.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.8 vdd_lv=1.2

* Three sequences, each started by test_en. The first has no tone, as with a dead
* amplifier. The second has the replica pushed out of its bias window, and both
* comparators' decisions at its bias samples are read, so the bias check itself
* is seen to fail. The third is a healthy part with the tone lowered by the
* rejection step, which stands for a gain loss of that size. Every one must leave
* pass low. The tone window is that of the selftest bench.
.param tper=10n ncyc=52 loss_db=6
.param t_on1=5n t_clk1=20n t_off1=545n
.param t_on2=555n t_clk2=570n t_off2=1095n
.param t_on3=1105n t_clk3=1120n t_end=1640n
.param t_tone3={t_clk3+38*tper} t_span={779/9.5g}
.param amp_loss={20m*10**(-loss_db/20)}
.csparam lv={vdd_lv} t_split={t_tone3-5n}
.csparam t_end1a={t_off1-5n} t_end1b={t_off1+5n} t_end2a={t_off2-5n} t_end2b={t_off2+5n}

* supplies
vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}

* tester pins: 50 ohm drivers with 100 ps edges; pd stays high throughout
vpd pd_s 0 {vdd_lv}
rpd pd_s pd 50
vte te_s 0 pwl(0 0 {t_on1} 0 {t_on1+100p} {vdd_lv} {t_off1} {vdd_lv} {t_off1+100p} 0
+ {t_on2} 0 {t_on2+100p} {vdd_lv} {t_off2} {vdd_lv} {t_off2+100p} 0
+ {t_on3} 0 {t_on3+100p} {vdd_lv})
rte te_s test_en 50
vck1 ck_s ck_m1 pulse(0 {vdd_lv} {t_clk1} 100p 100p {tper/2-100p} {tper} {ncyc})
vck2 ck_m1 ck_m2 pulse(0 {vdd_lv} {t_clk2} 100p 100p {tper/2-100p} {tper} {ncyc})
vck3 ck_m2 0 pulse(0 {vdd_lv} {t_clk3} 100p 100p {tper/2-100p} {tper} {ncyc})
rck ck_s clk 50

* -30 dBm lowered by loss_db in the third sequence, for 779 whole periods and
* stopped by a source that cancels it
vrf3 rf_s rf_m dc 0 sin(0 {amp_loss} 9.5g {t_tone3})
vrf3_off rf_m 0 dc 0 sin(0 {-amp_loss} 9.5g {t_tone3+t_span})
rrf rf_s rf_in 50
rload rf_out 0 50

* tester's meter on atest
ratest atest 0 1meg
catest atest 0 5p
cpass pass 0 5f

* Bench fault for the second sequence only: 20 uA into the loaded bias replica lifts it
* about 0.17 V, which puts the mux's bias signal some 50% above its nominal level
* and well past the window's upper edge, 25% above it.
ifault 0 xdut.bias_sense pwl(0 0 {t_off1} 0 {t_off1+1n} 20u {t_off2} 20u {t_off2+1n} 0)

xdut rf_in rf_out vcc vdd_lv 0 pd test_en clk atest pass despike_lna

* reltol=1e-3 as in the selftest bench
.option method=gear reltol=1e-3
.save v(pass) v(xdut.sig) v(xdut.lo) v(xdut.hi) v(xdut.gclk_cmp) v(xdut.cmp_lo) v(xdut.cmp_hi)
.tran 100p {t_end}

.control
set num_threads=1
* Integration tolerance by phase, as in the selftest bench: ngspice's default
* trtol of 7 where the tone is off, and the 1 that ngspice sets for XSPICE
* decks from 5 ns before the third sequence's tone. test_en's falling edges
* also get 1, from 5 ns before to 5 ns after: there the sequencer's reset
* changes its outputs at once, and at 7 a time step rejected after that event
* took XSPICE back behind the Icarus time ("time reversal in Icarus Shim VPI",
* tt). ngspice logs each pause at a stop as "doAnalyses: Too many iterations
* without convergence" and "run simulation interrupted"; the run then resumes.
set xtrtol=7
stop when time > $&t_end1a
run
set xtrtol=1
delete all
stop when time > $&t_end1b
resume
set xtrtol=7
delete all
stop when time > $&t_end2a
resume
set xtrtol=1
delete all
stop when time > $&t_end2b
resume
set xtrtol=7
delete all
stop when time > $&t_split
resume
set xtrtol=1
delete all
resume
meas tran pass_dead find v(pass) at=535n
meas tran pass_bias find v(pass) at=1085n
meas tran pass_loss find v(pass) at=1635n
let half = lv/2

* bias decisions of the second sequence (rising edges 31 to 34 of its own 52),
* read from the comparator outputs 4 ns after each edge
let bias_low = 0
foreach edge 83 84 85 86
  meas tran t_decision when v(xdut.gclk_cmp)=$&half rise=$edge
  let t_read = t_decision + 4e-9
  meas tran lo_out find v(xdut.cmp_lo) at=$&t_read
  meas tran hi_out find v(xdut.cmp_hi) at=$&t_read
  let bias_low = bias_low + (lo_out lt half) + (hi_out lt half)
end
let bias_flagged = bias_low gt 0

let rejected = (pass_dead lt half) * (pass_bias lt half) * bias_flagged
let rejected_gain_loss = pass_loss lt half
print rejected rejected_gain_loss pass_dead pass_bias pass_loss bias_flagged

* detector margins of the third sequence at its decision instants (rising edges
* 44 to 47 of its own 52)
let below_lo = v(xdut.sig) - v(xdut.lo)
let below_hi = v(xdut.hi) - v(xdut.sig)
let loss_margin_mv = 1e3
foreach edge 148 149 150 151
  meas tran t_decision when v(xdut.gclk_cmp)=$&half rise=$edge
  meas tran at_lo find below_lo at=$&t_decision
  meas tran at_hi find below_hi at=$&t_decision
  let loss_margin_mv = min(loss_margin_mv, min(at_lo, at_hi)*1e3)
end
print loss_margin_mv
.endc
.end
