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
