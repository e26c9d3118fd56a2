Design notes
============

Each entry is a failure met while building the macro, with its cause and the fix
that was made. Figures are from the schematic at the typical corner unless an entry
says otherwise.

Start-up bench gave no value
----------------------------

The start-up measure looked for the last crossing of 105% of the final core
current. The core current rises without overshoot, so that crossing never happens
and the run was voided. The bench now takes the peak first and measures the upper
crossing only when the peak goes above it. The lower crossing must always be found,
so a core that never reaches 95% still fails the row.

Second transient with the sequencer in d_cosim
----------------------------------------------

The ``soa`` bench runs an awake transient and then a power-down transient. With
the sequencer in d_cosim, the second ``tran`` stopped with "This VVP simulation has
already run and can not be reused", and the bridges came up with no inputs. The
``soa`` bench now uses the synthesised sequencer on the kit's cell netlists, which
restarts like any other circuit. Benches that keep the RTL view run one transient.

Comparisons in ngspice ``let``
------------------------------

``let pass = (a > b) * ...`` in a control block is read as an output redirection to
a file named after the rest of the line, so the vector was never made and the run
was voided. The benches use ``gt`` and ``lt`` in ``let`` expressions.

KLU and the whole macro
-----------------------

``.option klu`` made the operating point of the whole macro fail with "timestep too
small". The benches keep the default sparse solver.

Test-pin transfer constant
--------------------------

The ``atest`` bench first divided by a round 3.0 ohm. R_E as drawn (four 40 by
1.5 um rppd strips in parallel) is 2.874 ohm in a kit operating point at res_typ and
27 C, so the bench now uses that value as the fixed, untrimmed transfer.

Detector follower over its V_CE rating
--------------------------------------

The first detector had its two emitter followers' collectors on ``vcc``. In
power-down their emitters fall to ground, so at 1.89 V each showed \|V_CE\| of
1.89 V against the 1.6 V rating (``soa`` at tt, power-down run). The collectors
now sit on ``vcas``, which is about 0.1 V below ``vcc`` when awake and held near
1.2 V in power-down, so ``lna_det`` has a ``vcas`` port.

Detector window too close to the healthy level
----------------------------------------------

With the first taps (det at 16/20 of the RF emitter, edges at 17/20 and 20/20 of
the reference), the healthy detector level at -30 dBm sat only 5 mV under the upper
edge, and the upper comparator rejected a healthy part. The tone lifts the RF
emitter by about 20% of its quiet level at tt, against the 6% and 25% edges. The
taps are now 28/40 for det, 30/40 for ``det_lo`` and 40/40 for ``det_hi``, which
puts the edges at 7% and 43% above the quiet level.

Bias channel pulled down by comparator kickback
-----------------------------------------------

The first bias channel divided ``bias_sense`` with 2 x 100 kOhm and took its
window from a 200 kOhm ladder. The StrongARM input pairs kick charge into their
inputs on every clock edge, and through those impedances ``sig`` sat near 0 V and
the ladder taps well below their design values, so the bias samples failed. The
divider is now 2 x 10 kOhm and the ladder 40 kOhm, and ``sig``, ``lo`` and ``hi``
carry 0.6, 0.3 and 0.3 pF, so each sees the same kick in volts (``sig`` feeds two
comparator inputs).
The kick is still about 80 mV peak on each node at every clock edge. It is common
to both inputs of a comparator and the averages are right, but it is the largest
error term left in the window and should come down before the margins against
mismatch are analysed.

Bias window against the wrong temperature law
---------------------------------------------

The first bias window came from a ladder across ``vcc``, while the replica that it
checks is a PTAT current in rppd. At ss_hot the replica rose about 19% with
temperature and the supply fell 5%, so it crossed the upper edge, and the
self-test failed at ss_cold and ss_hot although every block worked. The ladder now
hangs from ``det_hi``, the detector's quiet reference, which is the same kind of
PTAT current in rppd, and it is switched open at its foot outside the bias
channel. The self-test then passed at tt, ss_cold and ss_hot.

Self-test CPU time
------------------

One self-test run must take at most 3 CPU-minutes. The first bench ran the
sequence with a 5 ps step for 1420 ns and was stopped after more than 4.5
CPU-minutes. The whole macro costs about 1 ms per Newton iteration (some 200 PSP
transistors in the comparators, the mux, the bias and the kit cells). With the
9.5 GHz tone on, the step falls to about 4.5 ps whatever the step limit, so the
tone sets the cost. Attempts:

1. ``reltol=1e-3`` in this bench only, and no step limit where the tone is off.
   This about halves the CPU time. The tone gain then reads 0.2 dB low against
   1e-4 (46.5 against 47.7 mV RMS at ``rf_out``, on the core before its load line
   was changed), which errs on the safe side.
2. The tone applied only from just before the clock starts to just after the last
   detector sample, stopped by a second source that cancels it over whole periods,
   and the two fault sequences moved to their own bench (``selftest_faults``).
   This gives 6.2 to 7.5 CPU-minutes a run at tt, ss_cold and ss_hot.
3. ``.option klu`` makes the operating point fail. ``trtol`` from 7 to 50 and
   ``itl4`` of 40 left the number of time points unchanged to the last digit, so
   neither option reaches whatever sets the step.

The budget stays unmet and is listed in ``signoff/pending``.

Clock-gate overshoot on an sg13_lv gate
---------------------------------------

The ``soa`` bench reports 1.36 V across a device of the kit clock gate
``sg13g2_lgcp_1`` at ff_cold and ff_hot, against 1.32 V. The node is the gate of
its internal latch (``net1``). It overshoots ``vdd_lv`` = 1.26 V by about 0.1 V when
the first clock edge of the run couples through the latch, and by 0.09 V at tt.
Driving the gate straight from the pin, with the tester's 100 ps edge in place of
the pin buffer's, left it at 1.358 V at ff_cold, so the buffer stays. The row is
listed as unmet. These figures were read on a rising clock edge alone; the
falling edge stresses the gate more (section Falling clock edge in the ``soa`` bench).

Cascode over its ratings at full swing
--------------------------------------

With the 0 dBm tone at 1.89 V, Q2 reached 3.3 V of \|V_CE\| and 2.6 V of reverse
V_EB at tt (3.65 V and 3.0 V at ff_hot). The tank saw about 200 ohm (the coil's
parallel loss, 600 ohm of damping and the 50 ohm load stepped up by a 0.13 pF
series capacitor), so the saturated current swung it by about 2 V, and ``vcas``
sagged through its 1 kOhm feed as Q2's base current rose. The 50 ohm load now sits
on the tank through 1.35 pF, the damping is 165 ohm (a 38 ohm load line), Lc is
3 nH, a second Nx 10 instance of Q2 keeps ``mid`` up at the current peaks, and the
``vcas`` switch and feed are stiffer (100 um, 590 ohm). The figures went to 1.45 V
and 0.68 V at tt and 1.55 V and 0.69 V at ff_cold, in runs of the ``soa`` bench on
the schematic. S21 fell from 16.7 to 11.9 dB at tt and 10.5 dB at ss_hot.

Attempts on the way, each in the ``soa`` bench at tt, ff_cold and ff_hot:

1. 50 ohm on the tank alone: \|V_CE\| 1.59 to 1.79 V, because Q1's voltage-fed base
   doubles the average core current under drive.
2. A smaller Q2 (Nx 2 to 4) to limit the current: 1.54 to 1.73 V, with ``mid``
   falling to 0.14 V at the current peaks.
3. A stiffer ``vcas`` with R_v of 50 to 200 ohm: 1.23 to 1.41 V, but the detector
   followers on ``vcas`` then reached 1.6 V at ff_cold, so ``vcas`` stays 65 to
   110 mV below ``vcc``.

A change of C_be to 0.1 pF with a 1.8 nH Lb gave 13.1 dB at tt, but in
power-down the tone then drove Q1 to 0.99 V of reverse V_EB, so it was taken back.

Detector drive after the load-line change
-----------------------------------------

With the tank at 38 ohm, the -30 dBm tone gives only 40 mV peak on the tank at tt
(197 mV before), and the follower's rise fell to about 3% of its quiet level, too
little for a window that must clear diode mismatch. A larger C_tap gains at most
10%, since the tap already passes 0.9 of the tank. ``lna_det`` now has an RF
preamplifier (Q_amp, 170 uA, 1.2 kOhm load) ahead of the RF follower, with a gain
of about 2.7 from the tank to the follower's base. Its supply comes through a
PMOS mirror of the detector's own bias, so it opens in power-down, and a 200 kOhm
pull-down holds its collector low there. The taps moved to 66/100 (``det``) and
68/100 (``det_lo``), which puts the edges 3% and 52% above the quiet level.

Detector current spread under mismatch
--------------------------------------

In the first whole run, one of five mismatch seeds failed the self-test and another
let the bias fault pass. The detector's 20 uA came from a single Nx 1 npn13G2
mirrored off the PTAT loop's diode, and the kit draws each instance's area with a
10% sigma, so the quiet detector level spread from 0.21 to 0.44 V over the five
seeds. The bias window hangs from that level, so the replica landed anywhere from
18% to 124% of the way up its window. ``idet`` is now sunk by an hv NMOS mirror
(10/2 um) fed from a PMOS copy (20/1 um) of the loop's own PMOS, like the
replica. In a DC check of the same five seeds the replica sits between 54% and
65% of its window and the detector between 20% and 26%.

Detector mirror out of saturation at ss_hot
-------------------------------------------

At ss_hot (1.71 V, 85 C) the bias replica sat at 121% of its window in the DC
check although the other corners were near the middle. MP_b, the PMOS that feeds
the detector's base line, had only 0.56 V across it and was leaving saturation, so
the detector's reference level fell. MP_in, MP_b and the preamplifier's supply
switch are four times wider now, and the replica sits between 41% and 57% of its
window at the five corners.

Planted tap fault crashed instead of failing
--------------------------------------------

The first version of the planted fault put the tap capacitor's lower plate on a
misspelt net. That node then had only a capacitor on it, the operating point was
singular, and the run stopped with "timestep too small", which is a crash, not a
caught fault. The fault now puts the lower plate on ``vss``, a slip that leaves the
detector without RF and still simulates.

Awake operating point of the soa bench at ss_cold
-------------------------------------------------

At ss_cold and 1.89 V the awake operating point of the whole macro failed: gmin
stepping, source stepping and the transient operating point all gave up on Q1.
Node-set hints on the bias loop fixed it once, but not after the detector's
current mirror changed. The bench now sets ``rshunt=1e11``, 100 GOhm from every
node to ground, which lets the point converge at all five corners and adds about
20 pA per node, far below anything the bench reads. The other benches do not need
it.

Inverse-mode transient against the time step
--------------------------------------------

A -40 dBm tone through the core read 12.13 mV at ``rf_out`` with a 2 ps step
limit and 11.24 mV at 0.1 ps, while S21 predicts 12.26 mV. The bench
``benches/study/step_convergence.sp`` (``make step-study``, outside CI) puts one
Nx 10 npn13G2 at the cascode's operating point (base at 1.71 V, 2.5 mA fed into
its mid-side terminal, 100 ohm load at 1.8 V) and compares AC with transient
over five step limits, in inverse mode and in forward mode:

.. list-table::
   :header-rows: 1

   * - step limit
     - inverse mode (mV)
     - forward mode (mV)
   * - AC
     - 9.864
     - 9.788
   * - 2 ps
     - 9.811
     - 9.775
   * - 1 ps
     - 9.782
     - 9.785
   * - 0.5 ps
     - 9.708
     - 9.788
   * - 0.25 ps
     - 9.559
     - 9.788
   * - 0.1 ps
     - 9.140
     - 9.788

The forward-mode device converges on the AC figure as the step shrinks, and the
inverse-mode device moves away from it. In runs by hand on a copy of the kit's
npn13G2 model kept outside the project, the cause was the epi-layer charge of
VBIC's quasi-saturation model (``qco`` = 1e-18 C). That charge only matters while
the internal base-collector junction is forward biased, which is the inverse
cascode's normal state. With ``qco`` set to zero the inverse-mode transient read
9.850, 9.860, 9.863, 9.864 and 9.864 mV at the five steps, on the AC figure.
Self-heating off, ``tr`` set to zero or the trapezoidal method left the
deviation in place. A charge of 1e-18 C has no physical weight at 9.5 GHz, so
we take the AC figure as right and the transient as reading low, by an error
that grows as the step shrinks.

The transient benches therefore keep their step limits, where halving the
step moves the tone gain by less than 0.1 dB. In the strike bench at tt (2 ps)
the pre-strike tone read 12.128 mV at 2 ps, 12.132 mV at 1 ps and 12.036 mV at
0.5 ps, and the peak disturbance 6.58, 6.50 and 6.44 mV. The self-test bench runs
at the 4.5 ps that the tone sets. The error always has the same sign: a
transient gain reads up to about 0.1 dB below the S21 of the same circuit (12.13
against 12.26 mV at 2 ps), so the ``function_gain`` row errs on the safe side.

Test-pin margin at the corners
------------------------------

With four 40/1.5 um strips, R_E had 15% head resistance and the test pin tracked
the core current within 9.4% at ss_hot, too close to the 10% limit. The head
resistance holds across the res corners but has a TC of -950 ppm/K, so a larger
head share trades the res-corner error for a temperature error. In ``atest``
runs on the schematic:

1. 20/0.63 um strips (30% head): 7.9% at ff_hot, 8.1% at ss_cold, 6.6% at
   ss_hot, 5.9% at ff_cold.
2. 17/0.5 um strips (35% head, the shortest strip that rule Rppd.e allows):
   7.9% at ss_cold, 7.7% at ff_hot, 5.8% at ss_hot, with the transfer at
   2.947 ohm from a kit operating point at tt.

The second is kept. Its worst corner is ss_cold, 2.06% inside the limit.
Output tuned to the band
------------------------

The 38 ohm load line held the cascode inside its ratings at 0 dBm but left the
output tank with a Q near 0.2, so S21 peaked at 13.8 dB at 4.7 GHz and was 2 dB
lower at 9.5 GHz (``sp`` at tt, before this change). The output is now a tank
tuned to 9.5 GHz with a capacitive tap to the load:

- Lc is 0.9 nH. The tank capacitance is mostly the two Q2 instances, the clamps
  and the tap.
- C_out and C_osh (0.29 pF each) divide the tank down to the 50 ohm load, so the
  tank sees about 200 ohm. C_out is also the DC block.
- R_sh (190 ohm, now from ``out`` to ``vss``) lowers the output Q so that the
  peak stays within 0.5 dB of S21 at 9.5 GHz at every corner. With 490 ohm in
  its place the peak moved from 9.15 to 10.1 GHz between ss_hot and ff_cold, and
  the gap reached 0.72 dB at ff_cold. It also gives ``out`` its DC path.
- A 4 ohm rsil in series with C_osh adds loss above 20 GHz. Without it mu fell to
  1.02 at 30 GHz, where the output is almost lossless.
- The detector tap became a divider (C_tap 38 fF, C_dsh 0.13 pF), so ``det_rf``
  keeps the drive that the detector window was set for.

Runs of ``sp`` and ``noise`` on the schematic:

======== ======== ========= ============ ========== ========= ======== ======
corner   S21 dB   peak gap  peak at GHz  S11 dB     S22 dB    mu min   NF dB
======== ======== ========= ============ ========== ========= ======== ======
tt       16.73    0.00      9.50         -14.8      -11.0     1.138    2.03
ss_cold  15.56    0.29      9.15         -14.9      -18.6     1.114    1.92
ss_hot   14.84    0.42      9.05         -15.4      -20.3     1.154    2.80
ff_cold  17.61    0.45      10.00        -11.9      -5.9      1.126    1.39
ff_hot   17.29    0.33      9.90         -13.0      -6.2      1.161    2.08
======== ======== ========= ============ ========== ========= ======== ======

