Design failures
===============

Each entry is a failure met while building the loop, with its cause and its fix.

Benches and tools
-----------------

Failed runs read as clean under pipefail
   ``run_ngspice`` piped the log into ``grep -q``. Under pipefail, grep's early exit ended the awk
   before it with SIGPIPE, the pipeline failed, and the test read a log with an error as clean. A
   failed operating point in the detector bench went through this way. grep now reads the whole
   log, and the divider bench, which had the same pipe, is fixed alike. Earlier runs of every bench
   that uses the helper could have passed over an error in a long log.

Phases bench over its time-out
   On a host that ran ngspice at about half its usual speed, the phases bench took 2263 CPU
   seconds at tt, 1809 of them in the reach step, and CI stopped it at its 40-minute limit. Its
   sessions ran one after another. The reach step now runs beside the phase runs, and its run
   lists, the tune runs and the mismatch runs are each split into three ngspice runs side by side.
   On that host a run at ss_hot alone took 701 s of wall time for 2067 CPU seconds, with every
   figure as before; at tt the mismatch waveforms matched byte for byte, and the tune waveforms
   within 3 nV. The ring, drift and model benches run their independent decks side by side too.

Detector bench too slow
   With the whole lock sampler and pump on the detector it took 410 CPU seconds at tt. The offset
   now changes every cycle and the two blocks are replaced by their input gates. It takes 45
   seconds, and the figures moved by at most 0.12 ps.

Logic bench's drift case started while re-centering
   The drift case and the register-2 code case started 10 µs after lock, which had been long
   enough for the re-centering path to settle. With the path's time constant at 14 to 50 µs, the
   path was still ramping from the hand-over at tt when the drift began, and the case read that
   the slow path took only 26 % of the drift. Both cases now start 200 µs after lock.

Tune-start run without the pump reference
   ``make tune-start`` stopped on an unknown subcircuit after the pump reference moved into the
   oscillator's tree, because the run lists its blocks by hand. It now lists the pump reference.

Directed logic test passed when hung
   The directed Icarus test printed FAIL at its time limit and then called $finish, so vvp exited 0
   and ``make test`` passed a test that had hung. The limit now ends the run through $fatal, which
   exits 1.

Kit cells refused by ngspice
   The kit's netlists name their transistors M, and ngspice only accepts N names for the OSDI
   BSIM-CMG model. The bench cell script renames them and drops ``w``, which the model does not
   take.

Kit cells stall the transient
   With the kit's extracted cell views, a deck with several static BUFx2 drivers had no operating
   point, and a lone BUFx2 needed eight Newton iterations a step, against two for the schematic
   view. The milliohm wire resistors with attofarad caps make the matrix stiff. Benches now take
   BUFx2, BUFx4, INVx2 and DFFHQNx1 from the kit's CDL, with the pins put in the extracted view's
   order, and static codes come through 1 kΩ instead of kit buffers.

Repeated time points
   ngspice writes the same time twice at breakpoints and digital events, and the waveform reader
   refused such files as non-increasing. It now refuses only a falling time.

Settling run stops at a detector edge
   With a maximum step of 5, 10 or 20 ps, the settling run stopped with "timestep too small" at a
   reference edge or during start-up, under trap and gear alike and with tighter or looser
   tolerances. A 2 ps maximum step runs clean, so every loop deck uses it.

No operating point for the core
   The TSPC and keeper latches of the detector and divider and the metastable phase buffers give
   ngspice no unique DC solution, and it ends in NaN. The loop decks start with ``uic`` from
   preset vctrl, C1 and ring nodes, and with the bias nodes taken from a 300 ns start-up run of
   the bias block alone, so neither run waits 60 to 90 ns for the reference to start.

Verilated logic not rebuilt
   Verilator's CMake package learns which files the top pulls in from its previous run, so a file
   newly added to ``rtl/`` was no dependency in an existing build folder, and edits to it left the
   old logic in the model and the logic bench. Every file in ``rtl/`` is now a named source of the
   verilation.

Phases bench started the ring slow
   The phases bench started its runs with ``uic`` from the oscillator's operating point, but its
   .ic left out the supplies. ngspice then charged every capacitor as if vdd were 0 V, and when
   the supply came up each capacitor tied to vdd kicked its other node by a whole vdd. With the
   quieter tune converter, whose two filters (4 pF and 16 pF, about 400 ns) are tied to vdd, the
   mid-window node started near vdd and vtune near 0 V, and the ring ran at 4.0 GHz in band 4
   where the ring bench, which solves its operating point first, ran at 4.8 GHz. The phase-loads
   bench had the same start. Every ``uic`` start now keeps its supplies in the .ic, and both
   benches print the frequency they reached and fail when it is more than 0.5 % from 4.8 GHz.
   With the quieter converter swapped in, the phases bench's nominal run at tt now reaches
   4.788 GHz, and its start-up run with the supplies left out again ran at 4.40 GHz (band 5).

No operating point for the noise bench at ff_cold
   Each deck of the noise bench solved the loaded ring's operating point from zero. With the
   ring at DC balance, each of the 32 receivers sits at its trip point behind a phase buffer at
   its own, and Newton's method converged or failed on that chain by chance. With the quieter
   converter at ff_cold, band 3 at mid-window failed gmin and source stepping after 50 CPU
   seconds, while band 4, a vctrl of 0.45 V or lumped receivers converged in about 1 s. The node
   that ngspice named (power_down) is only the first of its list, and every node was NaN. The
   decks now start from a nodeset, the shared step's solution at the same band and vctrl, and
   with it the ff_cold decks converge without any stepping.

No operating point at ss, -40 C and 0.665 V
   At the crossing of ss devices, -40 C and 0.665 V the reach runs' nominal held state and the
   model bench's pump deck failed gmin stepping, source stepping and the transient start, with
   every node NaN, vdd included. The node that ngspice named (power_down) is only the first of
   its list, and it is held low through 1 kohm in both decks. The bias block was not the cause.
   Alone at the crossing it has one solution, which it reaches to eight digits from a nodeset at
   its off state and from a 1 ns supply ramp, with the tail line up after 0.73 ns. Two things
   failed. From zero, the reach deck's free ring at its balance point together with the buffers
   at their trip points failed every stepping, while the same deck converged with the ring's
   output pairs tied, without the buffers, or at 25 C. From a start some way off its solution,
   ngspice's first plain Newton attempt diverged and left NaN that every later method kept. The
   pump's seed 6 in its dn state, started from the nominal up state's solution, failed so, and
   converged in 1 s with that attempt skipped (noopiter), or from the nominal dn state's solution
   without any stepping. The reach runs' nominal released state failed so from the free held
   solution, and converged in 3 s with noopiter. With the ring tied, seeds 14 and 15 failed so in
   two runs, and all 20 converged with noopiter. Which of these struck moved with the order of
   the runs in a session and with the .spiceinit, so one run by hand passed where the same
   deck under signoff failed. The reach runs now solve every held state and the nominal
   released state with the ring's output pairs tied through 1 ohm, from the nominal tied
   solution, and then free from the tied solution, with noopiter throughout. The pump's seeds
   start from the nominal solution with the same switch on, the dn states in a deck of their own.
   The noise bench's failure at ff_cold (above) had the same signature. The reach runs' operating
   points now take 136 CPU seconds at ff_cold and 158 at the crossing, against 59 at ff_cold
   before, because every one takes gmin stepping (schematic, the phases bench at ff_cold and at
   the crossing after the change, the reach runs by hand before it). With the change the phases
   bench gave every figure at the crossing, and the reach runs on seed set 1 at ff_cold (``REACH_CORNERS=ff_cold bash benches/reach_sets.sh 1``, which ``make reach-seeds`` runs on sets 1 to 3) gave
   every seed's margin.

