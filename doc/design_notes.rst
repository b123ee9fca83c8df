Design notes
============

These notes record where the cells as drawn differ from the plan, and why. Figures come from the schematic, from
block benches run outside CI while the cells were drawn (the CSA operating-point and feedback-resistor decks, the
PDH block bench with a slow differential ramp for the gain, and a comparator threshold sweep). Those scratch decks
are not kept in the project; the project's own benches are named where they made a figure.

Signal levels
-------------

- The CSA output rests at vdd minus the source-gate voltage of its input device: 2.73 V at tt, 2.29 V at ss_cold and
  3.17 V at ff_hot, not near 2.3 V at every corner. The PMOS cascode load keeps 50 to 60 mV above saturation at
  ff_hot.
- The shaper's baseline switch bypasses R1, which sits on the CSA side of C1, and shorts C2. VBASE is only the
  non-inverting input of the shaper OTA. A clamp of the C1-R1 node to VBASE would forward-bias its junction on a
  full-scale step.
- The PMOS feedback resistor of the CSA recovers at about 0.75 V/ms, not 0.25 V/ms. The CSA is still reset before
  every capture.

Peak detector
-------------

- M2 is two units of M1, so M1 carries half of the OTA's output current. This doubles the Vg pole at 50 nA and
  allowed a faster OTA for READ settling. The OTA must then sink 32 uA when M1 carries 16 uA.
- The OTA's open-loop gain misses the plan's 2000 at the top of its output range: at tt it is 1595 to 2521 at
  vdd - 0.3 V, and at ff_hot 822 to 1103 at vdd - 0.3 V and 1594 to 2148 at vdd - 0.45 V. It is at least 2977 at
  ss_cold, and at least 3108 (tt) and 2432 (ff_hot) for outputs from 0.4 V to 2.85 V and 2.3 V. The PMOS output
  cascode needs about 4 Vt per device at 85 C. Five attempts were recorded (a higher cascode bias, a wider cascode,
  and wider and longer mirror devices), and the best at ff_hot and vdd - 0.3 V is 1351. The held error, which the
  gain serves, stays within 2.75 mV at every corner and over 16 mismatch samples in the block bench.
- At ss_cold, M1 (1 um by 1 um) cannot source 16 uA into a hold above about 2.3 V.
- The comparator's output falls at 46 to 53 nA of replica current and rises at 112 to 118 nA.

Bias
----

- The CSA's ibias node carries the CSA's 5 pF bias filter through the reset switch during WAKE. Fed by the 5 uA of
  its leg alone, it was still 24 mV short at tt when SETTLE opened the reset, and the first capture after wake sat
  10.6 mV below the others. The bias adds 10 uA into that node from its start until a copy of the CSA diode in the
  bias (2 um by 6 um against a 1 uA pull-up) sees the node near its rest, after about 1 us. At rest the copy and
  its pull-up draw 1 uA.
- In power-down the bias holds the cascode node of its CSA leg at vdd and pulls ``pc`` up with ``pg``. The CSA's
  bias-filter PMOS devices have their gates on ``pd`` and their n-well on the CSA's ibias node, so as ``pd`` rises
  their channel charge lifts the filter nodes to 3.37 V and that node to 1.78 V, forward-biasing the filter
  junctions for about 2 ns. The CSA itself is unchanged, and the forward bias stays.

Crossings
---------

Each block's shortest bench was run once outside CI at crossings of the specification's ranges, on the schematic:

- Front end (CSA, shaper, ENC bench): ENC 442 e at ff, 85 C and 3.0 V, 350 e with ss transistors and bcs passives,
  435 e with ff transistors and wcs passives. Charge loss into the shaper stays at 2.39% or less.
- Bias: VBL recovers from the hold reset dump within 1.51 us and the start-up bench settles within 2.26 us at every
  crossing. VBASE reaches 278.1 mV at res_wcs and 85 C, 27.8 mV above typical, where the test-mode budget allows
  22.5 mV. The test bench at that crossing (ss transistors, wcs passives, 85 C, 3.0 V) still holds 2.254 V, 0.8%
  above tt (``signoff sim signoff/kispdh.toml test --corner ss_cold --at temp=85``), because VBASE sets only the
  baseline under the held peak and the charge gain tracks.
- PDH core (block bench, 0.4 V and 2.6 V peaks): the worst held error is -3.10 mV at ss and 85 C. ff at 85 C and
  3.0 V, passives against transistors both ways, and ff at -40 C stay within 2.1 mV.
- Level shifters: the latch still switches, within 4.4 ns, with sf transistors at -40 C, vdd 3.6 V and vddd 1.08 V.

Schematics
----------

The leaf-cell schematics were written as xschem text, partly by small drafting scripts that are not kept. The
.sch files are the source, and every netlist was compared device by device with the intended device list when the
cells were drafted.