The largest S21 outside 8.5 to 10.5 GHz is 14.9 dB at tt and 17.5 dB at ff_cold,
just outside the band. K stays above 15, and the core current is unchanged
(5.03 mA at tt). IIP3 at tt fell from 0.13 to -4.5 dBm (``iip3``), because the
tank now swings about four times as far for the same input.

Cascode ratings at full drive with the tuned tank
-------------------------------------------------

With about 200 ohm on the tank, the saturated core current swings the tank far
past Q2's ratings, so the swing is now limited by protection rather than by the
load line. Q2's reverse V_EB is the tank above ``vcas``, which sits only 90 mV
below ``vcc`` awake and at 0.65 ``vcc`` in power-down. Attempts, each with a tone
applied from t = 0:

1. A base-collector diode (Nx 2, then Nx 10) from the tank to ``vcc``. At
   +5 dBm at tt and 1.8 V the tank still reached ``vcc`` + 1.0 V with Nx 10
   (the diode's collector resistance), so Q2 saw 1.37 V of reverse V_EB and
   2.1 V of \|V_CE\|. In power-down at ff_cold the tone switched Q1 on through its
   own base, and the tank swung to 3.0 V (1.85 V of reverse V_EB on Q2), since
   nothing loads it. These runs used a short transient of ``lna_rf`` alone.

2. Three changes on top of the clamps, which now return to ``feed``:

   - R_feed (59 ohm) feeds Lc from ``vcc`` with 2.7 pF of bypass. The tank sits
     0.3 V below ``vcas``, which gives Q2 that much more V_EB room, and under
     overdrive the rising average current pulls ``feed`` down further.
   - M_pd, a 100 um hv NMOS, shorts ``in`` to ``vss`` in power-down, so the tone
     can no longer switch Q1 on. The tank then moves by about 1 mV at +7.5 dBm.
   - D_in, a base-collector diode from Q1's base to its emitter, holds Q1's
     reverse V_EB under 0.8 V.

   In the ``lna_rf`` transient at 1.89 V, measured from 1 ns, every core
   junction held at +5 and +7.5 dBm at all five corners. The largest figures
   were Q1 \|V_CE\| 1.37 V (ff_hot), Q2 \|V_CE\| 1.46 V and Q2 reverse V_EB 0.78 V
   (both ss_hot), all at +7.5 dBm.
3. ``soa`` on the whole macro at +7.5 dBm showed two more faults. M_pd's
   gate-drain capacitance put the RF on ``pd_lv``, which reached 2.0 V on the
   kit buffer's PMOS. The gate now comes through R_pdg (2 kOhm) with C_pdg
   (0.6 pF) to ``vss``. Q1's \|V_CE\| then reached 1.68 V at tt and 1.74 V at
   ff_cold in the first cycle of the tone, while Q1's emitter was kicked to
   -0.98 V as Q1 turned off a large current pulse (1.31 V after the first ns).
   A diode-connected npn13G2 from ``vss`` to the emitter (Nx 4, then Nx 10) left
   1.61 and 1.62 V at +5 dBm at ff_cold (``lna_rf`` transient from t = 0),
   because its knee is near 0.9 V when cold, so it was removed. Moving D_in to
   ``vss`` changed nothing, since the base never fell below -0.05 V.

With the Nx 4 emitter diode still in place, ``soa`` at +5 dBm gave 1.53 V (tt)
and 1.61 V (ff_cold) of \|V_CE\| on Q1, in the first cycle. The ``soa`` bench
therefore runs at +2.5 dBm, which is 5 dB above the saturated drive from the
swing sweep below. This is the macro's absolute maximum input. ``soa`` at
+2.5 dBm and 1.89 V, whole macro:

========= ========== ========== =========== ========== =====================
corner    V_EB rev   \|V_CE\|   V_CB rev    hv MOS     Q1 \|V_CE\| (core)
========= ========== ========== =========== ========== =====================
tt        0.674      1.447      1.379       1.934      1.351
ff_cold   0.672      1.549      1.483       1.928      1.445
ff_hot    0.679      1.349      1.254       1.928      1.287
ss_cold   0.671      1.553      1.534       1.938      1.411
ss_hot    0.731      1.390      1.315       1.934      1.295
========= ========== ========== =========== ========== =====================

The detector's followers (Q_rf and Q_ref, collectors on ``vcas``) set the worst
\|V_CE\| at tt, ff_cold, ff_hot and ss_cold, as they did before this change, and
Q2 sets it at ss_hot. Q2 sets the worst reverse V_EB: 0.67 V in power-down at
every corner, from the DC levels of ``vcas`` and the tank, and 0.73 V awake at
ss_hot. ``soa_lv_mos`` still reads 1.359 V at ff_cold and 1.350 V
at ff_hot on the kit clock gate, as before, on a rising clock edge alone.

Noise match with the power-down switch
--------------------------------------

M_pd adds its drain capacitance at ``in``. With C_be at 0.22 pF and Lb at
1.2 nH, NF rose from 2.13 to 2.65 dB at tt and S11 from -22.0 to -17.4 dB
(``noise`` and ``sp`` on the ``lna_rf`` netlist, tap and clamps as above). Most
of that came from the shifted match, since M_pd's own share of the output noise
was 3.3%. C_be is now 0.15 pF and Lb 1.1 nH, which gives 2.03 dB at tt and
2.80 dB at ss_hot (both before the 0.15 dB correction of the noise bench).

Swing sweep
-----------

``make swing-sweep`` drives ``lna_rf`` with a tone from -20 to +15 dBm in
2.5 dB steps at tt, ff_cold and ss_cold (``benches/swing.sp``, 3.2 ns of tone,
the fundamental taken over the last 20 periods). The output is taken as
saturated at the lowest drive from which each of the next two steps grows the
fundamental at ``rf_out`` by less than 0.1 dB. The run on the schematic gave:

======== ================ ============================== ========================
corner   saturated drive  output at saturation, peak     growth to +15 dBm
======== ================ ============================== ========================
tt       -2.5 dBm         380 mV (1.6 dBm)               +0.36 dB
ff_cold  -7.5 dBm         364 mV (1.2 dBm)               -0.75 dB
ss_cold  -5.0 dBm         383 mV (1.7 dBm)               +0.48 dB
======== ================ ============================== ========================

The output keeps creeping up by less than 0.1 dB a step at tt and ss_cold up to
+15 dBm, as the average core current rises. The ``soa`` bench runs at +2.5 dBm,
5 dB above the highest saturated drive.

Transient gain and detector drive
---------------------------------

A short tone bench on ``lna_rf`` (-30 dBm from a 50 ohm port, 50 ohm load, 4 ns,
0.5 ps step, reltol 1e-4, amplitudes over 2 to 4 ns) gave these figures before and
after the change:

========= ================== ================== ===========================
corner    gain before, dB    gain after, dB     ``det_rf`` before, after mV
========= ================== ================== ===========================
tt        11.6               16.5               34.06, 34.63 (+1.7%)
ss_hot    10.2               14.7               29.11, 27.17 (-6.7%)
ff_cold   12.8               17.4               39.21, 39.87 (+1.7%)
========= ================== ================== ===========================

With the self-test's own tolerance (reltol 1e-3 and no step limit) the same
bench reads low, and more so on the tuned tank: at tt the gain reads 13.8 dB and
``det_rf`` 25.4 mV (10.2 dB and 30.2 mV before the change), at ss_hot 10.9 dB
and 20.2 mV (8.6 dB and 29.6 mV before). With reltol 1e-4, or with a 0.5 ps step
limit, the figures return to those of the table, so the loss is in the
integration and not in the circuit.

The self-test bench itself settles for some 300 ns before it measures, and on the
tuned core it gave ``pass`` = 1 with a tone gain of 16.39 dB at tt, 14.20 dB at
ss_hot and 17.61 dB at ff_cold (``selftest`` on the schematic, one run each).

Comparator kickback on unsettled inputs
---------------------------------------

The StrongARM pairs kicked ``sig``, ``lo`` and ``hi`` at every clock edge, and
through about 15 kOhm and 0.3 to 0.6 pF those nodes had a time constant near
9 ns against a 5 ns half period, so each comparator decided on inputs that had
not settled. Each ``lna_cmp`` now samples its two inputs onto 150 fF hold
capacitors through 0.6/0.13 um NMOS switches. A NOR of ``clk`` and a delayed
clock opens the switches straight from the clock edge, and the StrongARM runs
two inverters later (``clkb_sa``, through a long-channel inverter), so its
kickback lands on the hold nodes only. The NOR pulls up through weak PMOS, so
the switches close about 1 ns into the reset. A reset NMOS on the tail takes it
to ground with the other internal nodes, which puts the StrongARM back in the
state it was sampled in, so the hold nodes return to their samples before the
switches close.

The ``cmp_settle`` testbench (``make settle``, outside CI) runs ``lna_rf``, the
mux and both comparators with one channel selected and no tone, starts the
clock at 150 ns and compares each node with its clock-free value. Figures are
the largest over both channels (schematic):

==============================================  ==========  ==========  ==========
figure                                          tt          ss_cold     ff_hot
==============================================  ==========  ==========  ==========
kick on ``sig``, ``lo``, ``hi`` (mV peak)       1.1 to 1.3  0.9 to 1.7  1.3 to 1.8
deviation a quarter period after an edge (mV)   0.85        0.69        1.00
error of ``sig - lo``, ``hi - sig`` at the      0.36        0.30        0.42
decision (mV)
==============================================  ==========  ==========  ==========

The comparator before this change gave 86, 72 and 48 mV of kick, 63 mV a quarter
period after an edge and 42 mV of error at the decision (detector channel, tt).

Attempts on the way, each in ``cmp_settle`` at tt on the detector channel:

1. Switches and hold capacitors alone. The tail discharged through the input
   pair in weak inversion during the reset, so the hold nodes were still 0.1 V
   above their samples when the switches closed, and ``sig`` jumped by 50 mV at
   every falling edge. The kick was still 30 mV peak.
2. The tail reset added, with 2 um switches. The kick fell to 3.4 to 4.1 mV and
   the decision error to 1.4 mV, set by the switches' own channel charge.
3. 0.6 um switches, as built.

``selftest`` at tt now reads the detector's lower margin as 27.65 mV at every
decision, against 11.6 mV with the old comparator (same bench, tone from the
start). The comparators and logic draw 0.0631 mW (``power`` at tt, 0.0665 mW
before), and the power-down current is 5.737 uA (``pdcurrent`` at ff_hot).

Self-test tone window
---------------------

A run of ``selftest`` cost 6 to 8.7 CPU-minutes, almost all of it in the
9.5 GHz tone. The bench now applies the tone only from 410 ns, 50 ns before
the first detector decision, to 492 ns, just after the last one (779 whole
periods, stopped by a second source that cancels it). The first version started
it at 370 ns, the end of the last bias sample's cycle, and the lead was cut to
50 ns with the drawn blocks (see the CPU time entry below). The tester still
raises ``test_en`` before the tone and the tone before the clock, and only the
bench takes this shortcut.

We measured the detector's settling with the ``det_law`` testbench
(``make detlaw``), which starts the -30 dBm tone on ``lna_rf`` alone and reads
``det`` against its final value. The slowest corner is ss_cold, with 29.9%,
8.1% and 2.4% of the step left 5, 10 and 15 ns after the tone starts, a time
constant of about 4.1 ns (3.6 ns at tt). The first detector decision comes
50 ns after the tone starts, about twelve time constants at ss_cold. What is
left then is a slow bias drift of the detector under drive, below 0.3% of the
shift at tt.

One run with the tone from 10 ns, as the tester applies it, was made outside CI
on the same schematic (``selftest`` at tt, the bench's tone parameters
changed by hand):

==============================  ===================  ===================
figure                          tone from 370 ns     tone from 10 ns
==============================  ===================  ===================
``pass``                        1                    1
``gain_db``                     11.362               11.361
``det_margin_mv``               27.65                27.60
``bias_margin_mv``              42.93                43.02
least ``margin_hi`` (bias)      47.91                47.75
CPU time                        149 s                462 s
==============================  ===================  ===================

The same comparison was made again with the 50 ns lead, with the core and bias
extracted (``selftest`` at tt, the deck of the signoff run copied and its tone
parameters changed by hand):

==============================  ===================  ===================
figure                          tone from 410 ns     tone from 10 ns
==============================  ===================  ===================
``pass``                        1                    1
``gain_db``                     12.58684             12.58677
``det_margin_mv``               17.995               18.020
``bias_margin_mv``              43.106               43.130
run time                        181 s                760 CPU-s
==============================  ===================  ===================

The first run time is from deck to last log line while other runs shared the
machine, and the second is the user and system time of ngspice alone.

The ``selftest`` runs took 147 to 157 CPU-seconds at the five corners and 144 to
153 CPU-seconds at the five seeds. A 500 ps step limit in place of 100 ps left
``selftest`` at 147 CPU-seconds with the same figures, and stopped
``selftest_faults`` at 1.13 us with "timestep too small" on the cascode, so both
benches keep 100 ps.

Detector window against mismatch
--------------------------------

The self-test's detector window is meant to meet two five-sigma rules at -40 and
85 C: each edge must clear the zero-signal level by five sigmas of the combined
detector and comparator mismatch, and the healthy minimum must clear the lower
edge by five more. We measured the sigmas on the schematic with short runs over
fixed seeds at the typical process (``make sigmas``): an operating point of
``lna_rf`` with no tone for 20 seeds at each temperature (``sigma_det``), and the
offset of one comparator from a slow ramp, 0.1 mV per cycle, for 10 seeds
(``cmp_offset``). Without mismatch the comparator's offset is 0.19 mV. All sigmas
are in mV at the comparator inputs, except the pair, which is taken before the
taps.

=========================================================  =========  =========
sigma (mV)                                                  -40 C      85 C
=========================================================  =========  =========
follower pair, RF emitter against ``det_hi``                3.35       5.25
taps alone                                                  0.30       0.46
``det - det_lo`` with no tone (pair and taps)               2.32       3.59
comparator offset (mean -1.76 and -2.18 mV)                 1.78       1.95
combined, detector and comparator                           2.92       4.09
five sigmas                                                 14.6       20.4
=========================================================  =========  =========

The lower edge sits 5.3 mV (ss_cold) and 5.7 mV (ff_cold) above the zero-signal
level at -40 C, and 7.9 mV (ss_hot) and 8.6 mV (ff_hot) at 85 C (``det_law``,
no tone). That is 1.8 to 2.1 sigmas, against five. The comparator's mean
offset of about -2 mV moves the effective lower edge a further 2 mV towards the
zero-signal level. The healthy minimum clears the lower edge by 22.0 mV at
ss_cold (7.5 sigmas) and 39.7 mV at ff_cold, but by only 13.5 mV at ss_hot
(3.3 sigmas) and 34.4 mV at ff_hot (``selftest`` decision margins). So the first
rule is missed at both temperatures and the second at 85 C.

The edges are fractions of ``det_hi``, which is a PTAT current in rppd, so they
rise with temperature while the detector's response falls. With the same -30 dBm
tone, the flag flips about 3.8 dB below it at ss_hot, but at ff_cold a tone
9 dB lower still clears the lower edge by 5.2 mV (``det_law``). Most of that
spread comes from the edges' temperature law and from the core's own gain
spread (8.6 to 11.5 dB in the same runs).

Attempts, each in ``det_law`` at tt with the -30 dBm tone (27.9 mV of shift on
``det`` before) and ``sigma_det`` at 27 C (3.0 mV before):

1. Four separate instances for each follower and for the diode, with the
   preamplifier's emitter resistor shortened to keep its current. The pair's
   sigma fell to 1.26 mV, but the shift fell to 14.2 mV, because the RF
   follower at a quarter of the current per device rectifies less at 9.5 GHz.
   A 16 um coupling capacitor brought it back only to 15.7 mV.
2. One instance each, with the preamplifier load raised from 1.13 to 1.8 kOhm:
   34.5 mV. With 2.4 kOhm and a 12 um coupling capacitor: 39.2 mV. The
   collector node limits the gain at 9.5 GHz.
3. A lift on ``det_lo`` that falls with temperature, with the 1.8 kOhm load of
   the second attempt. It is in the circuit now and is described under "Lower
   window edge on a Vbe lift".

The first two were not taken. Meeting both rules at 85 C needs about twice the
present shift at ss_hot with one instance per follower, or the four-instance pair
with its shift restored and a comparator of half the present offset sigma, and
edges that follow the detector's own temperature law. This stays open.

Rejection step of the detector window
-------------------------------------

We chose a rejection step of 6 dB: a part whose gain has fallen by 6 dB must
fail the self-test at every corner and seed. A window that meets the two
five-sigma rules at the worst corner puts its lower edge at half the healthy
shift there, which is 3 dB of tone on the square law, and the core's gain
spreads by about 3 dB over the corners (9.9 to 12.6 dB in ``selftest``), so
6 dB is the smallest step that such a window can reject at every corner. The
``selftest_faults`` bench has a third sequence, a healthy part with the -30 dBm
tone lowered by 6 dB, and prints ``rejected_gain_loss`` and the least detector
margin of that sequence (``loss_margin_mv``, negative when the part is
rejected). Its rows are ``selftest_rejects_gain_loss`` at every corner and
``selftest_rejects_gain_loss_mismatch`` over five seeds.

The window before the lift (see "Lower window edge on a Vbe lift") did not
reach this. The part with 6 dB less gain was rejected only at ss_hot:

=========  ==========================  ====================  ======================
corner     healthy margin at -30 dBm   ``loss_margin_mv``    ``rejected_gain_loss``
=========  ==========================  ====================  ======================
tt         27.65                       6.69                  0
ss_cold    22.03                       5.95                  0
ss_hot     13.47                       -0.85                 1
ff_cold    39.67                       16.93                 0
ff_hot     34.39                       8.30                  0
=========  ==========================  ====================  ======================

Margins are in mV at the decision instants (``selftest`` and ``selftest_faults``
on the schematic). Over five seeds at tt the part with 6 dB less gain passed
every time, with ``loss_margin_mv`` from 3.27 to 7.90. Both rows were listed
as misses. The healthy sequence passed at every corner and at the five seeds
(detector margins 20.8 to 31.4 mV, gains 10.86 to 11.68 dB), and the dead
amplifier and the bias fault were rejected at every corner and seed.

The bias fault of the second sequence is now shown by the comparators' own
decisions at its four bias samples (``bias_flagged``), in place of a tone that
let the detector check pass, which saves about 1.7 CPU-minutes a run. A run of
``selftest_faults`` takes 238 to 252 CPU-seconds at the five corners and 234 to
238 CPU-seconds at the five seeds.

Lower window edge on a Vbe lift
-------------------------------

The third attempt gives the lower edge a temperature law of its own. MP_lift, a
copy of MP_in at half its width, feeds 10 uA into the diode Q_lift, and
R_lo_lift (205 kOhm) runs from that diode to ``det_lo``. The current through
R_lo_lift is the diode's Vbe less the ``det_lo`` level over 205 kOhm, so the lift
it adds to ``det_lo`` falls as the temperature rises, while the taps still rise
with ``det_hi``. The ``det_lo`` tap moved from 68/100 to 66.4/100, just above the
66/100 of ``det``, and the lift makes up the rest of the edge. The preamplifier
load is 1.8 kOhm, as in the second attempt.

The zero-signal edge below is the quiet ``det_lo - det`` from an operating point
of ``lna_rf`` with no tone, with ``lna_core`` and ``lna_bias`` extracted, run by
hand outside the benches. For the circuit before the lift it gives the
``det_law`` figures of "Detector window against mismatch".

=========  ====================  ====================
corner     edge before (mV)      edge with lift (mV)
=========  ====================  ====================
tt         7.00                  12.09
ss_cold    5.30                  14.52
ss_hot     7.91                  10.06
ff_cold    5.69                  14.50
ff_hot     8.59                  9.92
=========  ====================  ====================

The lift raises the edge by 9 mV at -40 C and by 1.3 to 2.2 mV at 85 C, so the
edge now falls with temperature, as the detector's response does.

Self-test at the corners
~~~~~~~~~~~~~~~~~~~~~~~~

The figures below are from ``signoff sim`` of ``selftest`` and
``selftest_faults`` at one corner without mismatch, with ``lna_core`` and
``lna_bias`` extracted and ``lna_det`` a schematic. The circuit before the lift
was run the same way from a clean copy of the previous revision. The healthy
margin is ``det_margin_mv`` of ``selftest`` at -30 dBm, and all margins are in
mV.

=========  ================  ====================  ========================  ========
corner     healthy margin    ``loss_margin_mv``    ``rejected_gain_loss``    gain dB
           before, lift      before, lift          before, lift              lift
=========  ================  ====================  ========================  ========
tt         18.04, 19.76      1.50, -1.04           0, 1                      12.59
ss_cold    13.43, 8.59       0.96, -6.66           0, 1                      11.42
ss_hot     4.89, 5.87        -4.40, -5.64          1, 1                      10.80
ff_cold    30.32, 32.46      9.88, 6.11            0, 0                      13.49
ff_hot     22.92, 31.49      2.39, 4.89            0, 0                      13.19
=========  ================  ====================  ========================  ========

The part with 6 dB less gain is now rejected at tt, ss_cold and ss_hot, where
before the lift it was rejected only at ss_hot. The healthy sequence passes at
every corner with the same gain as before (within 0.01 dB), and the dead
amplifier and the bias fault stay rejected at every corner (``rejected`` and
``bias_flagged`` both 1). The healthy margin at ss_hot is still under 8 mV
(5.87 mV, against 4.89 mV before), and at ss_cold it fell from 13.43 to
8.59 mV, because the edge rose there by 9.2 mV. With the core
extracted, the healthy margins before the lift are 8.6 to 11.5 mV under the
schematic figures of "Rejection step of the detector window" at every corner
that was run, so ss_hot was already under 8 mV before this change.

Over the five fixed seeds at tt (``--samples 5``) the part with 6 dB less gain is
rejected at four. Its ``loss_margin_mv`` is -5.07, -2.04, +1.37, -1.48 and
-4.75 mV for seeds 1 to 5, so seed 3 still passes it. The healthy sequence passes
at every seed with detector margins of 9.95, 19.19, 22.33, 19.75 and 14.38 mV
(gains 11.96 to 12.79 dB), and the dead amplifier and the bias fault are
rejected at every seed. The seeds of the circuit before the lift were not rerun
with the core extracted.

Window sigmas with the lift
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make sigmas`` at -40 and 85 C (schematic, typical process, the same 20 and 10
seeds as before):

=========================================================  =========  =========
sigma (mV)                                                  -40 C      85 C
=========================================================  =========  =========
follower pair, RF emitter against ``det_hi``                2.42       3.77
``det - det_lo`` with no tone (mean -14.44 and -9.88)       1.66       2.60
comparator offset (mean -1.76 and -2.18 mV)                 1.78       1.95
combined, detector and comparator                           2.43       3.25
five sigmas                                                 12.2       16.2
=========================================================  =========  =========

The taps-alone figure is no longer printed, because the lift puts a third term
on ``det_lo``. The circuit before the lift, run the same way at the previous
revision, gives 2.41 and 3.77 mV for the pair and 1.69 and 2.64 mV for
``det - det_lo``, and seeds 1 to 5 at -40 C give the same pair values as with
the lift, plus a steady 2.3 to 2.6 mV. So the lift leaves the sigmas as they were, and the higher
figures of "Detector window against mismatch" were not reproduced at this
revision.

Worked as in "Detector window against mismatch", the first rule now holds at
-40 C and is still missed at 85 C. The edge clears the zero-signal level by
14.5 mV at both cold corners, which is 6.0 of these sigmas (5.2 once the
comparator's mean offset of about -2 mV is taken off), and by 10.1 and 9.9 mV
at ss_hot and ff_hot, which is 3.1 sigmas. Against the older sigmas of that
section (2.92 and 4.09 mV) the cold edge would be 4.97 sigmas, just short. The
second rule is missed at both temperatures. The healthy minimum clears the edge by 8.59 mV at ss_cold
(3.5 sigmas) and 5.87 mV at ss_hot (1.8 sigmas), against 13.3 and 9.7 sigmas at
ff_cold and ff_hot. Both rules at once need a healthy shift of ten sigmas at the
weakest corner, about 24 mV at -40 C and 32 mV at 85 C, and the ss corners give
about 23 and 16 mV (healthy margin plus edge).

Test pin and bias loop
~~~~~~~~~~~~~~~~~~~~~~

The detector's new mirror copies ``idet`` and draws about 10 uA more from
``vcc``. The figures below are from ``signoff sim`` with the core and bias
extracted. ``atest`` at tt still tracks the emitter current to 0.0004% (core
4.887 mA), and ``biasloop`` at tt reads a loop gain of -9.52 dB with no unity
crossing. ``power`` at tt reads 0.7504 mA for the bias and detector, 8.6 uA more
than before and under the 0.8 mA limit, and 10.22 mW in all. In power-down the
mirror is off with the rest of the detector, and ``pdcurrent`` reads 5.73 uA at
ff_hot, as before (4.12 uA at tt). ``soa`` was not rerun with the lift.

What is still missed
~~~~~~~~~~~~~~~~~~~~

The ff corners still pass the part with 6 dB less gain, by 6.11 mV at ff_cold
and 4.89 mV at ff_hot. The lift cannot reach them, because the spread that is
left comes from the process, the gain of the core and of the detector, and not
from the temperature law. At 85 C the edges of ss_hot and ff_hot differ by only
0.14 mV, yet a healthy ss_hot part clears the edge by 5.87 mV and an ff_hot part
with 6 dB less gain by 4.89 mV. Both parts give almost the same shift, so no
edge that ignores the process can pass the first and reject the second. At -40 C
the gap is 2.5 mV (8.59 mV for the healthy ss_cold part, 6.11 mV for ff_cold with
6 dB less gain). A 6 dB step at every corner needs a lower edge that follows the
detector's gain over the process as well, for example one taken from a replica
of the preamplifier. The rows ``selftest_rejects_gain_loss`` (ff_cold and
ff_hot) and ``selftest_rejects_gain_loss_mismatch`` (seed 3) stay listed as
misses, and so do the two five-sigma rules (the first at 85 C, the second at
both temperatures).

We keep the lift, because it rejects the 6 dB step at three corners and four
seeds in place of one corner and meets the first rule at -40 C. It raises the
healthy margin at tt, ss_hot, ff_cold and ff_hot, and its cost is the ss_cold
margin, 8.59 mV in place of 13.43 mV.

Clock-gate overshoot, two more attempts
---------------------------------------

The ``soa`` bench still reads 1.3585 V at ff_cold with the sampled comparators
(``lna_cmp`` is not clocked there, since ``test_en`` stays low). Two other
gates were tried by editing the clock gate in a copy of the ff_cold ``soa``
deck and reading it with ``tools/soa.py``:

1. The kit's ``sg13g2_slgcp_1`` with its scan enable tied low: 1.3513 V, across
   ``xp4`` in the gate's own latch.
2. The kit latch ``sg13g2_dllrq_1``, transparent while ``clk`` is low, and
   ``sg13g2_and2_1``: 1.3843 V, across ``xp7`` in the latch.

Both keep a clocked-inverter latch whose storage node is lifted by the clock
edge, so neither was taken, and ``sg13g2_lgcp_1`` stays. The row remains unmet
at 1.3585 V (ff_cold). The scan gate's 1.3513 V is the best of the three gates,
and it is still over 1.32 V. All three figures were read on a rising clock edge
alone, since no run of the bench then reached a falling edge (section Falling clock edge in the ``soa`` bench).

Drawn bias: layout and its first failures
-----------------------------------------

``layout/lna_bias.tcl`` places the kit's devices in Magic and draws every wire
(``make layout``). The PTAT pair is a common centroid, with Q_a in the middle of
a 3 by 3 array of Q_b. The Q_b emitters meet on a Metal4 ring through the outer
eight, and Q_a's emitter leaves on Metal5 over that ring. M_a and M_b are two
10 um fingers each, drawn A B B A between two shorted dummies, and the other
mirror outputs follow in the same row. M_sense, M_kick, M_pull and M_startoff sit
apart at the right end of their rows. Every row has a channel of Metal3 tracks
above and below, each terminal drops to its net's track on Metal2, and the tracks
meet Metal4 trunks in a bus at the left, where the ports are labelled. The long
resistors are strips in series (R_m 4 x 24 um, R_rep 2 x 28.7 um, R_hold1
5 x 28.4 um, R_hold2 11 x 24 um), which LVS merges.

These are the failures met on the way, with their fixes:

- Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without nSD
  (7/0). ``layout/resistor_layers.py`` copies each resistor cell's pSD onto those
  layers, which is the shape Magic's own output rules give them.
- With ``botc 0`` (no lower gate contact) every hv MOS failed pSD.i, pSD.i1,
  pSD.j and pSD.j1 (58 PMOS fingers, 11 NMOS). The devices now keep both gate
  contacts.
- The kit's gate vias (``viagate``) left Metal2 0.10 um from the source and drain
  strips (M2.b, 48 places), and a Metal1 pad on the gate contact came 0.07 um
  from the guard ring (M1.b, 76 places). Gate contacts are now Metal1 only, the
  source and drain vias cover half the finger, and the gate cut fills the
  contact bar's height with no pad round it.
- The ring tie, a cut where the source drop crosses the guard ring, first sat on
  the ring's centre and came within 0.05 um of the lower gate contact. It now sits
  on the ring's outer half.
- M_pull (0.3/20 um) has contacts whose Metal1 is under the 0.09 um² minimum
  (M1.d). It has no guard ring, so its drain and source Metal1 is widened outwards.
- A channel with 11 tracks had room for 9, and its lowest tracks ran through the
  channel of the row below, which shorted most ports together. Each row's
  position now follows from the track counts of its channels.
- C_rail's vss line on Metal5 crossed its own rail line. The vss line now runs
  below the rail line, and neither crosses a plate.
- ``load`` of a cell that a previous run had saved brought back that run's
  instances, so every NMOS was drawn twice. The script no longer saves a .mag.

The first clean run (``signoff run signoff/lna_bias.toml``) gave DRC clean and
LVS matched with 44 devices and 10 ports, an area of 28,496 um² and 847 fF of
extracted wiring capacitance (``lna_bias.wiring_fF``), in place of the 22 fF of
wire-load estimates that were removed from the schematic.

Start-up, extracted and schematic
---------------------------------

The ``startup`` bench on ``signoff/lna_bias.toml`` (``settle_ns``, limit
200 ns):

======= ========= =========
corner  extracted schematic
======= ========= =========
tt      73.4      87.5
ss_cold 92.6      108.9
ss_hot  87.2      105.4
ff_cold 60.2      72.8
ff_hot  61.6      72.9
======= ========= =========

The schematic column is the schematic without wire loads. The extracted bias
settles faster although it carries more capacitance. The extracted MOS come with
``pre_layout=0`` and their drawn junction areas, while the schematic ones use
the model's pre-layout defaults, which is the likely cause. We have not
simulated the two apart. The final
core current agrees within 0.2% (5.002 mA extracted and 4.995 mA schematic at
tt). In the ``sp`` bench of ``signoff/despike_lna.toml`` at tt, the extracted
bias moves s21 from 11.76 to 11.59 dB, s11 from -19.9 to -22.5 dB, and k_min from
11.5 to 7.0, and leaves mu_min at 1.14.

Drawn core: layout and its first failures
-----------------------------------------

``layout/lna_core.tcl`` draws the core with the procedures it shares with the
bias in ``layout/draw.tcl`` (``make layout``). D_in, Q2, Q1 and Q2b sit in one
row, followed by the two clamps D_cl1 and D_cl2. Every Nx 10 device has its
collector and base bars tapped at nine points, and its emitter bar carries a
Metal3 strap with three Metal4 risers, so the collector drops of Q2, Q1 and Q2b
meet on one ``mid`` track just above the row. The four R_E strips lie in one row
centred on Q1, and ``esense`` is taken from the track that joins their upper
heads. M_pd has a row of its own, and the MIMs form the top row. As in the bias,
every other connection drops to a Metal3 track and meets its net's Metal4 trunk
at the left, where the ports are labelled. The input, mid and tank trunks
alternate with quiet ones at a 2 um pitch.

These are the problems met on the way, with their fixes:

- The kit's ``sg13g2_pr.gds`` holds npn13G2 only with Nx 1, and Nx 10 is one
  device in the schematic. ``layout/npn_cell.py`` writes the kit's KLayout PCell
  with Nx 10 as a static cell (``npn13G2_nx10``), which Magic reads after
  ``gds readonly true``. LVS matches it as one npn13g2 with nx=10, and DRC passes.
- The first drawing had D_in at the right end of the row, so the ``bias`` and
  ``emit`` tracks ran the whole row. The extracted ``sp`` bench at tt then gave
  s11 -7.4 dB. D_in now sits at the left end, next to the trunks, which gave
  -7.5 dB, and with the retuned coils below -9.5 dB.
- The first trunk order put ``tank`` beside ``emit`` and ``mid`` beside
  ``bias`` at a 1.2 um pitch. The trunks now alternate RF and quiet nets at a
  2 um pitch.
- The noise bench named the contributions of R_b, R_E, R_sh and Q2, which
  extraction renumbers, so every extracted run failed. The bench now lists only
  Q1, which keeps its name, and the coils.

``signoff run signoff/lna_core.toml`` gave DRC clean and LVS matched, with an
area of 35,271 um² and 654 fF of extracted wiring capacitance
(``lna_core.wiring_fF``). The tank carries about 130 fF of it, in place of the
20 fF that was estimated in the schematic. The only failed item is the pending
entry for ``core_s21``, which is now met.

Retuning for the extracted core
-------------------------------

With the extracted core and the old coils (l_tank 0.9 nH, l_emitter 150 pH),
the ``sp`` bench at tt peaked at 8.45 GHz, with s21 12.2 dB at 9.5 GHz and a
2.73 dB peak gap, and s11 was -7.4 dB. At ss_hot the gap was 4.13 dB. We set
l_tank to 0.7 nH, which centred the response (gap 0.03 dB at tt), but s11 then
read -6.7 dB at tt and -6.0 dB at ss_hot. The extracted input, bias and emitter
capacitance lowers the real part of the input impedance. A sweep at tt and ss_hot
showed that l_base barely moves s11 and that a larger emitter coil restores it,
at some gain. We set l_emitter to 210 pH and kept l_base at 1.1 nH.

The ``sp`` bench of ``signoff/despike_lna.toml`` with the extracted core and
bias:

======= ====== ======= ======== ===== =====
corner  s21 dB s11 dB  gap dB   k_min mu_min
======= ====== ======= ======== ===== =====
tt      12.97  -9.47   0.04     8.67  1.104
ss_cold 12.16  -8.60   0.09     9.54  1.088
ss_hot  11.57  -8.43   0.16     10.0  1.120
ff_cold 13.44  -10.14  0.70     7.48  1.090
ff_hot  13.19  -10.23  0.57     7.78  1.118
======= ====== ======= ======== ===== =====

The schematic without wire loads, with the old coils, gave s21 16.58 dB, s11
-14.3 dB, a 0.12 dB gap, k_min 15.1 and mu_min 1.15 at tt, and s21 15.21 dB,
s11 -16.1 dB, a 0.09 dB gap and mu_min 1.17 at ss_hot. The noise bench gives
NF 2.93 dB at tt and 4.01 dB at ss_hot extracted, against 2.14 and 2.92 dB on
that schematic. The strike bench at tt recovers in 0.23 ns extracted and 0.10 ns on that
schematic.
``core_s21`` on ``signoff/lna_core.toml``, where only the core is extracted,
reads 13.49, 12.68, 12.08, 13.96 and 13.70 dB at tt, ss_cold, ss_hot, ff_cold
and ff_hot.

Every row is met, but the layout costs 3.6 dB of gain and 1.1 dB of NF at
ss_hot, leaving 0.43 dB of margin on s11 there. Most of the loss comes from the
long Metal3 tracks and Metal4 trunks that carry the RF nets to the bus at the
left. Direct wiring of in, bias, emit, tank and out is the next step.

Drawn core: direct input wiring
-------------------------------

The input nets ``in``, ``bias`` and ``emit`` no longer run to trunks at the
left. C_in, C_be and D_in now sit directly under Q1, and M_pd sits to the left of
C_in, so the row holds only Q2, Q1, Q2b and the two clamps. Q1's base track drops
on Metal5 into C_in's lower plate under Q1's second and third emitters, and
C_be's upper plate reaches the same Metal5 bar over TopMetal1. Two Metal4 risers
take Q1's emitter strap down to C_be's lower plate and on to D_in's emitter,
whose base is joined to it on Metal2. M_pd's drains go up to C_in's upper plate
on TopMetal1. The three ports are labelled where the nets are wired, and every
other net keeps its trunk.

``signoff run signoff/lna_core.toml`` gave DRC clean and LVS matched (25 devices
and 13 ports), with an area of 28,894 um² (35,271 before) and 498 fF of
extracted wiring capacitance (654 fF before). ``core_s21`` reads 12.91 dB at
ss_hot, its worst corner, against 12.08 dB before. ``signoff run
signoff/lna_bias.toml`` still passes, and the bias GDS is unchanged.

The ``sp`` and ``noise`` benches of ``signoff/despike_lna.toml``, with the core
and bias extracted and the coils unchanged (``signoff sim`` at each corner):

======= ============= ============= ============ ============ ============
corner  layout        S21 dB        S11 dB       NF dB        peak GHz
======= ============= ============= ============ ============ ============
tt      trunks        12.97         -9.47        2.93         9.65
tt      direct input  13.46         -12.60       2.51         9.85
ss_hot  trunks        11.57         -8.43        4.01         9.25
ss_hot  direct input  12.46         -11.32       3.47         9.45
======= ============= ============= ============ ============ ============

The trunks rows are the layout of commit 75f3091. Every figure improves at both
corners, so the change is kept. The peak of S21 moves up by 0.2 GHz at both
corners, which widens the peak gap at tt from 0.04 to 0.30 dB. S22 at tt goes
from -9.3 to -7.0 dB, and it has no row.

Four more benches were run at tt alone on both layouts, ``soa`` at 1.89 V as in
every run:

=========================== ======= ============
figure                      trunks  direct input
=========================== ======= ============
iip3 (dBm)                  -1.15   -1.52
strike recovery (ns)        0.225   0.216
start-up (ns)               73.3    73.2
soa_veb_reverse (V)         0.681   0.682
soa_vce (V)                 1.450   1.469
soa_vcb_reverse (V)         1.497   1.437
soa_lv_mos (V)              1.356   1.351
=========================== ======= ============

The IIP3 falls by 0.4 dB with the 0.4 dB of extra gain. The ``soa`` bench at
ff_hot gave 0.686 V of reverse V_EB with the direct input, the same as the
whole CI run with the trunks. The other corners of these benches and the
self-test were not run with this layout, and the coils were not retuned for it.
The ``tank`` and ``out`` nets still run on their trunks.

Tank coil retuned for the direct input wiring
---------------------------------------------

With the direct input wiring and Lc still at 0.7 nH, ``sp`` at every corner put
the peak of S21 above the band at the fast corners, and ``s21_centred`` failed
there: 1.32 dB at ff_cold (peak at 10.25 GHz) and 1.15 dB at ff_hot (10.2 GHz),
against the 1 dB limit, and 1.14 dB at the ``ff_hot_low`` crossing. It was found
by the crossings run, before the CI run. The tank coil was stepped in copies of
the ``sp`` decks of the signoff runs, with the core and bias extracted (the
input and emitter coils moved the peak by 0.05 GHz at most):

======= ====================== ====================== ======================
corner  Lc 0.74 nH: S21, gap   Lc 0.75 nH: S21, gap   Lc 0.76 nH: S21, gap
======= ====================== ====================== ======================
tt      14.04, 0.01            14.12, 0.00            14.17, 0.01
ss_cold 13.10, 0.18            13.07, 0.28            13.01, 0.39
ss_hot  12.49, 0.27            12.43, 0.39            12.36, 0.53
ff_cold 14.65, 0.56            14.85, 0.42            15.03, 0.29
ff_hot  14.38, 0.44            14.57, 0.31            14.74, 0.21
======= ====================== ====================== ======================

S21 and the gap are in dB. Lc is now 0.75 nH, which centres the peak at tt
(9.5 GHz) and leaves a gap of at most 0.42 dB. With it, ``soa`` at 1.89 V reads
1.557 V of \|V_CE\| at ss_cold, 43 mV inside the rating, and 1.553 V at ff_cold.
``selftest`` reads 12.25 dB and a detector margin of 10.0 mV at ss_cold, and
11.59 dB and 6.92 mV at ss_hot, where the runs of the Vbe lift entry, with the
trunk layout and 0.7 nH, gave 11.42 dB and 8.59 mV, and 10.80 dB and 5.87 mV.
The ``ff_hot_low`` crossing gap fell to 0.31 dB.

The extra gain also lifts the part with 6 dB less gain. In the whole CI run of
this revision it is rejected at ss_cold and ss_hot (loss margins -6.00 and
-5.29 mV) but passes at tt by 0.25 mV, where the trunk layout with 0.7 nH had
rejected it, and at ff_cold and ff_hot (+9.01 and +7.31 mV). Over the five seeds
at tt, seed 3 still passes it (+3.00 mV). The healthy detector margins are 6.92
(ss_hot) to 37.3 mV (ff_cold) at the corners and 12.98 to 26.15 mV over the
seeds.

Crossings of the ranges
-----------------------

``make crossings`` runs each block's shortest bench at four crossings that the
specification's ranges allow, outside CI: slow transistors at -40 C with the high
supply (``ss_cold_high``), fast transistors at 85 C with the low supply
(``ff_hot_low``), and the resistors and capacitors at the corner opposite to the
transistors (``ss_passives_bcs`` at -40 C and 1.71 V, ``ff_passives_wcs`` at
85 C and 1.89 V). Like the macro's own runs, it simulates ``lna_core`` and
``lna_bias`` from their extracted layouts. Its first run took every block as a
schematic, and with the coils retuned for the extracted core that is no longer
the product: S21 then peaked at 10.7 to 11.65 GHz, 2.1 to 4.5 dB above its value
at 9.5 GHz. The configuration now names the two layouts.

Every row that these benches judge was met at every crossing, in runs of this
revision with both blocks extracted, the direct input wiring of the core and Lc at
0.75 nH (``signoff sim study/crossings.toml`` for each bench and crossing):

.. list-table::
   :header-rows: 1

   * - crossing
     - S21 (dB)
     - peak gap (dB)
     - S11 (dB)
     - mu
     - start-up (ns)
     - loop gain (dB)
     - atest (%)
     - self-test gain (dB)
     - detector, bias margin (mV)
   * - ss_cold_high
     - 13.12
     - 0.27
     - -12.22
     - 1.092
     - 78.7
     - -9.49
     - 7.95
     - 12.30
     - 11.04, 31.39
   * - ff_hot_low
     - 14.52
     - 0.31
     - -13.02
     - 1.125
     - 68.2
     - -9.54
     - 7.72
     - 14.42
     - 35.23, 53.28
   * - ss_passives_bcs
     - 13.73
     - 0.05
     - -12.08
     - 1.092
     - 84.7
     - -9.42
     - 4.91
     - 13.35
     - 18.49, 33.78
   * - ff_passives_wcs
     - 14.33
     - 0.05
     - -13.87
     - 1.130
     - 67.3
     - -9.60
     - 5.42
     - 13.78
     - 26.36, 48.73

The self-test passed at every crossing, and ``atest`` read the R_E drop within
0.04% at its end. The thinnest figure is the detector margin at
``ss_cold_high``, 11.0 mV. With the trunk layout and Lc at 0.7 nH the same run
had met every row too, with S11 only 0.67 dB inside its limit at
``ss_cold_high``, and the run between the two changes (direct input, 0.7 nH)
found the peak gap of 1.14 dB at ``ff_hot_low`` that led to the retuned coil.

Planted tap fault lost with the drawn core
------------------------------------------

The planted circuit fault put the detector tap capacitor's lower plate on
``vss`` in the core schematic. Once ``lna_core`` was simulated from its extracted
layout, the patched schematic no longer reached any bench, so the fault check
found ``function_typical`` unchanged and failed (whole CI run at cde5221). The
fault now moves the coupling capacitor from the detector's preamplifier to its
RF follower onto ``vss`` in ``lna_det``, which stays a schematic. A planted fault
must sit in a block that the benches simulate as patched.

CI time with the drawn blocks
-----------------------------

With the core and bias extracted, one ``selftest`` run grew from 2.9 to 3.7
CPU-minutes and one ``selftest_faults`` run from 4.0 to 6.2, and the whole CI run
from about 88 to 126 CPU-minutes (``/usr/bin/time`` around ``.ci/run``), against
110. The extracted netlists add several hundred capacitors and the junction
areas of every drawn device. The item is listed as ``ci_cpu_time``.

Three changes were made to bring the run back under the budget. Each was tried in runs at tt
with the core and bias extracted, and the CPU times were taken while other runs
shared the machine, so only their ratios count:

- The self-test tone now starts 50 ns before the first detector sample, at
  410 ns, in place of 90 ns. That is twelve detector time constants at ss_cold.
  One ``selftest`` run costs about 22% less, and the figures hardly move:

  =========================  ==============  ==============  ==============
  figure (``selftest``, tt)  90 ns lead      50 ns lead      30 ns lead
  =========================  ==============  ==============  ==============
  ``gain_db``                12.58688        12.58684        12.58695
  ``det_margin_mv``          18.041          17.995          17.428
  ``bias_margin_mv``         43.106          43.106          43.106
  =========================  ==============  ==============  ==============

  With a 30 ns lead the first detector sample still read 0.6 mV low, so that
  lead was not taken. With the 50 ns lead the five mismatch seeds at tt passed,
  with gains of 11.96 to 12.79 dB and detector margins of 11.9 to 20.4 mV.
  ``selftest_faults`` applies its third sequence's tone with the same lead.
- ``power`` and ``pdcurrent`` step at most 100 ps in place of 20 ps. Their
  signals are averages over whole clock cycles, and the figures stayed put:
  ``pdcurrent`` read 4.116 and 4.132 uA, and ``power`` 10.204 mW in both runs,
  with the core at 4.887 and 4.886 mA. They cost 62% and 26% less.
- A 1 ns step limit on the self-test added nothing, because the clock edges and
  the tone set the step.

In a study deck of the first 200 ns of ``selftest`` without the tone, 46 of
58 CPU-seconds went into loading the matrix, which is mostly the evaluation of
about 300 PSP instances (the extracted bias alone splits its fingers into 58
PMOS and 11 NMOS). A charge tolerance of 1e-13 C cut that deck to 39 s, but it
was not taken, because its effect on the detector margins with the tone was
not measured.

They were not enough. The whole CI run of this revision (commit 1341c8c, a
fresh clone with an empty HOME, eight runs at a time) took 135 CPU-minutes
(8043 s user and 62 s system) and 25 minutes of wall time. Almost every bench
cost more per run than in the run at cde5221, also those that did not change:
``soa`` 3.45 against 2.27 minutes a run, ``strike`` 0.50 against 0.37. The
self-test runs gained back only part of the lead's saving (3.90 minutes a run
against 3.66, and 6.17 against 6.24 for ``selftest_faults``). The load of the
machine does not explain it: the ``selftest`` deck at tt from that run took
241 CPU-seconds alone against 233 s in the run, and the ``soa`` deck at tt
202 s against 206 s.

Runs of that ``selftest`` deck alone also show how far this machine's timing
spreads. The deck took 241 CPU-seconds once and 214 s once with ``trtol=14``,
which changed no figure in any printed digit, so identical work varied by 11%.
With Lc set back to 0.7 nH it took 199 s, and with the detector's lift removed
and its earlier taps restored 204 s. Those differences are within twice that
spread and name no cause, and a run of the earlier layout was not made. A
charge tolerance of 1e-13 C cut the deck to 176 s, but it moved the self-test
gain from 13.635 to 13.410 dB and the detector margin from 22.87 to 21.00 mV,
more than the 0.1 dB that the benches hold against the step (see the entry on
the inverse-mode transient), so it was not taken. The item stays listed as
``ci_cpu_time``.

Integration tolerance of the XSPICE decks
-----------------------------------------

Every deck with the sequencer in ``d_cosim`` logs "Reducing trtol to 1 for
xspice 'A' devices": ngspice sets its truncation-error tolerance ``trtol`` from
the default of 7 to 1 in any deck with XSPICE devices, unless the control
variable ``xtrtol`` is set. An ``.option trtol`` in the deck is overridden, which
is why ``trtol`` of 14 or 50 changed nothing in the entries above. The
``selftest`` deck at tt (core and bias extracted, ngspice alone, user CPU time
with three to five runs sharing the machine), with one value throughout:

==========  ===========  ==================  ===================  =========
``xtrtol``  ``gain_db``  ``det_margin_mv``   ``bias_margin_mv``   CPU s
==========  ===========  ==================  ===================  =========
1           13.635       22.865              42.516               176
3           12.641       17.173              42.508               126
7           9.975        5.358               42.505               94
==========  ===========  ==================  ===================  =========

The tone needs 1: at the longer steps that 3 and 7 allow, Gear's damping takes
1.0 and 3.7 dB off the tone gain. Before the tone only the logic, the bias
channel and the detector's quiet level move, and there the tolerance moved the
bias margins by 0.01 mV. The self-test benches therefore set it by phase: the
deck stops with ``stop when time > t``, sets ``xtrtol`` and resumes, with 7
where the tone is off and 1 from 5 ns before the tone. ngspice logs each such
pause as "doAnalyses: Too many iterations without convergence" and "run
simulation interrupted", and then resumes; the benches say so beside the
commands. ``power`` has no tone and keeps 7 throughout. The figures below are
from runs at tt through ``signoff sim`` with the drawn blocks extracted. The CPU
times of ``selftest`` and ``power`` are of ngspice alone on copies of those run
folders, and those of ``selftest_faults`` are of the ``signoff sim`` runs:

===================  ====================  ===================  ===================
bench                figure                trtol 1 throughout   by phase
===================  ====================  ===================  ===================
``selftest``         ``gain_db``           13.63529             13.63529
\                    ``det_margin_mv``     22.865               22.865
\                    ``bias_margin_mv``    42.516               42.505
\                    CPU s                 176                  147
``selftest_faults``  ``rejected``          1                    1
\                    ``loss_margin_mv``    0.2452               0.2473
\                    CPU s                 335                  227
``power`` (7)        ``total_mw``          10.22019             10.22035
\                    ``core_ma``           4.88757              4.88788
\                    ``lv_mw``             0.063039             0.062953
\                    CPU s                 165                  97
===================  ====================  ===================  ===================

A failure on the way: with 7 through the whole of its first two sequences,
``selftest_faults`` logged "Error: time reversal (5.45125e-07->5.45122799e-07)
in Icarus Shim VPI!" at both falling edges of ``test_en``, and ``signoff``
rejected the run. There the sequencer's reset changes its outputs at once,
Icarus had advanced to that output event, and the analog step was then
rejected, which took XSPICE back behind Icarus's time. Icarus cannot go back,
so the logic's state after such an event can't be trusted. The bench now also
takes 1 from 5 ns before to 5 ns after each falling edge of ``test_en``. With
that, all ten runs of each self-test bench (five corners and five seeds) ran
without a time reversal (``signoff sim`` of each bench, the drawn blocks
extracted). Where the README gives figures of the CI run of 1341c8c, these
agree with them to within 0.01 dB and 0.01 mV: gains 11.59 (ss_hot) to
14.80 dB (ff_cold), detector margins from 6.92 mV (ss_hot) and 12.97 to
26.15 mV over the seeds, loss margins from -6.00 (ss_cold) to +9.01 mV
(ff_cold), and +3.00 mV at the one seed that still passes the lowered tone. The ten runs of ``selftest`` took 2.6 and those of
``selftest_faults`` 3.9 CPU-minutes a run with eight at a time, against 3.9 and
6.2 in that CI run.

``soa`` has no XSPICE device, so ``trtol`` was already 7 there. It now runs at
ngspice's default ``reltol`` of 1e-3 in place of the project's 1e-4, which
halves its time:

=========  ==============  ==================  =====================  ===============
corner     reltol          ``vce_v``           ``vcb_reverse_v``      ``lv_mos_v``
=========  ==============  ==================  =====================  ===============
tt         1e-4 / 1e-3     1.4510 / 1.4510     1.5248 / 1.5309        1.3502 / 1.3506
ss_cold    1e-4 / 1e-3     1.5567 / 1.5566     1.7325 / 1.7370        1.2866 / 1.2871
ff_cold    1e-4 / 1e-3     1.5529 / 1.5528     1.6966 / 1.7045        1.4159 / 1.4184
=========  ==============  ==================  =====================  ===============

``veb_reverse_v`` and ``hv_mos_v`` moved by at most 0.1 mV. ``vce_v``, the figure
nearest its rating, moved by 0.1 mV, and the others read up to 8 mV higher, which
errs on the safe side. At 1e-3 the five corners took 376 CPU-seconds in all
through ``signoff sim``, about 75 s a run, where the tt deck at 1e-4 had taken
147 s in ngspice alone.

The whole CI run of b98fcf3 with these changes took 88 CPU-minutes (5221 s user
and 43 s system) and 16.5 minutes of wall time on eight cores, with the same
verdicts as before: SIGNOFF OPEN for ``despike_lna``, SIGNOFF PASS for
``lna_core`` and ``lna_bias``. ``ci_cpu_time`` is no longer listed.

Leaf schematics redrawn
-----------------------

The five leaf schematics were grids of devices joined by net labels. Each is now
drawn with wires by signal flow, with inputs on the left, outputs on the right,
supplies at the top, ground at the bottom and the pins at the sheet edges, and the
reason for each size stands in a short text beside the device. Lines that fan out
to many gates keep labels, as usual: the select lines of the mux (``bs_hv``,
``bs_hv_b``, ``ds_hv``, ``ds_hv_b`` and ``idle``), the comparator clocks
(``clkb_sa``, ``trk``), the power-down lines and the mirror gate of the bias
(``pd_hv``, ``pd_hv_b``, ``gate``), and ``vcas`` at the collectors of the two
detector followers. The rppd resistors of the mux and the detector show their
nominal values from the kit's formula (9.94k for each half of the mux divider, for
example). That value is only printed on the sheet and does not reach the netlist.

