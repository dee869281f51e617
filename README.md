# tisane-ring

Tisane-ring is a clock multiplier for the forwarded clock of a die-to-die link on an ASAP7 chiplet.
It multiplies a 300 MHz reference by 12, 14 or 16 to 3.6, 4.2 or 4.8 GHz and delivers eight phases
45 degrees apart and a 50 % transmit clock, from 0.7 V ±5 % over -40 to 125 C. The oscillator is a
four-stage differential multipath ring in a wideband charge-pump PLL, carried from a 65 nm design to
ASAP7 FinFETs. This is a pre-layout design on the kit's predictive models, written as hand-made
SPICE.

```
ref_clk ─► IN ──► PFD ─up/dn─► charge pump ─► loop filter ─vctrl─┬─► tune converter ─vtune─► multipath ring
                   ▲            (follower on dummy)   ▲          └─► re-centering path ─vslow─┐   (4 stages, 8 bands)
                   │                          search voltage                                  ▼        │ 8 taps
                   │                             bias: beta multiplier (pump) and tail reference ─► tail line
                   │                                                            ├─► 8 phase buffers ─► phase[7:0]
                   │                                                            ├─► transmit buffer ─► tx_clk
                   IN ◄─ counter ÷6/7/8 ◄── TSPC ÷2 ◄── divider's buffer ◄─────┘   (two opposed copies a stage)
```

The ring holds lock over temperature and supply after one calibration: its tails come from a
threshold-referenced current that falls as the ring's load speeds up, and a slow re-centering
path integrates vctrl's distance from mid-window into the tail current (datasheet, Drift while
locked). The tune converter compares vctrl with a bypassed mid-window reference, so Kvco stays
within 10 % across the window and the converter adds little noise. The pump's reference copies the
ring cell's unswitched tail legs, mixed with the beta multiplier's current, so the loop gain
follows the part, and a trim table in the logic sets the pump code by band and ratio (datasheet,
Operation and Control). ref_clk and div_clk reach the detector and the lock sampler through
matched input stages (IN) that restore slow edges, so a reference with 30 to 300 ps edges is
taken (datasheet, Operation).

## Results

Every figure below is from the schematic (no layout exists yet), and each table names its run.
The tables marked as CI figures come from a whole `bash .ci/run` of commit 3b162a6 on a clean clone
with an empty HOME: 37 minutes of wall time and 154.9 CPU minutes summed over the figures that
the benches print, on a machine of 8 cores, with its verdict SIGNOFF OPEN. Every failing row is on the
pending list. The whole run was repeated on commit dd6a419, after small changes to the measurement
code, the detector bench and the tests: every row's figure came out the same, in 37 minutes of
wall time and 162.0 CPU minutes (the benches' CPU varies by a few percent with the machine's load),
again SIGNOFF OPEN.

Ring bench (CI figures, one run a corner, eight bands by five control voltages in the hold, as the
band search sees the ring, with the bias block, the tune converter and the core's phase-buffer
loads). The power is taken in the hold too, so it includes the tune path's precharge current, about
0.84, 0.55 and 1.2 mW at tt, ss_hot and ff_cold, and the re-centering path's preset divider,
about 0.33 mW, which both stop in lock:

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| lowest frequency of band 0 (GHz) | at most 3.6 | 2.54 | 2.16 | 3.11 |
| highest frequency of band 7 (GHz) | at least 4.8 | 6.72 | 5.39 | 8.43 |
| least overlap of adjacent bands (%) | at least 10 | 33.2 | 39.8 | 32.3 |
| Kvco at 10, 50, 90 % of the window, band nearest 4.8 GHz (GHz/V) | design figure | 3.71, 3.64, 3.38 (band 4) | 4.26, 4.22, 3.86 (band 7) | 3.37, 3.30, 3.03 (band 2) |
| Kvco flatness, worst of every band from 10 to 90 % of the window (%) | about 10 | 8.4 | 8.4 | 9.3 |
| pole of the tune path, band 7, lowest over the window (MHz) | above about 260 | 2480 | 1470 | 3527 |
| supply pushing at the band and vctrl of 4.8 GHz (MHz/mV) | design figure | 0.049 | 0.021 | -0.052 |
| ring power at 4.8 GHz in the hold (mW) | design figure | 2.67 | 1.87 | 3.55 |
| nominal tap spacing error (ps) | design figure | 0.59 | 1.13 | 0.16 |
| CPU seconds | design figure | 177 | 174 | 190 |

