Design failures
===============

Each entry is a failure met while building the loop, with its cause and its fix.

Benches and tools
-----------------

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