The netlist that ``make netlists`` writes was compared with the netlist of the same
cell written from the sheets at main (d34d8cd). For every cell the sorted device
lines and the ``.subckt`` line are identical, and so is the whole netlist apart
from the comment line that names the sheet:

.. list-table::
   :header-rows: 1

   * - cell
     - device lines
     - sorted device lines
     - whole netlist
   * - ``lna_core``
     - 25
     - identical
     - identical
   * - ``lna_bias``
     - 44
     - identical
     - identical
   * - ``lna_det``
     - 36
     - identical
     - identical
   * - ``lna_cmp``
     - 51
     - identical
     - identical
   * - ``lna_mux``
     - 48
     - identical
     - identical

The instances also keep their earlier order in each file. The kit draws each
instance's mismatch in netlist order, so a new order gives every fixed seed a
different sample and moves the seed figures of the detector, the comparators and
the mux. The first redrawn comparator and bias sheets had changed that order, and
it was restored.

Two drafts failed the diff before they were fixed. In the first mux sheet a corner
of the ``bs_hv`` wire sat on the ``bs_hv_b`` node, so xschem joined the two outputs
of each level shifter, and the divider and ladder taps came out as ``net1`` to
``net6`` because a name on a wire segment does not name its net. The taps now
carry labels. In the first detector sheet a corner of the ``vb`` rail sat on the
drain wire of MP_amp and joined ``vb`` to ``vamp``. Wires that only cross stay
apart in xschem, and only a wire end on another wire joins them.

