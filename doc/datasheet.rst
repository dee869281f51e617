tisane-ring datasheet
=====================

Tisane-ring multiplies a 300 MHz reference by 12, 14 or 16 and drives the forwarded clock of a
die-to-die link: eight phases 45 degrees apart and a 50 % transmit clock at 3.6, 4.2 or 4.8 GHz.
It runs from 0.7 V ±5 % over -40 to 125 C on ASAP7. Every figure here is from the schematic on the
kit's predictive models, and each names the run that made it. Figures that no run has made yet are
marked so and stand in ``signoff/pending``.

Forwarded-clock outputs
-----------------------

.. list-table::
   :header-rows: 1

   * - output
     - requirement
     - status
   * - phase[7:0]
     - 3.6, 4.2 or 4.8 GHz; phase k lags phase 0 by 45k degrees; adjacent spacing error at most
       3 ps at 4.8 GHz over mismatch, untrimmed
     - frequency: locked at 4.8 GHz (loop bench). Spacing over 20 mismatch seeds: 1.48, 1.52 and 1.63 ps
       at tt, ss_hot and ff_cold (phases bench, CI run of commit 0da2251, schematic)
   * - phase[7:0], tx_clk
     - 50 ±2 % duty at 4.8 GHz over mismatch
     - 49.25 to 50.68 % at tt, 49.12 to 50.97 % at ss_hot, 49.23 to 50.67 % at ff_cold (phases bench, CI run of commit 0da2251, schematic)
   * - phase[7:0], tx_clk
     - held in lock from -40 to 125 C and 0.665 to 0.735 V after one calibration
     - lock point at least 120.8 mV inside the control window at every corner (drift bench,
       CI run of commit 0da2251, schematic). With ss devices at -40 C and 0.665 V the transistor
       loop did not hold lock. It ended 102.1 ps from lock and corrected with the wrong sign (loop
       bench at the crossings, commit db198bd, schematic; pending list).
   * - phase[7:0], tx_clk
     - integrated jitter at most 4 ps rms, 100 kHz to 150 MHz, worst corner
     - 1.70, 2.16 and 1.43 ps at tt, ss_hot and ff_cold (model bench, CI run of commit 0da2251, model); the phase buffers,
       divider and detector are left out
   * - lock
     - from reset, band search included, within 2 µs
     - 1.24, 1.15 and 1.14 µs at tt, ss_hot and ff_cold (model bench with the Verilated logic and the
       weakest pump seed, CI run of commit 0da2251, model)
   * - loop
     - closed-loop bandwidth 10 to 25 MHz with at least 50 degrees of margin at every corner and
       ratio
     - 11.18 to 22.48, 10.26 to 21.28 and 12.32 to 24.74 MHz, margin 56.9, 55.4 and 53.7 degrees at tt, ss_hot and ff_cold (model bench, CI run of commit 0da2251, model)

Each phase drives a receiver equal to a kit INVx2 behind 1 fF of line, and tx_clk a kit BUFx4
behind 2 fF. Supply power at tt with the loop locked at 4.8 GHz, receivers' drive included, is
given by the loop bench's held cycles in the README.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - vdd, vss
     - supply
     - 0.7 V ±5 %
   * - ref_clk
     - in
     - 300 MHz CMOS reference, 30 to 300 ps edges (20 to 80 %), 46 fins of gate
   * - band[2:0]
     - in
     - oscillator band, 0 lowest
   * - ratio[1:0]
     - in
     - 0: N = 12, 1: N = 14, 2: N = 16
   * - icp[3:0]
     - in
     - pump current in eighths of its design point, steps near 8.8 µA at tt, design code 8
   * - pump_en
     - in
     - low steers both pump sources to the dummy node, so C1 holds
   * - vc_hold
     - in
     - high ties C1 and vctrl to the search voltage and shorts the tune path's filters
   * - power_down
     - in
     - high turns the bias reference off
   * - precharge
     - in
     - high joins the tune path's copies to the tail line and the middle gate, only while vc_hold is high
   * - div_clk
     - out
     - the divided clock the detector compares, for the logic
   * - phase[7:0], tx_clk
     - out
     - forwarded-clock outputs
   * - early, late
     - out
     - lock sampler: div_clk leads or lags ref_clk by more than 150 ps. With ss devices at -40 C
       and 0.665 V the window does not form (no late edge between -400 and 400 ps; model bench at
       the crossings, commit 8c2157d, schematic).

These are the ports of the analog core (``pll_core``). The control logic that drives the codes is
described under Control.

Operation
---------

The divider is a TSPC divide-by-2 followed by a divide-by-6, 7 or 8 counter built as a
self-correcting Johnson ring, so the counter runs at no more than 2.4 GHz. The detector compares
rising edges at 300 MHz. It is a tri-state PFD whose flip-flops are reset by a NAND of up and down
through two inverters, which keeps both pump currents on for 35 to 60 ps and removes the dead zone.

