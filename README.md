# despike-lna

despike-lna is a 9.5 GHz single-ended low-noise amplifier hard macro in IHP SG13G2
for the X-band receiver of a space-borne radar. It gives about 14 dB of gain at
typical and is built to hold at least 9 dB while the receiver is duty-cycled and
through heavy-ion strikes. The cascode device is an npn13G2 wired in inverse mode,
with its collector on the internal node and its emitter on the output tank, so the
charge that an ion deposits at its collector-substrate junction lands on the
low-impedance internal node instead of the output.

A PTAT bias keeps the gain flat over temperature. A small self-test path (diode
power detector, test mux, two StrongARM window comparators and a SystemVerilog
sequencer) lets a production tester check the bias and the gain with one tone and
one flag.

## Block diagram

```
 rf_in ── Lb ── lna_core ── rf_out (capacitive tap from the tank)
                  │  Q1 forward, Q2 inverse-mode cascode (mid ↔ tank), R_b and C_ref from ref
          Le ── esense ── R_E ── vss          Lc ── feed ── R_feed ── vcc
                  │                   tank clamps to feed, M_pd on in
               lna_bias (PTAT loop, mirror, vcas, idet, bias_sense, pd switches)
                  │
               lna_det (preamplifier and followers on the tank tap: det, det_lo, det_hi)
                  │
 atest ──── lna_mux (hv transmission gates, divider, bias window ladder)
                  │ sig, lo, hi
               lna_cmp × 2 (sampled inputs; cmp_lo: sig > lo, cmp_hi: hi > sig)
                  │
 clk ── clock gate (test_en) ── selftest_seq ── pass
 pd, test_en ── kit buffers ── pd_core ── lna_bias, lna_core
```

The leaf cells `lna_core`, `lna_bias`, `lna_det`, `lna_cmp` and `lna_mux` are
xschem schematics in `xschem/`, drawn by signal flow (pictures in `doc/`, such as
`doc/lna_core_schematic.png`). The coil model, `lna_rf` and the top level
`despike_lna` are SPICE subcircuits in `spice/`, and the sequencer is
`rtl/selftest_seq.sv`. The three coils are lumped models (series L and R, Q of 12
at 9.5 GHz) outside the core. `lna_core` and `lna_bias` are drawn in Magic by the
Tcl scripts in `layout/` (`make layout`), and every bench simulates them
extracted (capacitance only).

The output tank (Lc 0.78 nH) is tuned to 9.5 GHz and drives the 50 ohm load through
a capacitive tap, so S21 peaks in the band. The cascode is kept inside its
junction ratings by protection rather than by the load line. Two base-collector
diodes clamp the tank to about 1 V above `feed`, which sits behind a 59 ohm feed
resistor, an hv switch grounds Q1's input in power-down, and a diode limits Q1's
base swing.

Each comparator samples its inputs onto 150 fF hold capacitors and opens the
sampling switches at the clock edge, before the StrongARM regenerates. Its
kickback then reaches only the hold capacitors, and `sig`, `lo` and `hi` stay
settled to within 1 mV at every decision.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| `rf_in` | input | RF | from a 50 ohm port, DC-blocked inside; at most +2.5 dBm (absolute maximum) |
| `rf_out` | output | RF | into a 50 ohm load, DC-blocked inside |
| `vcc` | supply | 1.71 to 1.89 V | RF path, bias, detector, mux |
| `vdd_lv` | supply | 1.14 to 1.26 V | comparators and logic |
| `vss` | ground | | substrate ground |
| `pd` | input | vdd_lv logic | power-down, active high |
| `test_en` | input | vdd_lv logic | self-test enable; low resets the sequencer and gates its clock |
| `clk` | input | vdd_lv logic | 100 MHz comparator and sequencer clock from the tester |
| `atest` | output | 0 to 30 mV | the R_E drop, 2.947 mV/mA, while the bias channel is selected |
| `pass` | output | vdd_lv logic | self-test result, valid once the sequence is done |