Lock sampler's settle run pulsed before its rail was up
   The lock sampler's bench starts from a run that powers the cell from zero and gives one pulse
   at zero phase error at 200 ps. At ss, -40 C and 0.665 V the delay rail sits near 0.27 V and
   the delay stages took about 1 ns to come up, so the pulse found them still rising, both
   flops were left high, and the bench stopped on "early is not low after a pulse at zero
   phase error". The pulse now comes 3 ns after the supply. The window edges at tt, ss_hot and
   ff_cold are unchanged at 159, 158 and 153 ps (schematic, the bench by hand before and after),
   and the bench takes 8 to 24 CPU seconds more. At the crossing it now stops on its window
   search, because the long path's data edge lags the short path's clock edge by 507 ps there,
   and no edge lies within the search's 400 ps. That window is not mended.

Drift bench's lock point off its frequency
   The drift bench placed each lock point by interpolating the frequency in vctrl between two
   points on the re-centering integrator's curve. On that curve vslow moves 0.3 V for about
   11 mV of vctrl, and not in proportion, so at tt the worst lock point (band 6, 125 C, 0.665 V)
   ran at 4.68 GHz instead of 4.8 GHz when it was simulated. The frequency follows vslow almost
   linearly there, so the lock point is now placed in vslow and taken back to vctrl through the
   curve. That point ran at 4.815 GHz, and the margin moved from 112.6 to 113.1 mV.

Drift bench's worst lock point 0.9 % off at ss_hot
   With the pump reference on the tail line and the tune path's precharge, the drift bench's
   check run of its worst lock point at ss_hot (4.2 GHz) ran 0.88 % from its target, because the
   integrator's curve bends between the two anchors that the lock point is interpolated from. A
   check run that misses by more than 0.5 % now joins the interpolation and the point is placed
   again, at most twice. At ss_hot the second run reached 4.197 GHz and the margin read 111.7 mV.

Noise bench's kicks left a gap in the cycle at ss_hot
   The shared step tunes vctrl in the hold, and the noise decks run released, with vslow held at
   mid-window by a source. At ss_hot the two differ by about 0.7 % in frequency, and the 20 kicks,
   spaced for the step's frequency, slid 1.98 rad across the cycle, so the ISF could not be built.
   The bench now measures the ring's frequency in its decks' own state and corrects vctrl by the
   step's Kvco to within 0.1 % before the kicks. One or two short runs suffice at every corner.

Phases bench ran 2.8 % slow after a uic start
   The phases bench's nominal run at tt reached 4.664 GHz at band 5 and vctrl = 0.24734 V, where
   the shared step reached 4.801 GHz, although the two operating points agreed node for node.
   Under ``uic`` the transistors' internal drain nodes start at 0 V, and an .ic cannot set them
   (ngspice ignores it as a node that does not exist). At the first time point pgate in the bias
   block was already 79 mV low, and by 1 ns vbp was 59 mV low, the tail line 5 mV low and vctrl
   8 mV high. The bias took more than 10 ns to come back, and the ring ran at 4.66 GHz at 2 ns
   and 4.75 GHz at 10 ns. The same start without the loads moved the bias block exactly as much,
   and the same deck started from its operating point held every bias node to four digits. The
   loaded deck's own operating point converged at tt from the shared step's solution, with the
   divide-by-2's latch nodes held, but failed at ff_cold. The phases and phase-loads benches now
   hold every named node while ngspice solves the internal nodes, the oscillator's at its
   operating point and the loads' at the first time point of a uic run, and start from there
   without ``uic``. The phases bench's nominal run then reached 4.804 GHz at tt. The loop
   bench's two runs also start with ``uic`` and were not changed.

Mismatch runs drifted from their tuned frequency
   Each mismatch run of the phases bench starts with every node held at the nominal run's
   settled state, and the bench had counted on the tail line's 400 ns filter to keep an offset of
   the bias block out of the ring within a run. With vc_hold high, though, the precharge shorts
   that filter, so the offsets of the bias block, tune converter and re-centering path reached
   every tail within nanoseconds. A seed's frequency then moved between its tuning run and its
   judged run, and the retuned runs spread from 4.52 to 5.07 GHz at tt. At ff_cold one seed's
   period grew from 206 ps while it was tuned to 236 ps while it was judged, which left three
   rising edges in the window, and the bench stopped. Solving those blocks for each draw instead
   put the seeds at 2.8 to 6.4 GHz at tt, too far for the tuning runs. Taking the runs with
   vc_hold released as in lock failed the oscillator's operating point at tt and ff_cold, and at
   ss_hot the nominal run reached 4.775 GHz, 0.5 % below the hold. Those blocks drive every tail
   alike, and the loop takes their offsets out, so the draws now leave them nominal. The retuned
   runs then lie between 4.79 and 4.81 GHz at every corner.

Crossings and wire-load runs passed a stopped bench
   ``make crossings`` and ``make wire-loads`` printed a note when ``signoff sim`` exited non-zero
   and then exited 0, so a bench that stopped left the run clean. The exit code alone cannot tell,
   because ``signoff sim`` also exits 1 when a row is only missed. Both scripts now read the run's
   rows: a row that was not measured, or a log without rows, is a stopped bench, and the script
   exits 1 once the other cases have run.

Empty figures reached the rows
   ``figure`` printed whatever value it was given, so a measurement that returned nothing reached
   sign-off as an empty line. It now stops the bench on a value that is empty or not a number.

Reset-pulse step cut off at ss_hot
   The model benches measured the detector's reset pulse in a run that ended 117 ps after the
   second clock edge. The servoed input stages add about 10 ps of delay, so at ss_hot the second
   pulse ended past the run, and the loop and model benches stopped. The run now ends 270 ps
   after the edge.

