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
taken (datasheet, Operation). The ring, its tail and tune legs, the tail reference and every buffer
are sized for matching, and each phase buffer's output is blended with the opposite phase's, so the
eight phases keep their spacing and duty over mismatch untrimmed, and every mismatch seed still
finds a band that reaches 3.6 and 4.8 GHz. The hold precharges the tail line and the converter's middle gate from
copies for its first 24 cycles and lets them go 8 cycles before the band count, so the count reads
the released tune path (datasheet, Control). Every bench reads the search voltage from the built
block at its corner.

## Results

Every figure below is from the schematic (no layout exists yet), and each table names its run.
The tables marked as CI figures come from a whole `bash .ci/run` of commit db198bd on a clean clone
with an empty HOME: 53 minutes of wall time, with four loop benches of the crossings running beside
it at low priority, and 265.2 CPU minutes summed over the figures that the benches print, on a
machine of 8 cores. Its verdict was SIGNOFF PASS, with 30 of 30 rows and 5 of 5 planted faults.
The crossings below are outside CI, and their misses are on the pending list.

Ring bench (CI figures, one run a corner, eight bands by five control voltages with vc_hold high
and precharge low, as the band count sees the ring, with the bias block, the tune converter and
the core's phase-buffer loads). The power is taken in that state too, so it includes the
re-centering path's preset divider, which stops in lock:

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| lowest frequency of band 0 (GHz) | at most 3.6 | 2.409 | 2.171 | 2.876 |
| highest frequency of band 7 (GHz) | at least 4.8 | 6.897 | 5.718 | 8.517 |
| least overlap of adjacent bands (%) | at least 10 | 34.87 | 38.70 | 35.29 |
| Kvco at 10, 50, 90 % of the window, band nearest 4.8 GHz (GHz/V) | design figure | 4.01, 3.91, 3.60 (band 4) | 4.30, 4.24, 3.89 (band 6) | 3.64, 3.53, 3.22 (band 2) |
| Kvco flatness, worst of every band from 10 to 90 % of the window (%) | about 10 | 8.9 | 9.0 | 9.6 |
| pole of the tune path, band 7, lowest over the window (MHz) | above about 260 | 1686 | 1115 | 2207 |
| supply pushing at the band and vctrl of 4.8 GHz (MHz/mV) | design figure | -0.82 | -0.65 | -0.80 |
| ring power at 4.8 GHz in the count's state (mW) | design figure | 5.80 | 4.24 | 7.38 |
| nominal tap spacing error (ps) | design figure | 0.21 | 0.34 | 0.11 |
| CPU seconds | design figure | 261 | 265 | 279 |

Drift bench (CI figures; calibration at -40, 25 and 125 C and 0.665 and 0.735 V at the corner's
process and passives, then every other of those conditions, 3.6, 4.2 and 4.8 GHz; the worst lock
point is simulated and placed again while it misses its target by more than 0.5 %):

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| least distance of the lock point from 0.2 V and vdd - 0.2 V (mV) | at least 0 | 121.8 | 122.3 | 119.8 |
| frequency change over temperature at a fixed code and vctrl (%) | design figure | 3.9 | 7.8 | 9.8 |
| search voltage over the calibration conditions (V) | design figure | 0.226 to 0.251 | 0.226 to 0.250 | 0.226 to 0.252 |
| CPU seconds | design figure | 268 | 269 | 225 |

Phases bench (CI figures; band and vctrl of 4.8 GHz from the shared step, nominal run and 20
mismatch seeds with delvtrand of 20 mV over the root of the fin count. For spacing and duty the
ring, the buffers and the divider are drawn and each run is retuned to 4.8 GHz; the bias block,
tune converter, pump reference and re-centering path stay nominal there, because their offsets move
every tail alike and the loop takes them out. For the reach every transistor of the oscillator is
drawn, the band search for 3.6 and 4.8 GHz is emulated at the block's own search voltage with
vc_hold high and precharge low, and the band found is measured out of the hold at both window
edges, each run read once the kick has died away):

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| band and vctrl of 4.8 GHz (V); search voltage (V) | design figure | 5, 0.243; 0.238 | 7, 0.256; 0.226 | 3, 0.264; 0.250 |
| worst adjacent spacing error of the eight phases (ps) | at most 3 (stretch 2) | 1.44 | 1.51 | 1.66 |
| lowest duty cycle, eight phases and tx_clk (%) | at least 48 | 49.25 | 49.12 | 49.27 |
| highest duty cycle, eight phases and tx_clk (%) | at most 52 | 50.68 | 50.97 | 50.69 |
| nominal duty cycle, eight phases and tx_clk (%) | design figure | 49.91 to 49.95 | 49.90 to 50.24 | 49.87 to 50.05 |
| nominal spacing error (ps) | design figure | 0.016 | 0.037 | 0.098 |
| spacing error σ over the seeds (ps) | design figure | 0.55 | 0.54 | 0.63 |
| duty σ over the seeds (%) | design figure | 0.29 | 0.33 | 0.31 |
| least reach margin over 3.6 and 4.8 GHz and the 21 runs (%) | at least 0 | 3.74 | 3.44 | 4.09 |
| nominal run (GHz) | within 0.5 % of 4.8 | 4.804 | 4.799 | 4.803 |
| CPU seconds (reach, all) | design figure | 872, 1142 | 809, 1055 | 872, 1150 |

Divider bench (CI figures; phase-buffer copy with its opposite, divide-by-2, counter and the
detector's input, five frequencies from band 0's lowest to 10 % above band 7's highest; every ratio
at the top, N = 12 below it):

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| points that miscount | 0 | 0 | 0 | 0 |
| highest frequency driven (GHz) | design figure | 7.59 | 6.29 | 9.37 |
| CPU seconds | design figure | 74 | 74 | 82 |

Detector bench (CI figures; the core's two input stages and the detector, with the pump's and the
sampler's input gates, ref_clk through 200 Ω with 30, 60, 100, 200 and 300 ps edges (20 to 80 %),
div_clk from a kit buffer at -100, -20, +20 and +100 ps, the offset moved every cycle):

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| worst difference of up minus dn width from the pins' offset (ps) | at most 3.5 | 1.31 | 1.39 | 1.77 |
| both input stages at 30 ps edges (µW) | design figure | 170 | 125 | 253 |
| CPU seconds | design figure | 85 | 85 | 95 |

Loop bench (CI figures; two-run form at every corner, N = 16, 4.8 GHz, at the pump code that the
logic's trim table gives for the band, with the re-centering path released in both runs, then the
loop model with its slow path on the same stimulus):

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| largest phase error, last 10 cycles of the settling run (ps) | design figure | 8.08 | 4.74 | 6.72 |
| largest phase error, 10 held cycles on transistors (ps) | design figure | 7.58 | 4.15 | 6.76 |
| lock_error_ps, the larger of the two (ps) | at most 10 | 8.08 | 4.74 | 6.76 |
| correction sign after a 50 ps reference step | 1 | 1 | 1 | 1 |
| reference spur at 4.8 GHz (dBc) | at most -32 | -80.4 | -82.6 | -71.3 |
| supply power, held cycles (mW) | at most 20 at tt | 10.44 | 8.37 | 13.84 |
| model against the held cycles after the phase step (%) | at most 20 | 3.5 | 2.8 | 2.2 |
| model against the settling run after the frequency step (%) | at most 20 | 10.2 | 12.9 | 8.9 |
| Icp·R·Kvco/N before the frequency step, settling run and model (MHz) | design figure | 68.98, 68.86 | 78.18, 77.98 | 62.74, 62.81 |
| band, pump code, lock vctrl (V) | design figure | 5, 6, 0.243 | 7, 7, 0.262 | 3, 6, 0.263 |
| hand-over offset from the slow path's balance point (mV); re-centering time constant, model (µs) | design figure | -103.9; 28.5 | -67.0; 61.2 | -101.3; 14.3 |
| first free-running pass (ppm); passes | design figure | 24.6; 1 | 26.9; 1 | -57.5; 1 |
| CPU seconds (settling run, held run, all) | design figure | 597, 716, 1397 | 588, 649, 1317 | 619, 692, 1401 |

The settling run solves its operating point with the preset held, so it starts within a few ps of
its lock point, and the model meets the frequency step from the settling run's own state six
cycles before it. Both runs see the same loop gain there within 0.3 %. The held cycles on
transistors agree with the model within 3.5 % after the phase step at every corner. The lower
band plan puts the lock point low in its band at every corner (0.243 to 0.263 V), about 100 mV
under the slow path's balance at tt and ff_cold, so the slow path's ramp sets most of the 8.08 ps
at tt. A hand fit of each cycle's charge on the filter against its phase error in the settling run
put the pump's charge per ps of phase error 1.25 to 1.37 times its DC current (design failures),
while the held cycles after the phase step agree with the model, which takes the DC current, so the
difference is not settled.

Model bench (CI figures; model figures from block parameters measured at the corner, with Kvco
over 20 mismatch seeds of the tune path, and the pump code that the Verilated logic applies in
each band at each ratio):

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| least closed-loop bandwidth (MHz) | at least 10 | 11.22 | 11.54 | 12.21 |
| greatest closed-loop bandwidth (MHz) | at most 25 | 23.71 | 23.03 | 22.33 |
| least phase margin (degrees) | at least 50 | 56.4 | 54.0 | 53.6 |
| jitter, 100 kHz to 150 MHz, worst ratio (ps) | at most 4 (stretch 3) | 1.64 | 2.05 | 1.44 |
| jitter from the ring, the pump, the filter resistor (ps) | design figure | 1.46, 0.55, 0.50 | 1.83, 0.62, 0.66 | 1.33, 0.42, 0.33 |
| ring phase noise at 1 MHz, free-running (dBc/Hz) | design figure | -72.3 | -73.6 | -71.3 |
| lock time from reset, band search included (µs); pump seed that set it (0 nominal) | at most 2 | 1.15; 2 | 1.19; 2 | 1.14; 2 |
| Kvco over the bands and 10 to 90 % of the window (GHz/V) | design figure | 2.59 to 4.39 | 2.81 to 4.62 | 2.40 to 4.09 |
| pump current at the bandwidth's ends, at the logic's codes (µA) | design figure | 46.8 to 70.3 | 36.5 to 50.7 | 55.4 to 89.4 |
| loop gain Icp·R·Kvco/N over its design point, least and greatest | design figure | 0.91, 1.24 | 0.92, 1.29 | 1.03, 1.09 |
| least crossover (MHz) | design figure | 7.07 | 7.07 | 7.69 |
| CPU seconds, whole bench | design figure | 617 | 619 | 668 |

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
| CPU seconds | design figure | 22 |

The directed Icarus cases also check that precharge is high for the first 24 cycles of every
hold and low everywhere else.

Flow bench (CI figures; the control logic through the kit's stock OpenROAD flow with the project's
`flow/config.mk` and constraints, timed after routing with the parasitics the flow extracts, 5 %
derate early and late):

| figure | limit | result |
|---|---|---|
| routing and DRC violations after detailed routing | 0 | 0 |
| worst setup and hold slack at the slow corner (ns) | at least 0 | 0.597 and 0.051 |
| worst setup and hold slack at the fast corner (ns) | at least 0 | 0.724 and 0.019 |
| CPU seconds | design figure | 292 |

The routed logic is drawn in `doc/plots/logic_layout.png` (metal layers only).

Planted faults (`tests/faults/`, each applied by signoff to a copy of the project in CI):

| fault | row that must catch it | seen in CI |
|---|---|---|
| divider_decode_swap: one decode inverter of the counter takes the wrong ratio bit, so 14 and 16 swap | divider_count | caught: 2 points miscount at every corner |
| logic_missing_reset: the ratio register without its asynchronous reset | logic_reset | caught: 3200 unknown bits, and 83 logic-bench cases fail |
| pump_reference_tenth: the pump's reference mirror drawn with a tenth of its fins | lock_time | caught: lock time reads 10 µs at every corner |
| pump_segment_half: the pump's largest segment (icp3) drawn at half its fins | bandwidth_low | caught: 6.89 to 7.83 MHz over the corners, against 11.22 to 12.21 clean |
| ref_clock_in_ns: the reference clock's period written in ns in the logic's constraints | setup_slack_slow | caught: setup slack -1.88 ns at the slow corner |

Rows that are not met or not built yet are listed, with their reasons and figures, in
`signoff/pending`, which CI prints.

CPU of the CI run by bench, summed over the corners (minutes, as the benches print it; `.ci/run`
prints the list at its end):

| bench | clean runs | fault runs | total |
|---|---|---|---|
| loop | 68.6 | | 68.6 |
| model | 31.7 | 56.6 (two faults, three corners each) | 88.3 |
| ring, phases, drift | 13.4, 55.8, 12.7 | | 81.9 |
| divider, detector | 3.8, 4.4 | 3.7 | 11.9 |
| flow | 4.9 | 8.8 | 13.7 |
| logic | 0.4 | 0.4 | 0.8 |
| all | 195.7 | 69.5 | 265.2 |

The CI run of 0da2251 took 31 minutes of wall time and 154.8 CPU minutes. This run's 265.2 CPU
minutes are over the aim of about 150: the loop bench's solved start and its pump deck (about 23
CPU minutes a corner, against 13), the settled reach runs (about 14 CPU minutes a corner,
against 6.5) and the pump faults' model runs (57 CPU minutes) make most of the rise. The benches'
CPU moves by several percent with the machine's load.

