Design review
=============

The plan was reviewed before any design work, from the specification and the plan alone. Each finding
below was worked through with concrete numbers, and the plan was changed as its fix says. No limit was
eased. R1 to R10 come from the first review and R11 to R14 from a second reading of the plan.

The last column says what covers each finding today. Where it names a part that is not built yet, the
finding is carried by that part's row in ``signoff/pending`` and is met only when the part lands.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The band count reads 64 for a band up to 1/64 below target, about 10 % of a band's span. At
       ss_hot with 30 % overlap only at tt the lock point reaches 1.04 of the span, vctrl rails and
       the loop never locks.
     - serious
     - Search voltage at p = (o - e)/2 of the window, about 0.10. Overlap of 30 % at every corner as
       a design target, printed by the ring bench.
     - Ring bench prints the overlap of every band pair at each corner. Logic bench cases
       ``band_edge.*``: targets 2 % either side of every band edge in 0.1 % steps, the count window
       started at four phases of the divider, on each corner's measured loop. The least spare found
       is 11.6 % of the window at ss_hot.
   * - R2
     - A loop railed 0.5 % low slips one cycle in about 12 windows, so lock asserts and never drops.
     - serious
     - Lock needs exact windows and 64 cycles inside a ±150 ps phase window from the lock sampler.
     - Lock sampler cell and its bench. Logic bench cases ``slip.band_low`` (band overridden one
       code low, vctrl railed), ``slip.offset_after_lock`` (reference moved 1 % past the band's
       reach) and ``slip.window_rule_quiet_sampler`` (the window rule alone): lock stays low.
   * - R3
     - With a 5 kΩ hold path, vctrl starts 112 mV low and is still 55 mV low on average over the
       first count, so the first band bit is decided wrong.
     - serious
     - vc_hold from reset release, hold path under 1.5 kΩ, 32 cycles of hold before every search.
     - ``make hold-start``: transistor run of filter, switches and search voltage from vctrl at 0 V
       and at vdd. The average error over the first window is under 0.04 mV at tt and ss_hot,
       against 6.5 mV for a quarter count. Logic bench cases ``lock.*.from_0v`` and
       ``lock.*.from_vdd`` lock at every ratio and corner from both starts.
   * - R4
     - The divider and transmit inputs load one stage more than the others, about 2.5 ps of
       systematic spacing error against a 3 ps limit.
     - serious
     - Divider and transmit buffer take their own copies of the phase buffer, with dummy copies on
       the other stages.
     - ``make phase-loads``: ring and buffers with no extra loads, with the divider and transmit
       copies alone, and as built. The worst nominal spacing error is 0.03, 6.9 and 0.23 ps at tt
       and 0.19, 6.5 and 0.38 ps at ss_hot. The phases bench runs the core's loads over 20 seeds.
   * - R5
     - The first loop values gave 17.8 MHz bandwidth with only 33 % gain room to 25 MHz at ff_cold.
     - moderate
     - Icp·R lowered to 0.336 V (70 µA, 4.8 kΩ, 14 pF, 0.7 pF). The model includes the sampling lag.
     - Model known-answer test in ctest (17.84 MHz and 58.67 degrees with the lag, 15.52 MHz and
       65.05 degrees without). Model bench rows bandwidth_low, bandwidth_high and phase_margin at
       every corner.
   * - R6
     - Keeping band 7 only when its count was below target also failed calibration, and band 0
       could not be judged.
     - serious
     - No count test at the end of the search. cal_fail is set when the loop has not locked 256
       cycles after the hand-over.
     - Logic bench cases ``out_of_range.above_band7``, ``out_of_range.below_band0``,
       ``synthetic.band7_target.*``, ``synthetic.band0_target.*`` and ``synthetic.dead_oscillator``.
   * - R7
     - If ref_clk stops while locked, DN stays high and vctrl falls to ground with lock still high.
     - moderate
     - A watchdog in the div_clk domain clears lock, holds the pump on its dummy and sets ref_lost.
     - Logic bench cases ``ref_stop.low`` and ``ref_stop.high``: lock and pump_en fall within 4
       div_clk cycles, vctrl holds in the model, the search restarts when the reference returns.
   * - R8
     - The full transistor loop for about 420 ns was estimated at 15 to 105 CPU minutes a corner.
     - serious
     - Time 20 ns first and use the two-run form where a corner would exceed 30 minutes.
     - ``make loop-timing``: 194 CPU seconds for 20 ns at tt, about 68 minutes for 420 ns, so the
       two-run form serves at every corner. CPU seconds of each loop run are printed by the loop
       bench in every CI run.
   * - R9
     - A spur read during the phase correction sees the correction's own ripple (-34 to -36 dBc for a
       correct design).
     - moderate
     - Spur and power come from cycles that start in lock with no phase error.
     - Spur known-answer test in ctest (exists). The loop bench reads spur and power from the held
       cycles before the phase step (exists).
   * - R10
     - Budgets had no flicker line, no switch leakage at 125 C and no device sizes for mismatch.
     - moderate
     - Budget lines added: ring flicker 1.5 ps, leakage onto vctrl under 1 µA at 125 C, converter
       offset σ under 5.6 mV.
     - Model bench prints jitter by source and takes the leakage at each corner's temperature; the
       phases bench runs 20 seeds.
   * - R11
     - A band locked near 90 % of the window at 0.735 V leaves the window when the supply falls to
       0.665 V, and 10 % of window is only 100 ppm/°C of drift. Every bench starts afresh, so all
       rows pass while the part loses lock in traffic.
     - serious
     - Measure how far vctrl moves in a fixed band over supply and temperature at each process
       corner, and choose span, overlap, search voltage and compensation to keep it inside.
     - Drift bench at every corner, row drift_window (met).
   * - R12
     - Sampling ref_clk with div_clk in lock gives a constant level that looks like a stopped clock,
       so the watchdog can clear lock with a healthy reference.
     - serious
     - Two div_clk counters, one cleared while ref_clk is high and one while it is low. The
       reference is lost when either reaches 4.
     - Datasheet, Control. Logic bench cases ``ref_jitter.n12``, ``n14`` and ``n16``: 20 µs locked
       with 10 ps rms reference jitter never set ref_lost.
   * - R13
     - With a dead oscillator every window counts 0, so the restart rule fires before the 256-cycle
       timeout and cal_fail is never set. Counting only dropped locks never restarts a drifting loop.
     - serious
     - Before the first lock after a search only the 256-cycle timeout acts. After it, restart the
       search when lock is lost and not regained within a fixed time, unless the band is overridden.
     - Datasheet, Control. Logic bench cases ``synthetic.dead_oscillator`` (cal_fail),
       ``relock.band_lost`` (restart and lock in the new band) and ``override.no_restart``.
       The fault pump_reference_tenth in the model bench, a pump at a tenth of its current whose
       loop never locks before the timeout, is caught by lock_time at every corner (CI run of
       commit b9a1ef4).
   * - R14
     - Bandwidth and phase margin are checked only at the nine lock points, while a part can lock
       anywhere from 10 to 90 % of the window where Kvco differs.
     - moderate
     - Report the worst bandwidth and phase margin over the Kvco found from 10 to 90 % of the window
       in every band that reaches the frequency.
     - Datasheet, Loop model. The model bench's bandwidth and margin rows take every band that
       reaches each ratio's frequency and Kvco from 10 to 90 % of the window.
   * - R15
     - At a fixed band and vctrl the ring ran 36 % faster at 125 C than at -40 C with ideal tails
       (66 % with the beta multiplier's), against a band span near 20 %, so a loop calibrated
       cold lost its window after about 40 C of warming.
     - serious
     - Tail reference from a low-density PMOS Vsg over a resistor, and a slow re-centering path
       with ±30 % of the ring current (datasheet, Drift while locked).
     - Drift bench at every corner, row drift_window.
   * - R16
     - Each stage had its own tune converter, about 4.7 % σ apart in tail current, about 2.6 ps of
       spacing error over 20 seeds before legs and buffers.
     - serious
     - One tune converter for the whole ring on a shared vtune line.
     - Phases bench over 20 seeds at every corner.
   * - R17
     - The ring bench fed the tails from an ideal 10 µA leg while the core used the bias block.
     - moderate
     - Every bench that feeds the ring instantiates the oscillator parent with the bias block.
     - Ring, drift, phases, noise and divider benches use the oscillator parent. The loop bench
       prints the first free-running pass's offset from the ring bench's preset: -1974, -1079 and
       -2416 ppm at tt, ss_hot and ff_cold in the CI run, so a second pass is still needed. The
       cause is not found; the ring bench's short measurement window and step are suspects.
   * - R18
     - The ring bench's taps and the phase-loads run disagreed on the nominal spacing error at
       4.8 GHz, because a buffer's inp and inn load the ring differently.
     - moderate
     - Two opposed copies of the phase buffer on every stage besides its two phase buffers, so
       every ring node sees two inp and two inn pins.
     - Phases bench, nominal figures, against the ring bench's taps.
   * - R19
     - The pump's 4-fin reference mirrors give tens of percent of up/down mismatch in one part.
     - moderate
     - Larger reference devices; the model takes pump mismatch from a seeded run.
     - Model bench: pump up and down over 20 seeds at every corner (2.6 to 4.3 % σ after the bias
       and pump were resized, see design failures).
   * - R20
     - The divider was shown only to 5.3 GHz while the ring reaches well above it.
     - moderate
     - Divider bench from band 0's lowest frequency to 10 % above band 7's highest.
     - Divider bench at every corner, row divider_count, with the fault divider_decode_swap.
   * - R21
     - vsearch floats while vc_hold is low, and switch leakage onto vctrl at 125 C is unmeasured.
     - moderate
     - Measure the leakage at 125 C as a model input.
     - Model bench: leakage with the pump off at each corner's temperature, 47 nA at ss_hot.
   * - R22
     - The loop bench took 31.5 to 42.7 CPU minutes a corner, and the whole CI run 127.
     - moderate
     - One free-running pass from a preset measured with the core's own bias, and every bench
       prints its CPU seconds.
     - CPU seconds printed by every bench in every CI run. The whole CI run took 142 CPU minutes
       (loop bench 20, 19 and 29 minutes at tt, ss_hot and ff_cold), and the noise bench adds about
       6 after it.

Review of the drift design
--------------------------

The drift design (datasheet, Drift while locked) was reviewed from the specification and that
section alone, with no simulation, before its blocks were finished. R23 to R32 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R23
     - The tail line copies a 10 µA reference about 90 times, so the reference's and the unit
       diode's noise modulate every tail at once, an estimated 4 to 6 ps rms above a 9 MHz loop.
     - serious
     - The tail line is filtered after the summing diode (25 kΩ and 16 pF, near 400 kHz). The tune
       converter's output does not pass through it.
     - Model bench at every corner: the ring's phase noise by source and the jitter row. The tune
       converter's own noise later proved the larger term. A quieter converter was built and taken
       out again (design failures), so the row stays open.
   * - R24
     - With plain mirrors under a degenerated pair, the integrator's load offset counts several
       times over, 50 to 100 mV σ, so a 3σ part starts at a window edge.
     - serious
     - Every mirror of the integrator is degenerated like the pair, with a 32-fin pair and a
       common tail.
     - Hand DC run of the path over 20 seeds at tt: balance offset 9.4 mV σ, worst -33 mV. Not in
       CI: the drift row is nominal.
   * - R25
     - The PMOS pairs referenced to vdd/2 may run out of tail headroom at -40 C and 0.665 V.
     - moderate
     - Pair inputs at low density. The integrator's outputs are mirrored, so vslow swings 0.06 to
       0.6 V at every corner.
     - Drift bench at the ss corner calibrates and runs at -40 C and 0.665 V, where a collapsed
       pair would show as lost reach.
   * - R26
     - The budget took the count error as two-sided and the slow path's reach as covering the
       search offset and the residual together, which the first tt run contradicted (vslow at its
       end, 96 mV left).
     - moderate
     - Not taken for the count: a band at or above target always counts 64 or more, so the error is
       one-sided. The reach was raised from ±25 % to ±30 % of the ring current and the text
       corrected.
     - Drift bench at every corner.
   * - R27
     - Overlap of 0.3 of the span is assumed at tt but needed wherever the part calibrates, and the
       lock point at the hand-over is not checked.
     - moderate
     - Open. The ring bench prints the overlap at its three corners (27 % and more).
     - Crossings run (pending). The drift bench does not print the hand-over position.
   * - R28
     - Loop gain might move with vslow, and the tune current might see the tail line's pole.
     - moderate
     - Not a fault as built: the tune converter's tail comes from the summed tail line, so Kvco
       stays proportional to the ring current, and its output does not pass through the line.
     - The model carries the path's measured gain and integrator as a zero in the loop gain and in
       its time-domain runs. The loop gain at both ends of vslow is not printed.
   * - R29
     - Cslow would take microseconds to preset through a 400 kΩ divider, and the integrator would
       push against the tie during the hold.
     - moderate
     - A 2 × 1.5 kΩ preset divider on only during the hold, and the integrator's tail off while
       vc_hold is high.
     - Hand run at ss, -40 C and 0.665 V from vslow at 0 V and at vdd: within 8 mV of mid-window
       after 54 and 66 ns of the 107 ns hold, 2 mV at the end.
   * - R30
     - The drift bench is nominal, takes three temperatures and has no closed-loop ramp.
     - moderate
     - Written down as the bench's limits in the datasheet.
     - Logic bench cases ``drift.minus_10pct`` and ``drift.plus_10pct``: the ring's curve ramps
       10 % over 100 µs while locked; lock stays high and vctrl keeps 10 % of the window spare.
   * - R31
     - Re-centering takes about 10 µs, longer than the 2 µs lock limit, and while vslow slews the
       loop must ramp vctrl against it.
     - moderate
     - Lock detection does not wait for re-centering. Open: with vctrl 60 mV from mid-window,
       vslow slews near 20 mV/µs and the pump's net current to ramp vctrl leaves a static phase
       error of about 20 ps (estimate), which the loop bench's held cycles include. A tenfold Cslow
       would cut it tenfold, but its preset then needs switches that leak less at 125 C: with
       320-fin lvt switches the integrator's output stuck at 0.69 V at ff and 125 C (hand DC run).
     - Loop bench held cycles. A hand run of ``tisane-model response`` on the ss_hot loop of
       ``tests/cases``, started in lock in band 7 about 30 mV from mid-window with the path on,
       read -15 ps at cycle 24, just before its frequency step, against 0.7 ps with the path off.
       ``make loop-full`` at tt (whole transistor loop, band 5, vctrl 0.246 V, 104 mV below
       mid-window) settled to 11 ps after its phase step, drifted to 18 ps by cycle 60 and sat at
       31 to 33 ps after its frequency step, against 10 ps for lock_error. The two-run form's
       settling run had no slow path, so CI did not see this. Closed by R33 below.
   * - R32
     - Figures in the first text disagreed (36 % against 66 %, a span of 20 or 25 %).
     - minor
     - Text corrected.
     - Datasheet.

Review of the calibrated loop
-----------------------------

The calibrated core, its logic, model and flow were read again as a designer would, with a
sign-off run repeated on a clean clone. Ids continue from R32. The findings on the tune path,
listed below, were fixed first. The findings on the lock runs (R33, R42, R45, R54) follow in the
next table, and those on the core's sizing for matching (R37 to R40, R43, R44, R47, R53) the
last one.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R34
     - The ring's noise from 3 to 30 MHz, which set the jitter (5.6, 6.5 and 4.4 ps), was the tune
       converter's own: an unbypassed 2 x 400 kΩ mid-window divider and 10 µA devices copied 29 to
       39 times into the tune legs.
     - serious
     - Mid-window reference of 2 x 20 kΩ bypassed by 8 pF to each rail, converter devices copied
       at most 4.9 times into the legs.
     - Jitter row at every corner (2.67, 3.52 and 2.06 ps at tt, ss_hot and ff_cold in CI, against 5.63, 6.47 and 4.40 ps before). ``doc/plots/phase_noise.png``.
   * - R35
     - Loop gain spread about 5x inside one corner against the 2.5x that 10 to 25 MHz allows; Kvco
       at 90 % of the window was half of mid-window at ff_cold; the crossover fell on the zero.
     - serious
     - Converter with its own source for each half, Kvco flatness under 10 % from 10 to 90 % of
       the window; pump reference that follows the ring's tail current; trim table by band and
       ratio.
     - Ring bench prints ``kvco_flatness_pct`` (8.4, 8.4 and 9.3 % in CI). bandwidth_low, bandwidth_high and
       phase_margin at every corner (11.18 to 22.48, 10.26 to 21.28 and 12.32 to 24.74 MHz, margin 56.9, 55.4 and 53.7 degrees in the CI run of commit 0da2251, after the core was sized for matching and band 1's trim entries at N = 12 and 14 were lowered one step; the greatest bandwidth at ff_cold was 25.64 MHz before).
   * - R36
     - The model drew mismatch on the bias, pump and follower only, so Kvco's spread over seeds
       never reached the loop rows.
     - serious
     - The model bench's Kvco step draws on the tune converter, the ring's tune and tail legs and
       the tail reference, and the model takes the least and greatest seed into bandwidth and
       margin.
     - Model bench, table ``kvco_seeds`` (σ of 2.0, 1.8 and 2.6 % in the band nearest 4.8 GHz in the CI run of commit 0da2251, with the tail reference, legs and converter sized for matching; 6.8, 7.0 and 6.7 % before). The seeds are taken with vc_hold high, as the ring bench takes its curves, and there the precharge copies carry most of the converter's middle source. A hand run with vc_hold released gave 9.1 % at tt on the earlier core, so the figures may understate the spread; that run has not been repeated on the sized core.
   * - R41
     - vctrl was compared with vdd/2 from an unbypassed divider, so supply noise reached the ring
       at about 1.7 MHz/mV.
     - moderate
     - The bypassed mid-window reference, split between the rails so the ring's own supply
       pushing is cancelled.
     - Ring bench prints ``supply_pushing_mhz_per_mv`` (0.013, 0.006 and -0.089 MHz/mV in CI).
   * - R46
     - The jitter summed ring, pump and filter resistor only; buffers, divider and detector were
       left out silently.
     - minor
     - Stated plainly in the datasheet and on the plot; not modelled.
     - Datasheet, Jitter.
   * - R48
     - CI took 90 minutes of wall time and 313 CPU minutes; the held run at ff_cold needed 1 ps
       steps; the pump faults reran the whole model bench.
     - moderate
     - Receivers loaded so the held run takes 2 ps everywhere; the first pass corrected for the
       step size; the pump faults aimed at a gain bench without the noise steps.
     - ``.ci/run`` prints every bench's CPU and the wall time (40 minutes of wall time and 181 CPU minutes in the CI run of commit cb1f046, 36 and 172.5 in the repeat on cb5c02f, against 90 and 313 before). The gain bench later proved to cost as much as the model bench, because both spend their time on the curves and the Kvco seeds, so it was removed and the pump faults aim at bandwidth_low and lock_time (R56). The CI run of
       3b162a6 took 37 minutes of wall time and 154.9 CPU minutes, and that of 0da2251, with the
       reach runs added, 31 minutes and 154.8 CPU minutes.
   * - R49
     - A pump table indexed by the band found cannot see corner, seed or drift.
     - serious
     - Pump reference copying the ring's unswitched tail legs, mixed with the beta multiplier's
       current; the table trims by the band applied and the ratio, register 2 overrides it.
     - Model prints ``gain_nN_bandB`` (0.96 to 1.12, 0.95 to 1.12 and 1.11 to 1.19 in CI). Logic bench cases ``trim.band_override_locked``
       and ``trim.pump_override_locked``.
   * - R50
     - The tune path's pole added lag that the loop equation did not hold.
     - serious
     - Pole held above 260 MHz; the model includes it.
     - Ring bench prints ``tune_pole_mhz`` (2480, 1470 and 3527 MHz in CI); the model reads it.
   * - R51
     - A Kvco count during the search costs more than the lock time allows.
     - serious
     - Dropped; the tracking pump serves instead.
     - None needed.
   * - R52
     - A filtered mid-window reference was still 91 mV short during the first count.
     - serious
     - The reference and the tail line are precharged while vc_hold is high.
     - ``make tune-start`` (cold start, worst node within 0.22 mV at 107 ns at ss_hot). Logic bench
       cases ``ref_settle.n12/n14/n16``.
   * - R55
     - The phases bench's ``uic`` start left the supplies out of its .ic, so the quieter converter
       ran at 4.0 GHz there; the noise bench's operating point failed at ff_cold.
     - serious
     - Supplies kept; every bench finds its band and vctrl through one shared step and starts
       from a solved state.
     - Every bench prints ``f_reached_ghz`` and fails beyond 0.5 % (design failures).

The lock runs
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R33
     - The settling run held the re-centering path at its preset and the model's agreement ran
       with its slow path off, while the whole transistor loop at tt ended 32.5 ps from lock: the
       slow path slewed vslow at about 60 mV/µs and the loop tracked that frequency ramp.
     - serious
     - The path's slew cut fifteenfold (a quarter of the current at four times the degeneration,
       output mirrors at a quarter, Cslow 20 pF), with keepers so its preset switches do not leak
       at 125 C. The settling run keeps the path released, the fitted oscillator takes vslow
       through the path's measured gain, and the model runs with its slow path on.
     - Loop bench at every corner (lock_error 8.15, 4.56 and 3.32 ps, agreement 4.3, 3.1 and 3.5 %
       and 14.6, 19.0 and 9.6 % in the CI run of 3b162a6), ``recenter_tau_us`` from the
       model on the loop's own blocks, ``make recenter-balance``, ``make tune-start``, and
       ``make loop-full`` at tt (7.08 ps in the last 10 cycles, model agreement 8.5 and 17.6 %,
       against 32.5 ps, 21.1 and 31.9 % before). On the core sized for matching (CI run of
       0da2251) lock_error is 5.10, 5.98 and 7.41 ps and the phase-step agreement 2.0, 3.3 and
       3.3 %, while the frequency-step agreement at ss_hot reads 23.4 % against 20 (pending; 15.5
       and 10.1 % at tt and ff_cold). ``make loop-full`` has not been repeated on the sized core.
   * - R42
     - The directed Icarus test printed FAIL at its time limit and then called $finish, so
       ``make test`` passed a hung test.
     - moderate
     - The time limit ends the run through $fatal, which exits 1.
     - ``make test``. A copy of the test with a wait that never ends fails it.
   * - R45
     - No logic case for a reference lost during the search, a reset in mid-search, a pump-current
       write while locked or the band override toggled while locked; lock time with the nominal
       pump only.
     - moderate
     - Ten cases a corner (``ref_stop.*``, ``reset.*``, ``pump_write.*``, ``override.toggle_*``),
       each with its expectation. The lock-time runs repeat with the pump seed of least current.
     - Logic bench (141 cases, 0 failures in the CI run of 3b162a6). The model bench prints
       ``lock_time_pump_seed``; ctest ``loop_model`` and ``loop_cli``.
   * - R54
     - The detector's dynamic flip-flops fired on slow falling edges, and the core had no input
       stage, while every bench drove ref_clk from a 30 ps edge; the datasheet gave no edge range.
     - serious
     - Matched input stages on ref_clk and div_clk ahead of the detector and the lock sampler:
       four trimmed inverters whose rising trip point a replica servo holds at 0.486 vdd, which
       takes back most of the inverters' lag on slow edges. A stated ref_clk edge range of 30 to
       300 ps.
     - Detector bench and row ``reference_edge`` at every corner, 30 to 300 ps edges (1.31, 1.39 and 1.77
       ps against 3.5 in the CI run of commit 0da2251; the ratio-set stage before it gave 2.17, 3.51 and 3.59 ps).
       The same bench by hand at ss, -40 C, 0.665 V and at ff, 125 C, 0.665 V gave 2.19 and
       1.05 ps. Without the stage the bench fails at 100 ps edges at tt and at 60 ps at ss_hot
       (a pass-through copy, by hand). Mismatch between the two stages (trip point σ 4.3 mV a
       stage, hand runs) is not in the row.
   * - R56
     - The loop bench's first free-running pass missed by about 0.5 % at every corner, because
       the ring bench takes its curve in the hold and the transistor run is released; every
       corner paid a second pass. The gain bench spent as much as the model bench.
     - minor
     - The first pass is placed from a released run of the oscillator over the pass's own window.
       The gain bench is gone, and the pump faults rerun the model bench.
     - Loop bench ``free_running_passes`` and ``free_running_offset_first_ppm`` (one pass at
       -11.5, 12.3 and 23.5 ppm in the CI run of 3b162a6); the CPU table of ``.ci/run`` (154.9 CPU
       minutes, against 172.5 on cb5c02f).

The core sized for matching
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R37
     - The tail reference ended in a 2-fin unit diode, and its mirrors of 8 to 10 fins moved the
       ring's tail current by about 30 % σ over mismatch seeds. The range and drift benches used
       nominal devices only.
     - serious
     - The reference runs 42 µA at tt with every mirror degenerated in a fixed ratio to its
       resistor, each mirror pair at one length, and a unit diode of eight tail-leg units. The
       re-centering path's V-to-I and the precharge scale with it. The phases bench repeats the
       band search for 3.6 and 4.8 GHz in the hold for every seed with every transistor of the
       oscillator drawn, and measures the band found out of the hold at both window edges.
     - Row ``reach`` at every corner (least margin 0.44, 1.33 and 0.54 % at tt, ss_hot and
       ff_cold in the CI run of commit 0da2251; -30.5 % at tt on the unsized reference). Model
       bench ``kvco_seeds`` (σ 2.0, 1.8 and 2.6 % in the band nearest 4.8 GHz). ``make
       tail-line`` (tail current σ 3.5, 3.8 and 3.4 %).
   * - R38
     - The spacing error had σ 1.57 ps at tt, with the tail and tune legs, the buffer pairs and
       the rest about equal, so the worst of 20 seeds was 4.7 ps against 3.
     - serious
     - Ring cell, buffer pairs and tune converter at four times the fins and current. The tail
       legs have four times that again, each with a source resistor of 72 kΩ over its fin count,
       and the tune legs twice. Each buffer's output is blended with the opposite buffer's.
     - Phases bench over 20 seeds at every corner (worst 1.48, 1.52 and 1.63 ps, σ 0.57, 0.54 and 0.64 ps in the
       CI run of commit 0da2251). Group runs by hand (``PHASES_MISMATCH``): the legs 0.20 ps at tt and 0.22 ps at
       ff_cold, the buffers 0.38 and 0.40 ps.
   * - R39
     - The duty cycle's high side missed at tt and ff_cold (52.4 and 53.0 %), from a nominal
       offset of +0.7 and +1.3 % and a buffer-pair σ of 0.7 %.
     - moderate
     - Each buffer's output stage is split into two halves, one driven from its own first
       inverter and one from the first inverter of the buffer on the opposite phase, so their
       offsets cancel. The pairs are four times larger.
     - Phases bench over 20 seeds (duty 49.25 to 50.68 % at tt, 49.12 to 50.97 % at ss_hot, 49.23 to 50.67 % at ff_cold %, σ 0.29, 0.33 and 0.33 % in the CI run of commit 0da2251).
   * - R40
     - The buffer's block bench drove it from two ideal sines and read 50.2 % where the core read
       50.7 %.
     - moderate
     - The block bench drives the core's whole set of buffers from the oscillator. The datasheet
       quotes the core's figures for duty.
     - Block bench by hand at three corners (49.6 to 49.9 %). It reads 0.15 to 0.35 % below the
       phases bench, because the phases bench steps at 3 ps and the block bench at 1 ps.
   * - R43
     - Empty figures were printed, and the crossings and wire-load scripts exited 0 when a bench
       stopped. The ngspice failure pattern had not been checked against ngspice 45.
     - moderate
     - ``figure`` stops the bench on a value that is empty or not a number. Both scripts read the
       run's rows and exit 1 when a row is not measured or a run prints no rows. ngspice 45
       prints "DC solution failed" for a failed operating point, which the pattern matched.
     - ctest ``bench_lib`` (figure on 12 numbers and 10 non-numbers, ``run_ngspice`` on a deck
       with no operating point, the stop rule on three logs). The two scripts were checked once
       with a stand-in for signoff and have not been run on this design.
   * - R44
     - Spacing, duty, overlap, correction sign, miscounts and the drift margin were computed in
       untested Python or awk.
     - moderate
     - ``tisane-measure`` subcommands ``phases``, ``bands``, ``correction``, ``miscounts``,
       ``window-margin`` and ``reach`` read the benches' own files, with the same figure names.
     - ctest ``bench_figures``, ``bench_figures_cli`` and ``reach`` (known answers, a worst picked
       in both orders, garbled and missing inputs). Phases at ff_cold and ring, divider, drift and
       loop at tt gave the CI figures of dd6a419 exactly before the core was resized.
   * - R47
     - Figures appeared with two values in different documents, several named runs that did not
       make them, and hand runs had no committed deck.
     - minor
     - README and datasheet tables name one run each. Recorded runs outside CI have make
       targets, the re-centering path's DC runs included (``make recenter-balance`` with TEMP and
       VDD, ``make tail-line``). Some design figures of the input stage and the buffer block are
       still hand runs, and say so.
     - Reading. Figures of the earlier core kept for history name their commit.
   * - R53
     - With every term scaled three times, the spacing σ fell to about 0.91 ps, and the worst of
       about 140 spacings exceeded 3 ps in about 12 % of seed sets.
     - moderate
     - Sized for a σ under 0.75 ps at the worst corner, as R38.
     - Phases bench (σ 0.57, 0.54 and 0.64 ps in the CI run of commit 0da2251). No held-out seed set was run.