Search voltage taken from a formula
   The shared operating point and the reach runs set the search voltage to 0.2 + 0.1·(vdd - 0.4),
   0.230, 0.2265 and 0.2335 V at tt, ss_hot and ff_cold, while the built divider holds vctrl at
   0.2381, 0.2264 and 0.2502 V through the loop filter's switches. At ff_cold the loop, phases
   and noise benches then searched in band 3 where the part picks band 2. A small deck now holds
   the search-voltage block and the loop filter with vc_hold high at the corner and reads vctrl,
   and every bench that searches takes that value and prints it as search_v. The phases bench at
   ff_cold now finds band 2 at 0.3899 V.

Reach read before the ring settled
   Each reach run lasted 2.9 periods and was read from its first rising edge, so the reading took
   in the first period after the start kick, which runs about 1.6 % fast. Held runs at tt read
   0.3 to 0.9 % fast against readings over four periods from the sixth edge. A run now lasts five
   periods and is read over two periods from the second edge, and ``tisane-measure reach
   settled`` refuses the reading unless a window one period earlier agrees within 0.2 %. Runs of
   six periods read from the third edge were tried first, but the reach step then took 906 and
   958 CPU seconds at ff_cold and tt, and the phases bench stopped at its 20-minute limit. At
   0.1 % the reach step stopped at ff_cold, because the held ring there still speeds up by about
   0.06 % a period after the kick has gone, as the hold's slow nodes settle, and runs twice as
   long read no closer. The phases bench now reads a reach margin of 1.44 % at tt and 2.45 % at
   ff_cold, against 0.44 and 0.54 % before, and takes 1080 and 1014 CPU seconds.

Loop runs
---------

Free-running passes never reached 4.8 GHz
   The transistor run's free-running passes were meant to have the pump off, but the deck's
   arguments were passed in the wrong order, so the pump came on at 30 ps with the reference held
   low. Every divider edge then pulled vctrl down, and each pass measured a ring that was slowing
   down. The arguments are now in the right order.

Bias line started above the supply
   Under ``uic``, a capacitor from vbp to vdd took its initial voltage with vdd still at zero, so vbp
   jumped to 0.88 V when the supply came up and took 10 ns to come back. The pump's cascodes moved
   with it. The decks now give vdd an initial value as well.

First free-running pass 0.5 % off on the precharged tune path
   The first pass of the transistor run missed 4.8 GHz by +5304, -5442 and +5134 ppm at tt, ss_hot
   and ff_cold, so every corner ran a second pass. The ring bench takes its curve in the hold,
   where the tail line and the window middle sit on their precharge, while the transistor run is
   released. At the lock point the ring bench's deck read 4.803 GHz held and 4.825 GHz released at
   tt (tail line 0.68 mV higher released), 4.797 and 4.774 GHz at ss_hot (window middle 2.65 mV
   higher) and 4.802 and 4.826 GHz at ff_cold. The 2.2 ns run that corrected the first pass for
   its step read inside the recovery from the .ic kick, which leaves the phase buffers' coupling
   capacitors off their charge for about 4 ns, so it could not show the offset. The first pass now
   starts from a run of the released oscillator with its core loads, from the pass's preset, kick,
   step and window, and one pass serves at every corner.

Held cycles placed by a fixed 15 ps
   The held run's reference edges were placed on the divider's predicted edge less the reference
   buffer's delay, the settling run's offset and a fixed 15 ps with no stated reason. Taken out,
   the held cycles at tt started at -7.2 ps and settled to +6.2 ps, so the start sat 13.5 ps off
   the loop's own lock point. The cause is the source: a pulse's delay is where its 30 ps rise
   starts, and its mid-point comes 15 ps later. The placement now takes half the source's edge,
   from the same value the pulses use.

Settling run blind to the re-centering path
   The settling run held the re-centering path at its preset, because its fitted oscillator did not
   take vslow, and the model's agreement ran with its slow path off. The whole transistor loop at
   tt then ended 32.5 ps from lock while the two-run form passed. The settling run now releases
   the path, the fitted oscillator multiplies its curve by the slow path's measured gain, and the
   model runs with its slow path on.

Settling run and model met the frequency step from different states
   The settling run skipped its operating point with ``uic``, so the devices' internal nodes
   started at zero and put 23 mV on vctrl in the first 0.4 ns at ss_hot. Its first cycles read
   -24, -72 and -91 ps, and the tail of that start still moved the error when the frequency step
   came. The model started in lock on its own curve, so the two runs met the step from different
   states, and the agreement read 23.3 % at ss_hot against 20. The settling run now solves its
   operating point with the preset held and starts about 6 ps from its own lock point, and the
   model starts from the settling run's vctrl, C1 and vslow and its phase error six cycles before
   the step. The agreement then read 12.3 % at ss_hot and 11.0 % at tt. Both runs print
   Icp·R·Kvco/N at that state, 71.3 and 71.2 MHz at ss_hot, so the DC gains agree. The charge that
   the settling run's detector and pump deliver per ps of phase error is larger than the DC
   current, about 1.37 times at ss_hot and 1.25 times at tt (a fit of each cycle's charge on C1 and
   C2 against its phase error, by hand), and the model takes the DC current. A hand run of the
   pump alone at ss_hot, driven by pulses with 10 ps edges, delivered 49 to 53 µA per unit of extra
   up width against 44.3 µA DC. That part of the difference is not removed, and a model started
   from the same state at its own settled phase reads 25.7 % at ss_hot and 19.1 % at tt.

Loop locked 10 ps late
   With the transistor pump in the loop, the settling run locked with the divider about 10 ps behind
   the reference, the whole of the limit. The down switches carried two thirds of the up switches'
   gate load and the steering pass gates ran ahead of the inverters, so each switch pair handed over
   with both switches off and the sources' nodes dumped charge. Equal 48-fin switches and one-fin
   pass gates took the net charge per cycle from -0.72 fC to -0.17 fC at tt.

Blocks
------

Detector fired on slow reference edges
   The detector's flip-flops are dynamic, and the core fed ref_clk to them directly, while every
   bench drove it through a kit buffer from a 30 ps edge. With slow edges each flop also fired on
   the falling edge, so up minus dn read twice the offset with 100 ps edges at ss_hot and 200 ps at
   tt, and the run stopped at ff_cold. The core now restores both clocks' edges in an input stage
   ahead of the detector and the lock sampler, with a matched copy on div_clk so the two delays
   cancel at fast edges.

Input stage's trip point followed temperature
   A six-transistor Schmitt trigger held the slow-edge delay within 2 ps at the three corners only
   because heat and the slow process moved its source-follower trip point in opposite directions.
   At ss and -40 C, and at ff, 125 C and 0.665 V, a 300 ps edge moved it by +12 and -10 ps. The stage
   now switches a pull-up leg by ratio, which moves little with temperature.