Drift bench (CI figures; calibration at -40, 25 and 125 C and 0.665 and 0.735 V at the corner's
process and passives, then every other of those conditions, 3.6, 4.2 and 4.8 GHz; the worst lock
point is simulated and placed again while it misses its target by more than 0.5 %):

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| least distance of the lock point from 0.2 V and vdd - 0.2 V (mV) | at least 0 | 122.2 | 122.0 | 121.1 |
| frequency change over temperature at a fixed code and vctrl (%) | design figure | 4.2 | 9.1 | 6.8 |
| worst lock point, simulated (GHz, target 4.2) | within 0.5 % | 4.199 | 4.197 | 4.202 |
| CPU seconds | design figure | 174 | 199 | 139 |

Phases bench (CI figures; band and vctrl of 4.8 GHz from the shared step, nominal run and 20
mismatch seeds with delvtrand of 20 mV over the root of the fin count on the ring, the buffers and
the divider, each run retuned to 4.8 GHz; the bias block, tune converter, pump reference and
re-centering path stay nominal, because their offsets move every tail alike and the loop takes
them out):

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| worst adjacent spacing error of the eight phases (ps) | at most 3 | 4.63 (pending) | 4.08 (pending) | 6.01 (pending) |
| lowest duty cycle, eight phases and tx_clk (%) | at least 48 | 48.72 | 48.06 | 49.04 |
| highest duty cycle, eight phases and tx_clk (%) | at most 52 | 52.35 (pending) | 51.89 | 53.06 (pending) |
| nominal spacing error (ps) | design figure | 0.050 | 0.020 | 0.147 |
| spacing error σ over the seeds (ps) | design figure | 1.53 | 1.48 | 2.25 |
| nominal run (GHz) | within 0.5 % of 4.8 | 4.804 | 4.798 | 4.801 |
| CPU seconds | design figure | 168 | 159 | 181 |

Divider bench (CI figures; phase-buffer copy, divide-by-2, counter and the detector's input, five
frequencies from band 0's lowest to 10 % above band 7's highest; every ratio at the top, N = 12
below it):

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| points that miscount | 0 | 0 | 0 | 0 |
| highest frequency driven (GHz) | design figure | 7.39 | 5.93 | 9.27 |
| CPU seconds | design figure | 46 | 49 | 55 |

Detector bench (CI figures; the core's two input stages and the detector, with the pump's and the
sampler's input gates, ref_clk through 200 Ω with 30, 60, 100, 200 and 300 ps edges (20 to 80 %),
div_clk from a kit buffer at -100, -20, +20 and +100 ps, the offset moved every cycle):

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| worst difference of up minus dn width from the pins' offset (ps) | at most 3.5 | 2.17 | 3.51 (pending) | 3.59 (pending) |
| edge that gives it (ps) | design figure | 100 | 100 | 300 |
| both input stages at 30 ps edges (µW) | design figure | 0.78 | 0.92 | 0.98 |
| CPU seconds | design figure | 47 | 51 | 52 |

