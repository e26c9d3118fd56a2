* cmp_settle: comparator inputs against their kickback, mux and both comparators
.include ../spice/lna_rf.sp
.include ../build/xschem/lna_mux.spice
.include ../build/xschem/lna_cmp.spice
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.8 vdd_lv=1.2

* The channel is selected from the start and the clock starts at 150 ns, once
* sig, lo and hi have settled, so the last clock-free values are the reference.
* Channel 1 is the bias channel, channel 2 the detector channel.
.param channel=2
.param tper=10n t_clk=150n t_end=250n
.csparam lv={vdd_lv}
.csparam t_clk={t_clk}

vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}

* awake, one channel selected through the macro's own buffers
vpd pd_s 0 dc 0
xbpc pd_lv pd_s vdd_lv 0 sg13g2_buf_1
xipc pd_lv_b pd_s vdd_lv 0 sg13g2_inv_1
vsb sb_s 0 {vdd_lv*(channel==1)}
vsd sd_s 0 {vdd_lv*(channel==2)}
xbsb sel_bias sb_s vdd_lv 0 sg13g2_buf_1
xbsd sel_det sd_s vdd_lv 0 sg13g2_buf_1

* clock from a 50 ohm driver with 100 ps edges through the comparator clock buffer
vck ck_s 0 pulse(0 {vdd_lv} {t_clk} 100p 100p {tper/2-100p} {tper})
rck ck_s clk 50
xbcc gclk_cmp clk vdd_lv 0 sg13g2_buf_2

* quiet RF ports
rrf rf_in 0 50
rload rf_out 0 50
ratest atest 0 1meg

xrf rf_in rf_out vcc 0 pd_lv pd_lv_b mid esense bias_sense det det_lo det_hi lna_rf
xmux vcc vdd_lv 0 sel_bias sel_det bias_sense esense det det_lo det_hi sig lo hi atest lna_mux
xcmplo vdd_lv 0 gclk_cmp sig lo cmp_lo lna_cmp
xcmphi vdd_lv 0 gclk_cmp hi sig cmp_hi lna_cmp

.option method=gear reltol=1e-4
.save v(sig) v(lo) v(hi) v(gclk_cmp) v(cmp_lo) v(cmp_hi)
+ v(xcmplo.inp_s) v(xcmplo.inn_s) v(xcmphi.inp_s) v(xcmphi.inn_s) v(xcmplo.trk) v(xcmplo.clkb_sa)
.tran 10p {t_end} 0 20p

.control
set num_threads=1
run

* clock-free reference
let below_lo = v(sig) - v(lo)
let below_hi = v(hi) - v(sig)
meas tran ref_lo avg below_lo from=140n to=149n
meas tran ref_hi avg below_hi from=140n to=149n
meas tran ref_sig avg v(sig) from=140n to=149n
meas tran ref_lo_node avg v(lo) from=140n to=149n
meas tran ref_hi_node avg v(hi) from=140n to=149n

* Each node's largest excursion from its clock-free value over the last five
* cycles, and its deviation at a quarter period after every edge.
let dev_sig = abs(v(sig) - ref_sig)
let dev_lo = abs(v(lo) - ref_lo_node)
let dev_hi = abs(v(hi) - ref_hi_node)
meas tran kick_sig_mv max dev_sig from=200n to=250n
meas tran kick_lo_mv max dev_lo from=200n to=250n
meas tran kick_hi_mv max dev_hi from=200n to=250n
let half = lv/2
let worst_quarter_mv = 0
let worst_decision_mv = 0
foreach edge 6 7 8 9 10
  meas tran t_rise when v(gclk_cmp)=$&half rise=$edge
  meas tran t_fall when v(gclk_cmp)=$&half fall=$edge
  let t_q1 = t_rise + 2.5e-9
  let t_q2 = t_fall + 2.5e-9
  meas tran d_lo find below_lo at=$&t_rise
  meas tran d_hi find below_hi at=$&t_rise
  let worst_decision_mv = max(worst_decision_mv, 1e3*max(abs(d_lo - ref_lo), abs(d_hi - ref_hi)))
  foreach node dev_sig dev_lo dev_hi
    meas tran q1 find $node at=$&t_q1
    meas tran q2 find $node at=$&t_q2
    let worst_quarter_mv = max(worst_quarter_mv, 1e3*max(q1, q2))
  end
end
let kick_sig_mv = kick_sig_mv*1e3
let kick_lo_mv = kick_lo_mv*1e3
let kick_hi_mv = kick_hi_mv*1e3
let ref_lo_mv = ref_lo*1e3
let ref_hi_mv = ref_hi*1e3
print ref_lo_mv ref_hi_mv kick_sig_mv kick_lo_mv kick_hi_mv worst_quarter_mv worst_decision_mv
wrdata settle.txt v(sig) v(lo) v(hi) v(xcmplo.inp_s) v(xcmplo.inn_s) v(gclk_cmp) v(xcmplo.trk) v(xcmplo.clkb_sa)
.endc
.end