Input stage lagged slow reference edges
   A replica servo first held the stage's rising trip point at vdd/2 within 0.3 mV at every
   corner, and the detector's zero then moved 9 to 11 ps with 300 ps edges. An inverter's output
   lags a slow ramp by about its own time constant and hardly lags a fast edge, and the ratio-set
   stage had come close only because its trip point sat low. The servo now holds four trimmed
   inverters at 0.486 vdd, a resistor ratio that takes most of that lag back, and the first
   inverter is six units wide to shorten it. The zero stays within 1.8 ps at the three corners.

Re-centering path slewed the loop off lock
   With Gm near 6 µS into 10 pF, vslow slewed about 60 mV/µs while vctrl sat 100 mV below
   mid-window after the hand-over at tt, and the main loop tracked that frequency ramp with a
   static phase error of 20 to 30 ps. The transconductor now runs at about a quarter of its current
   with four times the degeneration, its output mirrors copy a quarter, and Cslow is 20 pF. The
   slew is a fifteenth of what it was, and the model's error for the same offset is 2.4 ps.

Re-centering preset leaked into Cslow at 125 C
   With the integrator's full current cut to about 50 nA, the preset's floating middle node rose
   to 0.63 V at ss and 125 C. The pmos hold switch, whose gate sits at vdd, was then barely off and
   leaked 125 nA into Cslow, so the path found no balance point at all. Two 1 MΩ keepers now hold
   that node near mid-rail out of the hold, and the rail switches are rvt. The balance point lies
   within 10 mV of vdd/2 at tt, ss and ff at 125 C (hand DC runs).

Hold inverter with two DC solutions
   At ff and -40 C a DC sweep of the re-centering path settled with the hold complement at 0.05 V
   and the preset divider on, drawing 0.43 mA, while an operating point of the same deck was
   right. The one-fin inverter drives 192 fins of switch gates, whose tunnelling current gave
   Newton a second solution. Four fins leave one.

Phases spread by the tail legs
   With the ring cell scaled four times the spacing error still had σ 1.22 ps at ff_cold, and
   the legs alone gave 0.84 ps of it (phases bench, draws on the legs only). More fins at the same
   current only raised gm/I as fast as the offset fell. The tail legs now have four times the fins
   and a source resistor of 72 kΩ over the fin count, near 90 mV at tt, and the tune legs twice
   the fins. Every copy of the tail line is the same device with the same resistor. The legs'
   share fell to 0.22 ps at ff_cold and 0.20 ps at tt. A resistor on the tune legs too raised
   vtune until the converter's middle half lost its Vsd at the top of the window (Kvco flatness
   10.7 % at ss_hot), so the tune legs have none.

Tail reference spread the ring's current by 30 %
   The reference's mirrors had 8 to 10 fins and the unit diode 2, all near weak inversion, and
   over mismatch seeds the ring's tail current moved by 27 to 33 % σ (DC runs of the bias block
   with a tail leg on the line). The reference now runs 42 µA at tt with every mirror degenerated
   in a fixed ratio to Rtail_ref, and the unit diode is eight tail-leg units. ``make tail-line``
   gives 3.4 to 3.8 % σ, and the model bench's Kvco over the seeds moves by 2 to 3 % σ.

Re-centering integrator followed the degenerated reference
   The integrator's 160 nm tail copied the reference's pmos diode, whose gate now sits 26 to
   41 mV lower, and drew 1.5 to 1.9 times its current. It takes its gate from a branch of its
   own, a plain 10-fin diode at 1 µA a fin, and its current is within 4 % of before.

Ring drifted 13.5 % over temperature
   With the matched reference at the old sense density, the drift bench's change at a fixed code
   and vctrl rose from 4.5 to 13.5 % at tt. The old tail line gained about 5 % at 125 C from the
   precharge switch's leakage, which the eight times larger current no longer sees. The sense
   device is now 88 fins at 42 µA.

Precharge out of step at ss_hot
   With degenerated copies the V-to-I's middle device nearly left saturation at ss_hot, and the
   hold ran 1.6 % above lock there. The pair is now 128 fins with Rvi at 3.2 kΩ and the precharge
   diode 229 fins, and the hold sits within -0.29, +0.70 and -0.42 % of lock at tt, ss_hot and
   ff_cold (``make tail-line``).

Band count read the precharge copies
   The hold kept the tail line's and the middle mirror's precharge copies on through the band
   count, so the count read the copies, which match the locked state only for nominal devices.
   The design review (R58) found the released frequency over 42 seeds at tt to differ from the
   held one by a mean of +0.40 % and a σ of 1.51 % (worst +4.04 %), against a reach margin of
   0.44 %. The copies now follow a logic
   output of their own, precharge, which falls 8 cycles before the end of the hold, while vc_hold
   still holds vctrl and shorts the filters. The ring bench and the reach runs take the ring in
   that state.

Window middle kicked by its own precharge
   Released with the copies, the window middle's precharge switches moved vmid by about 1.3 mV as
   they opened, and the divider's 160 ns left 0.86 mV of it at the first count at tt
   (``make tune-start``). That precharge holds vmid within 0.5 mV of half the supply and carries
   little offset of its own, so it stays on vc_hold.

Precharge released too early from a cold start
   With precharge falling after 16 cycles, the tail line at ss_hot was still 14 mV below its
   final value, because the bias and vslow were still rising, and the unit diode alone then
   settles the line with a time constant near 50 ns. It read 3.5 mV low at the first count and
   0.71 mV low on average over it. Precharge now falls after 24 cycles, and the line reads
   0.74 mV low at the first count and 0.15 mV low over it (``make tune-start``).

Tail-line run stopped in the count state
   With precharge low, the tail-line run's operating point in the hold met a singular matrix at
   the re-centering path's vc_hold_n before gmin stepping took over, and the log check stopped
   the run. Its hold deck now has the 1 TΩ node shunt that the other oscillator decks carry.

Phase duty cycle moved with the corner
   Each phase came from the buffer's single-ended output through two inverters, and the first
   inverter's trip point sat off the pair's output level by an amount that moved with process
   and temperature. The phases read 50.7, 50.1 and 51.3 % at tt, ss_hot and ff_cold. Each
   buffer's output stage is now split into two halves, one driven from its own first inverter
   and one, through a small inverter, from the first inverter of the buffer on the opposite
   phase, so every edge falls midway between the two buffers' edges and their offsets cancel.

Output latch between opposite buffers stopped the time step
   A first coupling put an inverter from the opposite buffer's output onto each output, so the
   two formed a latch. It centred the duty, but at ff_cold six of twenty search runs and the
   phases bench's start-up run stopped with "timestep too small". The blend from the opposite
   buffer's first inverter has no loop and replaced it.