Loop bench (CI figures; two-run form at every corner, N = 16, 4.8 GHz, at the pump code that the
logic's trim table gives for the band, with the re-centering path released in both runs, then the
loop model with its slow path on the same stimulus):

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| largest phase error, last 10 cycles of the settling run (ps) | design figure | 8.15 | 4.56 | 3.32 |
| largest phase error, 10 held cycles on transistors (ps) | design figure | 7.63 | 3.91 | 3.21 |
| lock_error_ps, the larger of the two (ps) | at most 10 | 8.15 | 4.56 | 3.32 |
| correction sign after a 50 ps reference step | 1 | 1 | 1 | 1 |
| reference spur at 4.8 GHz (dBc) | at most -32 | -75.6 | -86.1 | -80.6 |
| supply power, held cycles (mW) | at most 20 at tt | 3.25 | 2.58 | 4.31 |
| model against the held cycles after the phase step (%) | at most 20 | 4.3 | 3.1 | 3.5 |
| model against the settling run after the frequency step (%) | at most 20 | 14.6 | 19.0 | 9.6 |
| band, pump code, lock vctrl (V) | design figure | 5, 6, 0.240 | 7, 7, 0.325 | 2, 8, 0.373 |
| hand-over offset from the slow path's balance point (mV); re-centering time constant, model (µs) | design figure | -100.2; 27.6 | -3.6; 49.5 | 15.8; 14.3 |
| first free-running pass (ppm); passes | design figure | -11.5; 1 | 12.3; 1 | 23.5; 1 |
| CPU seconds (settling run, released oscillator and passes, held run, all) | design figure | 398, 33, 557, 1016 | 400, 30, 533, 989 | 400, 37, 574, 1040 |

The ring bench takes its curve in the hold, where the precharged tail line and window middle leave
the ring about 0.5 % off its released frequency, so the first pass starts from a run of the released
oscillator with its core loads over the pass's own window, and one pass serves at every corner. The
settling run's fitted oscillator still takes the held curve, so its lock vctrl sits about 6 mV from
the transistor run's. The tt settling run sits 1.8 ps further from lock than with the re-centering
path held, because the path's ramp after the 100 mV hand-over costs that much; at ss_hot and
ff_cold the hand-over offset is small. The ss_hot frequency-step agreement, 19.0 % against 20, has
the least room of the loop rows.

Model bench (CI figures; model figures from block parameters measured at the corner, with Kvco
over 20 mismatch seeds of the tune path, and the pump code that the Verilated logic applies in
each band at each ratio):

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| least closed-loop bandwidth (MHz) | at least 10 | 10.10 | 10.05 | 11.95 |
| greatest closed-loop bandwidth (MHz) | at most 25 | 22.35 | 20.57 | 25.64 (pending) |
| least phase margin (degrees) | at least 50 | 57.1 | 55.9 | 53.5 |
| jitter, 100 kHz to 150 MHz, worst ratio (ps) | at most 4 (stretch 3) | 2.65 | 3.50 | 2.03 |
| jitter from the ring, the pump, the filter resistor (ps) | design figure | 2.54, 0.56, 0.49 | 3.37, 0.65, 0.70 | 1.96, 0.44, 0.31 |
| ring phase noise at 1 MHz, free-running (dBc/Hz) | design figure | -69.8 | -71.5 | -68.6 |
| lock time from reset, band search included (µs); pump seed that set it (0 nominal) | at most 2 | 1.15; 0 | 1.25; 0 | 1.13; 2 |
| Kvco over the bands and 10 to 90 % of the window (GHz/V) | design figure | 2.44 to 4.07 | 2.93 to 4.31 | 2.26 to 3.80 |
| Kvco over 20 seeds, band nearest 4.8 GHz (scale, σ) | design figure | 0.84 to 1.09, 6.8 % (band 4) | 0.82 to 1.07, 7.0 % (band 7) | 0.86 to 1.10, 6.7 % (band 2) |
| pump current over the window and the seeds, at the logic's codes (µA) | design figure | 44.9 to 68.9 | 33.2 to 46.8 | 64.0 to 103.8 |
| loop gain Icp·R·Kvco/N over its design point, least and greatest | design figure | 0.96, 1.12 | 0.95, 1.12 | 1.11, 1.19 |
| least crossover (MHz) | design figure | 6.45 | 6.30 | 7.55 |
| CPU seconds, whole bench | design figure | 406 | 388 | 434 |

The jitter is an estimate from the ISF and .noise of the free-running ring, the pump's .noise and
the resistor's thermal noise, shaped by the loop. The phase buffers, divider, detector and
reference are not modelled and are left out. `doc/plots/phase_noise.png` draws the tt curves by
source. Each lock-time run lasts 10 µs, and a loop that has not locked by then reads as 10 µs
(lock_runs_unlocked counts them; 0 at every corner here). The lock time is the slowest of twelve
runs: both starts at every ratio, with the nominal pump and again with the pump seed of least
current, and lock_time_pump_seed names the seed that set it (0 for the nominal pump).