The planted detector fault patches this sheet, so its patch was rewritten for the
new drawing. It now replaces the wire from the lower plate of C_amp_c to ``fb``
with a ground, and the patched netlist is identical to the one the old patch gave
on the old sheet (``XC_amp_c amp_c vss``). The fault check itself was not run.

After the redraw, with main merged in (5767be6, so with the rewired core and bias
layouts), ``signoff run signoff/lna_core.toml --only lvs`` and the same for
``lna_bias`` matched both drawn layouts against these netlists, and ``signoff sim
signoff/despike_lna.toml startup --corner tt`` gave a start-up of 73.17 ns, with
the core and the bias extracted and the other cells from their schematics. Before
the merge, with the earlier layouts (a935d7a), the same bench gave 73.29 ns, the
extracted typical figure of the README. No other bench was run. With identical
netlists the earlier figures still hold.

``make schematic-pictures`` writes a picture of each leaf,
``doc/lna_core_schematic.png`` and the like, 43 to 59 kB each. xschem prints the
sheet as SVG, and ``tools/schematic_png.py`` draws it 2000 pixels wide with
CairoSVG, trims the margin and cuts it to 24 colours with Pillow. Both packages are
in ``requirements.txt``, and CairoSVG needs the cairo library (Debian package
``libcairo2``).