Fast phase buffer edges stopped the search runs
   With the buffer's first inverter scaled four times with its pairs, and again with each output
   half at 5 n and 7 p fins, the divider's copy drove its lightly loaded input in under 3 ps at
   ff_cold, the divide-by-2 behind it swung 0.1 V past the rails, and the search and phases runs
   stopped with "timestep too small". ngspice named power_down, which is only the first node it
   lists. The output halves are now 3 n and 4 p fins, near the old inverter's strength.

Buffer bench read a different duty from the core
   The buffer's block bench drove it from two ideal sines and read 50.2 % at tt where the core
   read 50.7 %. It now drives the buffers from the oscillator, with the core's whole set of
   buffers, copies and dummies on the ring. It still reads 0.15 to 0.35 % below the phases
   bench, because the phases bench steps at 3 ps and the block bench at 1 ps.

Pump currents mismatched by 12 to 25 %
   ASAP7's output conductance is high even at long channels, so plain mirrors could not match up and
   down over the control window. Cascoded low-density sources fed from a local reference leg match
   within 5.4 % at tt and 7.2 % at ss_hot.

Up current collapsed at vdd - 0.2 V
   A weak switch took the cascode's headroom. The switches are now 48-fin slvt devices.

Follower offset of -32 mV at ss_hot
   Near the top of the range the NMOS input pair went into triode. The follower now has a
   rail-to-rail input stage with complementary pairs and slvt loads.

Reset pulse too long, then spread too wide
   Five delay inverters gave 68 ps at tt. Three gave 51 ps at tt but 71 ps at ss_hot and 38 ps at
   ff_cold. With slvt logic and long-channel delay inverters it is 44, 59 and 34 ps. The ff_cold
   figure is still below the 40 ps aimed for, and is open.

Ring speed followed temperature
   With diode loads in subthreshold the swing followed the threshold, and ss_hot ran 1.6 times
   faster than ff_cold. The cross-coupled load pair was made dominant so that the tail current sets
   the swing.

Bands did not overlap at ss_hot
   With six base weights of 25 µA, bands 0 and 1 did not overlap at ss_hot (11 % span against a
   13 % step). Ten base weights of 15 µA each fixed it.

Ring mixed modes at ff_cold
   With the auxiliary pair at 0.5 to 0.625 of the main pair, bands 5 to 7 ran with uneven periods
   at ff_cold. The auxiliary pair was cut to 0.375 of the main, and the tune current raised 1.5
   times to win back the top of the range.

Ring ran as two interleaved loops
   With the cross-coupled pair five times the diode, every cell latched, and the latch acts as
   extra phase lag. The even and the odd stages then each ran as a two-stage loop through the
   auxiliary paths, loosely tied by the main paths, a mix of the 45 and 225 degree modes. The even
   taps were 90 degrees apart, but the odd ones sat 26 degrees before tap 0 instead of 45 after it.
   The ring bench measured only frequency and passed. The load is now an equal diode and cross pair
   (24 fins each), which does not latch, so only the 45 degree mode has enough gain with the
   auxiliary pair at 0.375 of the main. The ring bench now measures the four differential taps and
   fails when any tap is more than 20 degrees from its place.

Linear ring too fast at ss_hot
   With the linear load the ring runs about 25 % faster at ss_hot than at tt, and band 0 started at
   4.18 GHz there. Larger input pairs (192 and 72 fins) and a smaller base leg brought every band
   down.

Phase buffer duty fell to 37 % at a high common mode
   The first buffer was DC coupled, and at 0.5 V common mode its PMOS pair starved. The inputs are
   now AC coupled, with the gates biased at the pair's own trip point.

Johnson counter with a second loop
   A plain four-bit Johnson ring has a second, eight-state loop, found by enumerating its states.
   The third stage now takes q1·(q0 + q2), and every start state falls into the counting loop.

Ring left its band when the die warmed
   At a fixed band and vctrl the ring ran 66 % faster at 125 C than at -40 C with the beta
   multiplier's tails, and 36 % faster with an ideal constant tail, while a band tunes over about
   20 %. The PMOS load's Vsg falls with temperature at 0.7 V, so the swing shrinks, and the beta
   multiplier's current rises as well. The tails now come from the Vsg of a low-density pmos_lvt
   over a resistor, which falls as fast as the load speeds up, and a slow re-centering path takes
   what remains. The section on drift in the datasheet has the figures.

Tail reference held in start-up
   The first start-up of the tail reference pulled its kick node up through a fully on PMOS, which
   the sense device could not pull down, so the injector stayed on and the reference ran 15 %
   high with a flat temperature curve. The kick node is now fed through 400 kΩ from the existing
   start-up supply and sits at 10 mV once the reference runs.

Integrator could not pull up when hot
   The first re-centering integrator took vslow from the drain of its PMOS input pair. When hot the
   pair's Vsg is small, so vslow could not rise above mid-window and the slow path could slow the
   ring but not speed it up. The pair's currents are now mirrored to a separate output branch,
   which swings from 0.06 V to 0.6 V at every corner.

Integrator offset under mismatch
   With plain mirrors under a degenerated pair, the load's threshold offset counted several times
   more than the pair's, 50 to 100 mV σ by the review's estimate. Every mirror is now degenerated
   like the pair, and a hand DC run over 20 seeds at tt gave a balance offset of 9.4 mV σ, worst
   -33 mV.

Large integrator capacitor pinned by leakage
   A tenfold Cslow (100 pF) with a 150 Ω preset divider and 320-fin lvt preset switches would cut
   the phase error of a slewing re-centering path tenfold, but at ff and 125 C the off switches
   leaked enough to hold vslow at 0.69 V whatever vctrl did (hand DC run). It was taken back to
   10 pF. A larger Cslow needs preset switches that leak less.

Phases over mismatch
   Over 20 seeds the worst spacing error is 4.1 to 6.0 ps against 3, and the duty cycle reaches
   52.4 % at tt and 53.0 % at ff_cold. Group-by-group mismatch runs put the spacing on the tail and
   tune legs, which run in weak inversion (1.0 ps σ), and on the buffer pairs (0.7 ps σ). The duty
   excess is the buffer output stage's nominal +0.7 to +1.3 % with the pairs' 0.7 % σ on top.
   Four times the fins on the legs gave 4.2 ps at tt. Twice the fins on the buffer pairs moved
   the 4.8 GHz point up three bands and would cost the ss_hot range. Both rows stay open.

