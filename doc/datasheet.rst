despike-lna datasheet
=====================

despike-lna is a 9.5 GHz single-ended low-noise amplifier hard macro in IHP SG13G2
for the X-band receiver of a space-borne radar. It gives 14.6 dB of gain at
typical and at least 13 dB at every corner, and it holds that gain while the
receiver is duty-cycled and through heavy-ion strikes. The RF path is a cascode
of two npn13G2 with inductive emitter degeneration. The cascode device is wired
in inverse mode, with its collector on the internal node ``mid`` and its emitter
on the output tank, so the charge that an ion deposits at its
collector-substrate junction lands on ``mid`` instead of the output. A PTAT bias
keeps the gain flat over temperature.

A diode power detector, an sg13_hv test mux, two StrongARM window comparators
and a SystemVerilog sequencer let a production tester check the bias and the
gain with one tone and one flag. The three coils (Lb 1.1 nH, Le 210 pH, Lc
0.78 nH) are lumped models with a Q of 12 at 9.5 GHz, outside the drawn core.

Functions
---------

Normal reception
   With ``pd`` and ``test_en`` low the macro amplifies the signal at ``rf_in``
   from a 50 ohm source into a 50 ohm load at ``rf_out``. Both RF pins are
   DC-blocked inside. The core draws 4.92 mA from ``vcc`` at typical. The bias is
   PTAT, so the core current runs from 3.4 mA at ss_cold to 6.8 mA at ff_hot,
   which holds gm, and so the gain, across temperature.

Power-down
   ``pd`` high switches off the PTAT loop, the mirror, the ``vcas`` generator and
   the detector through sg13_hv switches, and grounds Q1's input. ``vcas`` is
   held at a safe level, so no junction of the cascode sees the supply. The
   macro then draws under 10 uA from both supplies with the tester's clock
   running. After ``pd`` falls the core current is within 5% of its final value
   in at most 200 ns, with no external kick.

Self-test
   The tester must keep this order, because the sequence starts on the first
   clock edge and its detector samples are taken within 500 ns:

   1. Hold ``clk`` low and raise ``test_en``.
   2. Apply a -30 dBm tone at 9.5 GHz to ``rf_in`` and wait until it is steady.
   3. Start ``clk`` at 100 MHz.
   4. Read ``pass`` 48 cycles after the first clock edge.

   The sequencer holds the core awake whatever ``pd`` says and waits 24 cycles
   (240 ns) for the bias to start. It then checks the bias replica against its
   window four times and the detector against its window four times. ``pass``
   rises only if both comparators reported the signal inside the window at
   every sample. ``test_en`` low resets the sequencer and stops its clock.

Analog test pin
   While the bias channel is selected, ``atest`` carries the drop across R_E,
   the unbypassed resistor under Le that carries the whole core current. Its
   transfer is fixed and untrimmed at 2.947 mV/mA (R_E at tt and 27 C), so
   4.92 mA reads 14.5 mV. After the self-test the bias channel stays selected
   with the core awake, so ``atest`` can be read until ``test_en`` falls.

Pins
----

=========== ========= ============== ==============================================================
pin         direction level          function
=========== ========= ============== ==============================================================
``rf_in``   input     RF             from a 50 ohm source, DC-blocked inside
``rf_out``  output    RF             into a 50 ohm load, DC-blocked inside
``vcc``     supply    1.71 to 1.89 V RF path, bias, detector and mux
``vdd_lv``  supply    1.14 to 1.26 V comparators and logic
``vss``     ground                   substrate ground
``pd``      input     vdd_lv logic   power-down, active high
``test_en`` input     vdd_lv logic   self-test enable, low resets the sequencer and gates its clock
``clk``     input     vdd_lv logic   100 MHz comparator and sequencer clock from the tester
``atest``   output    0 to 30 mV     R_E drop, 2.947 mV/mA, while the bias channel is selected
``pass``    output    vdd_lv logic   self-test result, valid 48 cycles after the first clock edge
=========== ========= ============== ==============================================================

Operating conditions
--------------------

============================ ===================================
condition                    range
============================ ===================================
``vcc``                      1.71 to 1.89 V
``vdd_lv``                   1.14 to 1.26 V
temperature                  -40 to 85 C
RF source and load           50 ohm
``clk`` during the self-test 100 MHz
self-test tone               -30 dBm at 9.5 GHz
============================ ===================================

