# tisane-ring

Tisane-ring is a clock multiplier for the forwarded clock of a die-to-die link on an ASAP7 chiplet.
It multiplies a 300 MHz reference by 12, 14 or 16 to 3.6, 4.2 or 4.8 GHz and delivers eight phases
45 degrees apart and a 50 % transmit clock, from 0.7 V ±5 % over -40 to 125 C. The oscillator is a
four-stage differential multipath ring in a wideband charge-pump PLL, carried from a 65 nm design to
ASAP7 FinFETs. This is a pre-layout design on the kit's predictive models, written as hand-made
SPICE.

```
ref_clk ─► BUF ─► PFD ─up/dn─► charge pump ─► loop filter ─vctrl─► multipath ring (4 stages, 8 bands)
                   ▲            (follower on dummy)   ▲                  │ 8 taps
                   │                          search voltage              ├─► 8 phase buffers ─► phase[7:0]
                   │                                                      ├─► transmit buffer ─► tx_clk
                   └── counter ÷6/7/8 ◄── TSPC ÷2 ◄── divider's buffer ◄──┘   (dummy buffers on stages 1, 3)
   bias (beta multiplier) feeds pump, follower and ring tails
```

## Results

Every figure below is from the schematic (no layout exists yet). The run that made each is named;
`signoff` runs the ring and loop benches at each corner.

Ring bench (`signoff`, one run a corner, eight bands by five control voltages, real phase-buffer
loads):

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| lowest frequency of band 0 (GHz) | at most 3.6 | 2.68 | 3.37 | 2.43 |
| highest frequency of band 7 (GHz) | at least 4.8 | 5.25 | 5.87 | 5.22 |
| least overlap of adjacent bands (%) | at least 10 | 48 | 31 | 62 |
| Kvco at 10, 50, 90 % of the window (GHz/V) | design figure | 2.82, 2.90, 2.83 | 2.05, 2.13, 2.10 | 3.44, 3.44, 3.31 |
| ring power at 4.8 GHz (mW) | design figure | 0.81 | 0.64 | 0.96 |
| nominal tap spacing error (ps) | design figure | 2.6 | 2.0 | 2.2 |

Loop bench (`signoff`, two-run form at every corner, N = 16, 4.8 GHz):

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| largest phase error, last 10 cycles of the settling run (ps) | design figure | 3.1 | 4.8 | 2.5 |
| largest phase error, 10 held cycles on transistors (ps) | design figure | 3.2 | 6.4 | see CI |
| lock_error_ps, the larger of the two (ps) | at most 10 | 3.2 | 6.4 | see CI |
| correction sign after a 50 ps reference step | 1 | 1 | 1 | see CI |
| reference spur at 4.8 GHz (dBc) | at most -32 | -64.5 | -70.7 | see CI |
| supply power, held cycles (mW) | at most 20 at tt | 2.17 | design figure | design figure |

The settling-run figures at every corner and the transistor-run figures at tt come from the loop
bench of this version, run by hand on the run folders of a whole `signoff run`: the transistor
runs of that signoff run stopped on a bench fault (fixed since), so they were run again from the
same settling results. The ff_cold transistor run had not finished when this was written; its figures are in the CI log
of this version. The transistor run locks at band 7 at tt
with vctrl 0.319 V, 10 ppm from 4.8 GHz before the pump is turned on, and counts exactly 16 ring
cycles a divider cycle.

Recorded runs outside CI:

| run | figure | result |
|---|---|---|
| `make hold-start` (review finding R3) | average vctrl error over the first count window, from 0 V and from vdd | tt: -0.0002 and +0.0007 mV; ss_hot: -0.012 and +0.039 mV; a quarter count is 6.5 mV |
| `make phase-loads` (R4), nominal | worst adjacent spacing error with no extra loads, with divider and transmit copies only, and as built with dummies | tt: 0.03, 6.9 and 0.23 ps; ss_hot: 0.19, 6.5 and 0.38 ps |
| `make loop-timing` (R8) | CPU time of 20 ns of the whole transistor loop at tt, one thread | 194 s for 10,103 steps; 420 ns scales to about 68 minutes |
| `make loop-full` at tt | largest phase error over the last ten cycles of the whole transistor settling run | 1.06 ps, 80 CPU minutes; this run took the 50 ps phase step only, because the bench did not yet pass the frequency step to the whole-core deck |

In the phase-loads run the ring sits at the band and control voltage that give 4.8 GHz as built
(4.80 GHz at tt, 4.84 GHz at ss_hot), so the cases without the extra loads run faster (5.4 to
5.7 GHz).

Rows that are not met or not built yet are listed, with their reasons, in `signoff/pending`, which
CI prints.

## Running it

The project needs `signoff`, the sign-off command installed on these machines. Its last line is
its verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list.

| command | what it does |
|---|---|
| `make loop` | the main job: the loop bench at the typical corner, printing its figures (about 30 CPU minutes) |
| `make test` | builds the measurement code and runs its tests; CI calls this |

Other targets: `make ring CORNER=ss_hot` (ring bench at one corner), `make signoff` (the whole
configuration), `make hold-start`, `make phase-loads`, `make loop-timing` and `make loop-full`
(recorded runs, below). `bash .ci/run` is the CI job: it installs what it needs, runs `make test`
and then `signoff run` on every configuration in `signoff/`.

The kit is found under `$PDK_ROOT/asap7`. ngspice 45 loads the kit's BSIM-CMG model through OSDI.

## How the loop is verified

A full transistor loop cannot settle within the time a corner allows, so the loop bench uses two
runs at every corner, as the specification permits.

- The settling run has the detector, pump, follower, loop filter, search voltage and bias as
  transistors, and a behavioural oscillator and divider (a phase integrator) fitted to the ring
  bench's tuning curve at that corner. It starts near lock, takes a 50 ps reference phase step and
  then a 0.25 % frequency step, and reports the largest phase error over its last ten reference
  cycles.
- The transistor run has every block as transistors. Free-running passes with the pump off find the
  control voltage that gives exactly 4.8 GHz and where the divider rises. The held run then puts the
  reference edges on the divider's, turns the pump on, holds ten cycles for the count, phase error,
  spur and power, and takes a 50 ps reference phase step to show the correction's sign.

Twenty nanoseconds of the whole transistor loop took 194 s of CPU at tt on one thread
(`make loop-timing`), so the 420 ns settling run would take about 68 minutes a corner, over the
30 minutes allowed. The two-run form therefore serves at every corner, and the whole transistor
settling run stays a make target at tt (`make loop-full`).

The loop was first closed with every block behavioural (an XSPICE detector, an ideal pump and the
phase integrator) at tt. The filter and search voltage, then bias, pump and follower, then the
detector were swapped for transistors in the settling run, and the ring, buffers and dividers in
the transistor run, with the loop locked at each step.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file; `pll_core.sp` is the analog top; `behavioural/` holds the fitted oscillator |
| `benches/` | the command benches (`ring.sh`, `loop.sh`), recorded runs and block testbenches |
| `model/` | C++ measurement code (`tisane-measure`) and its ctest tests |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures, plots |