The detector's flip-flops are dynamic, and fed directly they also fire on a slow falling edge, so
ref_clk and div_clk each reach the detector and the lock sampler through an input stage that
restores their edges. The stage is four inverters built from one unit (3 p and 2 n fins with a
2 + 2 fin trim leg), six, one, one and two units wide. A replica of four units, biased at a
resistor-ratio target of 0.486 vdd, drives a servo amplifier that sets every trim leg's gate, so
each inverter's rising trip point sits at that target within 0.3 mV at the three corners and at
ss, -40 C, 0.665 V and ff, 125 C, 0.665 V (hand DC runs of the stage, not kept as a target). The target sits under
mid-rail on purpose. An inverter answers a 300 ps edge 6 to 8 ps later than a fast one, because
its output lags a slow ramp by about its own time constant, and the lower trip point takes most
of that back. A leg switched on by the output lowers the falling trip point by 7 to 10 mV, so a
slow edge cannot cross back. The copy on div_clk matches the delays at fast edges.

Over 30 to 300 ps edges the detector's zero stays within 1.31, 1.39 and 1.77 ps of the pins' offset at tt,
ss_hot and ff_cold (detector bench, CI run of commit 0da2251, schematic), against 3.5 ps that the lock rows leave.
The same bench at the crossings (``signoff sim`` with ``--at temp=-40`` and ``--at temp=125 --at vdd=0.665``, by hand on commit a4ecf0d) gave 2.19 ps at ss, -40 C, 0.665 V and 1.05 ps at ff, 125 C, 0.665 V. The
two stages draw 170, 125 and 253 µW at tt, ss_hot and ff_cold with 30 ps edges (same run), nearly all of
it the replicas' and dividers' static current. Over 20 mismatch seeds at tt one stage's trip point
has σ 4.3 mV (hand runs, not kept as a target), about 3 ps of zero at 300 ps edges, so the matched stages do not yet hold
the 3.5 ps budget on a real part with slow reference edges. div_clk's pin carries 46 fins of gate.

The pump steers four binary-weighted cascoded sources, switched by icp[3:0], either to vctrl or
to a dummy node that a rail-to-rail follower holds at vctrl. Switching a source between two nodes at the same voltage
keeps the current sources out of triode, so the pulse charge depends on the pulse width alone.
The up and down switch pairs carry equal gate loads and hand over at the same instant. Before this
was done, the loop settled with the divider 10 ps late (design failures).

The loop filter is R = 4.8 kΩ in series with C1 = 14 pF, with C2 = 0.7 pF in shunt. The pump's
reference (``pump_reference``, inside the oscillator) follows the ring. A copy of one ring cell's
base legs at their density, on the cell's own tail and tune lines, carries the ring's tail current
per unit leg, and a mirror of the bias block's vbn line adds a fixed share, 63 % of the sum at tt.
The tune legs scale with the band just as the tail legs do, so Kvco/N at lock is the same in
every band, and what moves with the corner is the current per unit leg. The ring's frequency rises
more slowly than that current, so a pump that followed it alone would overshoot, and the mix keeps
Icp·R·Kvco/N at each band's centre within 0.93 to 1.02 of band 5 at tt over the three corners,
where the fixed reference alone gives 0.80 to 1.15 (hand runs against the ring bench's tuning,
on the earlier tune converter, commit 75dca9e).
The code-8 current is 70 µA at tt, 50 µA at ss_hot and 89 µA at ff_cold at mid-window.

The bias is a beta multiplier whose resistor is of the same kind as R. Its core devices are long and
wide (96 and 768 fins at 640 nm) and run 40 µA a branch, because with 2-fin devices two of twenty
mismatch seeds left the reference nearly off (design failures). Over the twenty seeds the pump's
current at code 8 stays within 87 to 111 % of nominal, and up against down within 2.6 to 3.5 % σ
(hand runs of the block measurements, commit ee975e8).

The ring has four differential cells. Each has an NMOS pair on its main input, from the stage
before, and a pair of 0.375 its size on its auxiliary input, from two stages before with the sign
that speeds the ring. The load is a PMOS diode and an equal cross-coupled pair, a symmetric load
that does not latch. That matters: with a latching load the even and odd stages ran as two loops
of their own through the auxiliary paths, and the odd taps were 70 degrees out of place. With a
linear cell only the 45 degree mode has the phase to start. A base tail leg and three
binary-weighted legs set the band. Each tail leg has a source resistor of 72 kΩ over its fin count,
about 90 mV at tt, because more fins at the same current only raised gm/I as fast as the offset
fell, and the legs set most of the phases' spacing error. Tune legs of the same weights mirror the shared vtune line,
which one source-degenerated PMOS pair drives for the whole ring, so no stage has a converter
offset of its own and Kvco stays close to proportional to frequency.

The ring's tails do not come from the beta multiplier. A second reference in the bias block makes
the Vsg of an 88-fin pmos_lvt over 6.2 kΩ, 42 µA at tt, so the tail current falls with temperature as the
ring's load speeds up, and a slow re-centering path adds 0 to 0.6 of it to the tail line (next
section). The tail line is filtered (25 kΩ and 16 pF) before it reaches the legs.

The tune converter compares vctrl with a mid-window reference, a divider of 2 × 20 kΩ whose
middle is bypassed by 8 pF to each rail, so its noise is filtered above 1 MHz. Its PMOS pair is
8192 fins at 20 nm a side, degenerated by 525 Ω, and each half has its own source, so the middle
half keeps its Vsd over the whole window and Kvco stays within 9.4 % of its mid-window value from
10 to 90 % of the window in every band and corner (ring bench, CI run of commit 0da2251). The middle half's source is
copied only twice from the tail line and its gate is filtered at 800 kHz. The output diode has 1024
fins, so the tune legs copy it at most 4.9 times, and the pole of the vtune line is at 1200 MHz
or above (same run). The pair's gates load vctrl with about 105 fF at tt (a hand AC run, not kept as a target), which the
loop model leaves out; on C2 of 0.7 pF it costs about 1.7 degrees of margin at tt.