The absolute maximum input at ``rf_in`` is +2.5 dBm. The output swing saturates
from -2.5 dBm of drive at tt (-7.5 dBm at ff_cold), and the junction ratings
below are shown at +2.5 dBm and 1.89 V at every corner. Two of them are not met
there. ``soa_lv_mos`` is not met: at each falling clock edge the NMOS stack
inside the kit clock gate ``sg13g2_lgcp_1`` sees 1.507 V from drain to source
at ff_cold, against 1.32 V, awake and in power-down alike, and more than
1.32 V at every corner. The drain of the input's power-down switch M_pd swings
to -0.65 V, forward-biasing it, which the ``soa`` bench does not check yet.

Where the figures come from
---------------------------

Unless a row says otherwise, every figure comes from the whole CI run of commit
0825ad8 (``signoff run signoff/despike_lna.toml`` in ``.ci/run``). In that run
``lna_core`` and ``lna_bias`` are simulated from their extracted layouts
(capacitance only), and ``lna_det``, ``lna_cmp`` and ``lna_mux`` from their
schematics with estimated wire loads. "Extracted" in the tables means that
mix. The typical figure is at tt (1.8 V, 27 C), and the worst is taken over
tt, ss_cold, ss_hot, ff_cold and ff_hot. The mismatch rows are fixed seeds at tt.
No figure here comes from the Python model yet. The ``soa_lv_mos`` row and the
two clock-edge rows come from ``signoff sim signoff/despike_lna.toml soa
--corner C --at vdd=1.89`` at each corner at commit 15d81df, with the same mix
of extracted and schematic blocks, where each run of the bench holds a rising
and a falling edge of the 100 MHz clock.

