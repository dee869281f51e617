# tisane-ring

Tisane-ring is a clock multiplier for the forwarded clock of a die-to-die link on an ASAP7 chiplet.
It multiplies a 300 MHz reference by 12, 14 or 16 to 3.6, 4.2 or 4.8 GHz and delivers eight phases
45 degrees apart and a 50 % transmit clock, from 0.7 V ±5 % over -40 to 125 C. The oscillator is a
four-stage differential multipath ring in a wideband charge-pump PLL, carried from a 65 nm design to
ASAP7 FinFETs. This is a pre-layout design on the kit's predictive models, written as hand-made
SPICE.

```
ref_clk ─► BUF ─► PFD ─up/dn─► charge pump ─► loop filter ─vctrl─┬─► tune converter ─vtune─► multipath ring
                   ▲            (follower on dummy)   ▲          └─► re-centering path ─vslow─┐   (4 stages, 8 bands)
                   │                          search voltage                                  ▼        │ 8 taps
                   │                             bias: beta multiplier (pump) and tail reference ─► tail line
                   │                                                            ├─► 8 phase buffers ─► phase[7:0]
                   │                                                            ├─► transmit buffer ─► tx_clk
                   └── counter ÷6/7/8 ◄── TSPC ÷2 ◄── divider's buffer ◄────────┘   (two opposed copies a stage)
```

The ring holds lock over temperature and supply after one calibration: its tails come from a
threshold-referenced current that falls as the ring's load speeds up, and a slow re-centering
path integrates vctrl's distance from mid-window into the tail current (datasheet, Drift while
locked).

## Results

Every figure below is from the schematic (no layout exists yet), and each table names its run.
The tables marked as CI figures come from a whole `bash .ci/run` of commit 334a144 on a clean
clone with an empty HOME: 79 minutes of wall time, and 280 CPU minutes summed over the CPU figures
that the benches print, on a machine of 8 cores that other runs shared at the time. A second whole
run, of commit b9a1ef4 with the flow bench and the layout fault added, gave the same figures to the
last digit, 104 minutes of wall time and 321 CPU minutes, with more runs sharing the machine. Both
verdicts were SIGNOFF OPEN, with every failing row and fault on the pending list. The CPU minutes
are well over the 150 that CI should stay under (see the end of this section).