Review of the core sized for matching
-------------------------------------

One reader took the specification, the plan and the landed core, and checked each case below
against the project's own figures or ran it again. R57, R60, R62, R63 and R68 are carried by the
timing, parasitics and supply work and are not in this table yet.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R58
     - The hold precharged the tail line and the converter's middle gate from copies that match
       the released path only for nominal devices. Over 42 seeds at tt the released frequency
       differed from the held one by +0.40 % on average with σ 1.51 %, against a reach margin of
       0.44 %.
     - serious
     - The logic's ``precharge`` output is high for the first 24 cycles of the 32-cycle hold and
       low through the search and the closed loop. It gates only the copies, so the bypass stays
       on with vc_hold and the count reads the released unit diode and mirror. The ring bench, the
       reach runs and the model's curves take the ring in that state.
     - ``make tune-start`` at tt and ss_hot (tail line within 0.27 and 0.74 mV of its settled
       value at the first count). ``make tail-line``: the count against lock +0.02, +0.37 and
       +0.01 % at tt, ss_hot and ff_cold, against -0.29, +0.70 and -0.42 % with the copies on.
       Reach in the phases bench and ``make reach-seeds``. The directed Icarus test and the logic
       bench check the 24 cycles.
   * - R59
     - The benches computed the search voltage from a formula, 8 to 16 mV off the built block,
       so at ff_cold they ran band 3 where the part picks band 2, and the reach was read 2.9
       periods after a kick.
     - serious
     - Every bench reads the search voltage from the search-voltage block and loop filter held at
       the corner (``benches/lib/search_voltage.sh``) and prints it as ``search_v``. Reach is read
       over two periods once the kick has died away, and a window one period earlier must agree
       within 0.2 % (``tisane-measure reach settled``, with ctest cases).
     - Phases bench at every corner (``search_v``, band and reach). ctest ``reach``.
   * - R61
     - On a second seed set at ff_cold the reach step stopped for two seeds with no operating
       point, so the bench passed on its own seeds only.
     - serious
     - As R67. The reach runs take every seed set, and a stop still fails the bench.
     - ``make reach-seeds``: sets 1 to 3 at every corner (README, recorded runs). The two stops
       did not return on the fixed bench.
   * - R64
     - agree_frequency_step read 23.4 % at ss_hot. The settling run started from ``uic`` 0.9 %
       off frequency and carried a drift to the step, while the model started in lock on its own
       curve.
     - serious
     - The settling run solves its operating point with the preset held, so it starts within a
       few ps of its lock point. The model meets the frequency step from the settling run's own
       state six cycles before it (vctrl, C1, vslow and the phase error), and both runs print
       Icp·R·Kvco/N there.
     - agree_frequency_step at every corner (loop bench). Both runs' loop gain agree within
       0.5 %.
   * - R65
     - 3.6 GHz was out of reach over the seeds with ff devices at 125 C and 0.665 V and with ss
       devices and R and C at -20 % (band 0 from 3.415 and 3.499 GHz).
     - serious
     - The ring cell's base leg cut from 432 to 400 fins, so band 0 starts about 5 % lower at every
       corner and crossing. The trim table was set again for the lower bands.
     - ``make crossings``: band 0 from 3.256 and 3.281 GHz at those crossings, reach 4.63 and
       3.80 % (README).
   * - R66
     - The loop gain goes as 1/R: 8.62 MHz with ff devices and R and C at +20 %, 26.68 MHz with
       ff devices at 125 C and 0.665 V.
     - serious
     - Partly fixed. The pump reference's mirror runs at half the density so the replica keeps its
       headroom, and the trim table was set again over the corners and crossings. That brought the
       hot, low-supply crossing to 23.43 MHz, but the released count's wider Kvco spread puts it
       at 25.13 MHz on the merged core. The table reads the corner from the band, and the
       passives move the band by two or three codes without changing the corner, so no code in
       eighths meets both ff with R at +20 % and tt in band 4 at N = 14.
     - ``make crossings`` (model bench). bandwidth_low with ff devices and R and C at +20 %
       (8.54 MHz) stays on the pending list with three attempts, and bandwidth_high with ff
       devices at 125 C and 0.665 V (25.13 MHz) with none yet.
   * - R67
     - With ss devices at -40 C and 0.665 V the pump deck and the reach step found no operating
       point, every node NaN.
     - serious
     - Two causes. Solved from zero, the free ring at its balance point together with the
       buffers at their trip points defeats every stepping, so the reach runs solve each state
       with the ring's output pairs tied through 1 Ω and then free it from that solution. From a
       start some way off, ngspice's first plain Newton attempt diverges and leaves NaN that the
       stepping keeps, so those operating points skip it (``noopiter``). The bias block has one
       solution there and was not the cause.
     - Phases and model benches at every crossing (``make crossings``). On the merged benches the
       reach step stops again at ss, -40 C, 0.665 V (tied held state) and with ff devices and R
       and C at +20 % (no settled frequency), and the model bench stops at the lock sampler at ss,
       -40 C, 0.665 V, so R67 stays open on the pending list.
   * - R69
     - The datasheet gave lock and the ±150 ps window at every crossing; at ss, -40 C, 0.665 V
       neither holds.
     - minor
     - The held-in-lock row, early and late ports and the lock sampler's paragraph say so.
     - ``make crossings``; pending list.