Note that npn13G2's model was fitted in forward operation, so every figure of
the inverse-mode cascode rests on the model's reverse parameters.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 18 18 18

   * - row
     - limit
     - typical (tt)
     - worst
     - from
     - status
   * - ``s21``, S21 at 9.5 GHz
     - ≥ 9 dB
     - 14.60
     - 13.06 (ss_hot)
     - extracted, CI 0825ad8
     - met
   * - ``nf``, noise figure at 9.5 GHz, 290 K source
     - ≤ 4.5 dB
     - 2.474
     - 3.443 (ss_hot)
     - extracted, CI 0825ad8
     - met
   * - ``s11``, worst over 9.25 to 9.75 GHz
     - ≤ -8 dB
     - -14.39
     - -12.83 (ff_cold)
     - extracted, CI 0825ad8
     - met
   * - ``stability_k``, least K from 1 to 30 GHz
     - ≥ 1
     - 13.67
     - 12.73 (ff_cold)
     - extracted, CI 0825ad8
     - met
   * - ``stability_mu``, least mu from 1 to 30 GHz
     - ≥ 1
     - 1.115
     - 1.096 (ss_cold)
     - extracted, CI 0825ad8
     - met
   * - ``s21_centred``, peak S21 less S21 at 9.5 GHz (project row)
     - ≤ 1 dB
     - 0.026
     - 0.691 (ff_cold)
     - extracted, CI 0825ad8
     - met
   * - S22 at 9.5 GHz (printed by ``sp``, no row yet)
     - none
     - -9.95
     - -5.44 (ff_cold)
     - extracted, CI 0825ad8
     - not judged, its project row is not built
   * - ``iip3`` (stretch, tt only)
     - ≥ -10 dBm
     - -1.668
     -
     - extracted, CI 0825ad8
     - printed; read above the region where the third-order products grow with
       a slope of 3, so not yet a valid intercept
   * - ``strike_recovery``, 50 fC strike, back within 10%
     - ≤ 2 ns
     - 0.169
     - 0.179 (ss_hot)
     - extracted, CI 0825ad8
     - met, at one strike instant of the tone
   * - ``strike_recovery_fast`` (stretch)
     - ≤ 1 ns
     - 0.169
     - 0.179 (ss_hot)
     - extracted, CI 0825ad8
     - met, at one strike instant of the tone
   * - ``startup``, core current within 5% after ``pd`` falls
     - ≤ 200 ns
     - 82.0
     - 101.9 (ss_cold)
     - extracted, CI 0825ad8
     - met
   * - ``bias_loop``, phase margin of the PTAT loop
     - ≥ 45 deg
     - 180
     - 180 (every corner)
     - extracted, CI 0825ad8
     - met
   * - ``bias_loop_gain``, largest loop gain of the PTAT cell (project row)
     - ≤ -6 dB
     - -9.459
     - -9.405 (ff_cold)
     - extracted, CI 0825ad8
     - met
   * - ``atest_tracking``, test pin against core current, untrimmed
     - ≤ 10 %
     - 0.0008
     - 7.942 (ss_cold)
     - extracted, CI 0825ad8
     - met; rests on the rppd head resistance (see Test pin)
   * - ``atest_tracking_mismatch``, 30 seeds
     - ≤ 10 %
     - 0.043 to 0.956
     - 0.956 (seed 28)
     - extracted, CI 0825ad8
     - met
   * - ``soa_veb_reverse``, any npn13G2, 1.89 V, +2.5 dBm
     - ≤ 1.0 V
     - 0.678
     - 0.683 (ff_hot)
     - extracted, CI 0825ad8
     - met
   * - ``soa_vce``, any npn13G2
     - ≤ 1.6 V
     - 1.476
     - 1.555 (ss_cold)
     - extracted, CI 0825ad8
     - met
   * - ``soa_vcb_reverse``, any npn13G2
     - ≤ 3.8 V
     - 1.395
     - 1.570 (ss_cold)
     - extracted, CI 0825ad8
     - met
   * - ``soa_lv_mos``, any sg13_lv MOS
     - ≤ 1.32 V
     - 1.428
     - 1.507 (ff_cold)
     - extracted, ``soa`` at every corner, 15d81df
     - **not met**: at each falling clock edge, xn7 in the kit clock gate from
       drain ``net3`` to source ``net5``
   * - ``soa_hv_mos``, any sg13_hv MOS
     - ≤ 3.63 V
     - 1.933
     - 1.938 (ss_cold)
     - extracted, CI 0825ad8
     - met
   * - ``soa_clock_falls`` and ``soa_clock_rises``, edges of the 100 MHz clock
       in each ``soa`` run, awake and in power-down (project rows)
     - ≥ 1
     - 1 and 1
     - 1 and 1 (every corner)
     - extracted, ``soa`` at every corner, 15d81df
     - met
   * - ``power``, both supplies, awake (tt only)
     - ≤ 21 mW
     - 10.30
     -
     - extracted, CI 0825ad8
     - met
   * - ``core_current`` (tt only)
     - 4.5 to 5.5 mA
     - 4.924
     -
     - extracted, CI 0825ad8
     - met
   * - ``bias_detector_current`` (tt only)
     - ≤ 0.8 mA
     - 0.753
     -
     - extracted, CI 0825ad8
     - met
   * - ``comparator_power``, ``vdd_lv`` with the clock running (tt only)
     - ≤ 0.1 mW
     - 0.0629
     -
     - extracted, CI 0825ad8
     - met
   * - ``pd_current``, power-down, clock running (ff_hot only)
     - ≤ 10 uA
     -
     - 5.737 (ff_hot)
     - extracted, CI 0825ad8
     - met
   * - ``function_typical``, self-test sets ``pass`` (tt only)
     - ≥ 1
     - 1
     -
     - extracted, CI 0825ad8
     - met
   * - ``function``, the same at every corner
     - ≥ 1
     - 1
     - 1 (every corner)
     - extracted, CI 0825ad8
     - met
   * - ``function_gain``, transient tone gain in the self-test
     - ≥ 9 dB
     - 14.27
     - 12.30 (ss_hot)
     - extracted, CI 0825ad8
     - met
   * - ``function_mismatch``, 5 seeds
     - ≥ 1
     - 1 (every seed)
     -
     - extracted, CI 0825ad8
     - met
   * - ``selftest_rejects``, no tone or bias out of window (project row)
     - ≥ 1
     - 1
     - 1 (every corner)
     - extracted, CI 0825ad8
     - met
   * - ``selftest_rejects_mismatch``, 5 seeds (project row)
     - ≥ 1
     - 1 (every seed)
     -
     - extracted, CI 0825ad8
     - met
   * - ``selftest_rejects_gain_loss``, tone 6 dB low (project row)
     - ≥ 1
     - 1
     - 0 (ff_cold and ff_hot)
     - extracted, CI 0825ad8
     - **not met**: the window edges do not follow the process spread of the
       gain
   * - ``selftest_rejects_gain_loss_mismatch``, 5 seeds (project row)
     - ≥ 1
     - 0 (seeds 4 and 5), 1 (seeds 1 to 3)
     -
     - extracted, CI 0825ad8
     - **not met**
   * - ``core_s21``, ``lna_core`` alone
     - ≥ 9 dB
     - 14.58
     - 13.06 (ss_hot)
     - extracted, ``signoff run signoff/lna_core.toml`` at 5c46028
     - met, DRC clean, LVS match
   * - ``bias_startup``, ``lna_bias`` alone
     - ≤ 200 ns
     - 81.9
     - 102.5 (ss_cold)
     - extracted, ``signoff/lna_bias.toml`` in CI 0825ad8
     - met, DRC clean, LVS match
   * - ``model_s21``, model against transistors at 9.5 GHz
     - ≤ 1 dB
     -
     -
     - model
     - figure not yet recorded
   * - ``logic_bench``, self-checking bench around the model
     - 0 failures
     -
     -
     - RTL
     - figure not yet recorded
   * - ``logic_reset``, unknown outputs after reset in Icarus
     - 0
     -
     -
     - RTL
     - figure not yet recorded
   * - ``flow_violations``, routed sequencer
     - 0
     -
     -
     - flow
     - figure not yet recorded
   * - ``flow_setup_slack``, slow and fast corners, 5% derate
     - ≥ 0 ns
     -
     -
     - flow
     - figure not yet recorded
   * - ``flow_hold_slack``, slow and fast corners, 5% derate
     - ≥ 0 ns
     -
     -
     - flow
     - figure not yet recorded
   * - ``logic_power``
     - ≤ 0.1 mW
     -
     -
     - flow
     - figure not yet recorded
   * - ``lv_total_mw``, comparators and logic together (goal)
     - ≤ 0.1 mW
     -
     -
     - extracted and flow
     - figure not yet recorded