The ring, phases, drift and model benches run their independent decks side by side, at most four
ngspice runs a bench (`side_by_side` in the benches' shell helpers). That shortens their wall time
and leaves their CPU and figures as they were (hand runs at one corner; Design failures, "Phases
bench over its time-out"). The loop bench stays one run after another, because its held cycles
start from the settling run's static offset.

Recorded runs outside CI:

| run | figure | result |
|---|---|---|
| `make bench BENCH=phases` at ff_cold (commit 542aafc) and tt (commit bf0d73c, whose reach windows differ only in agreeing within 0.1 %), the built search voltage and the settled reach reading (R59) | band and vctrl; search_v; least reach margin; worst spacing error; duty cycle; CPU seconds of the reach step and of the bench | ff_cold: band 2 at 0.3899 V; 0.2502 V; 2.45 %; 1.861 ps; 49.25 to 50.67 %; 697 and 1014 s. tt: band 4 at 0.3275 V; 0.2381 V; 1.44 %; 1.478 ps; 49.25 to 50.69 %; 842 and 1080 s. No run was retried |
| `bash benches/reach_sets.sh` on sets 1 and 2, and on set 3 at tt and ff_cold, the steps of `make reach-seeds` (commit 542aafc), the phases bench's reach step on further seed sets (R61) | least reach margin over 3.6 and 4.8 GHz and the 21 runs at tt, ss_hot, ff_cold; CPU seconds | set 1: 1.48, 3.45, 2.97 %; 862, 745, 683 s. Set 2: 1.70, 2.46, 2.88 %; 763, 731, 652 s. Set 3: 1.40 % at tt, 1.21 % at ff_cold (3.6 GHz side); 647 and 648 s, ss_hot not run. No run stopped or was retried, and one run at ff_cold of set 2 restarted from its buffers alone |
| `make ring CORNER=ff_cold` (commit 5e80dc8) | band 0 lowest, band 7 highest, least overlap, Kvco at 10, 50, 90 %, CPU seconds | 3.026 and 8.617 GHz, 35.54 %, 3.605, 3.509, 3.206 GHz/V (band 2), 292 s, as in CI |
| `make hold-start` (review finding R3), the first ring | average vctrl error over the first count window, from 0 V and from vdd | tt: -0.0002 and +0.0007 mV; ss_hot: -0.012 and +0.039 mV; a quarter count is 6.5 mV |
| `bash benches/phase_loads.sh tt` (R4, R18), the earlier tune path without the pump reference (commit f8d81b9) | worst adjacent spacing error with no extra loads, with the divider and transmit copies alone, with one copy a stage, and as built with two opposed copies | 0.003, 6.02, 0.24 and 0.004 ps, as built at 4.808 GHz. The bench now takes the blended buffer pairs (bare, copies, balanced) and has not been run on the sized core |
| `make loop-timing` (R8), the first ring | CPU time of 20 ns of the whole transistor loop at tt, one thread | 194 s for 10,103 steps; 420 ns scales to about 68 minutes |
| `make loop-full` at tt, the re-centering path before the input stages and before the core was sized for matching (commit 74fd206); not repeated on the sized core | whole transistor loop, band 5, 125 reference cycles: 50 ps phase step at cycle 4, 0.25 % frequency step at cycle 64 | largest phase error of the last 10 cycles 7.08 ps against 10 for lock_error (6.40 ps at the last); model with its slow path on against the phase step 8.5 % and the frequency step 17.6 %, against 20; 42 CPU minutes. On the earlier re-centering path the same run ended at 32.5 ps, and agreed to 21.1 and 31.9 % with the model's slow path off |
| `make tune-start` at tt and ss_hot (commit 9cfa083) | cold start with vdd ramped over 1 ns, band 7, precharge falling at 80 ns: tail line, middle gate and vslow from their settled values at precharge's fall, at the first count (120 ns) and on average over it | tt: tail line -0.96, -0.27 and -0.04 mV, middle gate 0.03, 0.20 and 0.03 mV, vslow at the count -0.005 mV, 418 CPU s. ss_hot: tail line -1.50, -0.74 and -0.15 mV, middle gate -0.14, 0.57 and 0.12 mV, vslow at the count -0.21 mV, 138 CPU s. vmid stays within 0.04 mV |
| gain bench by hand with every trim entry at 8 (tt on commit 3a4c512, ss_hot on 2ffd35b, ff_cold on ca0d7f8) | loop gain over its design point, least and greatest; bandwidth; margin | tt 1.10 to 1.37, 11.97 to 29.00 MHz, 53.6 degrees; ss_hot 1.12 to 1.35, 11.94 to 25.26 MHz, 52.2 degrees; ff_cold 1.18 to 1.27, 12.32 to 29.54 MHz, 50.5 degrees |
| gain bench at ff_cold on a copy of commit 88a71be with pump_segment_half applied | least bandwidth | 7.89 MHz against 12.19 clean |
| `make tail-line` at tt, ss_hot and ff_cold (commit 827e79f, and again with the precharge pin on commit fe4a18c) | the tail line's current over 20 seeds of the reference and the re-centering V-to-I (σ); the hold against lock, vslow at mid-window, with precharge low as in the count and high as in the hold's first 24 cycles | σ 3.52, 3.84 and 3.43 %; precharge low +0.02, +0.37 and +0.01 %; precharge high -0.29, +0.70 and -0.42 % |
| `make recenter-balance`, tt on the sized core (commit 59f9dec), the rest on the earlier core (commit 3b162a6) | the re-centering path's balance point against vdd/2 over 20 seeds, vslow held at mid-window: nominal, σ, worst | tt -2.7, 16.1, -32.2 mV; ss_hot -9.4, 16.7, -40.5 mV; ff_cold -1.6, 16.0, -31.0 mV; ff at 125 C and 0.735 V -9.0, 16.6, -39.3 mV; ff at 125 C and 0.665 V -8.9, 16.8, -39.7 mV |

In the Kvco step of the model bench (CI figures above) the tail reference's mismatch moves the
ring's frequency at a fixed band and vctrl between 0.94 and 1.04 times nominal at every corner over 20 seeds, against 0.61 to 1.35 times
nominal at tt before the reference was sized for matching.

The crossings of the ranges (`make crossings`) were run on commit 8c2157d outside CI, every
analog bench at each crossing (schematic). The loop bench stopped at all four on a missing
precharge pin in the settling run's pump deck, and was run again on commit db198bd (below).
Rows marked missed or stopped are on the pending list:

| row | limit | ss, -40 C, 0.665 V | ff, 125 C, 0.665 V | ff, R and C at +20 % | ss, R and C at -20 % |
|---|---|---|---|---|---|
| band 0 lowest (GHz) | at most 3.6 | 2.230 | 3.256 | 1.900 | 3.281 |
| band 7 highest (GHz) | at least 4.8 | 5.786 | 8.372 | 5.705 | 8.092 |
| least overlap (%) | at least 10 | 18.57 | 37.59 | 38.39 | 33.49 |
| reach margin (%) | at least 0 | stopped | 4.63 | stopped | 3.80 |
| worst spacing error (ps) | at most 3 (stretch 2) | stopped | 2.175 (stretch missed) | stopped | 1.813 |
| duty cycle (%) | 48 to 52 | stopped | 48.90 to 51.00 | stopped | 49.02 to 51.03 |
| drift window margin (mV) | at least 0 | 122.3 | 119.8 | 118.9 | 124.9 |
| divider miscounts | 0 | 0 | 0 | 0 | 0 |
| detector width error (ps) | at most 3.5 | 2.20 | 1.05 | 1.75 | 1.38 |
| bandwidth (MHz) | 10 to 25 | stopped | 17.09 to 25.13 (high missed) | 8.54 to 23.62 (low missed) | 11.59 to 16.66 |
| least phase margin (degrees) | at least 50 | stopped | 55.7 | 53.8 | 52.9 |
| jitter (ps) | at most 4 (stretch 3) | stopped | 1.87 | 1.57 | 2.08 |
| lock time from reset (µs) | at most 2 | stopped | 1.155 | 1.205 | 1.148 |

With ss devices at -40 C and 0.665 V the model bench stops at the lock sampler's window search,
whose long path lags by about 507 ps there, and the phases bench's reach step finds no operating
point for its tied held state (it gave every figure there, reach 1.53 %, before the built search
voltage and the settled reach reading were merged). With ff devices and R and C at +20 % the reach
step finds no settled frequency for its nominal run in band 4 at the search voltage. The
bandwidth with ff devices and R and C at +20 % is short because the trim table reads the corner
from the band, and the passives move the band by two or three codes without changing the corner.
Band 0 was lowered for these crossings (design review, R65): on commit 99bee47 it started at 3.499
GHz with ss devices and R and C at -20 % and at 3.415 GHz with ff devices at 125 C and 0.665 V,
and two of the 21 reach runs missed 3.6 GHz at each.

The loop bench at the crossings (`signoff sim signoff/tisane.toml loop` with each crossing's
settings, commit db198bd, schematic):

| row | limit | ss, -40 C, 0.665 V | ff, 125 C, 0.665 V | ff, R and C at +20 % | ss, R and C at -20 % |
|---|---|---|---|---|---|
| lock_error (ps) | at most 10 | 102.1 (missed) | 0.82 | 8.68 | 0.67 |
| correction sign | 1 | -1 (missed) | 1 | 1 | 1 |
| reference spur (dBc) | at most -32 | -39.8 | -78.1 | -81.2 | -72.9 |
| supply power (mW) | design figure | 6.95 | 12.70 | 12.56 | 9.12 |
| agreement, phase step and frequency step (%) | at most 20 | 19.5, 9.4 | 1.4, 11.1 | 1.7, 11.9 | 2.9, 11.8 |

With ss devices at -40 C and 0.665 V the loop does not hold lock on transistors: the held run ends
102 ps from lock and corrects with the wrong sign. The cause has not been looked for.

Doubled wire loads (`make wire-loads`) were run once on the core sized for matching, before the
changes above (design review, R68): the lock sampler's bench failed at every corner, so the model
bench gave no figure at wire = 2. They have not been run on this design.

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
configuration), `make hold-start`, `make tune-start`, `make phase-loads`, `make reach-seeds`,
`make loop-timing` and `make loop-full` (recorded runs, above). `make model-cases CORNERS=ss_hot` reruns some corners of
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
  point from a cubic through the curve. The search voltage is read from the built block. A small
  deck holds the search-voltage block and the loop filter with vc_hold high at the corner and
  reads vctrl (`benches/lib/search_voltage.sh`), and the benches print it as `search_v`. This
  step (`benches/lib/operating_point.sh`) solves one operating point and uses short runs. The
  phases, noise and phase-loads benches, which need no curve, take the same band from it and
  reach vctrl by secant steps from the search's own point in that band. They, and the drift,
  divider and model benches, print the frequency that their own run reached (`f_reached_ghz`)
  and fail when it is more than 0.5 % from target. Both runs of the loop bench start from a
  solved state of the core's analog blocks at that point, with vslow where the hold leaves it
  (the re-centering path's preset divider, as in the ring bench).
- The settling run has the detector, pump, follower, loop filter, search voltage, bias, tune
  converter and pump reference as transistors, so the pump's current follows the tail line and
  vctrl as in the core, and a behavioural oscillator and divider (a phase integrator) through all
  seven points of the curve. The re-centering path starts from its preset and is released, and
  the fitted oscillator multiplies the curve by the path's gain at vslow (five points in band 4
  from the model's block step, as a factor of one at the held vslow). The detector sees both
  clocks through the core's input stages. Its operating point is solved with the preset held, so
  it starts within a few ps of its own lock point. It takes a 50 ps reference phase step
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
seven points and the blocks measured again at the corner (`benches/model_blocks.sh`). For the
frequency step it starts from the settling run's own state at cycle 36, six cycles before the
step: vctrl, C1's voltage and vslow half a period before that reference rise, and that cycle's
phase error. For the phase step it starts in lock on its own curve. Each agreement figure is the
RMS difference of the two phase-error responses over the transistor response's peak, with each
response taken from its own pre-step mean. Both runs print Icp·R·Kvco/N at that state as design
figures, so that a difference in loop gain shows apart from a difference in start. The settling
run takes its pump's DC up and dn currents from its own blocks with vctrl and vslow held there,
the filter's R and the fitted oscillator's slope, and the model takes its own parameters.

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