Bias collapsed under mismatch
   In 2 of the 20 mismatch seeds the beta multiplier's 2-fin core devices moved enough (14 and
   -18 mV in the core pair, -50 mV in the mirror) to leave the reference near its zero-current
   state, and the pump gave 0.2 to 25 µA instead of 70. The model's bandwidth fell to 0.7 MHz at
   ff_cold. The core is now long-channel and wide (96 and 768 fins at 640 nm, 116-fin mirrors with
   source resistors) and runs 40 µA a branch, and the pump's references and sources are 320 nm
   devices of 42 fins a segment. The seeds stay within 84 to 112 % of nominal, and up against down
   is 2.6 to 4.3 % σ. Smaller steps were tried first: a 20 µA core at 320 nm gave 8.3 % σ, and
   cold was always the binding corner.

Pump stack floated with the pump off
   With pump_en, up and dn all low, the nodes between the steering gates' series devices sat
   between two off transistors, and the operating point failed at ff_cold. One-fin keepers now
   tie them to vdd while pump_en is low.

Held cycles 22 ps from lock at ss_hot with the quiet converter
   The loop bench tries gmin and then source stepping for the transistor run's operating point
   and falls back to ``uic`` when neither runs clean. At ss_hot both got through, but each met one
   singular-matrix warning on the way (at a device's thermal node in the lock sampler), and the
   bench read that warning as a failure, so the run started from ``uic``. The kick of the internal
   nodes then moved the tune path's filtered nodes, and the held cycles sat 22 ps from lock with a
   spur of -50 dBc. A singular-matrix warning that gmin or source stepping gets past is no longer
   read as a failure. One that ends the stepping, or comes anywhere else, still is.

Loop bench at a pump code the logic never applies
   With the trim table in the logic, the loop bench still drove the core at code 8, so its
   transistor runs and the model's responses ran at another loop gain than the part (code 6 at tt
   in band 5). The bench now reads the code for its band and N = 16 from the Verilated logic
   (``tisane-model codes``) and passes it to both runs and to the model.

Frequency-step agreement of 22.7 % at ss_hot
   With the pump trimmed to code 7 and following the tail current, the loop at ss_hot is slower,
   and the settling run's frequency step, 20 cycles after its phase step, came while the phase
   step's error was still falling from 8 to 5 ps. The agreement takes each response from its own
   pre-step mean, so the drift read as disagreement (22.7 % against 20; 18.5 % at tt, which had
   been 8.8 %). Holding the re-centering path at its preset in the settling run changed nothing.
   The frequency step now comes 38 cycles after the phase step, and the CI run read 16.9, 18.9
   and 9.2 % at tt, ss_hot and ff_cold.

Model bench printed blank figures
   The model bench printed the ring's noise figures and the pump's mismatch sigma straight from a
   command substitution, so a missing line gave a blank figure, and it left the tune path's pole
   out of the model when the ring bench did not print it. Every such figure is now read first and
   the bench stops when one is missing. The gain bench wrote a fixed 4.8 GHz noise carrier that
   nothing used; the model now needs the carrier only with the ring's noise table, and the gain
   and loop benches write none.

Kvco step stopped on the ring deck
   The ring bench's deck gained two fields for its supply-pushing run, which the ring bench fills.
   The Kvco step and the shared operating-point step use the same deck and left them unfilled, so
   ngspice refused the deck and the model bench stopped at every corner. Both now fill them with
   nothing.

Pump seed without an operating point at ff_cold
   With the pump reference inside the oscillator, the pump's mismatch run needs the whole vco's
   operating point for every seed, and at ff_cold seed 6 found none from zero, with or without
   gmin or source stepping. The seeds now start from the nominal solution as a nodeset, and every
   seed converges.

