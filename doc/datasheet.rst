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
     - frequency: locked at 4.8 GHz at tt (loop bench). Spacing over mismatch: phases bench not
       built yet
   * - tx_clk
     - same frequency, 50 ±2 % duty at 4.8 GHz over mismatch
     - phases bench not built yet
   * - phase[7:0], tx_clk
     - integrated jitter at most 4 ps rms, 100 kHz to 150 MHz, worst corner
     - model not built yet
   * - lock
     - from reset, band search included, within 2 µs
     - model and logic not built yet

Each phase drives a receiver equal to a kit INVx2 behind 1 fF of line, and tx_clk a kit BUFx4
behind 2 fF. Supply power at tt with the loop locked at 4.8 GHz, receivers' drive included, is
2.17 mW (loop bench, transistor run at tt, held cycles).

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
     - 300 MHz CMOS reference
   * - band[2:0]
     - in
     - oscillator band, 0 lowest
   * - ratio[1:0]
     - in
     - 0: N = 12, 1: N = 14, 2: N = 16
   * - icp[1:0]
     - in
     - pump current 35·(code + 1) µA, design code 1
   * - pump_en
     - in
     - low steers both pump sources to the dummy node, so C1 holds
   * - vc_hold
     - in
     - high ties C1 and vctrl to the search voltage
   * - power_down
     - in
     - high turns the bias reference off
   * - div_clk
     - out
     - the divided clock the detector compares, for the logic
   * - phase[7:0], tx_clk
     - out
     - forwarded-clock outputs

These are the ports of the analog core (``pll_core``). The control logic that drives the codes, the
register block and the lock sampler are not built yet.

Operation
---------

The divider is a TSPC divide-by-2 followed by a divide-by-6, 7 or 8 counter built as a
self-correcting Johnson ring, so the counter runs at no more than 2.4 GHz. The detector compares
rising edges at 300 MHz. It is a tri-state PFD whose flip-flops are reset by a NAND of up and down
through two inverters, which keeps both pump currents on for 35 to 60 ps and removes the dead zone.

The pump steers two always-on cascoded sources either to vctrl or to a dummy node that a
rail-to-rail follower holds at vctrl. Switching a source between two nodes at the same voltage
keeps the current sources out of triode, so the pulse charge depends on the pulse width alone.
The up and down switch pairs carry equal gate loads and hand over at the same instant. Before this
was done, the loop settled with the divider 10 ps late (design failures).

The loop filter is R = 4.8 kΩ in series with C1 = 14 pF, with C2 = 0.7 pF in shunt. The bias is a
beta multiplier whose resistor is of the same kind as R, so Icp·R follows a device voltage and not
the resistor spread (0.336 V at tt, 0.350 V at ss_hot and 0.294 V at ff_cold, bias block bench).

The ring has four differential cells. Each has an NMOS pair on its main input, from the stage
before, and a pair of 0.375 its size on its auxiliary input, from two stages before with the sign
that speeds the ring. The load is a PMOS diode and an equal cross-coupled pair, a symmetric load
that does not latch. That matters: with a latching load the even and odd stages ran as two loops
of their own through the auxiliary paths, and the odd taps were 70 degrees out of place. With a
linear cell only the 45 degree mode has the phase to start. A base tail leg and three
binary-weighted legs set the band, and a source-degenerated converter turns vctrl into a tune
current shared by tail legs of the same weights, so Kvco stays close to proportional to frequency.
Each ring node feeds three phase-buffer inputs: its own phase, the complement phase and one copy
(the divider's on stage 0, the transmit buffer's on stage 2, dummies on stages 1 and 3), so every
node carries the same load. The phase buffer is an AC-coupled complementary self-biased pair with
two inverters, so the ring's common mode does not reach the duty cycle.

Control
-------

The control logic is planned but not built. It will hold vc_hold from reset release and for 32
reference cycles before every search, search the three band bits from the top with the pump on its
dummy, counting divider edges over 64 reference cycles, and then close the loop. Two rules from the
second review of the plan are part of its description:

- The reference watchdog uses two div_clk counters, one cleared asynchronously while ref_clk is
  high and one while it is low. The reference is lost when either reaches 4. Sampling ref_clk with
  div_clk directly would see a constant level in lock, since both edges coincide.
- Before the first lock after a search, only the 256-cycle timeout acts, and it sets cal_fail. Once
  the loop has locked, the search restarts when lock is lost and not regained within a fixed time,
  unless the band is overridden. This covers both a dead oscillator and a loop that drifts out of
  its band.

Loop model
----------

The C++ loop model is planned but not built. Its bandwidth and phase-margin figures will be the
worst over the Kvco values the ring bench finds from 10 to 90 % of the control window, in every
band that reaches the target frequency, at each corner and ratio, and not only at the lock points.

Results
-------

The ring and loop benches run in CI at every corner, and their figures are in the README. The
block figures below come from the block testbenches in ``benches/blocks``, run by hand once a
corner with ``run_block.sh``; they are not part of CI.

.. list-table:: Detector and pump (pfd_tb, pump_tb; pump code 1)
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
     - 66.9, 67.1
     - 64.2, 64.1
     - not measured
   * - worst up/down mismatch over the window (%)
     - 5.4
     - 7.2
     - not measured
   * - net charge a cycle at zero offset, vctrl 0.35 V (fC)
     - -0.17
     - -0.23
     - -0.10
   * - leakage onto vctrl with the pump off (nA)
     - 0.06
     - 1.2
     - 0.12
   * - power of detector, pump and follower (µW)
     - 279
     - 263
     - 298

.. list-table:: Buffers and dividers (phase_buffer_tb, div_tb)
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - phase buffer duty at 3, 4.8 and 7 GHz (%)
     - 50.1, 50.2, 50.3
     - 49.9, 50.0, 50.3
     - 50.2, 50.3, 50.4
   * - phase buffer delay at 4.8 GHz (ps)
     - 13.5
     - 18.4
     - 9.9
   * - phase buffer input capacitance (fF)
     - 2.3
     - 2.5
     - 2.3
   * - divider chain exact at
     - 7 GHz
     - 5.3 GHz
     - 7 GHz

.. list-table:: Bias, filter and search voltage (bias_tb, hold-start run)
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
   * - search voltage (V), against 0.2 + 0.1·(vdd - 0.4)
     - 0.230 (0.230)
     - 0.219 (0.227)
     - 0.241 (0.234)
   * - hold path to C1 (Ω)
     - 779
     - 988
     - 605

The search voltage is a resistor ratio of vdd, so it misses its formula by 8 mV at ss_hot and
ff_cold. Whether the band search keeps its margin with these values is open until the logic and
model exist.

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
     - eight switched tail bands with 31 % or more overlap at every corner
     - ASAP7's corner spread and the 0.7 V supply leave too little control range for one curve
