* soa: junction and terminal voltages at full drive, awake and in power-down
.include ../spice/despike_lna.sp
* Two runs: the sequencer is the synthesised netlist, because a d_cosim instance
* can not be restarted for a second transient.
.include ../spice/seq_gates.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.89 vdd_lv=1.26

* supplies
vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}

* tester pins: power-down moves from the low to the high driver between the two runs
vpdl pd_low 0 dc 0
rpdl pd_low pd 50
vpdh pd_high 0 {vdd_lv}
rpdh pd_high pd 1e12
vte te_s 0 dc 0
rte te_s test_en 50
* the tester's 100 MHz clock: each run holds its rising edge (0.2 ns), where the
* latch node of the kit clock gate overshoots vdd_lv, and its falling edge (5.2 ns),
* where the gate's NMOS stack is kicked below ground. It starts low, so that the
* operating point finds the gate's latch transparent and closed, as it is after any
* clock cycle with test_en low; started high, the latch holds whichever state the
* operating point picks.
vck ck_s 0 pulse(0 {vdd_lv} 0.2n 100p 100p 4.9n 10n)
rck ck_s clk 50

* +2.5 dBm available from a 50 ohm port, 5 dB above the drive at which the output swing
* stops growing (make swing-sweep)
vrf rf_s 0 dc 0 sin(0 0.843 9.5g 0)
rrf rf_s rf_in 50
rload rf_out 0 50
ratest atest 0 1meg
catest atest 0 5p
cpass pass 0 5f

xdut rf_in rf_out vcc vdd_lv 0 pd test_en clk atest pass despike_lna

* reltol 1e-3 (ngspice's default) against the project's 1e-4: half the CPU time.
* At ss_cold and ff_cold, the corners nearest the ratings, vce moved by 0.1 mV,
* and lv_mos and vcb_reverse read up to 2.5 and 8 mV higher, which errs on the
* safe side. Trapezoidal: with gear at 1e-3 the awake run at tt stops at the end
* of the falling clock edge (5.3 ns, timestep too small on Q1); trap at 1e-3 reads
* every figure there within 0.3 mV of gear at 1e-4, in the time of gear at 1e-3.
.option method=trap reltol=1e-3

* The awake operating point fails at ss_cold at 1.89 V (gmin and source stepping
* both give up on Q1) unless every node has a path to ground: 100 GOhm, about
* 20 pA at 1.89 V, far below anything this bench reads.
.option rshunt=1e11
.save all

.control
set num_threads=1
* awake: both clock edges, the falling one 30 tone periods after the compressed
* output has settled (about 2.1 ns)
tran 2p 5.6n 0 2p
write soa_awake.raw
* power-down from its own operating point, tone still applied
alter rpdl = 1e12
alter rpdh = 50
* the same two clock edges
tran 2p 5.6n 0 2p
write soa_pd.raw
echo soa-listing-begin
listing e
echo soa-listing-end
.endc
.end
