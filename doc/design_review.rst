Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements
and the plan. They worked concrete cases through it by hand and reported the faults
they could show. A second reading of the plan and the specification added cases C1
to C4. The first whole circuit was read again (D1 to D11), then the first drawn
core and bias (E1 to E9), the plan as revised after them (F1 to F5) and the
``soa`` bench's clock (G1). This table keeps each failing case, the fix, the test or run that covers it,
and where it stands now. Every status comes from the schematic, in the whole
``signoff run`` of this revision unless it names another run. A case that is open
is also listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 16 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - R_E bypassed by a capacitor below Le makes the emitter network capacitive
       below resonance, and the base shows hundreds of ohms of negative resistance
       at 1 to 2 GHz.
     - high
     - R_E is 2 to 4 ohm and unbypassed. It adds only its resistance at the input,
       which the match absorbs.
     - ``sp`` from 0.1 to 30 GHz, rows ``stability_k`` and ``stability_mu``
     - Met on the schematic at all five corners: K at least 15.7 and mu at least
       1.114 from 1 to 30 GHz. With the core and bias extracted (CI run of this revision): K at least 7.5 and mu at least 1.088.
   * - R2
     - A test pin read with k fixed at 27 C misses 10% at ss_hot and ff_cold,
       because an rppd body follows the res corner.
     - high
     - R_E is built from four parallel short strips, so part of it is head
       resistance, which the kit holds fixed across the res corners, and it is
       sensed at its own top node below Le.
     - ``atest`` at every corner and with 30 seeds, rows ``atest_tracking`` and
       ``atest_tracking_mismatch``
     - Met on the schematic: 7.9% at ss_cold, the worst corner, and 1.05% at most
       over 30 seeds at tt, with four 17/0.5 um strips (35% head resistance).
   * - R3
     - In power-down with the tester's clock running, about ten reset flops draw
       22 to 35 uA against 10 uA. A sequencer in d_cosim draws nothing, so the
       bench would pass.
     - high
     - One kit clock gate at ``clk`` enabled by ``test_en`` ahead of the sequencer
       and both comparators. The power-down bench uses the synthesised sequencer on
       the kit's cell netlists.
     - ``pdcurrent`` at ff_hot, row ``pd_current``
     - Met on the schematic: 5.7 uA at ff_hot with the clock running.
   * - R4
     - With the comparator clock held off, the operating point leaves each SR latch
       at its metastable point, with crowbar current and an unknown into logic.
     - medium
     - Each latch is skewed so that it takes a defined state with its clock off.
       Idle and power-down currents come from a transient.
     - ``power`` and ``pdcurrent`` print the latch levels, ``selftest`` shows
       ``pass`` low from reset
     - Done: both latch outputs sit at 0 V with the clock held off in ``power`` and
       ``pdcurrent``, and ``pass`` is low at the start of every ``selftest`` run.
   * - R5
     - In power-down with ``vcas`` at ``vcc``, Q2's forward base-collector junction
       lifts ``mid`` and Q1 sees 1.75 V against 1.6 V.
     - high
     - A microamp branch holds ``vcas`` between vcc - 1.0 V and about 1.5 V in
       power-down.
     - ``soa`` power-down run at every corner at 1.89 V, rows ``soa_vce`` and
       ``soa_veb_reverse``
     - Met on the schematic at all five corners at 1.89 V. In power-down Q2's
       reverse V_EB is 0.68 V and Q1's \|V_CE\| 1.28 V at tt.
   * - R6
     - With ``vcas`` a ratio of ``vcc``, a saturated 0 dBm swing takes Q2's
       collector-emitter voltage near 2.0 V and its reverse emitter-base voltage
       past 1.0 V.
     - high
     - ``vcas`` follows ``vcc`` by a fixed offset from a stiff source, and a second
       Nx 10 instance of Q2 keeps ``mid`` up at the current peaks. The first
       circuit held the swing by a 38 ohm load line; the tuned output holds it by
       tank clamps and a 59 ohm feed (D5).
     - ``soa`` awake run with the 0 dBm tone, rows ``soa_vce`` and
       ``soa_veb_reverse``
     - Met on the schematic at +2.5 dBm and 1.89 V: \|V_CE\| at most 1.553 V (the
       detector followers at ss_cold) and reverse V_EB at most 0.731 V (ss_hot).
   * - R7
     - The detector's shift at -30 dBm is about one sigma of diode mismatch, so a
       window that passes five healthy seeds also passes a dead core. PTAT edges
       move against the detector's 1/T law.
     - high
     - An RF preamplifier between the tank tap and the detector follower, which
       is a separate instance from its reference. The window edges are fixed
       fractions of the reference follower's quiet level, the bias window hangs
       from the same level, and the comparator input pairs are 20 um2 (about
       0.5 mV sigma each).
     - ``selftest`` at five corners and five seeds, and the planted fault that
       opens the detector's RF tap (row ``function_typical``)
     - Rows met on the schematic at all five corners and five seeds, and the
       planted tap fault fails ``function_typical``. The edges follow the
       detector's quiet level, which is PTAT, not the detector's own temperature
       law. The two five-sigma rules were worked out from measured sigmas in the
       design notes and are not met (the lower edge clears the zero-signal level
       by about two sigmas), so they are listed as ``window_five_sigma``.
   * - R8
     - Q1's base current across R_b moves the core current by up to a factor of two
       over the beta range.
     - medium
     - The matched drop on the Qref side.
     - ``power`` row ``core_current``, ``sp`` S21 and core current at every corner
     - Met: 5.03 mA at tt. ``sp`` prints 3.47 to 6.94 mA over the corners (PTAT and
       process).
   * - R9
     - With Lb and Q1's base resistance at 85 C against a 290 K source, NF reaches
       3.5 to 3.9 dB before extraction.
     - medium
     - Q1 at Nx 10, a base-emitter MIM to bring Lb down, and a noise budget.
     - ``noise`` at every corner with the largest contributions listed, row ``nf``
     - Met on the schematic: 2.99 dB at ss_hot, the worst corner, with the source
       held at 290 K (D1).
   * - R10
     - The self-test run was unmeasured, and the self-test rows need ten such runs.
     - medium
     - Runs counted in the plan, the sequence held to 640 ns and timed at typical.
     - the whole ``signoff run`` in CI, with each bench's CPU time in the README;
       one ``selftest`` run timed at tt
     - Met: one ``selftest`` run at tt took 147 CPU-seconds alone, and 2.8
       minutes a run in the whole CI run, eight at a time (D10). The whole CI run
       is in the README's CPU table.
   * - R11
     - A strike source written with 1.1 mA as its peak delivers 71 fC.
     - low
     - The double exponential's amplitude is Q / (tau_fall - tau_rise).
     - ``strike`` prints the integrated charge
     - Done: ``strike`` prints 50.0 fC at every corner.
   * - C1
     - No run shows that the self-test can fail a bad amplifier. A reference-branch
       slip can make a dead core pass at every corner while every row is met.
     - high
     - The ``selftest_faults`` bench runs the sequence twice on the whole macro:
       with no tone, as from a dead amplifier, and with the tone and the replica
       pushed 0.3 V out of its bias window by a bench current. Its ``rejected``
       figure is 1 only if ``pass`` stays low in both. The window edges are built
       as fractions of the detector's own quiet level, so the no-tone level sits
       3% of that level below the lower edge at every corner by construction.
     - ``selftest_faults`` at every corner and five seeds, the project's own rows
       ``selftest_rejects`` and ``selftest_rejects_mismatch``
     - Fixed: ``selftest_rejects`` and ``selftest_rejects_mismatch`` are met at
       five corners and five seeds.
   * - C2
     - ``atest`` is connected for under 400 ns and only during the sequence, so a
       tester cannot read it.
     - medium
     - After the last detector sample the sequencer selects the bias channel again
       and holds it, with the core awake, until ``test_en`` falls.
     - ``selftest`` prints ``atest_mv`` beside the R_E drop at the end of the run;
       the RTL testbench checks the held select
     - Fixed: ``selftest`` reads 14.5 mV on ``atest`` after the sequence at tt,
       equal to the R_E drop.
   * - C3
     - The power bench measures the comparators with their clock gated off, so
       ``comparator_power`` reads only leakage.
     - medium
     - The ``power`` bench raises ``test_en`` and averages the vdd_lv power over
       whole clock cycles with both comparators clocked and a channel selected.
     - ``power`` row ``comparator_power``
     - Fixed: 0.067 mW at tt with both comparators clocked.
   * - C4
     - A tester that applies the tone after raising ``test_en`` gets its detector
       samples before the tone is there and rejects good parts.
     - medium
     - The tester raises ``test_en`` with ``clk`` held low, applies the tone, and
       starts ``clk`` once the tone is steady. The README and the ``selftest``
       bench use this order.
     - ``selftest``
     - Fixed: the ``selftest`` bench and the README use this order.