The drawn blocks cover 20,736 um² (``lna_core``) and 16,630 um² (``lna_bias``).

Gain, match and noise against frequency
---------------------------------------

.. figure:: datasheet_sparameters.png

   S21, S11 and S22 of the RF path at tt and at ss_hot, the worst corner for S21.
   ``make datasheet-plots`` at 0825ad8's circuits, extracted (bench
   ``sp_curves``, 0.05 GHz steps). S21 reads 14.60 dB at tt and 13.06 dB at
   ss_hot at 9.5 GHz, as in the CI run. The worst S11 in the band is at
   ff_cold, shown in the table above.

.. figure:: datasheet_noise.png

   Noise figure with a 290 K source at tt and at ss_hot, the worst corner for
   noise. ``make datasheet-plots`` at 0825ad8's circuits, extracted (bench
   ``noise_curves``, .noise in 0.1 GHz steps). It reads 2.474 dB at tt and
   3.443 dB at ss_hot at 9.5 GHz, as in the CI run.

The gain and noise figure against temperature will come from the Python model
and its own make target. That curve is not yet recorded.

For a receiver designer, ``make touchstone`` writes the S-parameters of the
extracted RF path (``rf_in`` to ``rf_out``, 50 ohm ports, 0.1 to 30 GHz in
0.05 GHz steps) as Touchstone 1.0 files in real and imaginary form,
``build/touchstone/lna_rf_tt.s2p`` and ``build/touchstone/lna_rf_ss_hot.s2p``.
They are simulation output and are not kept in the repository.

Start-up
--------

.. figure:: datasheet_startup.png

   Core current after ``pd`` falls at 50 ns, at tt and at ss_cold, the worst
   corner for start-up. ``make datasheet-plots`` at 0825ad8's circuits,
   extracted (bench ``startup_curves``). The settled current is 4.92 mA at tt
   and 3.40 mA at ss_cold. The ``startup`` row reads 82.0 and 101.9 ns for
   these corners in the CI run.

Strike on the inverse-mode cascode
----------------------------------

A 50 fC double-exponential strike (5 ps rise, 50 ps fall) is applied across the
cascode's collector-substrate junction 3 ns into a -40 dBm 9.5 GHz tone, and the
output envelope is compared with an unstruck twin in the same run. To see what
the inverse mode buys, ``make strike-compare`` builds a forward-mode copy of the
core, the same drawn core with Q2 and Q2b turned round (collector on the tank,
emitter on ``mid``), extracted in the same way, and strikes it at the tank,
where its collector-substrate junction then sits. The copy passes DRC and LVS
with the same area (``signoff run signoff/lna_core.toml`` on the copy at
5c46028), and its ``core_s21`` reads 14.40 dB at tt and 13.15 dB at ss_hot.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, inverse
     - tt, forward
     - tt, inverse against forward
     - ss_hot, inverse
     - ss_hot, forward
     - ss_hot, inverse against forward
   * - pre-strike output amplitude (mV)
     - 16.83
     - 16.64
     - 101.2%
     - 13.95
     - 14.27
     - 97.8%
   * - peak envelope disturbance (mV)
     - 4.244
     - 4.714
     - 90.0%
     - 5.414
     - 6.026
     - 89.8%
   * - peak envelope disturbance (% of the tone)
     - 25.2
     - 28.3
     - 89.0%
     - 38.8
     - 42.2
     - 91.9%
   * - struck-minus-unstruck excursion (mV)
     - 8.693
     - 9.318
     - 93.3%
     - 8.419
     - 9.128
     - 92.2%
   * - recovery to within 10% (ns)
     - 0.169
     - 0.212
     - 79.8%
     - 0.179
     - 0.219
     - 82.0%

