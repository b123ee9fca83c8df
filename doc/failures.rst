Design failures
===============

Each note gives what failed, why, and what fixed it. Runs are on the schematic unless a note says otherwise.

Level shifter outputs overlapped
--------------------------------

The first ``level_up`` crossed ``out`` and ``out_b`` at 0.03 V, so both were low for about 1 ns and every
transmission gate it drives was open in both halves at once. The latch node that is pulled down leads the other.
A first buffer stage with a low switching threshold (3 um NMOS against a 0.7 um PMOS) moved the crossing to 1.2 to
1.5 V at all three corners.

VBL dump reached VBASE through the cascode line
-----------------------------------------------

The 4.6 pC that the hold reset dumps into VBL coupled into the shared PMOS cascode gate line and moved VBASE by
0.54 mV. A 0.5 pF capacitor from that line to vdd brought the bump to 0.38 to 0.52 mV, gone within 2 us.

Probe currents rang in the start-up bench
-----------------------------------------

With ngspice's default trapezoidal integration the bias probe currents rang by 0.5% after power-down release, so the
settled values differed between the two phases of the start-up bench. Gear integration removes the ringing, and the
sign-off configuration sets it for every bench.

Start-up bench passed a bias that never recovered
-------------------------------------------------

An early start-up bench searched for the 5% band from the assertion of power-down, so a current that never came back
after release still gave 0 us. It now searches from the release, starts every event time at -1, and prints an error
and no figure when an event is missing.

Sequencer clocked twice per edge
--------------------------------

The first channel run left WAKE after 25 cycles instead of 48. The input bridges of the d_cosim sequencer had two
thresholds, 0.35 and 0.65 of vddd, and a clock sample between them reached Icarus as x. Both 0 to x and x to 1 are
rising edges, so a flip-flop could be clocked twice by one edge, depending on where ngspice placed its time points.
The bridges now have one threshold at half of vddd, and a slow-edge test of the sequencer alone counts 48 cycles.

Channel operating point
-----------------------

The channel benches start from power-down, but ngspice first solves an operating point with the sequencer outputs
still undefined, and with the CSA input held only by its GOhm feedback device that solution failed. The benches now
ramp vdd from 0 over 50 ns, so the first operating point is the trivial one and the channel powers up as it would on
a board. The small-signal benches hold the channel armed with static controls, where gmin stepping still failed; a
1 TOhm shunt on every node (``rshunt``) lets it converge and leaks 3 pA at most.

Transient cost
--------------

The first channel run took 16 s of CPU for each simulated microsecond. XSPICE cut ngspice's trtol from 7 to 1, and
the 16 MHz clock restarts the time step at every edge. Keeping trtol at 7 (``set xtrtol=7``), reltol at 1e-3 and the
KLU solver brought it to about 5 s/us on the same circuit. The droop bench also stops the clock while it waits on
each 100 us hold, because the sequencer only waits for ``read_done`` there.