The split bypass is deliberate. The ring alone speeds up with the supply, because its tail legs
gain current as their drains rise. With vmid at half the supply at every frequency, vtune moves the
other way. On the earlier, unmatched tail reference the two nearly cancelled (-0.09 to 0.02 MHz/mV).
The degenerated reference moves half as much with the supply, so the cancellation is now partial,
and the pushing at a fixed vctrl is -0.83, -0.67 and -0.84 MHz/mV at tt, ss_hot and ff_cold (ring bench, supply
steps of ±10 mV read 1 to 2 ns after each step, CI run of commit 0da2251). With vmid bypassed to ground alone it was
1.9 to 2.1 MHz/mV.

While vc_hold is high (reset, the 32-cycle wait and the band search) the filtered nodes are
precharged. A divider of 2 × 1 kΩ drives vmid, and the middle half's gate filter and the tail
line filter are shorted. While precharge is also high, for the first 24 cycles of the wait,
switched copies of the middle mirror and of the tail output join them with their own diodes at
the same current density. The copies match the locked state only for nominal devices, so they
let go 12 cycles before the first count, which then reads the tune path on its own diode and
mirror, as in lock. From a cold start (``make tune-start``, band 7, schematic), the tail line
settles from -0.96 mV at precharge's fall (80 ns) to -0.27 mV at the first count (120 ns) and
-0.04 mV on average over it at tt, and from -1.50 to -0.74 and -0.15 mV at ss_hot. The middle
gate reads 0.20 and 0.57 mV at the first count. The vmid divider's precharge stays on through the
count. Released with the copies, its switches moved vmid by about 1.3 mV as they opened, and its
160 ns filter left 0.86 mV at the first count at tt. In the count the tail line's current differs
from lock by +0.02, +0.37 and +0.01 % at tt, ss_hot and ff_cold, against -0.29, +0.70 and -0.42 %
with the copies on (``make tail-line``, nominal devices, vslow at mid-window, commit fe4a18c). The
precharge draws current only during the hold.