Pump measured in every band for nothing
   The model bench measured the pump's current over the window in all eight bands, although the
   pump reference copies only the cell's unswitched legs. One band's sweep failed its operating
   point at ff_cold. The pump is now measured in one band (the band nearest 4.8 GHz, or the loop
   bench's own), and the model takes that table for every band.

Pump reference followed the band
   The first tracking pump reference copied the whole tail of one ring cell, band legs included,
   so that Icp·R·Kvco/N would become a ratio of like parts. The tune legs scale with the band just
   as the tail legs do, so Kvco/N at lock is already the same in every band, and the switched copy
   spread the loop gain 2.1 times over the bands at ss_hot (each band at its centre, N = f/fref).
   The copy now holds only the base legs, which follow the tail current per unit leg in any band.
   That copy alone left the loop gain 1.55 times higher at ff_cold than at ss_hot, because the
   ring's frequency rises more slowly than its tail current, and the beta multiplier's fixed
   current alone gives 1.41 times the other way. We now take 63 % of the reference at tt from the
   beta multiplier and the rest from the copy, and every band's centre stays within 0.93 to 1.02
   of band 5 at tt over the three corners. The copy and the mirrors behind it widened the pump
   current's spread over the mismatch seeds to 6.8 % σ at tt, against 5.0 % before, with a copy of
   a third of the base legs and a 320 nm mirror. A 1280 nm mirror gave 5.6 %, and a copy of two
   thirds of the legs with a vbn line of 80 µA gives 4.9 %, for about 0.25 mW in all.

Drift bench too slow
   The ring's operating point needed dynamic gmin stepping, about 3 s a point, and the first drift
   bench took 11 CPU minutes a corner. Each temperature and supply now finds the operating point
   once and later runs start from it as a nodeset (0.04 s), the search visits only the bands of its
   three steps, and each point runs 1.2 ns.

Search voltage away from its formula
   A resistor divider is a fixed share of vdd, so the search voltage was 8 mV below 0.2 + 0.1·(vdd -
   0.4) at ss_hot and 8 mV above at ff_cold (p of 0.07 and 0.12). While the re-centering path was
   fast it moved vctrl up by the time lock was declared, which hid this. Once its slew was cut, the
   logic bench's band-edge sweep at ss_hot locked with vctrl 7.5 to 8.6 % of the window from its
   lower edge, against the 10 % the bench asks. The divider's lower leg is now 0.86 kΩ. At 0.85 kΩ
   one run at ss_hot still locked at 9.9 %, and at 0.87 kΩ one at ff_cold locked 9.7 % from the
   upper edge (model on the measured loops), so the window has little room either way.

Bias line slow to settle
   vbn took 108 ns to settle at ss_hot behind a 5 kΩ, 2 pF filter. The filter is now 2 kΩ and 3 pF.

Loop bench timed out in CI
   The first whole signoff run stopped the loop bench at its 40-minute limit at every corner,
   before the held run ended. With three corners and the ring bench sharing the machine, a corner
   takes about 45 minutes of wall time. The bench's limit is now 100 minutes.

Cold start stopped on the reference net
   At ff_cold the transistor run stopped with "timestep too small" about 8 ps after its start at a
   2 ps step, whatever the integration method, tolerance or iteration limit, and the node that
   ngspice named changed from run to run (ref, band0, icp0, vdd). The bench's receivers were the
   cause. Their outputs drove nothing, and on a drain node with nothing else on it the kit model's
   gate-tunnelling current leaves Newton no solution. With tunnelling turned off in the INVx2
   receivers alone (a scratch copy of the model), or with 0.5 fF on each receiver's output, the run
   went through, also when started from a settled state 300 ps into the run. Every receiver now
   drives 0.5 fF, and the transistor runs take 2 ps at every corner. A bare output also stops a
   deck at DC, so the receivers' outputs are held while the operating point is solved. Steps over
   2 ps still stop the run at a detector edge (37 ns into the run at 3 ps, ff_cold), where the
   clocked PMOS of the detector's flip-flop has its source and drain at vdd while its gate moves.

Free-running pass misread at its window
   ngspice's ``meas ... when ... rise=1 from=`` places a crossing that falls in the step across
   ``from`` at ``from`` itself, about 0.8 ps off, and one pass at ss_hot passed as 594 ppm off
   instead of failing. Counting now starts at the second crossing.

Ring bench and core disagreed at ss_hot
   The ring bench fed the tails from an ideal 10 µA unit leg, but the core's bias gave 8.7 µA at
   ss_hot, so the core ran about 7 % slower than the bench's curve at the same vctrl. Every bench
   that feeds the ring now instantiates the oscillator parent with the bias block inside it.

First free-running pass 1000 to 2400 ppm slow
   The first pass of the transistor run always missed 4.8 GHz by more than the 200 ppm tolerance,
   so every corner ran a second pass. We traced three causes at ff_cold, each with a 7.5 ns
   free-running run of the whole core.

   - The core's preset put vslow at vdd / 2, but the ring bench takes its curve with vslow held by
     the re-centering path's preset divider, 3.1 mV higher (370.6 against 367.5 mV). The ring moves
     by about 1300 ppm per mV of vslow, so the pass ran 2905 ppm slow at a 2 ps step. With vslow
     from an operating point of the same blocks under the hold it ran 1246 ppm fast.
   - The ``uic`` start left the transistors' internal drain nodes at zero, and their charge kicked
     the re-centering path's mid-window node from 0.37 to 0.78 V at the first step. Its integrator
     then moved vslow while the node recovered. Solving the operating point with the preset nodes
     held took the pass to 786 ppm fast.
   - Trap integration slows the ring at longer steps. The ring bench runs at 3 ps and the
     transistor run at 2 ps, and the same pass at 3 ps landed 1 ppm from target.

   The first pass now takes the curve at the target divided by the ratio of the oscillator's
   frequencies at 2 and 3 ps, from a 2.2 ns run of the oscillator with its core loads (1.00087 at
   ff_cold). In the loop bench it then landed 53 ppm slow at ff_cold and 61 ppm slow at ss_hot
   (one pass each), and 210 ppm fast at tt, just outside the tolerance, where the ratio was
   1.00047 and a second pass still runs.

Solved start stopped by a singular matrix
   The transistor run now solves its operating point with the preset, divider and detector nodes
   held. On the way to the solution, ngspice warns of a singular matrix at the internal nodes of
   devices that sit at zero drain-source voltage (the tx receiver's output stage, the lock
   sampler's MOS capacitors), and the bench rightly treats that as a failure. Whether a corner
   gets through cleanly depends on the method: dynamic gmin stepping at ff_cold, source stepping
   (``gminsteps=0``) at tt, and neither at ss_hot. The bench tries both on 10 ps of the deck and
   keeps the first clean one; when neither is clean the run starts from ``uic`` as before.

Whole-core run without its frequency step
   The whole transistor settling run at tt was meant to take the 0.25 % frequency step 200 ns after
   the phase step, but the deck generator did not pass the step to the reference source, so the run
   took the phase step only. The generator now passes it. The recorded figure of that run is for
   the phase step alone.

Block results read through ngspice's notes
   The model's block script read its results from ngspice's log, and a note on stderr ("Starting
   dynamic gmin stepping") landed in the middle of one result line, so one mismatch seed's up
   current read as "9Note:". The script now keeps stderr apart and takes a result only when it is
   a single number.

Model started out of lock
   The loop bench's model ran its step responses from the control voltage that the bench's cubic
   fit gives for 4.8 GHz, but the model's own curve through the same seven points gave 2000 ppm
   more there, so the model drifted before the step and its phase step agreed poorly. The model now
   finds its own lock point on its curve.

No operating point at -40 C and 0.735 V
   With the resized bias and the scaled-up tune converter below together (either alone
   converged), the oscillator's operating point at tt, -40 C and 0.735 V failed gmin and source
   stepping in the drift bench. A 1 TΩ shunt on every node (``rshunt``) let it converge in 1.6 s,
   and every deck with the oscillator keeps it.

Quieter tune converter taken out
   The model put the jitter at 5.6 to 6.5 ps, almost all from the ring's phase noise between 3 and
   30 MHz. Per-device .noise showed the tune converter as the source: its 400 kΩ mid-window
   divider sits on the pair's input unfiltered, and its 16-fin diode is copied up to 39 times into
   the tune legs. A converter with a filtered 100 kΩ divider, separate control and middle tail
   sources, a 2048-fin pair at 20 nm, an offset sink and a 128-fin diode took the model's jitter to
   2.2 to 2.9 ps and held Kvco within 9 % of mid-window from 10 to 90 % of the window. Nine
   versions were tried on the way (compression at the top of the window, gate-filter noise, a
   temperature-dependent offset with an unequal pair). In the CI rehearsal, though, the phases
   bench's oscillator ran at 4.0 GHz where the ring bench's ran at 4.8 GHz, the noise bench
   stopped at ff_cold, and the held cycles of the transistor loop started 10 to 21 ps from lock
   (2 to 5 ps with the first converter, same bias and pump). The cause is not found, so the first
   converter is back and the jitter, bandwidth and margin rows stay open. The phases bench's
   4.0 GHz and the noise bench's stop were later traced to the benches (Phases bench started
   the ring slow, and No operating point for the noise bench at ff_cold, above).

Supply pushing with the window middle held to ground
   The quieter converter came back with its mid-window divider lowered to 2 × 20 kΩ and bypassed
   by 16 pF to ground, so that the supply could not reach vtune. The ring bench's new supply step
   then gave 2.1, 2.1 and 1.9 MHz/mV at tt, ss_hot and ff_cold, against 0.28 MHz/mV at tt with the
   first converter. The ring alone speeds up with its supply, because its tail legs gain current as
   their drains rise, and the first converter's vmid at half the supply had been pulling vtune down
   by nearly as much. The bypass is now split, 8 pF to each rail, so vmid stays at half the supply
   at every frequency while both capacitors still filter the divider. The pushing fell to between
   -0.04 and 0.07 MHz/mV at the three corners, and to 0.19 and 0.27 MHz/mV in bands 7 and 2 at tt.

Precharge moved by leakage at 125 C
   The first precharge of the tail line added 63 copies of the tail output with gates switched off
   between holds. At ss_hot the idle copies leaked 0.94 µA into a line that carries 6.4 µA, so the
   line sat 6 mV apart between the hold and lock, about 5 % of ring current. The same happened on a
   smaller scale at the mid-window divider's upper switch. The copies now have a drain switch as
   well, the divider's upper switch is two devices in series, and the ring current in the hold is
   within 0.6 % of its value in lock at every corner (operating points with vslow held).

Ring noise taken in the hold
   The noise bench held vc_hold high, as the band search does, which with the precharge above
   shorts the tail line filter and the middle source's gate filter and drives vmid from 1 kΩ. The
   model then put the jitter at 12.3 ps at tt, nearly all of it from the bias lines, and at ff_cold
   the kicked and plain oscillator runs drifted a whole period apart. The noise decks now release
   vc_hold, as in lock, and hold vslow at mid-window with a source. The jitter fell to 2.43 ps at
   tt and 2.31 ps at ff_cold (model bench).

   The held cycles' start was later traced to the loop bench's ``uic`` start, not to a missing
   supply (vdd is in the loop bench's initial conditions). Under ``uic`` the transistors' internal
   drain nodes start at zero, and their charge kicks the converter's filtered nodes at the first
   step. With 400 ns filters the nodes are still recovering through the held cycles, so the loop
   tracks a drifting oscillator. With the quieter converter in a scratch copy at tt, the loop bench
   found no clean solved start and fell back to ``uic``: its first pass ran 959 ppm slow and the
   held cycles sat 9.2 to 13.8 ps from lock (spur -50.3 dBc). The same deck with its operating
   point solved by gmin stepping (a hand run, since its log has singular-matrix warnings) started
   the held cycles 3.5 ps from lock and settled to 0.8 to 1.5 ps. The quieter converter needs a
   solved start that runs clean at every corner.


Band 0 out of reach at the crossings of the ranges
   The ring's tail current is the load's Vsg over a resistor, so the ring's frequency follows the
   resistors' spread, and band 0's lowest frequency moved from 3.0 to 2.0 GHz at ff_cold as R went
   from -20 to +20 %. With ss devices and R and C at -20 % band 0 started at 3.499 GHz, and with ff
   devices at 125 C and 0.665 V at 3.415 GHz, and two of the phases bench's 21 runs could not reach
   3.6 GHz there. The base leg of each cell was cut by 7.4 %, with the base tune leg at first, so
   band 0 starts at 3.308 and 3.239 GHz at those crossings (ring bench, schematic). Band 7 still reaches
   5.634 GHz or more everywhere, the least overlap is 12.45 % with ss devices at -40 C, and the
   phases bench's reach with ss devices and R and C at -20 % is 4.74 % over the 21 runs.

Pump reference starved with R at -20 %
   With ss devices at 125 C and R and C at -20 % the pump reference's replica node sat at 0.197 V.
   That left about 0.1 V across the tail-leg copy, and the pmos copy was near the edge of
   saturation. Icp·R was 17 % lower there than with R at +20 %, while with ff devices at -40 C it
   was 6 % higher (operating points of the oscillator at band 0 and mid-window). The pmos mirror
   now runs at half its density, so the replica keeps 0.30 V, and the gap at ss is 14 %. The rest
   comes from the beta multiplier, whose current goes as R to the power -0.64 at ss and 125 C and
   -1.34 at ff and -40 C, against about -1.1 for the tail reference.

Trim table keyed by the band
   The pump's trim table lowers the code in the bands that a corner locks near the top of its
   window, so in effect it reads the corner from the band. The passives' spread moves the bands by
   two or three codes without changing the corner. With ff devices and R and C at +20 % the loop
   locked 4.8 GHz in band 5 at code 6, a code meant for ss devices, and the bandwidth fell to
   8.62 MHz. After band 0 was lowered, the old table also put tt at 26.2 MHz in band 4 at N = 14.
   The table was set again for the three corners and two of the crossings. No table fits the
   third crossing as well: band 4 at N = 14 needs a code of at most 6.5 at tt to stay under
   25 MHz and at least 6.7 at that crossing to stay over 10 MHz. That crossing stays on the
   pending list.

Lock point near the window's top in band 0
   The base tune leg was first cut with the base leg, to 452 fins. That narrowed band 0's span, and
   the logic bench on the remade loops failed three cases: targets just over the band 0 to 1 edge
   at tt and ff_cold, and N = 12 at ff_cold, locked in band 0 with 9.6 to 9.8 % of the window left
   above vctrl, against 10. The tune leg is back at 488 fins, and the logic bench passes its 141
   cases on the tt and ff_cold loops remade with it.

Logic bench refused by the sign-off
   The logic bench was configured with the analog core as its cell, but it reads no netlist, and
   the sign-off refuses figures from a command bench that never reads the netlist of its cell. The
   bench now names no cell, which suits a bench that runs once on committed loops.

Logic fault did not build
   The fault's copy of the project lives in another folder, and the copied CMake cache still named
   the original one, so ``make tools`` stopped before the fault could be tried. The fault's build
   now removes ``build/model`` and configures afresh.

Layout fault repaired by the flow
   The first layout fault left out the timing repair after the clock tree. The stock flow repairs
   timing again after global routing, so hold slack stayed at 40 and 19 ps at the slow and fast
   corners and the fault was not caught. The fault now writes the reference clock's period in ns,
   which no later stage can repair.

vctrl deck's operating point at ff_cold after the merge
   On the merged core the model bench's vctrl deck stopped at ff_cold with "DC solution failed" and
   every node NaN, at the operating point that moves vctrl and C1's top up together after the
   step that moved them down. It is the signature of the reach runs at ss, -40 C, 0.665 V above:
   from the previous state's solution the first plain Newton attempt diverged and the NaN stayed.
   Every operating point of that deck now skips the attempt (``noopiter``). By hand the deck then
   gave every result at ff_cold, and ``make model-cases`` ran at ff_cold.

Loop bench's pump deck without the precharge pin
   The settling run's pump deck, which gives the run's own Icp·R·Kvco/N, and the precharge pin on
   the tune converter came in side by side, and the deck kept the old pin list. ngspice refused
   the deck ("too few parameters for subcircuit type tune_converter"), and the loop bench stopped
   at all four crossings of ``make crossings`` on commit 8c2157d. The deck now drives the pin low,
   as the settling run does, and the loop bench ran at the three corners in CI and at the four
   crossings on commit db198bd.