## Results

Every row is judged twice here. The schematic column comes from the whole
`signoff run signoff/despike_lna.toml` at commit 4b56edb, where every block was
still a schematic with its estimated wire loads and the coils were Lb 1.1 nH, Le
150 pH and Lc 0.9 nH. The extracted columns come from the whole CI run of
commit ed96cd7 (`.ci/run` in a fresh clone with an empty HOME), where `lna_core`
(redrawn as an RF layout, with R_b in it) and `lna_bias` (redrawn for DC only) are
simulated from their extracted layouts (capacitance only) and the coils are
retuned for them (Le 210 pH, Lc 0.78 nH). The typical figure is at tt
(1.8 V, 27 C), the worst figure is taken over the five corners, and the seeds
column gives the spread over the fixed mismatch seeds at tt. The `soa` rows are at
1.89 V and +2.5 dBm at every corner.

| row | limit | schematic tt | schematic worst | extracted tt | extracted worst | extracted seeds |
|---|---|---|---|---|---|---|
| s21 | ≥ 9 dB | 16.71 | 14.85 (ss_hot) | 14.6 | 13.06 (ss_hot) |  |
| nf | ≤ 4.5 dB | 2.182 | 2.99 (ss_hot) | 2.474 | 3.443 (ss_hot) |  |
| s11 | ≤ -8 dB | -14.69 | -11.71 (ff_cold) | -14.39 | -12.83 (ff_cold) |  |
| stability_k | ≥ 1 | 16.17 | 15.72 (ff_hot) | 13.67 | 12.73 (ff_cold) |  |
| stability_mu | ≥ 1 | 1.138 | 1.114 (ss_cold) | 1.115 | 1.096 (ss_cold) |  |
| iip3 (stretch) | ≥ -10 dBm | -4.452 |  | -1.668 |  |  |
| strike_recovery | ≤ 2 ns | 0.1135 | 0.153 (ss_hot) | 0.1694 | 0.1793 (ss_hot) |  |
| strike_recovery_fast (stretch) | ≤ 1 ns | 0.1135 | 0.153 (ss_hot) | 0.1694 | 0.1793 (ss_hot) |  |
| startup | ≤ 200 ns | 86.4 | 107.3 (ss_cold) | 82.01 | 101.9 (ss_cold) |  |
| bias_loop | ≥ 45 deg | 180 | 180 (every corner) | 180 | 180 (every corner) |  |
| atest_tracking | ≤ 10 % | 0.001793 | 7.943 (ss_cold) | 0.0008281 | 7.942 (ss_cold) |  |
| atest_tracking_mismatch | ≤ 10 % | 0.1768 to 1.047 (30 seeds) |  |  |  | 0.0428 to 0.9564 (30 seeds) |
| soa_veb_reverse | ≤ 1.0 V | 0.6744 | 0.7309 (ss_hot) | 0.6783 | 0.6829 (ff_hot) |  |
| soa_vce | ≤ 1.6 V | 1.447 | 1.553 (ss_cold) | 1.476 | 1.555 (ss_cold) |  |
| soa_vcb_reverse | ≤ 3.8 V | 1.38 | 1.535 (ss_cold) | 1.395 | 1.57 (ss_cold) |  |
| soa_lv_mos | ≤ 1.32 V |  |  | 1.428 | 1.507 (ff_cold) |  |
| soa_hv_mos | ≤ 3.63 V | 1.935 | 1.939 (ss_cold) | 1.933 | 1.938 (ss_cold) |  |
| power | ≤ 21 mW | 10.44 |  | 10.3 |  |  |
| core_current | ≥ 4.5 and ≤ 5.5 mA | 5.006 |  | 4.924 |  |  |
| bias_detector_current | ≤ 0.8 mA | 0.7458 |  | 0.7528 |  |  |
| comparator_power | ≤ 0.1 mW | 0.06306 |  | 0.0629 |  |  |
| pd_current (ff_hot only) | ≤ 10 uA |  | 5.737 (ff_hot) |  | 5.737 (ff_hot) |  |
| function_typical | ≥ 1 | 1 |  | 1 |  |  |
| function | ≥ 1 | 1 | 1 (every corner) | 1 | 1 (every corner) |  |
| function_gain | ≥ 9 dB | 16.36 | 14.2 (ss_hot) | 14.27 | 12.3 (ss_hot) |  |
| function_mismatch | ≥ 1 | 1 to 1 (5 seeds) |  |  |  | 1 to 1 (5 seeds) |
| s21_centred (project row) | ≤ 1 dB | 0 | 0.4531 (ff_cold) | 0.02589 | 0.6912 (ff_cold) |  |
| selftest_rejects (project row) | ≥ 1 | 1 | 1 (every corner) | 1 | 1 (every corner) |  |
| selftest_rejects_mismatch (project row) | ≥ 1 | 1 to 1 (5 seeds) |  |  |  | 1 to 1 (5 seeds) |
| selftest_rejects_gain_loss (project row) | ≥ 1 | 0 | 0 (4 of 5 corners) | 1 | 0 (2 of 5 corners) |  |
| selftest_rejects_gain_loss_mismatch (project row) | ≥ 1 | 0 to 0 (5 seeds) |  |  |  | 0 to 1 (5 seeds) |
| bias_loop_gain (project row) | ≤ -6 dB | -9.518 | -9.48 (ss_cold) | -9.459 | -9.405 (ff_cold) |  |
| soa_clock_falls (project row) | ≥ 1 |  |  | 1 | 1 (every corner) |  |
| soa_clock_rises (project row) | ≥ 1 |  |  | 1 | 1 (every corner) |  |