Each ring node feeds four phase-buffer inputs: its own phase, the complement phase and two opposed
copies a stage (the divider's copy and a dummy on stage 0, the transmit buffer's copy and a dummy
on stage 2, two dummies on stages 1 and 3). Every ring node therefore sees two inp and two inn
pins. A buffer's inp and inn load the ring differently, and with one copy a stage the true and
complement edges were skewed. The phase buffer is an AC-coupled complementary self-biased pair
(192 fins a device) followed by an inverter, so the ring's common mode does not reach the duty
cycle. Its output stage is split into two equal halves: one is driven from the buffer's own first
inverter, the other, through a small inverter, from the first inverter of the buffer on the
opposite phase (k + 4, and the divider's and transmit copies with their dummies). Each edge then
lands midway between the two buffers' edges, so their trip-point offsets cancel and their random
delays average. There is no loop, so the pair cannot latch. The nominal duty is 49.90 to 49.95, 49.90 to 50.25 and 49.74 to 50.10 % at tt,
ss_hot and ff_cold (phases bench, CI run of commit 0da2251).

**Reach over mismatch.** The band is chosen in the hold and lock happens out of it, so an offset
that the hold does not see can leave the band found unable to reach its target. The phases bench
therefore repeats the three-step search for 3.6 and 4.8 GHz at the search voltage for its nominal
run and its 20 seeds, with every transistor of the oscillator drawn (ring, bias block with the tail
reference, tune converter, re-centering path, pump reference, precharge and buffers), with precharge
low as in the logic's count. The band found is then taken out of the hold, with the tail line at the
run's own operating point and vslow where the hold left it, and measured at 0.2 V and vdd - 0.2 V.
The margin is the lesser of the target over the frequency at 0.2 V and the frequency at vdd - 0.2 V
over the target, less one. Each run is read once the kick has died away, at the search voltage
read from the built block. The least margin over the runs and both targets is 3.74, 3.44 and
4.09 % at tt, ss_hot and ff_cold (row reach, CI run of commit db198bd, schematic). Over further
seed sets it was 1.21 to 3.45 % on commit 542aafc, before the count read the released tune path
and band 0 was lowered (``make reach-seeds``, README, set 3 at ss_hot not run). Between the count
and lock the tail line moves by -0.03 to -0.07 mV over its 21 runs, and vmid by +0.43 to +0.46 mV, the offset of its
own precharge (the runs' operating points in and out of the hold at the search voltage). On the
unsized tail reference the same runs gave -30.5 % at tt.

Drift while locked
------------------

The part calibrates once, at whatever temperature and supply it wakes at, and must then hold lock
while the die moves anywhere in -40 to 125 C and 0.665 to 0.735 V. A new band search in traffic
would drop the forwarded clock, so the loop has to absorb the whole drift inside the band it chose.

The first ring could not. At tt and 0.70 V, band 7 at vctrl = 0.35 V ran 4.05, 4.89 and 6.71 GHz
at -40, 25 and 125 C with its tails from the beta multiplier (66 % from end to end), and 4.44, 4.82
and 6.05 GHz with an ideal constant tail current (36 %). One band tunes over 20 to 30 % of its
frequency across the control window (0.2 V to vdd - 0.2 V), so a loop calibrated cold left its
window after about 40 C of warming. At 0.7 V the devices run near threshold and the ring's swing is
set by the PMOS load's Vsg, which falls with temperature (a pmos_lvt at 0.5 µA a fin gives 0.274 V
at -40 C and 0.178 V at 125 C), so the ring speeds up at a fixed current. The beta multiplier's
current rises with temperature as well.

Two measures are used together.

**Tail reference.** The ring tails and the tune converter take their current from a
threshold-referenced source in the bias block: the Vsg of a low-density pmos_lvt (88 fins) across
6.2 kΩ, held by a two-transistor loop with its own start-up. Every mirror after it is degenerated
in a fixed ratio to that resistor and each mirror pair has one length, so over 20 mismatch seeds of
the reference and the re-centering V-to-I the ring's tail current moves by 3.5, 3.8 and 3.4 % σ at
tt, ss_hot and ff_cold (``make tail-line``), against 27 to 33 % with the earlier 8-fin mirrors and
2-fin unit diode (hand runs on that core). Its current falls from 10.9 to 9.7 to 7.6 µA a
unit at -40, 25 and 125 C (tt, 0.70 V, a hand DC run of the oscillator on commit 59f9dec, not kept as a target), about as
fast as the load speeds up. The tune converter is one source-degenerated PMOS pair for the whole ring. It steers a
tail mirrored from the tail line between vctrl and mid-window (vdd/2), so the tune current is a
fixed share of the ring's own current and Kvco stays proportional to frequency wherever the slow
path below sets that current. What remains is a bowed residual: the ring's speed-up grows faster
at the hot end than a linear Vsg falls, and the low bands gain more than the high ones. At a fixed
code and control voltage the frequency moves by 5.0, 7.4 and 9.3 % at most from -40 to 125 C at tt,
ss_hot's process and ff_cold's (drift bench, CI run of commit 0da2251, worst band at either supply).

**Slow re-centering path.** A second tuning path takes what the reference leaves, together with
the band search's own offset. A PMOS transconductor with every branch degenerated (Gm near 0.4 µS
at tt, the slope of the slow_integrator table in the loop bench's model parameters) integrates vctrl's distance from vdd/2 onto Cslow = 20 pF. Its outputs are mirrored at a
quarter of the pair's current, so vslow swings from 0.03 to 0.68 V at tt and from 0.08 to 0.58 V at
ss_hot, its narrowest (slow_low_v and slow_high_v of the measured loops, ``make model-cases``). The
voltage vslow steers a second pair that adds 0 to 0.6 of the reference to the tail line, whose own
share is 0.7. The ring current therefore moves over ±30 %, about ±20 % in frequency. While
vc_hold is high, the transconductor's tail is off and vslow is tied to a divider of 2 × 750 Ω that
is on only during the hold. From a cold start at 0 V, vslow is within 0.43 mV of its preset at the
first count (107 ns) at ss, -40 C and 0.665 V (``make tune-start CORNER=ss`` with TEMP=-40 and
VDD=0.665), so the search always sees the same curve. Out of the hold, two 1 MΩ keepers hold the
divider's middle near mid-rail. Left floating, it rose to 0.63 V at ss and 125 C, and the PMOS
hold switch, barely off there, leaked 125 nA into Cslow, twice the integrator's full current.
After the hand-over vslow integrates until vctrl sits at the transconductor's balance point,
within 10 mV of vdd/2 nominally at every corner and at 125 C. Over 20 mismatch seeds the balance
point moves by 16 to 17 mV σ, worst -40.5 mV at ss_hot (``make recenter-balance`` at tt, ss_hot,
ff_cold, and at ff and 125 C at both supplies).

The slew is kept low on purpose. While vctrl sits away from mid-window the path ramps the ring's
frequency, and the main loop tracks that ramp with a static phase error of the ramp rate over the
loop's gain. With Gm at 6 µS and 10 pF, the whole transistor loop at tt ended 32.5 ps from lock.
With a fifteenth of the current and twice the capacitor, the settling run's mean error at tt rose
from 5.9 ps (CI run of commit cb5c02f, path held) to 7.7 ps (CI run of commit 3b162a6, path
released), and the whole transistor loop ended within 7.1 ps (``make loop-full`` at tt on commit
74fd206). A hand run of ``tisane-model response`` on the loop bench's own parameters at tt, which
is not kept as a target, put the ramp's share at 2.4 ps.

The slow path adds a pole at the origin and a zero at

  ωz = (Kslow / Kvco) · Gm / Cslow ≈ 1.5 × 0.4 µS / 20 pF ≈ 3·10^4 rad/s (5 kHz),

with Kslow near 1.3 f per volt of vslow (the slow_gain table) and Kvco near 0.85 f per volt of
vctrl (4.07 GHz/V at 4.8 GHz, loop bench at tt). The phase it costs at
the loop's crossover is negligible. The re-centering time constant Cslow · Kvco / (Gm · Kslow) is
26.9 µs at tt (loop bench, ``recenter_tau_us``, the model on the loop's own blocks from the
run's own hand-over offset, CI run of commit 0da2251). At ss_hot and ff_cold the loop bench gives 64.3 and
14.1 µs. After about 2.3 time constants vctrl is within 10 mV of its balance point from a
100 mV offset. That is far slower than the loop and far faster than any temperature ramp. Lock is
declared well before re-centering ends. Because Kslow and Kvco both scale with the ring current,
the zero does not move with vslow.

The tail line carries the reference and the unit diode's noise to every tail at once, so it is
filtered (25 kΩ and 16 pF, a corner near 400 kHz, where the loop still suppresses what passes).
The tune converter's own output does not pass through that filter.

**Budget.** With the search voltage at p = 0.1 of the window or more, overlap o of at least 0.3 of the
span and the count's error e = 1/(64 S) ≈ 0.06 for a span S of 25 %, the search leaves the lock
point between 0.1 and 0.86 of the span. The count's error is one-sided: a band at or above the
target always counts 64 or more, and only a band up to 1/64 below it can count either way. The
lock point therefore starts up to 0.4 S, about 10 % of the frequency, from mid-window. The residual
drift adds up to 12 %. The slow path's ±20 % covers the two together, and where it would not, vslow
stops at its end and vctrl takes the rest, leaving room while the excess stays under half a span.

The drift bench checks exactly this at every process corner, on the corner's resistor and
capacitor spread. It calibrates at -40, 25 and 125 C and at 0.665 and 0.735 V, emulating the
three-step search for 3.6, 4.2 and 4.8 GHz, with both outcomes wherever a band lies within 1/64
below the target. Then, at every one of those temperatures and supplies, it finds the control
voltage at which the integrator's own transfer (vslow against vctrl, from a DC run of the path) and
the ring's frequency in the chosen band meet the target, and prints the least distance of that
vctrl from 0.2 V and vdd - 0.2 V.

.. list-table:: Drift bench (schematic, CI run of commit 0da2251, one run a corner)
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_hot
     - ff_cold
   * - least distance of the lock point from the window's edges (mV)
     - at least 0
     - 121.2
     - 121.9
     - 120.8
   * - frequency change over temperature at a fixed code and vctrl (%)
     - design figure
     - 5.0
     - 7.4
     - 9.3
   * - worst case
     - 
     - 3.6 GHz in band 2, calibrated at 25 C, run at 125 C, both at 0.665 V
     - 4.8 GHz in band 7, calibrated and run at 125 C and 0.665 V
     - 4.8 GHz in band 3, calibrated at 25 C, run at 125 C, both at 0.665 V
   * - CPU seconds
     - 
     - 169
     - 212
     - 147

The slow path never reaches its ends in these runs, so the least distance is half the window at
0.665 V less the transconductor's balance offset at 125 C. What the bench does not cover is written down
here. It is nominal, without mismatch (the balance offset over seeds is ``make recenter-balance`` above). It
takes three temperatures, so the bowed residual between them is not sampled. It does not print
where the lock point sits at the hand-over, before the slow path acts. A closed-loop temperature
ramp belongs to the loop model.

A search voltage that moves with temperature was considered and not used. The residual's sign
differs between bands and corners (band 0 still speeds up when hot at ff, band 7 slows down at ss),
so no single slope helps every case.

Control
-------

The control logic (``rtl/``, SystemVerilog) runs on ref_clk and drives the analog core's codes.
After reset it clears power_down at the first reference edge and holds vc_hold high, so C1, vctrl
and vslow sit at their presets before anything is counted. Precharge is high from reset through
the first 24 cycles of the hold and low from then on, so the tune path settles on its own diode
and mirror for 12 cycles before the first count. Every restart raises it again for the first 24
cycles of its hold. After 32 reference cycles it searches
the three band bits from the top with the pump on its dummy. Each trial code settles for 4 cycles,
then the divider's edges are counted over 64 cycles, and the bit is kept when the count is below
64. The count comes from a free-running Gray counter on div_clk, sampled first on the falling
edge of ref_clk and then on the rising edge, so a locked divider, whose edges sit on the rising
edges, never meets a sampling edge. The search takes 204 cycles, and vc_hold then falls and
pump_en rises.

Lock rises after four windows in a row of exactly 16 divider edges in 16 reference cycles, and
64 cycles in a row with the lock sampler's early and late both low. One window that is not exactly
16, or two cycles in a row outside the ±150 ps window, drops it. If the loop does not lock within
256 cycles of the hand-over, cal_fail is set and the sequencer waits for a register write or a
reset. A lock that drops after the first lock and is not regained within 256 cycles restarts the
search, unless the band is overridden. A write to the ratio register restarts the search.

A watchdog in the div_clk domain guards against a stopped reference. It has two counters on
div_clk, one cleared while ref_clk is high and one while it is low, and declares the reference lost
when either reaches 4. Lock and pump_en fall at once, without waiting for a reference edge, so C1
holds its charge, and ref_lost is set. The flag is held in the div_clk domain until the reference
domain has seen it, and the search then restarts.

.. list-table:: Registers (cfg_addr)
   :header-rows: 1

   * - address
     - bits
     - reset
     - meaning
   * - 0
     - [1:0] ratio
     - 2
     - 0: N = 12, 1: N = 14, 2: N = 16; a write of 3 is stored as 2; a write restarts the search
   * - 1
     - [3] override, [2:0] band
     - 0
     - override skips the search and uses this band
   * - 2
     - [4] pump override, [3:0] icp
     - 0
     - override drives the core's icp from this field instead of the trim table
   * - 3 (read)
     - [7] lock, [6] cal_fail, [5] ref_lost, [4:2] band found, [1:0] state
     - 0
     - state 0 hold, 1 search, 2 closed loop, 3 failed

The pump code to the core comes from a small trim table in the logic
(``rtl/tisane_pump_table.sv``), indexed by the band applied to the core and the ratio. The band
applied is the trial code during the search, the band found afterwards, or register 1's band
when it is overridden, so an override made while locked moves the code with it. The pump's own
current already follows the ring's tail current, and the table only trims what is left of the
loop gain's spread, in eighths of the design current. The entries were set from the model's
loop gain (gain_nN_bandB) at the three corners, each to bring the bands that lock a ratio near the
design point. After band 0 was lowered they were set again from the model's bandwidth on the
measured loops of the three corners, of ff at 125 C and 0.665 V, and of ss with R and C at -20 %,
so that none of them leaves 10 to 25 MHz or 50 degrees of margin.

The table reads the band, so in effect it reads the corner, and the passives' spread breaks that
link. With ff devices and R and C at +20 % the ring is slow, and 3.6 to 4.8 GHz lock in bands 3
to 7, where the table expects ss devices. Band 4 at N = 14 then has 0.63 of its bandwidth at tt
for the same code, and no code brings both into 10 to 25 MHz (model bench on commit 74c2cdb). That
crossing's bandwidth stays open (pending list).

.. list-table:: Trim codes
   :header-rows: 1

   * - band
     - N = 12
     - N = 14
     - N = 16
   * - 0
     - 7
     - 8
     - 8
   * - 1
     - 6
     - 7
     - 8
   * - 2
     - 6
     - 6
     - 7
   * - 3
     - 6
     - 6
     - 6
   * - 4
     - 6
     - 6
     - 7
   * - 5
     - 7
     - 7
     - 6
   * - 6
     - 7
     - 6
     - 7
   * - 7
     - 7
     - 7
     - 7

Entries that no corner locks (for example N = 12 in bands 5 to 7) hold 7, the middle of their
neighbours. With bit 4 of register 2 set, bits 3:0 drive the core directly. The code is a register
on ref_clk, so a write or a band change reaches the core one reference edge later as a single
step between two codes. A write to register 2 while locked does not restart the search, and in
the logic bench the loop stays locked through every code from 1 to 15 at every corner once the
re-centering path has settled, 10 µs after lock. Written 0.3 µs after lock, code 1 dropped lock at
tt while vctrl was still moving towards mid-window.

A reset in mid-search returns every output and register to its reset value at once, and lock
follows 1.10 to 1.17 µs after the release. A reference lost during the search keeps the pump off,
and the search restarts within 4 cycles of its return. Set or cleared while locked, the band
override moves the band and its trim code a cycle later, and the loop locks again without a
search (97 to 130 cycles). If lock was lost for over 256 cycles while overridden, clearing the
override restarts the search at once. These figures are from the logic bench on the measured loops
in tests/cases (CI run of commit 0da2251, model).

In the failed state any register write restarts the sequence. ref_lost reads high while the
watchdog's flag is set and until the reference domain has taken it, a few cycles after the
reference returns, so software that polls after the event will rarely see it. The lock output and
the restart are the reliable indications.

.. list-table:: Logic ports
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - ref_clk
     - in
     - 300 MHz reference
   * - rst_n
     - in
     - asynchronous reset, active low
   * - cfg_we, cfg_addr[1:0], cfg_wdata[7:0]
     - in
     - register write, sampled on the rising edge of ref_clk
   * - cfg_rdata[7:0]
     - out
     - register read of cfg_addr
   * - div_clk, early, late
     - in
     - from the analog core: divided clock and the lock sampler
   * - band[2:0], ratio[1:0], icp[3:0], pump_en, vc_hold, power_down, precharge
     - out
     - to the analog core
   * - lock
     - out
     - lock flag

The lock sampler (``spice/lock_sampler.sp``) sits in the analog core on the detector's own input
nets. One kit DFFHQNx1 samples div_clk as it was 150 ps before ref_clk's edge (early), and the
other samples ref_clk as it was 150 ps before div_clk's edge (late). The cell is symmetric in its
two inputs, and both delays come from stages on a rail one threshold below vdd,
where the temperature inversion cancels most of the process and supply spread. Its bench measures
the window's edges at -155/+155 ps at tt, -143/+143 at ss_hot and -151/+151 at ff_cold (hand run
of ``benches/lock_sampler.sh``, schematic). With ss devices at -40 C and 0.665 V its long path lags
by about 507 ps and the window does not form, so lock there rests on the edge count alone and a
phase excursion does not drop it (model bench at the crossings, commit 8c2157d, schematic; pending
list).

Loop model
----------

The loop model (``model/``, C++) is event driven. Events are the reference's edges, the divider's
edges, the detector's reset and the lock sampler's outputs, and the Verilated control logic is
evaluated at each of them. Between events the pump current is constant, and the filter is solved
exactly:

.. math::

   C_2 \dot v_{ctrl} = i_{pump} - (v_{ctrl} - v_{C1})/R, \qquad C_1 \dot v_{C1} = (v_{ctrl} - v_{C1})/R

with both nodes tied to the search voltage through the hold path while vc_hold is high. The pump
currents come from the pump's measured up and down tables against vctrl, and the leakage flows
while neither source is on. The oscillator's phase is integrated from the band's measured tuning
curve times the re-centering path's gain at vslow, and vslow integrates the measured
transconductor current on Cslow. A divider edge falls where the phase crosses a multiple of N,
one divider delay later. The detector holds both currents on for its measured reset pulse, and
the lock sampler reads the divider's level at its measured window edges. The pump's table may
give each band its own currents (a band column) or one set for every band, measured at code 8,
and the logic's icp port scales it by code/8. The pump's mismatch seeds are taken relative to the
nominal current of one band, so a table by band needs pump_seeds_band to name it.

After reset the mid-window reference of the tune converter rises from 0 V with the time constant
ref_settle_s, when the parameter file gives one. While it is short, the ring runs as if vctrl
stood higher by the shortfall, which is the mid-window voltage times exp(-t/ref_settle_s) from
the bias turning on, so the first counts of the search read fast.

Bandwidth and phase margin come from the linear phase-domain loop gain with the same values,

.. math::

   L(s) = I_{cp} Z(s) \frac{K_{vco}}{N s} \left(1 + \frac{\omega_z}{s}\right)
   \frac{1}{1 + s/\omega_p} e^{-sT/2} e^{-s\tau},
   \qquad Z(s) = \frac{1 + sRC_1}{s(C_1 + C_2)(1 + sRC_1C_2/(C_1+C_2))}

where T/2 is the detector's sampling lag, τ the divider delay, ω_z the re-centering path's zero
and ω_p the tune path's pole (2π·tune_pole_hz, left out when the file gives none). Each corner's
figures are the worst over ratios 12, 14 and 16, over every band that reaches the target inside
the window, over Kvco from 10 to 90 % of the window in that band, over the pump currents of the
window and the mismatch seeds, and over the Kvco mismatch seeds (table kvco_seeds, a scale a seed
and band) when the file has them. The pump current is the band's at the code that the Verilated
logic applies in that band at that ratio, read from its icp port before the figures are made.

Mismatch in the tune path moves the Kvco of every stage together, so the loop sees all of it. The
model bench therefore measures table kvco_seeds itself (``benches/model_kvco_seeds.sh``). It takes
the bands whose mid-window frequency lies nearest 4.8 and 3.6 GHz in the bench's own tuning
curves and runs the ring, with its bias block and phase-buffer loads, 50 mV either side of
mid-window, once nominal and once for each of the corner's mismatch seeds. A seed draws
delvtrand on every transistor of the tune converter, on the ring's tune and tail legs (the
ring's transistors gated by its vtune and vtail ports) and on the bias block's tail reference
(its tail_* devices), and leaves the rest nominal. Kvco is the slope between the two points and
kvco_scale is a seed's Kvco over the nominal's. A band without rows of its own, such as the one
that locks 4.2 GHz, takes the least and greatest scale of both bands. The draws are the phases
bench's (``benches/lib/mismatch_draws.py``): a Gaussian of vt_sigma over the root of the fin
count, seeded by the seed and the device's path, with run k on seed k + 1000·SIGNOFF_SEED.
The runs hold vc_hold high and precharge low, as the ring bench does, so the converter's middle
source is its own mirror, as in lock. Before the copies had a pin of their own they carried most
of that source in these runs, and the table understated the spread in lock: a hand run of the
step with vc_hold released, on a copy outside the project's history, gave 9.1 % σ at tt in band
4, against 6.8 % in the hold (CI run of cb1f046). The step has not been run since the change.

The model also prints the loop gain Icp·R·Kvco/N over its design point (gain_design_hz, 70 µA ×
4.8 kΩ × 2.88 GHz/V / 16 = 60.48 MHz) where each band that can lock a ratio does so, nominal
devices, as gain_nN_bandB, with the least and greatest as gain_min and gain_max. The room that 10
to 25 MHz and 50 degrees leave is about 0.68 to 1.53 of the design point with R and C at their
spread. For example, the measured loops in ``tests/cases`` (``make model-cases`` on commit
f9217cb, with the trim table above) give 0.96 (N = 14, band 3) to 1.12 at tt, 0.95 to 1.12 at
ss_hot and 1.11 to 1.19 at ff_cold. With every entry at 8 the same loops gave 1.10 to 1.37 at
tt, 1.12 to 1.35 at ss_hot and 1.18 to 1.27 at ff_cold (gain bench by hand, tt on commit
3a4c512, ss_hot on 2ffd35b and ff_cold on ca0d7f8). Jitter integrates the closed loop's phase
noise from 100 kHz to 150 MHz, with the ring's phase noise from the noise bench shaped by
1/(1 + L), and the pump's and the filter resistor's noise by their own transfers. The phase
buffers, the divider, the detector and the reference are not modelled, so the jitter figure
leaves them out. The plan's budget puts the buffers at 0.8 ps and the divider and detector at
0.5 ps, which would add about 0.2 ps in quadrature to a figure near 2.7 ps.

Results
-------

The ring, drift, phases, divider, model and loop benches run in CI at every corner, and the logic
and flow benches once, and their figures are in the README. The control logic is placed and routed
by the kit's stock OpenROAD flow on a 20 by 20 µm die, and it closes timing with a 5 % derate at the
slow and fast corners (flow bench, CI run of commit 0da2251). The block figures below come from the block testbenches in
``benches/blocks``, run by hand once a corner with ``run_block.sh``; they are not part of CI. The
detector and pump rows were taken on the first ring, the buffer rows on the sized core (commit
60bb005). The duty cycle that the core delivers is the phases bench's, in the README; the block
bench reads 0.15 to 0.35 % lower, because the phases bench steps at 3 ps and the block bench at
1 ps. The divider's range is held by the divider bench in CI.

The pump rows are hand runs of the four-bit pump, with the bench's vbn line at the pump
reference's current for the corner (80 µA at tt, 56.5 µA at ss_hot). At ff_cold the bench finds no
operating point, with the earlier two-bit pump as well. There the model bench's block measurements
stand in: 89 µA at mid-window, and up against down within 3.7 % over the window.

.. list-table:: Detector and pump (pfd_tb, pump_tb; pump code 8)
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - reset pulse, both currents on (ps)
     - 44
     - 59
     - 34
   * - up and down current at 0.35 V (µA)
     - 71.0, 71.2
     - 49.6, 49.6
     - not measured
   * - worst up/down mismatch over the window (%)
     - 4.3
     - 4.8
     - not measured
   * - net charge a cycle at zero offset, vctrl 0.35 V (fC)
     - -0.47
     - -0.37
     - not measured
   * - leakage onto vctrl with the pump off (nA)
     - 0.06
     - 0.97
     - not measured
   * - power of detector, pump and follower (µW)
     - 349
     - 244
     - not measured

.. list-table:: Buffers and dividers (phase_buffer_tb driven by the loaded oscillator at the phases bench's band and vctrl; divider bench)
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - phase 0 and tx_clk duty at 4.8 GHz (%)
     - 49.75, 49.86
     - 49.62, 49.87
     - 49.74, 49.73
   * - phase buffer delay at 4.8 GHz (ps)
     - 13.1
     - 18.5
     - 9.3
   * - phase buffer input capacitance (fF)
     - 8.76
     - 8.90
     - 8.64
   * - phase buffer and transmit buffer power (µW)
     - 287, 304
     - 256, 270
     - 399, 420
   * - ring swing (mV)
     - 385
     - 311
     - 417
   * - divider chain exact at (divider bench, CI run of commit 0da2251, the top of its sweep)
     - 7.69 GHz
     - 6.42 GHz
     - 9.48 GHz

.. list-table:: Bias, filter and search voltage (bias_tb by hand on the first ring; search voltage and hold path from the model bench, CI run of commit 0da2251)
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - unit current at vbn (µA)
     - 10.0
     - 8.7
     - 11.0
   * - Icp·R (V)
     - 0.336
     - 0.350
     - 0.294
   * - start-up after power_down falls (ns)
     - 59
     - 83
     - 39
   * - search voltage (V), with a tenth of the window above 0.2 V in brackets
     - 0.238 (0.230)
     - 0.226 (0.227)
     - 0.250 (0.234)
   * - hold path to C1 (Ω)
     - 808
     - 1024
     - 626

The search voltage is a resistor ratio of vdd, so it cannot sit at exactly a tenth of the window at
every supply. Every bench reads it from the block at its corner.
The ratio is set so that the lock point keeps a tenth of the window at both ends: in the logic
bench's sweep of targets across every band edge, it stays at least 13.4, 10.6 and 14.0 % of the
window from its edges at tt, ss_hot and ff_cold (logic bench on the measured loops of the sized
core, CI run of commit 0da2251, model). The search voltages and hold path in the table are the
model bench's measurement in that run.

Changes from the 65 nm design
-----------------------------

The 65 nm design is the thesis *Wideband PLL System as a Clock Multiplier* (A. Donmez, Delft
University of Technology, 2009). Only its first chapters were available.

.. list-table::
   :header-rows: 1

   * - item
     - 65 nm design
     - tisane-ring
     - why
   * - divide ratio
     - fixed divide-by-6 (abstract)
     - 12, 14 or 16: TSPC divide-by-2 and a 6, 7 or 8 counter
     - three link rates from one reference; the counter stays at or below 2.4 GHz
   * - reference rate
     - near 1 GHz, 984 MHz at least for 4.9 to 5.9 GHz (section 3.1.6)
     - 300 MHz
     - the chiplet's reference; a slower detector leaves room for the reset delay
   * - output
     - 4.9 to 5.9 GHz, one output
     - 3.6 to 4.8 GHz, eight phases and a transmit clock
     - forwarded clock of the link
   * - pump
     - single-ended current steering (section 3.2)
     - single-ended current steering with a follower on the dummy node, cascoded sources and four
       current codes
     - the follower keeps the steered sources at vctrl; codes trim the loop gain
   * - detector
     - dynamic-logic PFD with an AND reset, tuned for 1 GHz (section 3.1.6)
     - static tri-state PFD with NAND reset and a reset delay
     - at 300 MHz speed is not the limit; the reset delay removes the dead zone
   * - loop filter
     - differential (abstract)
     - single-ended second order
     - the single-ended pump needs no common-mode loop
   * - banding
     - the available chapters show tuning by the control voltage alone
     - eight switched tail bands with 26 % or more overlap at every corner, a tail current that
       follows the load's threshold, and a slow re-centering path
     - ASAP7's corner spread and the 0.7 V supply leave too little control range for one curve,
       and near threshold the ring speeds up by a third from -40 to 125 C at a fixed current
