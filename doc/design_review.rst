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
     - Ring bench prints the overlap of every band pair at each corner (exists). Logic bench sweep of
       targets across band edges comes with the logic (pending).
   * - R2
     - A loop railed 0.5 % low slips one cycle in about 12 windows, so lock asserts and never drops.
     - serious
     - Lock needs exact windows and 64 cycles inside a ±150 ps phase window from the lock sampler.
     - Lock sampler, logic bench and model run come later (pending). The transistor loop run holds
       lock through the 50 ps phase step (exists).
   * - R3
     - With a 5 kΩ hold path, vctrl starts 112 mV low and is still 55 mV low on average over the
       first count, so the first band bit is decided wrong.
     - serious
     - vc_hold from reset release, hold path under 1.5 kΩ, 32 cycles of hold before every search.
     - ``make hold-start``: transistor run of filter, switches and search voltage from vctrl at 0 V
       and at vdd. The average error over the first window is under 0.04 mV at tt and ss_hot,
       against 6.5 mV for a quarter count. The logic bench from those starts comes later.
   * - R4
     - The divider and transmit inputs load one stage more than the others, about 2.5 ps of
       systematic spacing error against a 3 ps limit.
     - serious
     - Divider and transmit buffer take their own copies of the phase buffer, with dummy copies on
       the other stages.
     - ``make phase-loads``: ring and buffers with no extra loads, with the divider and transmit
       copies alone, and as built. The worst nominal spacing error is 0.03, 6.9 and 0.23 ps at tt
       and 0.19, 6.5 and 0.38 ps at ss_hot. The phases bench over mismatch comes later (pending).
   * - R5
     - The first loop values gave 17.8 MHz bandwidth with only 33 % gain room to 25 MHz at ff_cold.
     - moderate
     - Icp·R lowered to 0.336 V (70 µA, 4.8 kΩ, 14 pF, 0.7 pF). The model includes the sampling lag.
     - Model known-answer test and model bench come with the model (pending). Kvco at 10, 50 and
       90 % of the window is printed by the ring bench (exists).
   * - R6
     - Keeping band 7 only when its count was below target also failed calibration, and band 0
       could not be judged.
     - serious
     - No count test at the end of the search. cal_fail is set when the loop has not locked 256
       cycles after the hand-over.
     - Logic bench (pending).
   * - R7
     - If ref_clk stops while locked, DN stays high and vctrl falls to ground with lock still high.
     - moderate
     - A watchdog in the div_clk domain clears lock, holds the pump on its dummy and sets ref_lost.
     - Logic bench and model run (pending).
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
     - Model jitter by source, leakage in the model bench and the phases bench (pending).
   * - R11
     - A band locked near 90 % of the window at 0.735 V leaves the window when the supply falls to
       0.665 V, and 10 % of window is only 100 ppm/°C of drift. Every bench starts afresh, so all
       rows pass while the part loses lock in traffic.
     - serious
     - Measure how far vctrl moves in a fixed band over supply and temperature at each process
       corner, and choose span, overlap, search voltage and compensation to keep it inside.
     - Not built yet: a drift bench (pending as ``drift_bench``).
   * - R12
     - Sampling ref_clk with div_clk in lock gives a constant level that looks like a stopped clock,
       so the watchdog can clear lock with a healthy reference.
     - serious
     - Two div_clk counters, one cleared while ref_clk is high and one while it is low. The
       reference is lost when either reaches 4.
     - Written into the Control section of the datasheet. Logic bench (pending).
   * - R13
     - With a dead oscillator every window counts 0, so the restart rule fires before the 256-cycle
       timeout and cal_fail is never set. Counting only dropped locks never restarts a drifting loop.
     - serious
     - Before the first lock after a search only the 256-cycle timeout acts. After it, restart the
       search when lock is lost and not regained within a fixed time, unless the band is overridden.
     - Written into the Control section of the datasheet. Logic bench (pending).
   * - R14
     - Bandwidth and phase margin are checked only at the nine lock points, while a part can lock
       anywhere from 10 to 90 % of the window where Kvco differs.
     - moderate
     - Report the worst bandwidth and phase margin over the Kvco found from 10 to 90 % of the window
       in every band that reaches the frequency.
     - Written into the Loop model section of the datasheet. Model bench (pending).