The seeds columns give the mismatch samples at tt. The rows of the model, the
logic bench, the reset test and the flow have no bench yet.

The `soa_lv_mos` row and the two clock-edge rows come from `signoff sim
signoff/despike_lna.toml soa --corner C --at vdd=1.89` at each of the five
corners at commit 15d81df, with `lna_core` and `lna_bias` extracted; each run of
the bench holds a rising and a falling edge of the 100 MHz clock. The whole CI
run of 23e15cf gave the same five `soa_lv_mos` figures (1.3509 to 1.5072 V). The
schematic run of 4b56edb held a rising clock edge alone, so its columns give no
figure for this row.

Extraction costs about 1.8 dB of S21 and 0.45 dB of NF at ss_hot against the
schematic column, which predates the retuned coils. The thinnest RF margins are
S11, 4.8 dB inside its limit at ff_cold, and NF, 1.06 dB at ss_hot.

Three rows are missed and listed in `signoff/pending`:
- `soa_lv_mos` is not met: at each falling clock edge the NMOS stack inside the
  kit clock gate `sg13g2_lgcp_1` sees 1.507 V from drain to source (xn7, `net3`
  to `net5`) at ff_cold, against 1.32 V, awake and in power-down alike, and
  over 1.32 V at every corner (1.351 V at ss_hot). The three recorded attempts
  on the gate were read on a rising clock edge alone.
- `selftest_rejects_gain_loss` and its mismatch row: a tone 6 dB low is rejected
  at tt, ss_cold and ss_hot and at three of the five mismatch samples, but passes at ff_cold
  (by 6.1 mV), ff_hot (4.9 mV) and at mismatch samples 4 and 5. A lift on the lower window
  edge that falls with temperature, the third recorded attempt, gave the cold
  corners. What is left is the process spread of the gain, which an edge that
  ignores the process cannot follow.

| drawn block | area | wiring capacitance | DRC | LVS | its row, extracted |
|---|---|---|---|---|---|
| `lna_core` | 20,736 µm² | 447 fF | clean | match | `core_s21` 13.06 dB at its worst corner (ss_hot), at least 9 |
| `lna_bias` | 16,630 µm² | 722 fF | clean | match | `bias_startup` 102.5 ns at its worst corner (ss_cold), at most 200 |