Ring bench (CI figures, one run a corner, eight bands by five control voltages, the oscillator
with its bias block and the core's phase-buffer loads, vslow at mid-window):

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| lowest frequency of band 0 (GHz) | at most 3.6 | 2.56 | 2.10 | 3.12 |
| highest frequency of band 7 (GHz) | at least 4.8 | 6.65 | 5.11 | 8.33 |
| least overlap of adjacent bands (%) | at least 10 | 26.8 | 32.3 | 27.5 |
| Kvco at 10, 50, 90 % of the window, band nearest 4.8 GHz (GHz/V) | design figure | 3.40, 3.61, 2.45 (band 4) | 3.48, 3.89, 3.01 (band 7) | 3.27, 3.47, 1.81 (band 2) |
| ring power at 4.8 GHz, with bias, tune converter and re-centering path (mW) | design figure | 1.29 | 0.97 | 1.57 |
| nominal tap spacing error (ps) | design figure | 0.59 | 1.15 | 0.15 |
| CPU seconds | design figure | 462 | 459 | 491 |

Drift bench (CI figures; calibration at -40, 25 and 125 C and 0.665 and 0.735 V at the corner's
process and passives, then every other of those conditions, 3.6, 4.2 and 4.8 GHz):

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| least distance of the lock point from 0.2 V and vdd - 0.2 V (mV) | at least 0 | 112.6 | 112.4 | 114.8 |
| frequency change over temperature at a fixed code and vctrl (%) | design figure | 7.4 | 12.3 | 3.7 |
| CPU seconds | design figure | 528 | 516 | 353 |

Phases bench (CI figures; band and vctrl of 4.8 GHz, nominal run and 20 mismatch seeds with
delvtrand of 20 mV over the root of the fin count on every IP transistor, each run retuned to
4.8 GHz):

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| worst adjacent spacing error of the eight phases (ps) | at most 3 | 4.68 (pending) | 4.14 (pending) | 5.99 (pending) |
| lowest duty cycle, eight phases and tx_clk (%) | at least 48 | 48.70 | 48.05 | 49.01 |
| highest duty cycle, eight phases and tx_clk (%) | at most 52 | 52.37 (pending) | 51.90 | 53.03 (pending) |
| nominal spacing error (ps) | design figure | 0.024 | 0.019 | 0.17 |
| spacing error σ over the seeds (ps) | design figure | 1.57 | 1.50 | 2.30 |
| CPU seconds | design figure | 477 | 454 | 508 |

Divider bench (CI figures; phase-buffer copy, divide-by-2, counter and the detector's input, five
frequencies from band 0's lowest to 10 % above band 7's highest; every ratio at the top, N = 12
below it):

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| points that miscount | 0 | 0 | 0 | 0 |
| frequencies swept (GHz) | design figure | 2.56 to 7.31 | 2.10 to 5.63 | 3.12 to 9.17 |
| CPU seconds | design figure | 128 | 139 | 172 |

Loop bench (CI figures; two-run form at every corner, N = 16, 4.8 GHz, then the loop model on the
same stimulus):

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| largest phase error, last 10 cycles of the settling run (ps) | design figure | 5.12 | 6.06 | 3.02 |
| largest phase error, 10 held cycles on transistors (ps) | design figure | 5.06 | 5.64 | 3.35 |
| lock_error_ps, the larger of the two (ps) | at most 10 | 5.12 | 6.06 | 3.35 |
| correction sign after a 50 ps reference step | 1 | 1 | 1 | 1 |
| reference spur at 4.8 GHz (dBc) | at most -32 | -67.4 | -70.4 | -68.6 |
| supply power, held cycles (mW) | at most 20 at tt | 2.74 | 2.27 | 3.48 |
| model against the held cycles after the phase step (%) | at most 20 | 7.5 | 2.9 | 2.4 |
| model against the settling run after the frequency step (%) | at most 20 | 8.8 | 17.3 | 10.3 |
| band, lock vctrl (V) | design figure | 5, 0.246 | 7, 0.370 | 2, 0.377 |
| first free-running pass from the ring bench's preset (ppm); passes | design figure | -1955; 2 | -1080; 2 | -2415; 2 |
| CPU seconds (settling run, passes, held run, all) | design figure | 571, 141, 1062, 2000 | 568, 122, 933, 1844 | 566, 242, 1687, 2731 |

Ring noise (CI figures, the noise step inside the model bench; estimates from 20 charge kicks
for the ISF and .noise at 16 bias points of the cycle, free-running ring at 4.8 GHz, no loop):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| phase noise at 100 kHz, 1 MHz, 10 MHz (dBc/Hz) | -37.4, -68.3, -92.6 | -36.8, -68.2, -90.5 | -38.7, -67.5, -94.5 |
| at 1 MHz: thermal, flicker, tail legs, bias and tail line (dBc/Hz) | -81.6, -92.8, -94.4, -68.5 | -79.3, -92.9, -95.7, -68.5 | -83.2, -94.6, -94.7, -67.6 |
| CPU seconds | 170 | 159 | 186 |

Model bench (CI figures; model figures from block parameters measured at the corner. `make
model-cases` ran the same script by hand on this version and wrote the measured loops in
`tests/cases/`; it gave the same figures, except a lock time of 1.20 µs at ss_hot):

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| least closed-loop bandwidth (MHz) | at least 10 | 11.05 | 15.33 | 8.31 (pending) |
| greatest closed-loop bandwidth (MHz) | at most 25 | 25.01 (pending) | 26.45 (pending) | 21.38 |
| least phase margin (degrees) | at least 50 | 55.7 | 51.6 | 40.7 (pending) |
| jitter, 100 kHz to 150 MHz, worst ratio (ps) | at most 4 (stretch 3) | 5.63 (pending) | 6.47 (pending) | 4.40 (pending) |
| jitter from the ring, the pump, the filter resistor (ps) | design figure | 5.61, 0.44, 0.37 | 6.43, 0.48, 0.55 | 4.36, 0.45, 0.36 |
| lock time from reset, band search included (µs) | at most 2 | 1.20 | 1.20 | 1.13 |
| Kvco over the bands and 10 to 90 % of the window (GHz/V) | design figure | 1.77 to 4.13 | 2.26 to 4.05 | 1.36 to 4.13 |
| pump current at icp = 1 over the window and 20 seeds (µA) | design figure | 63.3 to 74.7 | 55.3 to 61.2 | 63.6 to 80.3 |
| pump up against down over 20 seeds, σ (%) | design figure | 3.2 | 2.6 | 4.3 |
| lock sampler window (ps) | design figure | ±155 | ±143 | ±151 |
| CPU seconds, whole bench | design figure | 651 | 616 | 695 |

The jitter is an estimate from the ISF and .noise of the free-running ring, the pump's .noise and
the resistor's thermal noise, shaped by the loop; reference and divider noise are not modelled.

Each lock-time run lasts 10 µs. A loop that has not locked by then reads as 10 µs, and the bench
prints how many runs did not lock (lock_runs_unlocked).

The tables above predate the present tune converter (datasheet, Operation). The tables below are
hand runs of `signoff sim signoff/tisane.toml BENCH --corner X`, one corner at a time, on the
commits they name. The loop bench was not rerun on this converter, and the measured loops in
`tests/cases/` were not remade.

Ring bench with the present tune converter (hand runs, commit 96382d6). Its power figure is taken in
the hold, as the band search sees the ring, so it includes the precharge current of the tune path
(about 0.84, 0.55 and 1.2 mW at tt, ss_hot and ff_cold, from operating points), which stops in
lock:

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| lowest frequency of band 0 (GHz) | at most 3.6 | 2.54 | 2.16 | 3.11 |
| highest frequency of band 7 (GHz) | at least 4.8 | 6.72 | 5.39 | 8.43 |
| least overlap of adjacent bands (%) | at least 10 | 33.2 | 39.8 | 32.3 |
| Kvco at 10, 50, 90 % of the window, band nearest 4.8 GHz (GHz/V) | design figure | 3.71, 3.64, 3.38 (band 4) | 4.26, 4.22, 3.86 (band 7) | 3.37, 3.30, 3.03 (band 2) |
| Kvco flatness, worst of every band from 10 to 90 % of the window (%) | design figure | 8.4 | 8.4 | 9.3 |
| pole of the tune path, band 7, lowest over the window (MHz) | design figure | 2537 | 1501 | 3613 |
| supply pushing at the band and vctrl of 4.8 GHz (MHz/mV) | design figure | 0.013 | 0.006 | -0.089 |
| ring power at 4.8 GHz in the hold (mW) | design figure | 2.26 | 1.57 | 3.01 |
| nominal tap spacing error (ps) | design figure | 0.59 | 1.13 | 0.16 |
| CPU seconds | design figure | 189 | 164 | 200 |

Model bench with the present tune converter (hand runs, commit 820326f, which adds the pump table
by band and the tune path's pole, taken from the ring bench, to the model):

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| least closed-loop bandwidth (MHz) | at least 10 | 15.14 | 18.95 | 12.46 |
| greatest closed-loop bandwidth (MHz) | at most 25 | 24.76 | 26.78 (missed) | 19.87 |
| least phase margin (degrees) | at least 50 | 55.5 | 50.9 | 51.1 |
| jitter, 100 kHz to 150 MHz, worst ratio (ps) | at most 4 (stretch 3) | 2.44 | 2.97 | 2.32 |
| jitter from the ring, the pump, the filter resistor (ps) | design figure | 2.36, 0.47, 0.41 | 2.86, 0.51, 0.58 | 2.25, 0.44, 0.35 |
| ring phase noise at 100 kHz, 1 MHz, 10 MHz (dBc/Hz) | design figure | -37.4, -70.6, -99.9 | -36.8, -71.5, -97.5 | -38.7, -68.7, -101.2 |
| lock time from reset, band search included (µs) | at most 2 | 1.17 | 1.28 | 1.14 |
| Kvco over the bands and 10 to 90 % of the window (GHz/V) | design figure | 2.44 to 4.07 | 2.93 to 4.31 | 2.26 to 3.80 |
| loop gain over its design point, least and greatest | design figure | 1.04, 1.40 | 1.27, 1.61 | 0.95, 1.11 |
| CPU seconds, whole bench | design figure | 257 | 234 | 285 |

The greatest bandwidth at ss_hot (N = 12, band 4) is over its limit because the pump table was set
on the earlier converter's gain. Lowering Kvco everywhere by raising the pair's degeneration to
2.25 kΩ brought it to 25.5 MHz, but took the jitter at ss_hot to 3.00 ps and the margin at ff_cold
to 50.2 degrees, so the degeneration stays at 2.1 kΩ and the table is where this is to be closed.

Drift bench with the present tune converter (hand runs; tt on commit b93164e, the same circuit,
and the other corners on 96382d6):

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| least distance of the lock point from 0.2 V and vdd - 0.2 V (mV) | at least 0 | 112.2 | 111.5 | 113.9 |
| frequency change over temperature at a fixed code and vctrl (%) | design figure | 4.4 | 9.2 | 6.8 |
| CPU seconds | design figure | 215 | 182 | 128 |

Phases bench with the present tune converter (hand runs, commit f8d81b9, the three corners in one
`signoff sim signoff/tisane.toml phases --corner tt,ss_hot,ff_cold -j 3`). Its mismatch draws cover
the ring, the buffers and the divider, and leave the bias block, tune converter and re-centering
path nominal, because in the hold their offsets reach every tail within a run (Design failures,
Mismatch runs drifted from their tuned frequency):

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| worst adjacent spacing error of the eight phases (ps) | at most 3 | 4.63 (missed) | 4.08 (missed) | 5.98 (missed) |
| lowest duty cycle, eight phases and tx_clk (%) | at least 48 | 48.72 | 48.06 | 49.04 |
| highest duty cycle, eight phases and tx_clk (%) | at most 52 | 52.35 (missed) | 51.89 | 53.06 (missed) |
| nominal spacing error (ps) | design figure | 0.050 | 0.018 | 0.150 |
| spacing error σ over the seeds (ps) | design figure | 1.53 | 1.48 | 2.25 |
| nominal run at the shared step's band and vctrl (GHz) | within 0.5 % of 4.8 | 4.804 (band 5) | 4.798 (band 7) | 4.801 (band 2) |
| retuned runs (GHz) | design figure | 4.793 to 4.804 | 4.796 to 4.803 | 4.791 to 4.808 |
| CPU seconds | design figure | 173 | 162 | 183 |

At tt on commit 78d6125, the noise bench's ring ran at 4.810 GHz and gave -36.5, -69.8 and
-99.9 dBc/Hz at 100 kHz, 1 MHz and 10 MHz (67 CPU seconds). The drift bench gave a margin of
112.8 mV and a change of 4.4 % over temperature, with its worst lock point at 4.199 GHz for
4.2 GHz (181 CPU seconds). The divider bench miscounted at no point from 2.54 to 7.39 GHz
(46 CPU seconds). The other corners of these three benches were not run on this commit.
`bash benches/phase_loads.sh tt` on commit f8d81b9 gave a worst spacing error of 0.003, 6.02,
0.24 and 0.004 ps with no extra loads, with the divider and transmit copies alone, with one copy
a stage and as built, with the as-built case at 4.808 GHz (164 CPU seconds). It was not run at
the other corners.

Logic bench (CI figures; `tisane-logic-bench` on the three measured loops above and the synthetic
tables, with the Icarus reset test alongside it):

| figure | limit | result |
|---|---|---|
| failed checks | 0 | 0 of 96 cases |
| unknown output bits after reset | 0 | 0 over 200 cycles |
| least spare of the lock point from the window's edges, band-edge sweep (% of the window) | design figure | 19.4 tt, 12.9 ss_hot, 23.9 ff_cold |
| CPU seconds | design figure | 36 |

Flow bench (CI figures of the second run; the control logic
through the kit's stock OpenROAD flow with the project's `flow/config.mk` and constraints, timed
after routing with the parasitics the flow extracts, one corner a session, 5 % derate early and
late):

| figure | limit | result |
|---|---|---|
| routing and DRC violations after detailed routing | 0 | 0 |
| derate, early and late (%) | at least 5 | 5 |
| worst setup and hold slack at the slow corner (ns) | at least 0 | 0.590 and 0.054 |
| worst setup and hold slack at the fast corner (ns) | at least 0 | 0.719 and 0.020 |
| die and core (µm) | design figure | 20 by 20, 17.84 by 17.84 |
| cells after synthesis; instances after the flow, and with fill | design figure | 667 (121 flops); 999, 2575 |
| CPU seconds | design figure | 764 |

The routed logic is drawn in `doc/plots/logic_layout.png` (metal layers only).

Recorded runs outside CI:

| run | figure | result |
|---|---|---|
| `make hold-start` (review finding R3), before this version's ring | average vctrl error over the first count window, from 0 V and from vdd | tt: -0.0002 and +0.0007 mV; ss_hot: -0.012 and +0.039 mV; a quarter count is 6.5 mV |
| `make phase-loads` (R4, R18), this version, nominal, ring at the band and vctrl of 4.8 GHz as built | worst adjacent spacing error with no extra loads, with the divider and transmit copies alone, with one copy a stage, and as built with two opposed copies | tt: 0.007, 6.19, 0.22 and 0.004 ps; ss_hot: 0.011, 5.23, 0.22 and 0.015 ps; ff_cold: 0.001, 6.66, 0.27 and 0.001 ps |
| `make loop-timing` (R8), first ring | CPU time of 20 ns of the whole transistor loop at tt, one thread | 194 s for 10,103 steps; 420 ns scales to about 68 minutes |
| `make loop-full` at tt, this version | whole transistor loop, band 5, 125 reference cycles: 50 ps phase step at cycle 4, 0.25 % frequency step at cycle 64; largest phase error over the last ten cycles; model against it | 32.5 ps, against 10 for lock_error (not met; the re-centering path slews, review finding R31); model against the phase step 21.1 % and against the frequency step 31.9 %, with the model's slow path off as in the two-run form; 125 CPU minutes |
| re-centering path, hand DC run over 20 seeds at tt | transconductor balance offset | 9.4 mV σ, worst -33 mV |
| re-centering path, hand transient at ss, -40 C, 0.665 V | vslow within 8 mV of mid-window after vc_hold rises, from 0 V and from vdd | 54 and 66 ns; 2 mV left at the end |
| `signoff sim signoff/tisane.toml model` with the Kvco seeds, commit 4ef6fcf at tt and ff_cold, eded21b at ss_hot | kvco_scale over 20 seeds, band nearest 4.8 GHz and band nearest 3.6 GHz; least and greatest bandwidth and least margin with table kvco_seeds, and without it (the same parameter file without the table); CPU seconds of the Kvco step | tt: 0.76 to 1.20 (band 4) and 0.81 to 1.22 (band 1); 8.60, 30.86 MHz and 53.0 degrees, against 11.05, 25.01 MHz and 55.7 degrees; 133 s. ff_cold: 0.78 to 1.23 (band 2) and 0.80 to 1.26 (band 0); 7.01, 27.70 MHz and 33.4 degrees, against 8.31, 21.38 MHz and 40.7 degrees; 129 s. ss_hot: 0.78 to 1.17 (band 7) and 0.77 to 1.14 (band 4); 11.50, 30.28 MHz and 48.5 degrees, against 15.33, 26.45 MHz and 51.6 degrees; 116 s |

In the phase-loads run the cases with fewer loads run faster (5.5 to 6.6 GHz), because the ring
sits at the band and control voltage of 4.8 GHz as built.

The Kvco step draws on the tail reference too, and over the same 20 seeds the ring's frequency at
the nominal's band and vctrl ranges from 0.47 to 1.55 times nominal at tt, from 0.56 to 1.48 at
ss_hot and from 0.41 to 1.62 at ff_cold. Such a part would lock in another band, where the table, taken at the nominal's band
and vctrl, is an estimate. Seeds under two thirds of the nominal frequency need the longer second
run (3 of the 84 points at tt, 2 at ss_hot, 4 at ff_cold).

Doubled wire loads (`make wire-loads`) and the crossings of the ranges (`make crossings`), first
runs on this version, outside CI. Both were paused part way to keep the CI rehearsal's machine
free. The benches that ran past their time limits while paused were run again alone with the same
`signoff sim` settings, and those results are in the table.

| run | ring | divider | phases | drift | model | loop |
|---|---|---|---|---|---|---|
| wire = 2, tt | 2.51 to 6.55 GHz, overlap 26.3 % | 0 miscounts | 4.56 ps; duty 48.7 to 52.4 % (high side missed) | 113.0 mV | stopped: the lock sampler's bench found early and late both high after a pulse at zero phase error | lock_error 4.67 ps, spur -65.8 dBc, 2.82 mW, model agreement 4.6 and 9.5 % |
| wire = 2, ss_hot | 2.06 to 5.03 GHz, overlap 32.0 % | 0 miscounts | stopped: a mismatch seed reaches 4.8 GHz in no band | 109.4 mV | stopped: the detector's reset-pulse step found no up and dn pulse in each of two cycles | stopped, as the model |
| wire = 2, ff_cold | 3.07 to 8.24 GHz, overlap 27.0 % | 0 miscounts | 6.01 ps; duty 49.0 to 53.1 % (high side missed) | 114.2 mV | stopped, as at tt | lock_error 8.19 ps, spur -61.7 dBc, 3.55 mW, model agreement 10.5 and 8.9 % |
| ss, -40 C, 0.665 V | 2.30 to 5.49 GHz, overlap 7.0 % (missed) | 0 miscounts | 4.11 ps; duty 48.8 to 52.5 % (high side missed) | not run | stopped, as at tt with wire = 2 | not run |
| ff, 125 C, 0.665 V | 3.21 to 7.67 GHz, overlap 32.3 % | 0 miscounts | 6.78 ps; duty 47.8 to 53.1 % (both sides missed) | not run | bandwidth 17.1 to 30.1 MHz (high missed), margin 54.6°, jitter 5.3 ps, lock 1.12 µs | not run |
| ff with R and C at +20 % | 2.12 to 5.77 GHz, overlap 32.5 % | 0 miscounts | 5.37 ps; duty 48.6 to 52.9 % (high side missed) | not run | bandwidth 6.7 to 19.6 MHz (low missed), margin 55.9°, jitter 5.8 ps, lock 1.19 µs | not run |
| ss with R and C at -20 % | 3.04 to 7.06 GHz, overlap 26.3 % | 0 miscounts | 4.88 ps; duty 48.1 to 52.2 % (high side missed) | not run | bandwidth 10.7 to 18.2 MHz, margin 49.5° (missed), jitter 6.7 ps, lock 1.22 µs | not run |

Phase spacing and jitter miss their limits everywhere, as at the corners. The new failures are the
band overlap at ss, -40 C and 0.665 V (7.0 % against 10), the lock sampler at ss and -40 C and with
doubled wire loads, the detector's reset-pulse measurement
at ss_hot with doubled wire loads, a mismatch seed out of range at ss_hot with doubled wire loads,
the duty cycle's low side at ff, 125 C and 0.665 V, and the bandwidth and margin at the passives'
opposite spread. None of these is mended yet.

Planted faults (`tests/faults/`, each applied by signoff to a copy of the project in CI):

| fault | row that must catch it | seen |
|---|---|---|
| divider_decode_swap: one decode inverter of the counter takes the wrong ratio bit, so 14 and 16 swap | divider_count | caught in CI: 2 points miscount at every corner |
| logic_missing_reset: the ratio register without its asynchronous reset | logic_reset | caught in CI: 1600 unknown bits |
| pump_reference_tenth: the pump's reference mirror drawn with 17 fins for 174 | lock_time | caught in CI: no run locks within 10 µs at any corner |
| pump_segment_half: the pump's second segment drawn at half its fins | bandwidth_low | 9.03 MHz against 11.08 at tt, `signoff sim` on a patched copy; cannot count as caught while the row fails at ff_cold without it (pending) |
| ref_clock_in_ns: the reference clock's period written in ns in the logic's constraints | setup_slack_slow | caught in CI: setup slack -1.88 ns at the slow corner |

Rows that are not met or not built yet are listed, with their reasons and figures, in
`signoff/pending`, which CI prints.

CPU of the second whole run, by bench, summed over the corners (minutes, as the benches print it;
`.ci/run` prints the same list at its end):

| bench | clean runs | fault runs | total |
|---|---|---|---|
| loop | 116 | | 116 |
| model | 34 | 54 (two faults, three corners each) | 88 |
| ring, phases, drift | 24, 25, 24 | | 73 |
| divider | 8 | 7 | 15 |
| flow | 13 | 15 | 27 |
| logic | 1 | 1 | 2 |

The machine also ran other long simulations at the time, which inflates these figures by about a
third against a run alone (the model bench took 476 CPU seconds at tt alone against 673 here). Even
so the whole run is near 220 CPU minutes, against 150, and on two cores its wall time could come
close to CI's limit. The loop bench and the model bench, run nine times, are where it must come
down.

The loop bench has since come down. Its transistor run takes 2 ps steps at every corner (the 1 ps
step at ff_cold was forced by the receivers' bare outputs, see design failures), and the first
free-running pass now lands within the tolerance at ss_hot and ff_cold. Each corner was run once
with `signoff sim signoff/tisane.toml loop --corner CORNER` on a shared machine, so CPU seconds
from different runs compare only roughly. The ff_cold run is of 3a14baa, which differs from this
version only in not trying its operating point settings on a short run first (it took the first
of them).

| loop bench CPU seconds | tt | ss_hot | ff_cold |
|---|---|---|---|
| CI run of 334a144, a loaded machine (settling run, passes, held run, all) | 571, 141, 1062, 2000 | 568, 122, 933, 1844 | 566, 242, 1687, 2731 |
| 5574704, same day as below (ring, settling run, passes, held run, model, all) | not run | not run | 69, 224, 90, 720, 37, 1142 |
| this version (ring, step gain, settling run, passes, held run, model, all) | 46, 20, 179, 103, 397, 36, 782 | 50, 17, 200, 0, 415, 30, 712 | 50, 20, 176, 0, 418, 41, 706 |
| first free-running pass (ppm); passes, this version | 210; 2 | -61; 1 | -53; 1 |

## Running it

The project needs `signoff`, the sign-off command installed on these machines. Its last line is
its verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list.

| command | what it does |
|---|---|
| `make loop` | the main job: the loop bench at the typical corner, printing its figures (about 20 CPU minutes) |
| `make test` | builds the measurement code, the loop model and the Verilated logic, runs their tests and the logic's directed Icarus test; CI calls this |
| `make flow` | takes the logic through the stock OpenROAD flow into `build/flow` and prints its slack; `make logic-layout` then draws `doc/plots/logic_layout.png` |
| `make model-cases` | reruns the model bench at every corner outside signoff and rewrites the measured loops in `tests/cases/` that the logic bench reads |

Other targets: `make ring CORNER=ss_hot` (ring bench at one corner), `make bench BENCH=drift
CORNER=ss_hot` (any bench at one corner), `make signoff` (the whole
configuration), `make hold-start`, `make phase-loads`, `make loop-timing` and `make loop-full`
(recorded runs, below). `bash .ci/run` is the CI job: it installs what it needs, runs `make test`
and then `signoff run` on every configuration in `signoff/`.

The kit is found under `$PDK_ROOT/asap7`. ngspice 45 loads the kit's BSIM-CMG model through OSDI.
The logic's benches need Verilator 5 (through its CMake package) and Icarus Verilog 13, both
installed on these machines.

## How the loop is verified

A full transistor loop cannot settle within the time a corner allows, so the loop bench uses two
runs at every corner, as the specification permits.

- The band comes from a three-step search emulated on the oscillator with the ring bench's loads
  (three bands at the search voltage, then the chosen band's curve at seven points), and the lock
  point from a cubic through the curve. This step (`benches/lib/operating_point.sh`) solves one
  operating point and uses short runs. The phases, noise and phase-loads benches, which need no
  curve, take the same band from it and reach vctrl by secant steps from the search's own point
  in that band. They, and the drift, divider and model benches, print the frequency
  that their own run reached (`f_reached_ghz`) and fail when it is more than 0.5 % from target.
  Both runs of the loop bench start from a solved state of the core's analog blocks at that
  point, with vslow where the hold leaves it (the re-centering path's preset divider, as in the
  ring bench).
- The settling run has the detector, pump, follower, loop filter, search voltage and bias as
  transistors, and a behavioural oscillator and divider (a phase integrator) through all seven
  points of the curve. It takes a 50 ps reference phase step after 3 cycles and a 0.25 %
  frequency step 20 cycles later, runs 60 more cycles, and reports the largest phase error over
  its last ten reference cycles.
- The transistor run has every block as transistors, in one ngspice session a pass, at a 2 ps
  step. Its operating point is solved with the analog nodes held at that state and the divider
  and detector held in a start state, so that no node starts out of step with the devices'
  internal nodes. Where neither gmin nor source stepping reaches that solution without a
  singular-matrix warning (ss_hot today), the run starts from `uic` instead. The first pass
  starts from the curve's lock point corrected for the step: the
  ring bench runs at 3 ps, and trap integration runs a ring slower at a longer step (about
  870 ppm at ff_cold), so a 2.2 ns run of the oscillator with its loads at both steps gives the
  ratio. The core runs free with the pump off to 7.5 ns and its frequency is measured over the
  last 2 ns. The session
  then pauses, places the reference edges on the divider's, turns the pump on and resumes for ten
  held cycles (count, phase error, spur and power) and a 50 ps reference phase step that shows the
  correction's sign. A pass more than 200 ppm from 4.8 GHz stops at the pause and the next starts
  from a corrected vctrl. The bench prints the first pass's offset and the number of passes.

Twenty nanoseconds of the whole transistor loop took 194 s of CPU at tt on one thread
(`make loop-timing`), so the 420 ns settling run would take about 68 minutes a corner, over the
30 minutes allowed. The two-run form therefore serves at every corner, and the whole transistor
settling run stays a make target at tt (`make loop-full`).

The loop bench then runs the loop model on its own stimulus. The model takes the chosen band's
seven points and the blocks measured again at the corner (`benches/model_blocks.sh`), starts in
lock on its own curve, and is compared with the settling run after the frequency step and with
the held cycles after the phase step. Each agreement figure is the RMS difference of the two
phase-error responses over the transistor response's peak, with each response taken from its own
pre-step mean.

The model bench measures what the model takes at the corner (every band's tuning curve with the
bias block, Kvco over 20 mismatch seeds of the tune path in the bands nearest 4.8 and 3.6 GHz, the
ring's phase noise from the ISF and .noise, pump currents over the window and over 20 mismatch
seeds, pump noise, leakage onto vctrl, the detector's reset pulse, the divider's delay,
the re-centering path and the lock sampler's window) and runs `tisane-model figures`. The logic
bench runs once: `tisane-logic-bench` closes the Verilated logic around the model on each
corner's measured loop from `tests/cases/` and on synthetic tables for the edge cases, and an
Icarus test counts unknown outputs after reset.

The loop was first closed with every block behavioural (an XSPICE detector, an ideal pump and the
phase integrator) at tt. The filter and search voltage, then bias, pump and follower, then the
detector were swapped for transistors in the settling run, and the ring, buffers and dividers in
the transistor run, with the loop locked at each step.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file; `pll_core.sp` is the analog top; `behavioural/` holds the fitted oscillator |
| `benches/` | the command benches (`ring.sh`, `loop.sh`), recorded runs and block testbenches |
| `rtl/` | the control logic in SystemVerilog |
| `flow/` | the logic's OpenROAD configuration, constraints, flow script and layout picture |
| `model/` | C++ measurement code (`tisane-measure`), the loop model (`tisane-model`), the logic bench (`tisane-logic-bench`) and their ctest tests |
| `tests/` | measured loops and synthetic tables for the logic bench (`cases/`), planted faults (`faults/`) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures, plots |