The old mux sheet gave no reason for the sizes of the transmission gates. The new
one gives their on-resistance from an operating point of the kit's hv devices at
tt, run by hand: the 2/0.45 um NMOS with the 4/0.45 um PMOS is 1.6 kOhm at 0.3 V
and 2.7 kOhm at 0.6 V, below the 5 kOhm of the bias divider, and the 10/0.45 um
pair on ``atest`` is 0.23 kOhm at 15 mV, 0.02% of a 1 MOhm meter. The PMOS only
conducts above about 0.9 V. The old detector text called MP_amp 20 times MP_in.
Its width is ten times (160 against 16 um), and the sheet now says so.

The lift on the detector's lower window edge (MP_lift, Q_lift, R_lo_lift and the
new tap lengths) was made on the old detector sheet and then drawn into the new
one, to the right of the reference taps, with the sheet's pins moved out to make
room. The netlist of the new sheet is identical to that of the old sheet with the
lift, after R_lo_lift was turned so that its first terminal stays on ``lift``.

R_b moved into the core
-----------------------

The first drawn bias carried R_b, so Q1's base line left the core with the whole
RF swing on it (0.30 to 1.52 V at +2.5 dBm) and ran past the lv inverter that
drives ``pd_lv_b``. R_b (rppd 1/7.4 um, 1.98 kohm) and its shunt MIM C_ref
(30/30 um, 1.35 pF) now sit in ``lna_core``. R_b feeds Q1's base directly, C_ref
holds its far end at RF ground, and the core's port ``ref`` replaces ``bias``, so
the line between the blocks carries DC only. R_b is the filter's only series
element, which keeps Q1's base current on the M · R_b that the Q_ref side matches,
and the filter's time constant is 2.7 ns against the 200 ns start-up. The port
order is unchanged, so ``lna_rf`` and the loop bench only rename the net.

On the schematic the move changes nothing: ``sp`` at tt gives 12.393 dB and
4.882 mA before and after it (``signoff sim ... sp --corner tt --schematic``).

Core redrawn as an RF layout
----------------------------

Sign-off extracts capacitance only, and that hid the trunk layout's wire
resistance completely. Extracted with resistance (``parasitics = "rc"``), its
``esense`` reached R_E's strips through 34 ohm and the core current fell from
4.89 to 1.20 mA at tt. The core is now drawn by hand in ``layout/lna_core.tcl``
with helpers in ``layout/rf.tcl``, and no net runs to a trunk:

- Q1 sits under the top edge with its collector down. Its emitter bar rises
  through 135 Via2 cuts to a strap of Metal3 to Metal5, 18.5 um wide, which runs
  to ``emit`` at the top edge and carries C_be. TopMetal1 and TopMetal2 join the
  strap above C_be.
- Q2 and Q2b face Q1 from below. Each collector bar is grown into 1.43 um of
  Metal1 with three rows of Via1 (135 cuts per device), and one Metal2 and Metal3
  plate joins the three collectors (``mid``).
- The emitter bars of Q2 and Q2b and the base and emitter bars of the clamps,
  which sit under them, rise to one tank plate of Metal3 to TopMetal2. The tank
  leaves on TopMetal2, 10 um wide, at the top edge beside ``feed``. C_feed1 sits
  at the feed port with C_feed2 under it, and C_out and C_tap hang from the
  tank's TopMetal1.
- R_E's four strips sit in two columns right of the emitter strap. The bar
  between the rows feeds the facing heads, with the ``esense`` label at its
  centre, and a tongue takes it up to the top edge for Le. The bar and the
  tongue are Metal1 and Metal2 only. The outer bars climb through Via2 to a
  plate of Metal3 to Metal5 over the block, whose centre is the ``vss`` label
  on Metal3. The plane reaches that label only from above, through a
  TopMetal1 and TopMetal2 finger from C_feed1's lower plate with its cuts round
  the label, so the strap carries R_E's current alone.
- R_b hangs from Q1's base strip, and its far end climbs to TopMetal1 and runs
  down to C_ref at the left edge, where ``ref`` leaves. M_pd and C_pdg sit at
  the top left, with a row of Via1 along M_pd's gate bar.
- vss is one plane of Metal1 and Metal2 strips under the decoupling MIMs, whose
  lower plates drop onto it through stacked cut arrays, with substrate ties
  beside every npn13G2. No metal outside the MIMs is wider than 30 um. Strips
  are split by 1 um slits that are bridged at points, and so is R_E's plate.

Magic gives npn13G2 wiring no resistance and puts each npn terminal on its
net's port node. The ``emit``, ``tank`` and ``mid`` labels therefore sit on
the straps right at the transistors, and the straps are worked out by hand
below. Magic also adds 15 ohm for each contact of an rppd head, 0.30 ohm for
a 17 um head, where the kit's model with ``postsim=1`` takes out 0.265 ohm.
R_E therefore gains 18 mohm in the resistive extraction whatever the wiring.