These figures come from ``make strike-compare`` at 0825ad8's circuits, extracted.
The inverse-mode figures equal those of the CI run. In this model the inverse
mode lowers the peak disturbance by about 10% and the raw excursion by 7 to 8%,
and it recovers about 0.04 ns sooner. Both forms recover well inside the 1 ns
stretch limit. The recovery time resolves only to about one tone period
(0.105 ns), because the envelope is demodulated over whole periods.

.. figure:: datasheet_strike.png

   Output envelope of the struck core and of its unstruck twin at tt, inverse
   mode against the forward-mode copy. ``make datasheet-plots`` at 0825ad8's
   circuits, extracted (the strike bench through ``make strike-compare``).

The strike bench strikes at one instant of the tone. A strike's effect depends
on the tone's phase, and at ss_hot the disturbance moved threefold between
strikes a quarter period apart, so these figures can understate the worst case.
A bench that strikes at four instants is not built yet.

Test pin
--------

``atest`` is the drop across R_E, four rppd strips of 17 by 0.5 um in parallel,
read through a Kelvin sense. The rppd body moves by ±10% over the kit's res
corners, which alone would put the test pin 10% off at ss_hot and ff_cold. The
kit's rppd model also holds a head resistance of 35 ohm·um per end with a TC of
-950 ppm/K that does not move with the res corners. The strips are drawn as
short as the rules allow, so about 35% of R_E is head resistance, and the
tracking then stays within 7.942% at every corner. The row therefore rests on
the head resistance, and the SG13G2 process specification gives that figure
without limits. A spread of the head resistance that the kit does not model
would add to the tracking error directly.

Extracted with wire resistance (``make rc-study``), the tracking moves by 1.92
points at tt and reaches 7.956% at ss_hot, inside the limit. The move is more
than the 1 point that the study allows, and it stays listed as not met.

Rows and parts not met
----------------------

These rows and parts are open, each with its reason in ``signoff/pending`` and
its attempts in the design notes:

- ``soa_lv_mos``: at each falling clock edge the NMOS stack inside the kit clock
  gate ``sg13g2_lgcp_1`` sees 1.507 V from drain to source at ff_cold, against
  1.32 V.
- ``selftest_rejects_gain_loss`` and its mismatch row: a tone 6 dB low still
  passes the self-test at ff_cold and ff_hot and at two of five mismatch seeds.
- The two five-sigma window rules of the self-test are not met at 85 C, and the
  second is not met at -40 C either.
- The test pin's tracking moves by 1.92 points with wire resistance, against 1.
- The strike bench strikes at one instant of the tone.
- The IIP3 bench reads above the region where the third-order products grow with
  a slope of 3.
- The ``soa`` bench does not check forward-biased MOS junctions, and M_pd's drain
  reaches -0.65 V at +2.5 dBm.
- The ``soa`` bench runs with ``test_en`` low alone. With the comparators clocked
  (``test_en`` high, +2.5 dBm, ff_cold) an sg13_lv PMOS of ``lna_cmp`` read
  1.92 V, against 1.32 V, in a copy of its deck at 15d81df (core and bias
  extracted, ``lna_cmp`` from its schematic).
- S22 has no row yet, and reaches -5.4 dB at ff_cold.
- Q1's emitter path (about 0.34 ohm against 0.3) and the ``osh`` wiring (3.7 ohm
  against 1) miss their layout budgets.
- The whole CI run takes more than its 110 CPU-minute budget.
- The model, the logic bench, the reset test and the OpenROAD flow, with their
  rows above, are not built yet.

Layout
------

.. figure:: lna_core_layout.png

   ``lna_core``, 192 by 108 um, drawn by signal flow: the input at the left edge,
   Q1, Q2 and Q2b in the middle, the tank and output network at the right edge.

.. figure:: lna_bias_layout.png

   ``lna_bias``, drawn for DC only, with the PTAT pair as a common centroid.