Review of the first whole circuit
---------------------------------

The first circuit with every block on transistors was read as netlists and run
again, and the findings D1 to D11 came out of those runs. The status column is
from the schematic unless it says extracted, and names its run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 16 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1
     - The noise bench ran its source resistor at ``temp=16.85``, which ngspice
       45 takes as 317 K, so NF read 0.11 to 0.20 dB low.
     - high
     - The source resistor is noiseless and ``tools/noise_figure.py`` adds its
       290 K term from the source-to-output gain.
     - A known-answer test in ``make check`` (a matched 3 dB pad at 27 C reads
       3.075 dB, and the same pad with a 317 K source fails), row ``nf``
     - Fixed. The pad test passes in ``make check``. NF at ss_hot reads 2.99 dB on the schematic (the schematic run of this revision, 4b56edb), with the source at 290 K.
   * - D2
     - ``sig``, ``lo`` and ``hi`` had not settled when the StrongARM decided, so
       the flag flipped between a -33.4 and a -30 dBm tone.
     - high
     - Each comparator samples its inputs onto 150 fF hold capacitors through NMOS switches that open at the clock edge, before the StrongARM regenerates.
     - ``selftest`` prints the margins at each decision; ``selftest_faults``
       runs the gain-loss sequence
     - Fixed for settling: the kick on ``sig``, ``lo`` and ``hi`` is 0.9 to 1.8 mV and the error at the decision at most 0.42 mV (``make settle`` at tt, ss_cold and ff_hot). With a lift on the lower window edge that falls with temperature, the gain-loss sequence (tone 6 dB low) is rejected at ss_cold and ss_hot and at four of the five seeds in the whole CI run with the core and bias extracted and Lc at 0.75 nH, but not at tt (by 0.25 mV), ff_cold and ff_hot. Rows ``selftest_rejects_gain_loss`` and ``selftest_rejects_gain_loss_mismatch`` stay open and listed after three recorded attempts.
   * - D3
     - S21 peaked at 4.7 GHz, 2 dB above its value at 9.5 GHz, and S22 was
       -6 dB.
     - medium
     - The tank is tuned to the band with a capacitive tap to the 50 ohm load
       (Lc 0.9 nH, 0.29 pF and 0.29 pF), and 190 ohm on ``out`` sets its Q.
     - Project row ``s21_centred`` (peak within 1 dB); ``sp`` prints S22 and the
       largest out-of-band S21
     - Fixed on the schematic: the peak gap is at most 0.45 dB (ff_cold), S22 -11.0 dB at tt. With the core and bias extracted (whole CI run of 1341c8c) the gap is at most 0.42 dB (ff_cold), with the tank coil retuned to 0.75 nH for the core's direct input wiring.
   * - D4
     - S21 was 10.36 dB and the self-test gain 9.92 dB at ss_hot before
       extraction.
     - high
     - The tuned tank; at least 1.5 dB of margin on both at the worst corner on
       the schematic.
     - Rows ``s21`` and ``function_gain`` at every corner, on the schematic and
       extracted
     - Met on the schematic: S21 14.85 dB and self-test gain 14.20 dB at ss_hot. Extracted (whole CI run of 1341c8c): S21 12.43 dB and self-test gain 11.59 dB at ss_hot, so the margin after extraction is 3.4 and 2.6 dB.
   * - D5
     - 0 dBm was not full swing, and at +5 dBm Q1 reached 2.23 V of \|V_CE\|.
     - high
     - Two clamp diodes hold the tank to about 1 V above a 59 ohm feed, an hv
       switch grounds Q1's input in power-down, and a diode limits Q1's base.
       ``make swing-sweep`` finds the drive beyond which the swing stops
       growing, and ``soa`` runs 5 dB above it.
     - ``soa`` at +2.5 dBm at every corner; ``make swing-sweep``
     - Fixed on the schematic at +2.5 dBm, the absolute maximum input: \|V_CE\| at most 1.553 V, reverse V_EB at most 0.731 V. At +5 dBm Q1 reaches 1.61 V in the first tone cycle at ff_cold.
   * - D6
     - The inverse mode cut the strike disturbance by only 12% against a
       forward-mode copy, and the README claimed more.
     - medium
     - A forward-mode variant kept as a patch, and ``make strike-compare``.
     - ``make strike-compare``, recorded in the README
     - Done. At tt the inverse-mode core struck at ``mid`` shows a 3.03 mV peak disturbance (14.1% of the tone) against 3.79 mV (17.8%) for the forward-mode copy struck at the tank, 20% less; the excursions are 9.7 and 10.2 mV. The README states only this.
   * - D7
     - ``recovery_ns`` read 0.2516 ns whatever the design, set by the
       demodulation window.
     - medium
     - The strike bench runs an unstruck twin in the same run and prints the
       peak envelope disturbance and the struck-minus-unstruck excursion.
     - ``strike`` and its tests in ``make check``
     - Fixed: the figures are taken against the twin. The recovery still resolves only to the one-period window (0.11 ns at tt).
   * - D8
     - The inverse-mode transient moved 0.8 dB with the time step.
     - medium
     - The cause was found in a study bench of one device (the kit model's
       quasi-saturation charge ``qco``). The benches keep steps where halving
       moves the tone gain by less than 0.1 dB.
     - ``make step-study`` and the design notes
     - Done. The transient reads up to about 0.1 dB below S21 at the benches' steps, on the safe side; halving the strike bench's 2 ps step moved the tone by 0.003 dB.
   * - D9
     - The leaf schematics are grids of devices joined by net labels.
     - medium
     - Each leaf redrawn with wires by signal flow, checked by a netlist diff.
     - A netlist diff and a PNG of each leaf
     - Redrawn. Each leaf's netlist is identical to the one before the redraw, and a picture of each is in ``doc/`` (design notes, leaf schematics redrawn).
   * - D10
     - CI took 147 CPU-minutes, 130 of them in self-test runs.
     - high
     - The self-test tone is applied from 50 ns before the first detector sample,
       twelve detector time constants at the slowest corner, and stopped after the
       last. The bias fault is shown by the comparators' own decisions, and
       ``power`` and ``pdcurrent`` run with a 100 ps step limit. The decks with
       ``d_cosim`` keep ngspice's truncation-error tolerance of 7 where the tone is
       off and 1 only from 5 ns before it, and ``soa`` runs at ``reltol`` 1e-3.
     - The README's CPU table, from the whole CI run
     - Met: the whole CI run of b98fcf3 took 88 CPU-minutes, 69 of them in the
       self-test benches (README, CPU time; design notes, integration tolerance
       of the XSPICE decks).
   * - D11
     - The bias loop's phase margin reads 180 degrees, since its loop gain never
       reaches 0 dB, and the margin that matters is the gain margin.
     - low
     - A project row on the largest loop gain.
     - Row ``bias_loop_gain`` (at most -6 dB) at every corner
     - Fixed: the largest loop gain is -9.52 dB at tt and -9.48 dB at ss_cold, the
       worst corner, both on the schematic and extracted (README results).
   * - E1
     - The first drawn core was routed like a logic block, to Metal3 tracks and
       Metal4 trunks. With wire resistance ``esense`` reached R_E through 34 ohm,
       and the core current fell from 4.89 to 1.20 mA and S21 from 14.1 to
       -10.7 dB at tt, while sign-off, which extracts capacitance only, passed it.
     - high
     - The core is redrawn by signal flow, with short wide straps, a vss plane on
       Metal1 and Metal2, each MIM on the plane at its node, the tank and feed on
       top metal, and R_E's strips at ``esense`` with a return of their own.
     - ``make rc-study`` at tt in CI (S21 within 0.5 dB, core current within 5%,
       atest tracking within 1 point), at ss_hot recorded; the per-net resistance
       table in the design notes
     - Fixed for S21 and the core current, open for the test pin. The core is
       redrawn (design notes, core redrawn as an RF layout). In the whole CI
       run of ed96cd7, with resistance, S21 moves by -0.40 dB and the core
       current by -0.53% at tt (-0.44 dB and -0.45% at ss_hot, outside CI). The
       test pin's tracking moves by 1.92 points against 1 after three recorded
       attempts, and is listed in ``signoff/pending``. Q1's emitter path and
       the ``osh`` wiring miss their drawn budgets and are listed too.
   * - E2
     - Q1's 4.9 mA passed single Via2 and Via3 cuts, 12 times their rating, and
       lines 0.3 to 0.5 um wide; the bias's mirror outputs and feed had the same
       form.
     - high
     - Every line and cut array sized from its current at ff_hot with a factor
       of 2 under the Process Specification's ratings.
     - The electromigration tables of both blocks in the design notes
     - Fixed. Every net of both blocks above 0.1 mA at ff_hot is drawn at least a
       factor of 2 under its rating: the busiest Via1 array of the core carries
       0.14 mA a cut, and the tightest cut of the bias, a single Via3 on
       ``vcas_g``, 0.105 mA (design notes, electromigration tables).
   * - E3
     - The worst lv MOS was the ``pd_lv_b`` inverter, lifted by 9.5 GHz ripple that
       the bias line coupled into the bias block, not the clock gate.
     - high
     - R_b and its shunt MIM moved into the core, so the line between the blocks
       carries DC only; lv wires kept away from RF nets; the clock gate's own
       stress at its clock edges is repaired separately.
     - ``soa`` prints the device and terminals of the worst lv MOS; row
       ``soa_lv_mos``
     - R_b moved, and the bias carries DC only with its lv trunks more than
       30 um from ``ref`` and ``vcas``. The worst lv MOS is no longer the
       ``pd_lv_b`` inverter but xn7 of the kit clock gate at every corner,
       1.5072 V at ff_cold at the falling clock edge (``soa`` at 15d81df, G1).
       The row stays listed.
   * - E4
     - The strike bench strikes at one instant of the tone and understates the
       worst disturbance about threefold; ``make strike-compare`` no longer
       applies to the redrawn core.
     - medium
     - Four strikes a quarter period apart in one run, the worst judged; the
       forward-mode patch refitted and run extracted.
     - Rows ``strike_recovery`` and ``strike_recovery_fast``; ``make
       strike-compare`` at tt and ss_hot
     - The forward-mode patch is refitted to the redrawn core and run extracted:
       ``make strike-compare`` gives the inverse-mode peak disturbance at 90.0%
       of the forward-mode copy's at tt and 89.8% at ss_hot (design notes,
       Forward-mode copy of the redrawn core). The four strike instants are
       open, listed in ``signoff/pending`` (``strike_worst_instant``).
   * - E5
     - The IIP3 bench reads one level above the slope-3 region (-1.5 dBm against
       about -10 dBm in the small-signal region).
     - medium
     - Two coherent tones at two levels inside the slope-3 region with the slope
       and floor printed, or IIP3 from the model.
     - Row ``iip3`` (stretch)
     - Open. Listed in ``signoff/pending`` (``iip3_slope``).
   * - E6
     - The self-test window does not follow the gain: the flag flips near 5.7 dB
       of gain at ff_cold and above 8.5 dB at ss_hot.
     - high
     - A gain threshold read from the output level against the tester's tone,
       with an auto-zeroed detector and a reference that follows the diode's law.
     - Project rows for a part at 8.5 dB and the healthy part at every corner and
       seed; a make target that finds the threshold at each corner
     - Open. Listed in ``signoff/pending`` (``selftest_gain_threshold``, and the
       gain-loss rows).
   * - E7
     - At +2.5 dBm M_pd's drain at ``in`` swings to -0.65 V and forward-biases its
       junction into the substrate beside Q1.
     - low
     - ``soa`` checks forward junction bias and the design holds it within 0.4 V,
       or ``in`` is clamped.
     - ``soa``
     - Open. Listed in ``signoff/pending`` (``mos_forward_junction``).
   * - E8
     - S22 is -6.7 dB at ff_cold, and the ratings break above +2.5 dBm.
     - low
     - S22 at most -8 dB as a project row; the datasheet gives +2.5 dBm as the
       absolute maximum input.
     - ``sp`` prints S22 at every corner; the datasheet
     - Open. ``sp`` prints S22 at every corner: -5.4 dB at ff_cold and -5.7 dB
       at ff_hot in the whole CI run of ed96cd7. The project row and the
       datasheet are not built yet (``s22_row`` in ``signoff/pending``).
   * - E9
     - The layout pictures had no labels and no scale, and the bias mirror's ratio
       device sat outside its common-centroid row.
     - low
     - Labels and a scale bar drawn by ``layout/plot.py``; M_ref split into two
       halves inside the centroid row.
     - The pictures in ``doc/``
     - Fixed. ``doc/lna_core_layout.png`` labels Q1, Q2, Q2b, D_in, the clamps,
       R_E, R_b, every MIM and the ports, with a 20 um scale bar, and the bias
       row is dummy, M_ref_1, M_a1, M_b1, M_b2, M_a2, M_ref_2, dummy.
   * - F1
     - An input detector matched to the output detector cannot set a gain
       threshold: 0.8 mV of rectified shift at 85 C against 3.8 mV of diode-pair
       sigma.
     - high
     - Judge the output level against the tester's tone, as in E6.
     - As E6, with both margins from measured sigmas at -40 and 85 C
     - Open with E6.
   * - F2
     - The test pin reads ``esense`` against the ``vss`` pin, so R_E's return is
       part of k: 0.15 ohm moves it by 5%.
     - high
     - R_E below Le, its lower ends returned to the ``vss`` pin on a strap of their
       own, under 0.1 ohm.
     - ``atest`` tracking in ``make rc-study`` at tt (CI) and ss_hot; rows
       ``atest_tracking`` and ``atest_tracking_mismatch``
     - Drawn. R_E's lower ends return on a plate of their own centred on the
       ``vss`` label, which the plane reaches only through a finger. With
       resistance R_E's branch gains 57 mohm at tt, 18 of them Magic's head
       contacts beyond what the kit's model takes out, and the tracking moves
       by 1.92 points (whole CI run of ed96cd7), listed as above. The
       ``atest_tracking`` rows are met with capacitance only (7.94% at ss_cold)
       and the tracking reads 7.96% at ss_hot with resistance.
   * - F3
     - The coil Lc's loop carries the tank's circulating current, and 3 ohm of
       wiring would take the tank Q from 12 to 7.3.
     - high
     - The loop at most 0.5 ohm: feed MIMs at the coil's port, the loop on top
       metal.
     - ``make rc-study``: S21 within 0.5 dB at tt in CI
     - Met. The loop is about 0.28 ohm (design notes, core redrawn as an RF
       layout), and with resistance S21 moves by -0.40 dB at tt in the whole CI
       run of ed96cd7.
   * - F4
     - Signing off on capacitance only lets the next narrowed strap land green.
     - high
     - The project's own RC study runs in CI.
     - ``.ci/run`` runs ``make rc-study`` at tt
     - Done: ``make check`` runs it after ``signoff``, and a failed study fails
       ``make check``.
   * - F5
     - A filter resistor after R_b would carry Q1's base current and move the
       core current by about 23%.
     - medium
     - R_b itself is the filter's series element, with C_ref at its DC end, and
       the time constant stays under 30 ns.
     - ``power`` core current and ``startup`` at every corner; ``sp`` S21
     - Done. R_b (1.98 kohm) and C_ref (1.35 pF) sit in the core, 2.7 ns. In the
       whole CI run of ed96cd7 the core current is 4.924 mA at tt, start-up at
       most 101.9 ns (ss_cold), S11 at most -12.83 dB (ff_cold) and NF at most
       3.44 dB (ss_hot).
   * - G1
     - ``soa`` runs never reached a falling clock edge, which stresses xn7 in the
       kit clock gate.
     - high
     - Each run holds both clock edges.
     - Rows ``soa_clock_falls`` and ``soa_clock_rises``
     - Met at every corner at 15d81df; ``soa_lv_mos`` reads 1.5072 V (ff_cold),
       listed.