The two pump faults rerun the model bench. A shorter bench without the noise steps served them
before, but it spent 398, 379 and 448 CPU seconds against 455, 430 and 482 for the whole model
bench, because the tuning curves and the Kvco seeds take most of the time, so it was removed.

Logic bench (CI figures; `tisane-logic-bench` on the three measured loops in `tests/cases/`,
remade by `make model-cases` on this design, and the synthetic tables, with the Icarus reset test
alongside it):

| figure | limit | result |
|---|---|---|
| failed checks | 0 | 0 of 141 cases |
| unknown output bits after reset | 0 | 0 |
| least spare of the lock point from the window's edges, band-edge sweep (% of the window) | design figure | 13.4 tt, 10.5 ss_hot, 10.5 ff_cold |
| CPU seconds | design figure | 18 |

Flow bench (CI figures; the control logic through the kit's stock OpenROAD flow with the project's
`flow/config.mk` and constraints, timed after routing with the parasitics the flow extracts, 5 %
derate early and late):

| figure | limit | result |
|---|---|---|
| routing and DRC violations after detailed routing | 0 | 0 |
| worst setup and hold slack at the slow corner (ns) | at least 0 | 0.588 and 0.059 |
| worst setup and hold slack at the fast corner (ns) | at least 0 | 0.719 and 0.022 |
| CPU seconds | design figure | 258 |

The routed logic is drawn in `doc/plots/logic_layout.png` (metal layers only).

Planted faults (`tests/faults/`, each applied by signoff to a copy of the project in CI):

| fault | row that must catch it | seen in CI |
|---|---|---|
| divider_decode_swap: one decode inverter of the counter takes the wrong ratio bit, so 14 and 16 swap | divider_count | caught: 2 points miscount at every corner |
| logic_missing_reset: the ratio register without its asynchronous reset | logic_reset | caught: 3200 unknown bits, and 79 logic-bench cases fail |
| pump_reference_tenth: the pump's reference mirror drawn with a tenth of its fins | lock_time | caught: none of the 12 lock-time runs locks within 10 µs at any corner |
| pump_segment_half: the pump's largest segment (icp3) drawn at half its fins | bandwidth_low | caught: 6.19 to 7.69 MHz over the corners, against 10.05 to 11.95 clean |
| ref_clock_in_ns: the reference clock's period written in ns in the logic's constraints | setup_slack_slow | caught: setup slack -1.88 ns at the slow corner |

Rows that are not met or not built yet are listed, with their reasons and figures, in
`signoff/pending`, which CI prints.

CPU of the CI run by bench, summed over the corners (minutes, as the benches print it; `.ci/run`
prints the list at its end):

| bench | clean runs | fault runs | total |
|---|---|---|---|
| loop | 50.8 | | 50.8 |
| model | 20.5 | 37.6 (two faults, three corners each) | 58.1 |
| ring, phases, drift | 9.0, 8.5, 8.5 | | 26.0 |
| divider, detector | 2.5, 2.5 | 2.6 | 7.6 |
| flow | 4.3 | 7.5 | 11.8 |
| logic | 0.3 | 0.3 | 0.6 |
| all | 106.8 | 48.1 | 154.9 |

The whole run took 37 minutes of wall time against 90 in the last review, and 154.9 CPU minutes
against 313. The loop bench's first pass now lands at every corner, and the pump faults rerun the
model bench, whose curves and Kvco seeds a shorter bench had to repeat anyway. The settling and
held runs (about 16 CPU minutes a corner) and the pump faults' model runs (38 CPU minutes) are
most of what is left.

Recorded runs outside CI:

