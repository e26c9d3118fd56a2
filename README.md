# despike-lna

despike-lna is a 9.5 GHz single-ended low-noise amplifier hard macro in IHP SG13G2
for the X-band receiver of a space-borne radar. It gives about 12 dB of gain at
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
                  │  Q1 forward, Q2 inverse-mode cascode (mid ↔ tank)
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
xschem schematics in `xschem/`. The coil model, `lna_rf` and the top level
`despike_lna` are SPICE subcircuits in `spice/`, and the sequencer is
`rtl/selftest_seq.sv`. The three coils are lumped models (series L and R, Q of 12
at 9.5 GHz) outside the core. `lna_core` and `lna_bias` are drawn in Magic by the
Tcl scripts in `layout/` (`make layout`), and every bench simulates them
extracted (capacitance only).

The output tank (Lc 0.9 nH) is tuned to 9.5 GHz and drives the 50 ohm load through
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

Every figure below is from the schematic (no layout is extracted yet), in the
whole `signoff run signoff/despike_lna.toml` of this revision run by `.ci/run` in
a fresh clone. The typical figure is at tt (1.8 V, 27 C). The worst figure is
taken over the five corners, and the last column gives the spread over the
mismatch seeds at tt where a row has them. The `soa` rows are at 1.89 V at every
corner.

| row | limit | tt | worst corner | mismatch seeds |
|---|---|---|---|---|
| s21 | ≥ 9 dB | 11.77 | 10.36 (ss_hot) |  |
| nf | ≤ 4.5 dB | 2.176 | 3.082 (ss_hot) |  |
| s11 | ≤ -8 dB | -19.83 | -12.4 (ff_cold) |  |
| stability_k | ≥ 1 | 11.39 | 8.338 (ff_cold) |  |
| stability_mu | ≥ 1 | 1.142 | 1.117 (ff_cold) |  |
| iip3 (stretch, tt only) | ≥ -10 dBm | 0.13 | |  |
| strike_recovery | ≤ 2 ns | 0.2516 | 0.2549 (ss_cold) |  |
| strike_recovery_fast (stretch) | ≤ 1 ns | 0.2516 | 0.2549 (ss_cold) |  |
| startup | ≤ 200 ns | 86.31 | 107.5 (ss_cold) |  |
| bias_loop | ≥ 45 deg | 180 | 180 (every corner) |  |
| atest_tracking | ≤ 10 % | 0.2525 | 9.376 (ss_hot) | 0.3016 to 0.6486 (30 seeds) |
| soa_veb_reverse | ≤ 1.0 V | 0.6764 | 0.7272 (ff_hot) |  |
| soa_vce | ≤ 1.6 V | 1.48 | 1.587 (ss_cold) |  |
| soa_vcb_reverse | ≤ 3.8 V | 1.62 | 1.786 (ss_cold) |  |
| soa_lv_mos | ≤ 1.32 V | 1.291 | 1.359 (ff_cold) |  |
| soa_hv_mos | ≤ 3.63 V | 1.917 | 1.919 (ss_cold) |  |
| power (tt only) | ≤ 21 mW | 10.48 | |  |
| core_current (tt only) | 4.5 to 5.5 mA | 5.028 | |  |
| bias_detector_current (tt only) | ≤ 0.8 mA | 0.7458 | |  |
| comparator_power (tt only) | ≤ 0.1 mW | 0.06653 | |  |
| pd_current (ff_hot only) | ≤ 10 uA |  | 5.729 (ff_hot) |  |
| function_typical, function | = 1 | 1 | 1 (every corner) | 1 (5 seeds) |
| function_gain | ≥ 9 dB | 11.37 | 9.92 (ss_hot) | 10.86 to 11.68 (5 seeds) |
| selftest_rejects (project row) | = 1 | 1 | 1 (every corner) | 1 (5 seeds) |

One measured row is missed: `soa_lv_mos` reaches 1.36 V at ff_cold and ff_hot, on
the latch node inside the kit clock gate, which overshoots `vdd_lv` by about 0.1 V
at a clock edge. The rows of the model, the logic bench, the reset test and the
flow have no bench yet. The thin margins are S21 and the self-test gain at ss_hot,
|V_CE| on the detector preamplifier at ss_cold, and the atest tracking at ss_hot.
The bias loop has no gain crossing (its loop gain stays at -9.5 dB), and the bench
prints 180 degrees for that case. `signoff/pending` lists every open item with its
reason.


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
layouts, compiles and synthesises the sequencer, runs the Python tests and the
Icarus testbenches, runs `signoff run` whole on every configuration in `signoff/`
(`despike_lna`, `lna_core` and `lna_bias`), and prints the open items in
`signoff/pending`. Only a run whose last line is SIGNOFF PASS is signed off. While
items stay in `signoff/pending`, the best that run can give is SIGNOFF OPEN.

These targets run outside CI, and their results are recorded in the design notes
or here:

| target | what it runs |
|---|---|
| `make swing-sweep` | output swing against input drive at tt, ff_cold and ss_cold, and the drive at which it saturates |
| `make strike-compare` | the strike bench on the inverse-mode core and on a forward-mode copy made by `variants/forward_mode.patch` (`CORNER=` picks the corner) |
| `make step-study` | one npn13G2 at the cascode's operating point, AC against transient at five step limits |
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and process ranges |
| `make settle`, `make detlaw`, `make sigmas` | comparator input settling, the detector's level against tone power, and the window's mismatch sigmas |
| `make picture` | the layout pictures in `doc/` |

## CPU time

The whole CI run took 26.9 minutes on eight cores (147 CPU-minutes in all). The
table gives the wall time of each bench's runs in that run. Every run is one
ngspice thread, and eight ran at a time on eight cores, so a run's wall time is
close to its CPU time. Run alone at tt, ss_cold and ss_hot, one `selftest` run
took 6.2 to 7.5 CPU-minutes, which is over the 3 CPU-minute budget. That item is
open, and the design notes record what was tried.

| bench | runs | minutes per run | longest run | minutes in all |
|---|---|---|---|---|
| sp | 5 | 0.01 | 0.02 | 0.1 |
| noise | 5 | 0.01 | 0.01 | 0.0 |
| iip3 | 1 | 0.11 | 0.11 | 0.1 |
| strike | 5 | 0.07 | 0.09 | 0.4 |
| startup | 5 | 0.07 | 0.07 | 0.3 |
| biasloop | 5 | 0.01 | 0.01 | 0.0 |
| atest | 35 | 0.02 | 0.03 | 0.7 |
| soa | 5 | 2.16 | 2.72 | 10.8 |
| power | 1 | 2.58 | 2.58 | 2.6 |
| pdcurrent | 1 | 2.68 | 2.68 | 2.7 |
| selftest | 10 | 8.33 | 8.70 | 83.3 |
| selftest_faults | 10 | 3.94 | 4.18 | 39.4 |
| planted tap fault (selftest at tt) | 1 | 7.3 | 7.3 | 7.3 |


## Documents

- `doc/design_review.rst`: the faults found in the plan, their fixes and the runs
  that cover them.
- `doc/design_notes.rst`: the failures met while building the design, with their
  causes and fixes.
