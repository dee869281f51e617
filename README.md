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

RESULTS_TABLE

Rows that are not met or not built yet are listed, with their reasons, in `signoff/pending`, which
CI prints.

## Running it

The project needs `signoff`, the sign-off command installed on these machines. Its last line is
its verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list.

| command | what it does |
|---|---|
| `make loop` | the main job: the loop bench at the typical corner, printing its figures (about 15 CPU minutes) |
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

TIMING_PARAGRAPH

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