| run | figure | result |
|---|---|---|
| `make hold-start` (review finding R3), the first ring | average vctrl error over the first count window, from 0 V and from vdd | tt: -0.0002 and +0.0007 mV; ss_hot: -0.012 and +0.039 mV; a quarter count is 6.5 mV |
| `bash benches/phase_loads.sh tt` (R4, R18), this tune path without the pump reference (commit f8d81b9) | worst adjacent spacing error with no extra loads, with the divider and transmit copies alone, with one copy a stage, and as built with two opposed copies | 0.003, 6.02, 0.24 and 0.004 ps, as built at 4.808 GHz; not run at the other corners on this tune path |
| `make loop-timing` (R8), the first ring | CPU time of 20 ns of the whole transistor loop at tt, one thread | 194 s for 10,103 steps; 420 ns scales to about 68 minutes |
| `make loop-full` at tt, this re-centering path before the input stages (commit 74fd206) | whole transistor loop, band 5, 125 reference cycles: 50 ps phase step at cycle 4, 0.25 % frequency step at cycle 64 | largest phase error of the last 10 cycles 7.08 ps against 10 for lock_error (6.40 ps at the last); model with its slow path on against the phase step 8.5 % and the frequency step 17.6 %, against 20; 42 CPU minutes. On the earlier re-centering path the same run ended at 32.5 ps, and agreed to 21.1 and 31.9 % with the model's slow path off |
| `make tune-start`, this version | cold start with vdd ramped over 1 ns, band 7: worst tune-path node and vslow from their settled values at the first count (107 ns) | vslow 0.46 mV at ss_hot and 0.43 mV at ss, -40 C, 0.665 V (TEMP=-40 VDD=0.665); every node under 0.02 mV at tt and ff_cold |
| gain bench by hand with every trim entry at 8 (tt on commit 3a4c512, ss_hot on 2ffd35b, ff_cold on ca0d7f8) | loop gain over its design point, least and greatest; bandwidth; margin | tt 1.10 to 1.37, 11.97 to 29.00 MHz, 53.6 degrees; ss_hot 1.12 to 1.35, 11.94 to 25.26 MHz, 52.2 degrees; ff_cold 1.18 to 1.27, 12.32 to 29.54 MHz, 50.5 degrees |
| gain bench at ff_cold on a copy of commit 88a71be with pump_segment_half applied | least bandwidth | 7.89 MHz against 12.19 clean |
| `make recenter-balance`, this version | the re-centering path's balance point against vdd/2 over 20 seeds, vslow held at mid-window: nominal, σ, worst | tt -2.7, 16.1, -32.2 mV; ss_hot -9.4, 16.7, -40.5 mV; ff_cold -1.6, 16.0, -31.0 mV; ff at 125 C and 0.735 V -9.0, 16.6, -39.3 mV; ff at 125 C and 0.665 V -8.9, 16.8, -39.7 mV |

In the Kvco step of the model bench (CI run of cb1f046) the tail reference's mismatch moves the
ring's frequency at a fixed band and vctrl from 0.61 to 1.35 times nominal at tt (band 4) over 20
seeds. Such a part
locks in another band, where the Kvco table, taken at the nominal's band and vctrl, is an
estimate. The tail reference is not yet sized for matching (pending, reach_seeds).

Doubled wire loads (`make wire-loads`) and the crossings of the ranges (`make crossings`) were run
once, outside CI, on the earlier tune path, and are not repeated on this design:


| run | ring | divider | phases | drift | model | loop |
|---|---|---|---|---|---|---|
| wire = 2, tt | 2.51 to 6.55 GHz, overlap 26.3 % | 0 miscounts | 4.56 ps; duty 48.7 to 52.4 % (high side missed) | 113.0 mV | stopped: the lock sampler's bench found early and late both high after a pulse at zero phase error | lock_error 4.67 ps, spur -65.8 dBc, 2.82 mW, model agreement 4.6 and 9.5 % |
| wire = 2, ss_hot | 2.06 to 5.03 GHz, overlap 32.0 % | 0 miscounts | stopped: a mismatch seed reaches 4.8 GHz in no band | 109.4 mV | stopped: the detector's reset-pulse step found no up and dn pulse in each of two cycles | stopped, as the model |
| wire = 2, ff_cold | 3.07 to 8.24 GHz, overlap 27.0 % | 0 miscounts | 6.01 ps; duty 49.0 to 53.1 % (high side missed) | 114.2 mV | stopped, as at tt | lock_error 8.19 ps, spur -61.7 dBc, 3.55 mW, model agreement 10.5 and 8.9 % |
| ss, -40 C, 0.665 V | 2.30 to 5.49 GHz, overlap 7.0 % (missed) | 0 miscounts | 4.11 ps; duty 48.8 to 52.5 % (high side missed) | not run | stopped, as at tt with wire = 2 | not run |
| ff, 125 C, 0.665 V | 3.21 to 7.67 GHz, overlap 32.3 % | 0 miscounts | 6.78 ps; duty 47.8 to 53.1 % (both sides missed) | not run | bandwidth 17.1 to 30.1 MHz (high missed), margin 54.6°, jitter 5.3 ps, lock 1.12 µs | not run |
| ff with R and C at +20 % | 2.12 to 5.77 GHz, overlap 32.5 % | 0 miscounts | 5.37 ps; duty 48.6 to 52.9 % (high side missed) | not run | bandwidth 6.7 to 19.6 MHz (low missed), margin 55.9°, jitter 5.8 ps, lock 1.19 µs | not run |
| ss with R and C at -20 % | 3.04 to 7.06 GHz, overlap 26.3 % | 0 miscounts | 4.88 ps; duty 48.1 to 52.2 % (high side missed) | not run | bandwidth 10.7 to 18.2 MHz, margin 49.5° (missed), jitter 6.7 ps, lock 1.22 µs | not run |

On that tune path phase spacing and jitter missed their limits everywhere, as at the corners then. The other failures were the
band overlap at ss, -40 C and 0.665 V (7.0 % against 10), the lock sampler at ss and -40 C and with
doubled wire loads, the detector's reset-pulse measurement
at ss_hot with doubled wire loads, a mismatch seed out of range at ss_hot with doubled wire loads,
the duty cycle's low side at ff, 125 C and 0.665 V, and the bandwidth and margin at the passives'
opposite spread. None of these has been run again on this design.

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
configuration), `make hold-start`, `make tune-start`, `make phase-loads`, `make loop-timing` and
`make loop-full` (recorded runs, above). `make model-cases CORNERS=ss_hot` reruns some corners of
the measured loops alone. `bash .ci/run` is the CI job: it installs what it needs, runs `make test`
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
- The settling run has the detector, pump, follower, loop filter, search voltage, bias, tune
  converter and pump reference as transistors, so the pump's current follows the tail line and
  vctrl as in the core, and a behavioural oscillator and divider (a phase integrator) through all
  seven points of the curve. The re-centering path starts from its preset and is released, and
  the fitted oscillator multiplies the curve by the path's gain at vslow (five points in band 4
  from the model's block step, as a factor of one at the held vslow). The detector sees both
  clocks through the core's input stages. It takes a 50 ps reference phase step
  after 3 cycles and a 0.25 % frequency step 38 cycles later, runs 60 more cycles, and reports the
  largest phase error over its last ten reference cycles.
- Both runs use the pump code that the logic's trim table gives for the band and N = 16, read from
  the Verilated logic (`tisane-model codes`), and the model's runs take the same code.
- The transistor run has every block as transistors, in one ngspice session a pass, at a 2 ps
  step. Its operating point is solved with the analog nodes held at that state and the divider
  and detector held in a start state, so that no node starts out of step with the devices'
  internal nodes. Gmin stepping, then source stepping, is tried on 10 ps of the deck, and the
  run starts from `uic` only where neither reaches a solution. A singular-matrix warning that the
  stepping gets past is not counted as a failure (design failures). The first pass starts from
  a run of the released oscillator with its core loads, from the pass's preset, kick, step and
  window, because the ring bench's curve is taken in the hold, about 0.5 % away. The core runs
  free with the pump off to 7.5 ns and its frequency is measured over the last 2 ns. The session
  then pauses, places the reference edges on the divider's (the reference buffer's delay, the
  settling run's static offset and half the source's edge), turns the pump on and resumes for ten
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