``signoff run signoff/lna_core.toml`` (branch run before the merge) gave DRC
clean, LVS matched, an area of 20,736 um² (28,894 before) and 454 fF of
extracted wiring (498 fF before), and ``core_s21`` read 14.57, 13.64, 13.03,
15.12 and 14.87 dB at tt, ss_cold, ss_hot, ff_cold and ff_hot. In the whole CI
run of ed96cd7, after the third attempt below, the wiring is 448 fF and
``core_s21`` 13.03 dB at ss_hot.

The wire resistance was checked in a copy of ``signoff/despike_lna.toml`` in
``build/``, with the core extracted once with capacitance only and once with
resistance too, and the bias simulated from its schematic (``signoff sim`` at
tt):

========================= ============= =============== =======
figure                    capacitance   with resistance change
========================= ============= =============== =======
S21 (dB)                  14.574        14.179          -0.40
core current, sp (mA)     4.882         4.859           -0.5%
core current, power (mA)  4.881         4.858           -0.5%
atest tracking (%)        0.0004        2.051           +2.05
start-up (ns)             87.71         87.70           -0.01
total power (mW)          10.216        10.175          -0.4%
========================= ============= =============== =======

The series resistances below are effective resistances between a port label
and a device terminal in the extracted netlist (the Rw meshes solved as a
network), or worked out by hand from the drawn squares and cuts with Magic's
figures (88 mohm per square on Metal2 to Metal5, 9 ohm per Via1 to Via4 cut)
where the extraction cannot see them:

=================================================== ============ ============
path                                                ohm          from
=================================================== ============ ============
Q1's emitter fingers to the ``emit`` label          0.179        hand
``emit`` label to the top edge                      0.04         hand
``esense`` at the top edge to its label             0.08         hand
``esense`` label to R_E's strips, then to ``vss``   0.193        extraction
the same, less Magic's head contacts                0.043        extraction
Q1's collector fingers to Q2's and Q2b's            0.13         hand
tank at the top edge to Q2's and Q2b's emitters     0.157        hand
``tank`` label to C_out, to C_tap                   0.10, 0.13   extraction
``feed`` label to C_feed1, to C_feed2               0.11, 0.13   extraction
C_feed1's, C_feed2's lower plate to ``vss``         0.11, 0.13   extraction
``vcas`` label to C_vcas, its lower plate to vss    0.10, 0.30   extraction
``ref`` label to C_ref, its lower plate to vss      0.06, 0.37   extraction
``det_rf`` label to C_dsh, its lower plate to vss   0.18, 0.34   extraction
``in`` label to C_in                                0.07         extraction
``out`` label to C_out, to C_osh                    0.34, 0.20   extraction
``vcc`` label to R_feed, ``feed`` to R_feed         0.81, 1.15   extraction
=================================================== ============ ============

The hand figures of the npn straps count 9 ohm for each of the kit's 80 Via1
cuts on the emitter fingers of each Nx 10 cell (0.1125 ohm) and for each Via2
cut on the emitter bar (135 cuts, 0.067 ohm). The last row includes Magic's
0.52 ohm of head contacts at each end of R_feed. C_pdg sits beside
M_pd's gate, but the extracted gate net runs through the gate poly, so its
figure is not comparable.

With these figures the coil Lc's loop is 0.11 and 0.13 ohm in parallel on the
feed side, 0.157 ohm to the emitters of Q2 and Q2b or about 0.15 ohm to C_out
on the tank side, and 0.06 ohm through the plane, about 0.28 ohm in all.
Q1's emitter path with R_E's wiring and return comes to about 0.34 ohm, of
which the cuts inside and on Q1's emitter bar take 0.18 ohm. That is over the 0.3 ohm drawn for, and is
listed in ``signoff/pending``.

Every net that carries the core current was sized for 6.70 mA, the core
current of ``sp`` at ff_hot, with a factor of 2 under the ratings of the
SG13G2 Process Specification, section 2.15:

=============== ======== ========================================= ====================================
net             mA       narrowest drawn line                      fewest cuts at a change of layer
=============== ======== ========================================= ====================================
``emit``        6.70     strap, Metal3 to Metal5, 18.5 um          80 Via1 (kit), 135 Via2
``mid``         6.70     plate, Metal2 5.96 um and Metal3 5.2 um   135 Via1 at each collector
``esense``      6.70     tongue, Metal1 and Metal2, 6.0 um         636 Via1
R_E's return    6.70     outer bars, Metal1 to Metal3, 6.0 um      1916 Via1, 256 TopVia1 at the label
``tank``        6.70     TopMetal2, 10.0 um                        80 Via1 (kit), 135 Via2 per npn
``feed``        6.70     TopMetal1 to C_feed1, 3.3 um              70 Via1 at R_feed, 39 TopVia1
``vcc``         6.70     Metal2, 9.86 um                           47 Via1 at R_feed
=============== ======== ========================================= ====================================

The busiest Via1 array, at R_feed's vcc head, carries 0.14 mA a cut (0.2 mA
allowed), and the busiest TopVia1 array, in the feed stack, 0.17 mA a cut
(0.7 mA allowed). The kit's head of
R_feed has one row of 24 Via1 cuts, so each head gets rows of its own beyond
it. ``mid`` divides between Q2 and Q2b, so each half carries 3.35 mA.

The tighter tank lowered its capacitance, and S21 peaked above the band at
the fast corners: with Lc at 0.75 nH the peak gap read 1.23 dB at ff_cold and
1.06 dB at ff_hot. Lc is now 0.78 nH. The ``sp`` bench with the core extracted
(capacitance only) and the bias from its schematic:

======= ====== ====== ======= ===== ======
corner  S21 dB S11 dB gap dB  k_min mu_min
======= ====== ====== ======= ===== ======
tt      14.57  -14.37 0.03    13.6  1.115
ss_cold 13.64  -13.31 0.14    14.4  1.096
ss_hot  13.03  -12.82 0.24    14.6  1.130
ff_cold 15.12  -12.86 0.69    12.7  1.103
ff_hot  14.87  -13.69 0.55    12.8  1.132
======= ====== ====== ======= ===== ======

At 0.80 nH the gaps were 0.41 dB at ff_cold and 0.46 dB at ss_hot. In the same
configuration NF reads 2.48 dB at tt and 3.45 dB at ss_hot, and start-up at tt
87.7 ns.

The atest tracking with wire resistance misses its 1 point by 1.05 points.
Magic's head contacts give 0.6 point of it, and the rest is the 43 mohm of
spreading from the labels to the strips. Each head is 17 um long, and the
middles of the heads sit 9.2 um either side of the labels. Centring the return
on the Metal4 and Metal5 plate took the spreading from 79 to 43 mohm. Metal5 on
the bars moved it by 3 mohm and other bar heights by up to 5 mohm, and cut arrays
split into small tiles made it worse.

Third attempt at the test pin's wiring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One point of tracking error is 29.5 mohm in R_E's branch. The kit's model
with ``postsim=1`` takes 0.265 ohm off each head, 132 mohm for both sides of
four strips, so the two sides' effective resistances (the ``Rw`` meshes of the
resistive extraction solved as a network, from each label to the four heads
joined) may add up to 161 mohm at most. The drawn layout gave 192.6 mohm.

Magic meshes the heads finely. Every contact of an rppd head is a 15 ohm
resistor of its own, so the head metal and the bars carry real lateral
currents. Solving the raw network of ``extresist`` and summing the power in
each resistor showed where the drawn layout lost it. On each side 75 mohm sit
in the head contacts. The ``esense`` side loses 0.8 mohm in cuts and 11.8 mohm
in lateral metal, mostly along the heads nearest the label. The ``vss`` side
loses 8.9 mohm in the cuts of the outer bars and 17.3 mohm in lateral metal,
along the bars and in the plate round the label.

=============================================================== ======== ====== =========
variant                                                         esense   vss    sum - 132
=============================================================== ======== ====== =========
drawn: sense bar Metal1 to Metal3, plate Metal4 and Metal5       89.3    103.3  60.6
``esense`` label on Metal2 or Metal3                             96.3    103.3  67.6
sense bar without its Via1 (Metal1 alone)                        106.3   103.3  77.6
sense bar without its Via2                                       92.2    103.3  63.5
upper row at 95.0 um (99.0 drawn)                                93.2    99.8   61.0
upper row at 89.0 um                                             108.1   96.2   72.3
upper row at 85.5 um                                             154.7   94.9   117.6
``vss`` label on Metal5                                          89.3    111.8  69.1
TopMetal1 in the plate with the label, plane on TopMetal2 only   89.3    134.7  92.0
plane's landing cuts 6 um square round the label                 89.3    103.3  60.6
sense bar Metal1 and Metal2, plate Metal3 to Metal5              92.2    98.7   58.9
the same with the ``vss`` label on Metal3 (kept)                 92.2    96.5   56.8
the same with the ``vss`` label on Metal5                        92.2    107.2  67.4
=============================================================== ======== ====== =========

All figures are in mohm. The kept variant gives Metal3 to the return plate, so
the outer bars climb one level less and the plate spreads on three metals. The
sense bar loses Metal3 and rises by 2.9 mohm, and the return falls by 6.8
mohm. Landing cuts reaching 10 um from the label lowered the return to 101.9
mohm, but only because R_E's current then ran through the plane's TopMetal
finger, so that variant was not used. With TopMetal1 in the plate, the loss
rose in the plate right round the label, under the plane's landing.

``make rc-study CORNER=tt`` with the kept variant still fails. The tracking
error moves by 1.92 points (2.05 before), S21 by -0.40 dB and the core current
by -0.53%. ``signoff run signoff/lna_core.toml`` stays DRC clean and LVS
matched, and ``core_s21`` is unchanged (13.03 dB at ss_hot). The sum must fall
by another 27 mohm. Neither label can move far from the middle of its heads,
and every extra level of cuts at the outer bars costs about 3 mohm, so the
two rows of mirrored strips seem unable to reach it. A layout in which each
net meets its four heads in one region of its own, so that neither return has
to cross the other, is the next step to try.

Bias redrawn for DC only
------------------------

With R_b and C_ref gone, ``layout/lna_bias.tcl`` was redrawn. From the bottom,
the npn block (the 3 by 3 centroid with R_ptat, R_ref, Q_ref and R_m beside it),
the PMOS row on the rail, the PMOS row on vcc and the NMOS row. The hold
resistors, R_rep and C_rail fill the corner left of the npn block. Small signals
still drop to tracks and meet trunks at the left edge, where ``pd_lv`` and
``pd_lv_b`` take the two outermost trunks. ``ref``, ``vcas`` and the vss spine run
at the right edge, more than 30 um from any lv wire. The ``vss`` label sits on
R_ref's lower head, ``vcas`` on R_v's lower head and ``bias_sense`` on R_rep's top
head, so that each sense is taken where its own current flows, which puts those
three ports inside the block.

M_ref, the ratio device of the mirror, is now in the mirror's common-centroid
row as two halves of ten 10/1 um fingers: dummy, M_ref_1, M_a1, M_b1, M_b2, M_a2,
M_ref_2, dummy. Every PMOS on the rail uses the same finger. The resistor strips
were re-cut for the new floor plan (R_m 5 x 19.2 um, R_rep 3 x 19.135 um, R_hold1
6 x 23.665 um, R_hold2 12 x 22 um), and the planted mirror fault was refitted to
the new script.

``signoff run signoff/lna_bias.toml`` (branch run before the merge) gave DRC
clean, LVS matched, 16,630 um² (28,496 before), 722 fF of wiring (847 before),
``bias_startup`` 66.0 to 101.7 ns over the five corners (worst at ss_cold), and
the planted fault caught by LVS. The whole CI run of ed96cd7 gives the same area
and wiring, and ``bias_startup`` 102.5 ns at ss_cold.