These come from `signoff run signoff/lna_core.toml` and `signoff run
signoff/lna_bias.toml` at commit 5c46028. The layout pictures are
`doc/lna_core_layout.png` and `doc/lna_bias_layout.png`, with the devices named and
a scale bar.

### Layout

The core is drawn as an RF layout by signal flow. `in` and C_in sit at the left
edge, Q1 under the top edge with an 18.5 um emitter strap up to `emit`, and Q2
and Q2b right under Q1 on one `mid` plate. The tank climbs to TopMetal2 and leaves
at the top edge beside `feed`, whose two MIMs sit at the port, and `out` and
`det_rf` leave at the right edge. R_b hangs from Q1's base with C_ref at its far
end, where `ref` leaves for the bias, so the line between the blocks carries DC
only. R_E's four strips sit at `esense`, and their return runs on a plate of its
own to the `vss` label. vss is otherwise one plane on Metal1 and Metal2 under the
decoupling MIMs, each of which drops its lower plate straight onto it. The `emit`,
`tank` and `mid` labels sit at the transistors, inside the block, because Magic
extracts no wire resistance for the npn13G2 and puts its terminals on the port
node; the `emit` and `tank` metal runs on to the top edge, and those straps are
worked out by hand in the design notes. Every line and
cut array that carries the core current is drawn for 6.7 mA (ff_hot) with a factor
of 2 under the SG13G2 Process Specification's electromigration ratings.

The bias is redrawn for DC only, with its supply and rail on wide bands and cut
arrays, the lv inputs on the outermost trunks away from `ref` and `vcas`, and the
mirror's ratio device M_ref in two halves inside the mirror's common-centroid row.
Its `vss`, `vcas` and `ref` labels sit inside the block, on the resistor heads
where each sense is taken.

### Wire resistance

Sign-off extracts the drawn blocks with capacitance only, which hides their wire
resistance: the first drawn core passed every row, and with resistance its core
current fell from 4.89 to 1.20 mA and S21 from 14.12 to -10.69 dB. `make
rc-study` therefore extracts `lna_core` and `lna_bias` once more with resistance,
runs `sp`, `startup`, `power` and `atest` on both extractions, and fails when the
resistance moves S21 by more than 0.5 dB, the core current by more than 5% or the
test-pin tracking by more than 1 percentage point. It also prints each net's
series resistance. CI runs it at tt.

| figure | tt, capacitance only | tt, with resistance | ss_hot, capacitance only | ss_hot, with resistance |
|---|---|---|---|---|
| S21 (dB) | 14.598 | 14.199 | 13.056 | 12.615 |
| core current, `sp` (mA) | 4.9247 | 4.8987 | 4.8859 | 4.8641 |
| core current, `power` (mA) | 4.924 | 4.898 | 4.8852 | 4.8634 |
| test-pin tracking error (%) | 0.0008 | 1.920 | 5.781 | 7.956 |

The tt columns come from the CI run of ed96cd7, and the ss_hot columns from `make
rc-study CORNER=ss_hot` on the same commit, outside CI. S21 and the core current
meet their limits at both corners. The tracking moves by 1.92 points at tt and
2.18 at ss_hot, against 1. R_E's branch gains 57 mohm over its 2.947 ohm, 18 of
them in Magic's rppd head contacts beyond what the kit model takes out and the rest
in spreading between R_E's 17 um heads and the labels. Three recorded attempts
(design notes) did not reach the limit, so the figure is listed in
`signoff/pending` and the study ends OPEN: a listed figure is still printed as
missed, and any other miss fails the study. The design notes give the per-net
resistances and the electromigration tables of both blocks.

### Strike on the inverse-mode cascode

`make strike-compare` strikes the inverse-mode core at `mid` and a forward-mode
copy of it at the tank, where its collector-substrate junction then sits, with
the same 50 fC strike and -40 dBm tone. Each is measured against an unstruck twin
in the same run. The forward-mode copy is the drawn core with Q2 and Q2b turned
round in the schematic and the layout (`variants/forward_mode.patch`), and both
run extracted. At the circuits of 0825ad8:

| figure | tt inverse | tt forward | inverse / forward | ss_hot inverse | ss_hot forward | inverse / forward |
|---|---|---|---|---|---|---|
| peak envelope disturbance | 4.244 mV | 4.714 mV | 90.0% | 5.414 mV | 6.026 mV | 89.8% |
| peak disturbance, share of the tone | 25.2% | 28.3% | 89.0% | 38.8% | 42.2% | 91.9% |
| struck-minus-unstruck excursion | 8.693 mV | 9.318 mV | 93.3% | 8.419 mV | 9.128 mV | 92.2% |
| recovery | 0.169 ns | 0.212 ns | 79.8% | 0.179 ns | 0.219 ns | 82.0% |

The inverse mode lowers the peak disturbance by about 10% and the excursion by
7 to 8% in the drawn core, about half of what the schematic showed before layout
(14 to 27%). Both forms recover well inside 1 ns. The recovery time resolves only
to about one tone period (0.105 ns), since the envelope is demodulated over whole
periods. The strike bench still strikes at one instant of the tone, which can
understate the worst disturbance, and that is listed in `signoff/pending`
(`strike_worst_instant`).

### Full swing

`make swing-sweep` found the output swing saturated from -2.5 dBm of drive at tt
(-7.5 dBm at ff_cold, -5 dBm at ss_cold), on the schematic. The `soa` rows are
judged at +2.5 dBm, 5 dB above that, which is the absolute maximum input. At
+5 dBm Q1 reached 1.61 V of |V_CE| in the first tone cycle at ff_cold.

## Self-test

The tester must keep this order, because the sequence starts on the first clock
edge and its detector samples are taken within 500 ns:

1. Hold `clk` low and raise `test_en`.
2. Apply the -30 dBm tone at 9.5 GHz and wait until it is steady.
3. Start `clk` at 100 MHz.
4. Read `pass` 48 cycles after the first clock edge. From then on the bias channel
   stays selected with the core awake, so `atest` can be read at leisure until
   `test_en` falls.

The sequencer holds the core awake whatever `pd` says, waits 24 cycles for the
bias to start, checks the bias replica against a window four times, then checks
the detector against its window four times. Both comparators must report the
signal inside the window at every sample. `test_en` low resets the sequencer
through a two-flop synchroniser on the gated clock.

## Building and testing

The project needs these tools on the PATH: `signoff` (the sign-off command),
`xschem`, `ngspice` with its XSPICE and d_cosim libraries, `iverilog`, `yosys`
with `read_slang`, `magic`, `klayout`, GNU make and Python 3 with venv. The kit is
read from `$PDK_ROOT/ihp-sg13g2`. Two commands do all the set-up on a fresh
machine:

```
.ci/run selftest    # build everything and run the self-test at typical
.ci/run             # build everything and pass the tests (make check)
```

`make check` is the test command. It netlists the schematics, draws the two
layouts, compiles and synthesises the sequencer, runs the Python tests, runs
`signoff run` whole on every configuration in `signoff/` (`despike_lna`, whose
`logic` and `flow` benches run the Icarus testbenches and the OpenROAD flow,
`lna_core` and `lna_bias`), runs the wire resistance study at tt
(`make rc-study`, see Wire resistance), and prints the open items in
`signoff/pending`. Only a run whose last line is SIGNOFF PASS is signed off. While
items stay in `signoff/pending`, the best that run can give is SIGNOFF OPEN. A
wire resistance study that misses a figure not listed in `signoff/pending` (a key
`rc_study.FIGURE`), or that cannot run, fails `make check` whatever sign-off says.

These targets run outside CI, and their results are recorded in the design notes
or here:

