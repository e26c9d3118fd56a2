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
power-down their emitters fall to ground, so at 1.89 V each showed |V_CE| of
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
listed as unmet.

Cascode over its ratings at full swing
--------------------------------------

With the 0 dBm tone at 1.89 V, Q2 reached 3.3 V of |V_CE| and 2.6 V of reverse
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

1. 50 ohm on the tank alone: |V_CE| 1.59 to 1.79 V, because Q1's voltage-fed base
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

Core layout, first part
-----------------------

``layout/lna_core.tcl`` (``make layout_core``) places Q2, Q1 and Q2b in one row,
each an Nx 10 npn13G2 written from the kit's KLayout PCell by
``layout/npn_pcell.py``. One Metal1 bar runs along the three collector bars as
``mid``. The four R_E strips form a 2 by 2 block under Q1, symmetric about its
emitter axis, with ``esense`` taken on that axis on the bar between the inner
heads. C_vcas sits left of Q2 and reaches the base bars through a via stack.
Q2b's base joins Q2's on Metal3 under the row. The output network, the input
capacitors and the tank are not drawn yet, and the block is in no
configuration. The part drawn is DRC clean, and Magic finds the three npn13G2,
the four rppd strips and C_vcas on the intended nets.

Two traps came up. The base bars cannot take a via inside the cell, because the
emitters' Metal2 covers the cell 0.2 um above them, so they leave the cell
sideways on Metal1. A label in the top cell binds only to paint of that cell, so
the ``emit`` and ``bias`` labels sit on small patches of metal drawn over the
device's own. The block also needs a substrate tap of its own, without which the
npn and resistor substrates were left floating.