With resistance the bias moves its figures by less than 0.2% at tt. These come
from copies of the macro's configuration with the core simulated from its
schematic and the bias extracted with and without ``parasitics = "rc"``
(``signoff sim`` at tt; vcas, ``bias_sense`` and idet from an ``.op`` deck of the
same circuit, which reproduces ``power``'s core current to 0.02%):

===================  ================  ===============
figure               capacitance only  with resistance
===================  ================  ===============
core current, power  4.9240 mA         4.9201 mA
bias and detector    0.75281 mA        0.75142 mA
S21                  12.413 dB         12.411 dB
start-up             81.88 ns          82.38 ns
atest tracking       0.00082%          0.00076%
vcas                 1.71203 V         1.71116 V
bias_sense           0.62498 V         0.62452 V
idet                 20.598 uA         20.564 uA
===================  ================  ===============

``ref_e`` and R_ref's vss return read 2.65 and 2.52 ohm in the resistive
extraction, about 1% of R_ref. About 2.5 ohm of each is Magic's 15 ohm for each
of R_ref's six head contacts, of which the kit's rppd model with ``postsim=1``
takes about 2.25 ohm back out. The drawn metal is about 0.15 and 0.02 ohm.

Every bias net above 0.1 mA at ff_hot, with its current from an ``.op`` of the
schematic at ff_hot, against the SG13G2 Process Specification, section 2.15,
with a factor of 2 in hand:

============ ======== ================================================ ================================================
net          mA       narrowest drawn line                             fewest cuts at a change of layer
============ ======== ================================================ ================================================
``vcc``      0.70     Metal3 band 2.15 um (0.70 mA)                    24 Via3 and Via4 into the stub; 5 Via2 per strip (52 uA)
``vss``      0.65     Metal4 spine 3.0 um (0.27 mA)                    12 a level at the spine (0.27 mA)
``rail``     0.52     Metal3 band 2.15 um (0.52 mA)                    156 Via3; 5 Via2 per M_rail strip (52 uA)
``ref``      0.275    Metal3 1.4 um with Metal5 3.0 um alongside       12, 27 and 28 on the main path; 2 Via2 per drain (27.5 uA)
``ref_e``    0.267    Metal1 1.4 um inside Q_ref's cell                none, all Metal1
``vcas_top`` 0.18     Metal3 band 2.15 um                              5 Via2 per strip (36 uA); 24 at R_v
``vcas``     0.18     Metal3 track 0.4 um (0.106 mA)                   2 Via2 at M_vs; 4 Via3 (0.106 mA)
``vcas_g``   0.105    Metal3 track 0.4 um, Metal4 trunk 0.5 um         1 Via3 at each of two junctions (0.105 mA)
============ ======== ================================================ ================================================

The tightest is the single Via3 on ``vcas_g``, 3.8 times under its 0.4 mA. M_ref's
inner source strips carry two fingers where those of M_a and M_b carry one, so
its sources sit 43 to 61 uV below M_b's at ff_hot, about 0.03% of its current.

Wire resistance study
---------------------

Sign-off extracts the drawn blocks with capacitance only, so a layout can pass
every row with tens of ohms in series with R_E. ``make rc-study`` (``CORNER=tt`` by
default) checks the wire resistance on its own. It writes a copy of the macro's
configuration to ``build/rc-study/CORNER/``, in which every ``[[cell]]`` entry with a
layout (today ``lna_core`` and ``lna_bias``) gets ``parasitics = "rc"``. It then runs
``sp``, ``startup``, ``power`` and ``atest`` through ``signoff sim`` on the original and
on the copy, one ngspice thread per run and at most ``RC_JOBS`` (4) runs at a time,
and prints every figure with capacitance only, with resistance, and the change. The
study fails when a limited figure moves too far:

=========================  ============================================
figure                     largest change allowed
=========================  ============================================
``sp.s21_db``              0.5 dB
``sp.core_ma``             5% of the capacitance-only value
``power.core_ma``          5% of the capacitance-only value
``atest.track_error_pct``  1 percentage point
=========================  ============================================

A run that fails, a figure line that does not parse, or a limited figure that is
missing or not a number also fails the study. A limited figure that misses may be
listed in ``signoff/pending`` under the key ``rc_study.FIGURE`` once three attempts
are recorded. The study then prints it as a listed miss and ends OPEN instead of
FAIL, and it fails when a listed figure does not miss, so that the row is removed.
A listed figure that is missing or unparsed still fails. Note that ``signoff sim`` exits 1 when
a row is missed, which the copy with resistance may well do, so the study judges
the printed figures and counts only other exit codes as failed runs. By default
``signoff sim`` works in ``build/signoff/NAME.sim.BENCH``, so two runs of one bench
of one configuration would share a folder. Each run of the study therefore gets its
own ``--out`` folder under ``build/rc-study/CORNER/``. ``make check`` runs the study at
tt after ``signoff``. Other corners run outside CI, for example ``make rc-study
CORNER=ss_hot``.

The study also runs ``signoff extract`` on the copy and prints a table of each
drawn block's nets (``tools/net_resistance.py``). For every net it gives the
effective resistance from the port node to the farthest device terminal and to all
the terminals joined together. The wire resistors form meshes, so both come from
the net's conductance matrix and not from single resistors. Magic gives npn13G2
wiring no resistance, so npn terminals always sit on the port node and read 0 ohm.
The table lists them in a column of their own. The body terminal of each resistor
reaches vss only through the substrate (1 to 3 kOhm here), so those terminals are
left out of the figures.

On the first drawn core and bias (commit a5b699f, the core routed to Metal3 tracks
and Metal4 trunks) the study fails at tt:

=========================  ================  ===============  ===============
figure                     capacitance only  with resistance  change
=========================  ================  ===============  ===============
``sp.s21_db``              14.119            -10.692          -24.811 dB
``sp.core_ma``             4.8885            1.1982           -75.49%
``power.core_ma``          4.8879            1.1981           -75.49%
``atest.track_error_pct``  0.00042636        2281.4           +2281.4 points
``sp.s11_max_db``          -13.048           -6.1056          +6.94 dB
``startup.settle_ns``      73.182            63.234           -9.95 ns
``power.total_mw``         10.22             3.2242           -7.00 mW
=========================  ================  ===============  ===============

The core's nets, with the schematic names of the devices found from their models
and sizes:

============  ===========================  =========  ================  =========================
net           farthest terminal            to it      all wired joined  on the port node
============  ===========================  =========  ================  =========================
``pd_gate``   R_pdg                        108.0 ohm  8.7 ohm           M_pd, one gate
``pd_lv``     R_pdg                        84.0 ohm   84.0 ohm
``osh``       R_osh                        72.0 ohm   72.0 ohm          C_osh
``vss``       M_pd bulk                    63.6 ohm   5.9 ohm           every npn substrate
``out``       R_sh                         59.1 ohm   11.6 ohm
``vcc``       R_feed                       58.2 ohm   58.2 ohm
``feed``      R_feed                       54.9 ohm   11.6 ohm          D_cl1, D_cl2
``esense``    one R_E strip                52.5 ohm   34.0 ohm
``in``        M_pd, one source             35.3 ohm   0.03 ohm
``det_rf``    C_tap                        23.5 ohm   13.0 ohm
``tank``      C_tap                        23.0 ohm   12.8 ohm          Q2, Q2b, D_cl1, D_cl2
``vcas``      C_vcas                       20.0 ohm   20.0 ohm          Q2, Q2b
``emit``      C_be                         6.2 ohm    6.2 ohm           Q1, D_in
``bias``      C_be                         2.4 ohm    0.07 ohm          Q1, D_in
``mid``       none                         0          0                 Q1, Q2, Q2b
============  ===========================  =========  ================  =========================

In the bias the largest are ``start`` (151 ohm to an NMOS source), ``pd_hv`` (129
ohm), ``hold_top`` (125 ohm), ``pd_hv_b`` (122 ohm), ``hold_bot`` (112 ohm), ``ref``
(109 ohm) and ``ptat_e`` (104 ohm to its rppd). Its supplies reach their farthest
terminal through 73 ohm (``vcc``) and 84 ohm (``vss``). The rppd and rhigh chains sit
about 31 ohm from each node between two of their strips.

A whole ``make rc-study CORNER=tt RC_JOBS=3`` took 367 s of user and 7 s of system
time, and 3.1 minutes, on the eight-core machine shared with other work. The two
``power`` runs took 125 s (capacitance only) and 183 s (with resistance), the two
``startup`` runs 14 and 22 s, and ``sp`` and ``atest`` under 10 s each.

The ``soa`` script now names, beside the worst lv and hv MOS, the two terminals and
nodes across which the worst voltage was seen. ``signoff sim signoff/despike_lna.toml
soa --corner ff_cold`` on that revision gives 1.4184 V on the NMOS of the kit
inverter ``xipc`` (``sg13g2_inv_1``), from its drain on ``pd_lv_b`` to its source on
ground. The worst hv MOS (1.9347 V) is an NMOS in the bias, from its gate on
``pd_lv_b`` to its source on ``pd_hv``.

With the redrawn core and bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The study runs in every CI run at tt. At ss_hot it was run outside CI
(``make rc-study CORNER=ss_hot``) on the same layouts, commit ed96cd7. S21 and
the core current meet their limits at both corners, and the test pin's tracking
misses its 1 point at both, which ``signoff/pending`` lists after the three
attempts recorded above, so the study ends OPEN rather than FAIL:

=========================  =======  =======  ============  =========  ==========  ============
figure                     tt, c    tt, rc   change        ss_hot, c  ss_hot, rc  change
=========================  =======  =======  ============  =========  ==========  ============
``sp.s21_db``              14.598   14.199   -0.40 dB      13.056     12.615      -0.44 dB
``sp.core_ma``             4.9247   4.8987   -0.53%        4.8859     4.8641      -0.45%
``power.core_ma``          4.924    4.898    -0.53%        4.8852     4.8634      -0.45%
``atest.track_error_pct``  0.00083  1.9197   +1.92 points  5.7805     7.9557      +2.18 points
``sp.s11_max_db``          -14.386  -14.525                -12.865    -12.904
``sp.mu_min``              1.1149   1.1974                 1.1302     1.205
``startup.settle_ns``      82.011   82.505                 99.489     100.08
=========================  =======  =======  ============  =========  ==========  ============

The tt columns come from the whole CI run of ed96cd7. At ss_hot the tracking
error with resistance, 7.96%, is still inside the 10% of ``atest_tracking``.

The core as drawn now, with the base straps of Q1, Q2 and Q2b 0.03 um back
from their bars (commit 5c46028), gives at tt in the whole CI run of ea2e4ca:
``sp.s21_db`` 14.603 dB with capacitance only and 14.204 dB with resistance
(-0.399 dB), ``sp.core_ma`` 4.9247 and 4.8987 mA (-0.53%), ``power.core_ma``
4.924 and 4.898 mA, ``atest.track_error_pct`` 0.00083 and 1.9197 (+1.92
points). ss_hot was not run again for this layout. The base straps carry
base current only and are in no row of the core's electromigration table.

The per-net table of the redrawn core, from the same extraction (the largest
entries, in ohm; the nets that carry the core current are all listed):

============  =====================  =========  ================  ===============================
net           farthest terminal      to it      all joined        on the port node
============  =====================  =========  ================  ===============================
``pd_lv``     R_pdg                  35.2       35.2
``pd_gate``   R_pdg                  34.8       8.5               M_pd, one gate
``vss``       M_pd bulk              18.4       0.057             every npn13G2 substrate
``ref``       R_b's DC end           11.4       0.065
``in``        M_pd, one source       6.9        0.070
``out``       R_sh                   5.18       0.129
``osh``       R_osh                  3.72       3.72              C_osh
``feed``      R_feed                 1.15       0.114             D_cl1, D_cl2
``vcc``       R_feed                 0.81       0.81
``det_rf``    C_dsh                  0.66       0.148
``esense``    one R_E strip          0.33       0.092
``tank``      C_tap                  0.130      0.101             Q2, Q2b, D_cl1, D_cl2
``vcas``      C_vcas                 0.101      0.101             Q2, Q2b
``emit``      C_be                   0.030      0.030             Q1, D_in
``bias``      none wired             0          0                 Q1, D_in, R_b, C_in, C_be
``mid``       none wired             0          0                 Q1, Q2, Q2b
============  =====================  =========  ================  ===============================

The figures to R_E, R_feed and R_pdg include Magic's head contacts (15 ohm a
contact). ``pd_lv``, ``pd_gate`` and ``ref`` are DC lines into 1.84 kohm and
1.98 kohm resistors. One net misses the 1 ohm that the output network was drawn
to: ``osh``, from C_osh's lower plate to R_osh, has 3.7 ohm in series with
R_osh's 4 ohm. R_osh only damps the output above 20 GHz, and with resistance
mu_min rises (1.115 to 1.197 at tt). It is left as drawn for now and listed in
``signoff/pending``. The bias's table
is printed by the same study. Its largest entry is 606 ohm from the ``vss`` label
to the body tap of one NMOS, which carries no current. The others are DC lines
into MOS gates and rhigh strips (up to 123 ohm). Its supplies reach all their
terminals joined through 1.1 ohm (vss) and 1.6 ohm (vcc), and ``ref`` through
2.3 ohm.

Lv rating after the R_b move
----------------------------

With R_b in the bias, the worst lv MOS in ``soa`` was the NMOS of the kit
inverter that drives ``pd_lv_b`` (1.418 V at ff_cold, from its drain on
``pd_lv_b`` to ground), lifted by 9.5 GHz ripple that the bias line coupled into
the bias block. With R_b and C_ref in the core the ripple is gone from the lv
devices. In the whole CI run of ed96cd7 the worst lv MOS sits in the clock gate
at every corner, and on its latch node where the row is missed:

======= ======== ================================================================
corner  lv_mos_v worst device and terminals
======= ======== ================================================================
ff_cold  1.3585   NMOS xn4 of the clock gate, gate on its latch node net1 against ground
ff_hot   1.3497   the same
tt       1.2915   the same
ss_cold  1.2625   PMOS xp1 of the clock gate, drain on clkbb against vdd_lv
ss_hot   1.2329   the same
======= ======== ================================================================

That is the clock gate's own overshoot (1.358 V without any RF nearby, as found
before), so ``soa_lv_mos`` stays listed with its three recorded attempts on the
clock gate. Its repair belongs with the self-test work. These runs held a rising
clock edge alone; with both edges the worst lv MOS is another device of the same
gate, at every corner (section Falling clock edge in the ``soa`` bench).

CI time with the redrawn blocks
-------------------------------

The whole CI run of ed96cd7 (``.ci/run`` in a fresh clone with an empty HOME,
eight cores) took 33 minutes and 151 CPU-minutes (8988 s user and 76 s system),
against the 110 budgeted and the 88 of the run of b98fcf3. ``make rc-study`` at
tt adds 12.7 of them (the two ``power`` runs 3.1 and 6.5 minutes). The rest is
slower machine time, not a larger design: the self-test at tt of the commit
before the redraw (a5b699f) took 4.4 CPU-minutes when run alone here, against
2.81 a run on average in the run of b98fcf3, and run side by side with it at tt
the redrawn blocks took 13% longer (4.9 against 4.4 minutes). The likely
cause is the larger extracted bias (436 capacitors and 126 devices against 378
and 107), which we have not simulated apart. ``ci_cpu_time`` is listed again.
From the CPU time, a 2-core machine would need about 80 minutes, inside CI's
120.

Forward-mode copy of the redrawn core
-------------------------------------

``make strike-compare`` stopped when the core was redrawn. The old patch swapped
two net labels on Q2's pins, and the redrawn schematic wires Q2 and Q2b by
position, so the hunk no longer applied. It also left the layout alone, and
with the core drawn the copy would have failed LVS against its own schematic.

The patch now turns the devices round in both views:

- In the schematic Q2 and Q2b lose their mirror, so the collector pin meets the
  tank wire and the emitter pin the ``mid`` wire.
- In the layout Q2 and Q2b are placed like Q1, collector down. Their emitter
  bars reach the ``mid`` plate on Metal3 through Via2, their collector bars grow
  1.43 um of Metal1 and Metal2 downwards and meet the tank plate through Via2,
  and the ``vcas`` strip runs on Metal2 above the emitters, under the ``mid``
  plate. The tank plate stops 0.63 um below the ``mid`` plate, because it is
  wider than 10 um and needs 0.6 um of spacing.
- The strike bench strikes the tank, where the collector-substrate junction of a
  forward-mode cascode sits.

The first drawing passed. ``signoff run signoff/lna_core.toml`` on the copy gave
DRC clean, LVS matched and the same 20,736 um², and ``core_s21`` read 14.39 dB at
tt and 13.14 dB at ss_hot (14.57 and 13.03 for the inverse-mode core in the CI
run of 0825ad8). The compare script now reads every figure that the strike
bench prints, so a bench with more strike instants needs no change there, and it
keeps both runs' waveforms for the datasheet.

``make strike-compare`` at 0825ad8's circuits, both cores extracted:

======================================= ========== ========== ========== ==========
figure                                  tt inverse tt forward ss_hot inv ss_hot fwd
======================================= ========== ========== ========== ==========
pre-strike amplitude (mV)               16.83      16.64      13.95      14.27
peak envelope disturbance (mV)          4.244      4.714      5.414      6.026
peak envelope disturbance (% of tone)   25.2       28.3       38.8       42.2
struck-minus-unstruck excursion (mV)    8.693      9.318      8.419      9.128
recovery (ns)                           0.169      0.212      0.179      0.219
======================================= ========== ========== ========== ==========

Inverse against forward, the peak disturbance is 90.0% at tt and 89.8% at
ss_hot, the excursion 93.3% and 92.2%, and the recovery 79.8% and 82.0%. On the
schematic, before the layout and with the tuned output, the peak disturbance was
80% of the forward figure at tt (3.03 against 3.79 mV). The extracted cores
show half that benefit. We have not separated how much of the change comes from
the layout's capacitance at ``mid`` and the tank and how much from the retuned
coils. The bench still strikes at one instant of the tone, so these figures can
move once the four-instant bench is in.

Python model
------------

The model in ``model/`` builds the LNA as noisy two-ports in chain form and
cascades them through scikit-rf: Lb, the power-down switch and C_in, the base
node with R_b, Q1 with C_be and its degeneration (Le and R_E), the ``mid``
node, Q2 and Q2b in common base, the tank with Lc's return through the feed
MIMs, and the output network, between 50 ohm ports. Noise is carried as the
chain-form correlation matrix of each stage, so NF comes out of the same
cascade with the source at 290 K and the circuit at the corner temperature.
Q1 and the cascode are hybrid-pi models. For the cascode the roles are
swapped: the device's collector on ``mid`` plays the emitter, so its reverse
current gain and the capacitance of its forward-biased base-collector junction
appear as gm, g_pi and C_pi.

The command bench ``model`` (``python -m model.bench``) takes every
parameter from block simulations at the corner that sign-off hands it:

=============================== ================================================================
parameter                       how it is taken
=============================== ================================================================
bias of every device            ``op`` of ``lna_rf`` (``benches/model_op.sp``) on the extracted
                                core and bias
Q1, Q2 hybrid-pi                one npn13G2 at the in-circuit terminal voltages, its 3 x 3 Y
                                measured by AC at 1 and 9.5 GHz; shunts to the substrate split
                                off, rb chosen so that the input conductance agrees at both
                                frequencies, the rest solved to give Y at 9.5 GHz exactly
transit time and junction C_pi  the same fixture with the forward junction 10 mV lower;
                                C_pi = C_je + tau_f gm across the two points