| target | what it runs |
|---|---|
| `make rc-study CORNER=ss_hot` | the wire resistance study at another corner (CI runs it at tt) |
| `make swing-sweep` | output swing against input drive at tt, ff_cold and ss_cold, and the drive at which it saturates |
| `make strike-compare` | the strike bench on the inverse-mode core and on its forward-mode copy made by `variants/forward_mode.patch`, at tt and ss_hot (`CORNER=` picks one corner) |
| `make datasheet-plots`, `make curves` | the curve benches of `study/datasheet.toml` and the datasheet's plots in `doc/` |
| `make touchstone` | Touchstone files of the extracted RF path at tt and ss_hot in `build/touchstone/` |
| `make step-study` | one npn13G2 at the cascode's operating point, AC against transient at five step limits |
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and process ranges |
| `make settle`, `make detlaw`, `make sigmas` | comparator input settling, the detector's level against tone power, and the window's mismatch sigmas |
| `make picture` | the layout pictures in `doc/` |
| `make schematic-pictures` | a picture of each leaf schematic in `doc/` |

## CPU time

The whole CI run of commit 23e15cf (`.ci/run` in a fresh clone with an empty HOME,
eight cores) took 30 minutes and 141 CPU-minutes in all (8346 s user and 90 s
system time of `.ci/run`), over the 110 CPU-minute budget, and `ci_cpu_time` is
listed in `signoff/pending`. The table gives each bench's runs in that CI run, as
the time from writing a run's deck (or a command's header) to its last log line
for `signoff run signoff/despike_lna.toml`, and as the study's own timing for
`make rc-study`. Every ngspice run is one thread, and at most eight ran at a time
on the eight cores. The runs add up to 136.5 of the 141 CPU-minutes; the rest is
the build, the Python tests and the two drawn blocks' own configurations.

| bench | runs | minutes per run | longest run | minutes in all |
|---|---|---|---|---|
| sp | 5 | 0.04 | 0.05 | 0.2 |
| noise | 5 | 0.02 | 0.02 | 0.1 |
| iip3 | 1 | 0.52 | 0.52 | 0.5 |
| strike | 5 | 0.71 | 0.86 | 3.6 |
| startup | 5 | 0.30 | 0.32 | 1.5 |
| biasloop | 5 | 0.05 | 0.12 | 0.3 |
| atest | 35 | 0.05 | 0.06 | 1.6 |
| soa | 5 | 3.07 | 3.44 | 15.4 |
| power | 1 | 2.74 | 2.74 | 2.7 |
| pdcurrent | 1 | 2.13 | 2.13 | 2.1 |
| selftest | 10 | 3.99 | 4.32 | 39.9 |
| selftest_faults | 10 | 5.21 | 5.61 | 52.1 |
| model (command) | 5 | 0.05 | 0.07 | 0.3 |
| logic (command) | 1 | 0.02 | 0.02 | 0.0 |
| flow (command) | 1 | 1.06 | 1.06 | 1.1 |
| planted faults (detector coupling: selftest at tt; early sample: logic; vcas decoupling: layout and model) | 3 | 1.33 | 3.67 | 4.0 |
| `make rc-study` at tt (sp, startup, power, atest, twice each) | 8 | 1.38 | 5.47 | 11.1 |

The self-test benches still dominate, with 92 of the 141 CPU-minutes. The `soa`
bench takes 15.4, 4.1 more than in the CI run of ed96cd7, because each of its
runs now simulates 5.6 ns so as to hold both clock edges. From the CPU time, a
2-core machine would need about 75 minutes, inside CI's 120. The design notes (CI
time with the redrawn blocks) compare the earlier runs.

## Documents

- `doc/datasheet.rst`: functions, pins, operating conditions, every row's figures and the plots.
- `doc/design_review.rst`: the faults found in the plan, their fixes and the runs
  that cover them.
- `doc/design_notes.rst`: the failures met while building the design, with their
  causes and fixes, and the attempts at each missed target.
- `signoff/pending`: every row and part of the specification that is not met or
  not built yet, with its reason.