coils                           each ``lna_coil`` line of ``lna_rf`` driven alone at 9.5 GHz
kit passives                    each MIM, rppd and rsil of the core found by its nets in the
                                netlist and measured alone at 9.5 GHz (C and series R, or R)
clamps, limiter, switch         measured as one-ports at their bias
detector input                  ``lna_det`` at its bias with ``vcas`` and ``idet`` held
wiring                          the extracted capacitors, read from the netlist and summed per
                                pair of nets
=============================== ================================================================

``vcas``, ``ref`` and ``pd_gate`` are RF ground in the model, because their
MIMs hold them there. Extraction names the core's inner nets after the
schematic only when LVS matches, so the bench finds ``bias``, ``pd_gate`` and
``osh`` by what they connect. The bench then runs ``benches/sp.sp`` on the same
netlist and prints the model's S21, NF, S11 and S22 at 9.5 GHz beside
``s21_error_db`` and the transistor S21. One run took 12 CPU-seconds at tt,
sign-off's extraction included.

Agreement at 9.5 GHz, ``signoff sim signoff/despike_lna.toml model --corner X
--samples 0`` at commit b808348, core and bias extracted:

========= ============ ============= ============= ========== ======== ===========
corner    transistors  model S21 dB  s21_error_db  model NF   model    transistors
          S21 dB                                   dB         S22 dB   S22 dB
========= ============ ============= ============= ========== ======== ===========
tt        14.598       14.589        0.009         2.26       -8.06    -9.95
ss_cold   13.662       13.874        0.212         2.09       -14.93   -19.57
ss_hot    13.056       13.301        0.245         3.14       -16.22   -21.84
ff_cold   15.141       14.875        0.267         1.51       -4.55    -5.44
ff_hot    14.895       14.644        0.251         2.30       -4.76    -5.70
========= ============ ============= ============= ========== ======== ===========

S21 agrees within 0.27 dB at every corner. The model's NF reads 0.2 to 0.3 dB
below the ``noise`` bench (2.474 dB at tt, 3.443 dB at ss_hot in the CI run of
ed96cd7), and its S22 is a few dB worse than the transistors'. Neither is a
row of the model, and both are listed as open.

The records below come from the model (``make model-records``, tt, 1.8 V).
Against the core current, the device currents of the tt fit are scaled (gm,
g_pi, g_o and the diffusion part of C_pi), nothing else moves:

========== ======== ======== ========
core mA    S21 dB   NF dB    S11 dB
========== ======== ======== ========
2.95       12.06    2.65     -11.20
3.94       13.56    2.40     -13.43
4.92       14.59    2.26     -14.78
5.91       15.35    2.16     -15.01
6.89       15.94    2.10     -14.46
========== ======== ======== ========

Against temperature, the blocks are simulated again at each temperature:

========== ======== ======== ========
temp C     core mA  S21 dB   NF dB
========== ======== ======== ========
-40        3.90     14.75    1.77
27         4.92     14.59    2.26
85         5.73     14.39    2.68
========== ======== ======== ========

The PTAT bias holds S21 within 0.4 dB from -40 to 85 C in the model. The full
linearity curve, gain against tone level for the self-test, and strike
recovery are not in the model yet.

Model: tank return left out
---------------------------

The first cut held ``feed`` at RF ground and read 15.62 dB at tt against
14.60 dB from the transistors, with its peak at 9.0 GHz against 9.6 GHz. The
feed MIMs (2.7 pF) are 6.2 ohm at 9.5 GHz in series with Lc's 46.5 ohm, so they
shorten the coil by about an eighth. They are now in the model with R_feed,
and the error at tt fell to 0.009 dB.

Model: fixture warnings at ff_hot
---------------------------------

At ff_hot the fixture deck printed "singular matrix" for the clamp and limiter
fixtures, whose base and emitter are joined, before gmin stepping converged.
The bench took that warning for a failure. It now fails on ngspice errors and
on any value it needs that is missing, and leaves warnings that the solver
clears. ngspice's ``ac lin 2`` also gave only the first point, so the fixtures
sweep three points and read the two ends.

Planted fault on the vcas decoupling
------------------------------------

The model takes ``vcas`` as RF ground, which holds only while C_vcas sits
between ``vcas`` and the plane. The planted fault (``tests/faults/vcas_decoupling_on_vcas.patch``)
straps C_vcas's lower plate to the ``vcas`` stack on metal5 and stops its two
plane stacks at metal2, so both plates are on ``vcas``. A first version only
stopped the plane stacks, which left the lower plate floating: the operating
point then needed a transient start at tt and failed at ss_hot, a crash rather
than a caught fault. With the patch applied to a copy and ``make layout`` run
there, ``signoff sim ... model`` read ``s21_error_db`` 2.274 dB at tt (model
14.589, transistors 12.315), 2.689 dB at ss_hot and 1.523 dB at ff_cold, so
``model_s21`` fails. ``signoff run signoff/despike_lna.toml --only faults``
then caught it at all five corners (1.523 to 2.689 dB).

Sequencer bench and reset test
------------------------------

``tests/logic/selftest_tb.sv`` runs ``selftest_seq`` behind a model of the kit
clock gate and of the analog side, and prints ``failures``. The model gives the
bias replica and the detector shift as levels at the comparator inputs, and the
comparators decide on them at each rising edge of the gated clock and hold while
it is low. A decision taken before the selected channel has settled reads out of
window, so a sequencer that samples too early fails the healthy part. We take the
settling as five time constants at the slowest corner: 40 ns for the mux and
dividers (8 ns) and 80 ns for the detector filter (16 ns). The sequencer samples
the bias channel 45 to 75 ns after selecting it and the detector 85 to 115 ns
after.

The detector shift follows the output power, so a 6 dB gain loss divides the
healthy 60 mV by four, below the 30 mV edge. These are model levels chosen for
the sequencer's checks, not circuit figures, which the ``selftest`` benches give.

=====================================  ==========  ===============================================
case                                   ``pass``    what is checked beyond ``pass``
=====================================  ==========  ===============================================
healthy                                1           bias channel after 24 cycles, done by cycle 48
no tone                                0
bias below and above the window        0
6 dB gain loss                         0
2 dB gain loss                         1
one bad sample (first and last bias,   0
first and last detector)
one bad evaluation before the samples  1
``test_en`` low at cycle 38, then      1           selects and ``pass`` low at once, counter reset
a whole run
clock stopped 30 cycles in the         1           state held while stopped
detector settling
clock stopped in the bias samples      0           a bad sample after the restart is still seen
hold after the last sample             1           bias channel, ``pass`` and ``pd_core`` held for
                                                   200 cycles while the comparators change
``pd`` high during the test            1           core held awake, powered down after
=====================================  ==========  ===============================================

Every case also checks that ``pass`` stays low until the sequence is done, that
both channels are never selected together, that ``pd_core`` follows ``pd`` and
``test_en``, and that ``pass`` is right when the tester reads it 48 cycles after
the first clock edge. A stopped clock adds no cycles to that count.

``tests/logic/reset_tb.sv`` starts with every flop unknown, lowers ``test_en``,
runs one whole sequence and stops the clock. At each of its 94 checks it adds
every output that is x or z to ``reset_unknown_outputs``. Both testbenches take
the clock, the clock gate and the sequencer from ``tests/logic/bench_setup.svh``.
They form the ``logic`` bench, which gave 0 failures and 0 unknown outputs. The
planted fault ``detector_sample_early`` (the detector sampled one step early) made
``signoff run signoff/despike_lna.toml --only faults`` report 212 failures.

Sequencer in the OpenROAD flow
------------------------------

``make flow`` takes ``selftest_seq`` from the RTL through the kit's stock
OpenROAD flow into ``build/flow``. The flow repairs and times the slow (1.08 V,
125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate and the clock at
100 MHz. After its final report it writes each corner's worst setup and hold
slack, and ``tools/flow_figures.py`` takes the worst of the two, checks it against
the flow's own metrics and fails on a missing or unreadable report. Power is
taken from the routed database with its parasitics at the typical corner (1.2 V,
25 C), with the data inputs toggling on 10% of the cycles.

The run recorded here (``make flow`` with ``FLOW_CORES=2``, 1.3 to 1.5 CPU-minutes
in three runs, one from a fresh clone with an empty HOME) gave:

======================  =========  =========  ==========
figure                  slow       fast       judged
======================  =========  =========  ==========
setup slack (ns)        2.139      2.586      2.139
hold slack (ns)         0.299      0.064      0.064
route violations                              0
power at typical (mW)                         0.0949
======================  =========  =========  ==========

The worst setup path runs from ``sel_bias``'s flop to its output port in half a
cycle, because the flops take the falling edge and the ports are timed against
the rising one.

Sequencer power against the lv budget
-------------------------------------

The goal ``lv_total_mw`` adds ``comparator_power`` (0.063 mW at tt in the last
recorded run) and ``logic_power`` and must stay within 0.1 mW, which leaves the
sequencer under 0.04 mW. The flow gives 0.0949 mW, so the goal comes to about
0.158 mW. With the data inputs held still it still
gives 0.0918 mW, so nearly all of it is the clock: 13 flops at about 5 uW each
(``sg13g2_dfrbpq_1`` switches its clock pin twice a cycle) and 27 uW in the tree.
The flow builds the tree with one clock inverter cloned ahead of each flop,
because every flop takes the falling edge.

Attempts, each a whole flow run:

1. Clock tree of ``sg13g2_buf_1`` (``CTS_BUF_LIST``) in place of ``buf_2``:
   0.0919 mW, with 2.069 ns of setup and 0.065 ns of hold slack.
2. Rising-edge flops on one shared inverted clock in the RTL: 0.0943 mW. The
   flow's clock tree clones the inverter ahead of each flop again, so only the
   placement changed.

3. A kit clock gate (``sg13g2_lgcp_1``) inside the sequencer. Only a two-bit
   prescaler and the gate ran at the full rate. In the waits the step counter moved
   four steps every fourth cycle, and after the last step the gate stayed shut, so
   every step, select and sample kept its own edge. The logic bench passed unchanged
   (0 failures, 0 unknown outputs), and the early-sample fault, refitted, still gave
   212 failures. The flow gave 0.108 mW with 1.854 ns of setup and 0.049 ns of hold
   slack and no route violations. The gated flops fell to about 2.9 uW each, but the
   full-rate side grew to seven clock and delay buffers (about 4.5 uW each), the
   prescaler (6 uW each) and the gate (3 uW), because the tree is balanced between
   the gate's input and the prescaler. The gate is open in 21 of the 48 cycles up to
   the read-out (two reset cycles, the coarse steps and the eight sample steps with
   their neighbours), and the flow's estimate of its enable (duty 0.5) is close to
   that, so the 13 gated flops alone take about 38 uW, more than the sequencer's
   share of the budget.

None reaches the goal, and none was kept. A gate on the whole sequencer cannot
meet the goal while the samples stay on consecutive cycles. Fewer flops on the
gated clock, a gate of their own for the sample flops, or a tree not balanced
against the full-rate sinks are left to try.

Falling clock edge in the ``soa`` bench
---------------------------------------

The ``soa`` bench ran 4.2 ns awake and 2 ns in power-down, each from its own
operating point, with the tester's clock rising at 0.2 ns and first falling at
5.2 ns. No run reached a falling edge, so every ``soa_lv_mos`` figure above,
the three attempts on the clock gate among them, was read on the one rising
edge.

Inside ``sg13g2_lgcp_1`` with ``test_en`` low, the latch holds ``int_GATE`` low,
so xn7 is off and xp8 holds ``net3`` at ``vdd_lv``. While the clock is high, xn8
ties ``net5``, between xn7 and xn8, to ground. When the clock falls, xn8 turns
off and its gate overlap pulls the floating ``net5`` below ground, and xn7 then
holds ``vdd_lv`` plus that kick from drain to source. This happens at every
cycle of the 100 MHz clock, awake and in power-down.

Both runs are now 5.6 ns long and hold the rising edge at 0.2 ns and the falling
edge at 5.2 ns. ``tools/soa.py`` counts the edges at ``clk`` in each run, and
the project rows ``soa_clock_falls`` and ``soa_clock_rises`` hold each count at
one or more. Two failures on the way:

1. A clock that starts high and falls at 0.2 ns. The operating point then
   found the gate's latch open although ``test_en`` is low, the comparators
   were clocked, and xmnp2 in ``lna_cmp`` read 1.83 V at ff_cold, a state that
   a gate closed for a whole cycle never reaches. The clock starts low again,
   where the latch is transparent at the operating point.
2. Gear integration at ``reltol`` 1e-3 stopped the awake run at tt at 5.3 ns,
   the end of the falling edge, with "timestep too small" on Q1. Trapezoidal
   integration at 1e-3 passes it. At tt it reads every figure within 0.3 mV of
   gear at the project's 1e-4 (``lv_mos_v`` 1.4280 against 1.4278 V,
   ``vce_v`` 1.4783 against 1.4786 V) in the time of gear at 1e-3, where gear
   at 1e-4 took 1.8 times as long. At the other four corners, trap and gear at
   1e-3 agree within 1 mV on ``lv_mos_v`` and within 4.2 mV on the other
   figures (``vcb_reverse_v`` at ff_cold). Gear at 3e-4, gear with a 1.5 ps
   step, with ``chgtol`` 1e-16 or with ``gmin`` 1e-11 also passed the edge at tt,
   each more slowly than trap; ``abstol`` 1e-10 did not.

``signoff sim signoff/despike_lna.toml soa --corner C --at vdd=1.89`` at each
corner at commit 15d81df, ``lna_core`` and ``lna_bias`` extracted (capacitance
only), the kit cells from the kit's own netlists:

======= ======== ====================================================== ============
corner  lv_mos_v worst device and terminals                             ``net5`` min
======= ======== ====================================================== ============
ff_cold 1.5072   xn7 of the clock gate, drain ``net3``, source ``net5`` -0.248 V
ff_hot  1.4616   the same                                               -0.203 V
tt      1.4280   the same                                               -0.229 V
ss_cold 1.3817   the same                                               -0.242 V
ss_hot  1.3509   the same                                               -0.211 V
======= ======== ====================================================== ============

The awake and power-down runs agree on xn7 to 0.1 mV at every corner, and the
peak comes 0.11 to 0.2 ns after the middle of the falling edge. The latch node
``net1``, the worst device of the earlier runs, reaches 1.372 V at ff_cold in
the same runs. ``net5`` below ground also forward-biases the junction that xn7
and xn8 share with the substrate by up to 0.25 V, inside the 0.4 V that the
``mos_forward_junction`` item names. The other ``soa`` figures at 1.89 V:
``vce_v`` at most 1.5547 V (ss_cold), ``veb_reverse_v`` 0.6829 V (ff_hot),
``vcb_reverse_v`` 1.5682 V (ss_cold) and ``hv_mos_v`` 1.9392 V (ss_cold), each
within its rating.

The bench still runs with ``test_en`` low alone. A copy of its ff_cold deck with
``test_en`` high, where the gate passes the clock and both comparators are
clocked (+2.5 dBm, 15.6 ns awake, two edges of each kind), read ``lv_mos_v``
1.9204 V on xm2 of the ``cmp_lo`` comparator, from drain ``pb`` to bulk
``vdd_lv``, against 1.32 V, while ``net5`` of the clock gate stayed above
-0.06 V. The self-test state at 1.89 V, with its -30 dBm tone, is not yet a run
of the bench; it is listed in ``signoff/pending`` (``soa_selftest_state``).

``soa_lv_mos`` stays listed at 1.5072 V. No change to the circuit was tried
here. Each run simulates 11.2 ns in place of 6.2 ns, and the five corners took
2.6 to 3.2 minutes each (``real`` of ``signoff sim``, five at a time on eight
cores).
