Design notes
============

These notes record where the cells as drawn differ from the plan, and why. Figures come from the schematic, from
block benches run outside CI while the cells were drawn (the CSA operating-point and feedback-resistor decks, the
PDH block bench with a slow differential ramp for the gain, and a comparator threshold sweep). Those scratch decks
are not kept in the project; the project's own benches are named where they made a figure.

Signal levels
-------------

- The CSA input rests at vdd minus the source-gate voltage of its input device, and the output a few tens of mV
  above it: the input sits at 2.71 V at tt, 2.27 V at ss_cold and 3.15 V at ff_hot (enc bench, 2026-12-21), not
  near 2.3 V at every corner. The PMOS cascode load keeps 50 to 60 mV above saturation at
  ff_hot.
- The shaper's baseline switch bypasses R1, which sits on the CSA side of C1, and shorts C2. VBASE is only the
  non-inverting input of the shaper OTA. A clamp of the C1-R1 node to VBASE would forward-bias its junction on a
  full-scale step.
- The PMOS feedback resistor of the CSA recovers at about 0.75 V/ms, not 0.25 V/ms. The CSA is still reset before
  every capture.

Detector return and supply coupling
-----------------------------------

The CSA input device is a PMOS with its source on vdd, so the input rests one source-gate voltage below vdd and
follows it. With the detector returned to vss, a change of vdd pushed 10 pF times that change through Cf, a gain of
about 51 from vdd to the CSA output. We keep the PMOS input and return the detector to vdd, so that the detector
sees no change when vdd moves. An NMOS input on vss was rejected: it rests the input, and through the DC feedback
device the output, about one Vgs above vss, where a positive charge leaves no room for the downward step (1.2 V at
full scale). A separate detector-return pin would only bring out what vdd already is for the input device.

The connection rule for the datasheet is: the detector, its bias and its decoupling return to the macro's vdd pin,
never to vss or the board ground, and the ADC samples ``out`` against the macro's vss pin. Every bench returns the
10 pF detector and its current source to the vdd pin (``vdd_pin`` in benches/pins.spice, ``vdd`` in the armed
small-signal benches).

What is left is the charge that other capacitance on the input moves when a supply moves:

- The gate-drain overlap of M1 (about 0.3 pF at 1500 um) faced the folding node, which is held against vss. It made
  the gain from vdd to the CSA output 2.9 after the return moved, and a 10 mV vdd step pushed the shaper 62 mV above
  VBASE, past VBL. A PMOS cascode M74 now holds M1's drain a fixed voltage below vdd. Its gate has its own 5 uA bias
  leg (M75, M76), because on the shared cascode line vcp it settled late at ss_cold, the input stage flooded the
  folding node while the CSA reset was still closed, and the CSA was left at vdd when the reset opened.
- The injection capacitor (100 fF) and the 20 fF wire load face vss. They stay, because the injector's bottom plate
  must rest at vss to step a positive charge.

The gain from vdd to the CSA output is now 1.6 (a 10 mV step moves it by 16 mV, scratch step deck on the armed
channel at tt), and the shaper turns a 10 mV step on either rail into at most 33 mV above its baseline, against the
50 mV from VBASE to VBL.

In READ the hold side couples through the PDH core, which this change does not touch. The supply bench measures
it (see Supply bench below).

Shaper resistors as segments
----------------------------

The kit's rppd model puts a strip's capacitance to the substrate at its two ends. A strip 0.5 um wide has about
514 ohm and 95 aF per um, so its own RC is 4.9e-14 s times its length in um squared. Where that exceeds a tenth of
the time constant the resistor sets, we draw it as equal segments in series (only the wiring differs from one
strip). Every rppd of the channel was checked:

.. list-table::
   :header-rows: 1

   * - cell
     - resistor
     - length
     - own RC
     - time constant it sets
     - drawn as
   * - shaper
     - R2 (feedback)
     - 4865 um (was 10243 um)
     - 1.16 us (was 5.1 us)
     - R2 C2, 1 us
     - 16 segments
   * - shaper
     - R1 (input)
     - 840 um (was 1769 um)
     - 34 ns (was 153 ns)
     - R1 C1, 1 us
     - one strip
   * - shaper
     - RZ (Miller zero)
     - 4.9 um
     - below 1 ps
     - about 1 ns
     - one strip
   * - bias
     - R1, R2
     - 58.8 um, 117.9 um
     - 0.17 ns, 0.68 ns
     - mirror and decoupling, 10 ns or more
     - one strip each
   * - bias
     - VBASE and VBL legs (R3 to R13)
     - 5 and 6 strips of 19.4 um
     - 0.46 ns and 0.66 ns per leg
     - decoupling, 0.1 us or more
     - as drawn
   * - pdh_core
     - RDN, RDP
     - 3 um
     - below 1 ps
     - ns
     - one strip

Only the shaper's R2 needs segments. Drawn as 16 segments, the old R2 (10243 um, 5.2 MOhm) gave 15.8 mV/fC at a
1.26 us peak with a 193 mV undershoot for 100 fC at tt, against 10.0 mV/fC and 1.07 us with the single strip
(scratch front-end deck, detector on vdd).

The redesign halves the shaper's impedances: R1 437 kOhm, C1 2.2 pF, R2 2.5 MOhm, C2 0.48 pF. R2's own RC falls by
four, to 1.16 us. Its lowest-order effect is a negative capacitance of a sixth of the strip's capacitance (77 fF)
across C2, which C2 carries on top of its 1 us value. Halving R1 would double the CSA's charge loss into the shaper,
which goes as the input capacitance over Cf gm R1, so M1 is 1500 um wide at 180 uA (gm 3.1 to 4.1 mS over corners,
was 2.3 mS at tt) and the sink M3 is 39 units. Scaling further was not tried: R2's own RC would reach a tenth of
1 us only near 0.7 MOhm, which needs a CSA gm near 8 mS.

The response with the shaper redesigned and R2 as 16 segments, from ``signoff sim signoff/kispdh.toml enc`` at
each corner on the schematic (2026-12-21). Charge gain and peaking come from a 10 fC pulse, the charge loss is
the charge still on the detector at the peak of a 100 fC pulse:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - charge gain at the shaper peak (mV/fC)
     - 10.09
     - 9.17
     - 11.16
   * - peaking, from the middle of the charge (us)
     - 1.04
     - 1.24
     - 0.87
   * - ENC from .noise (e rms, limit 800)
     - 377
     - 333
     - 421
   * - CSA charge loss into the shaper (%, limit 3)
     - 1.29
     - 0.92
     - 1.98

The gain and peaking follow Cf and the passives' corners (cmim 0.9 and 1.1 of typical, rppd 234 and 286 ohm),
as with the single strip, which gave 10.93 mV/fC at ff_hot. The injection capacitor tracks Cf, so the test-mode
output stays close (see the test bench).

The test injection (``signoff sim signoff/kispdh.toml test``, schematic, same day) holds 2.2560 V at tt, 2.2476 V at
ss_cold and 2.2416 V at ff_hot, within 0.64% of tt, and 2.2456 to 2.2721 V over the 16 mismatch samples at tt. The
stability bench gives the CSA 68.6 to 75.8 deg and the shaper 71.7 to 87.8 deg of phase margin over the three
corners.

Sixteen segments are enough. A copy of the enc bench with R2 drawn as 32 segments (scratch deck, tt, same day) gave
10.104 mV/fC, 1.0438 us and 376.85 e, against 10.092 mV/fC, 1.0434 us and 376.85 e with 16: they agree within
0.12%. The larger pulse peaked at 1.2662 V and 1.2650 V.

Supply bench
------------

The supply bench (benches/supply.sp) runs the whole channel with the sequencer for 25.2 us. While armed, vdd falls
by 10 mV and returns 1 us later, then vss rises by 10 mV and returns, each with 10 ns edges, in the directions that
push the shaper towards VBL. Two 125 fC pulses follow. In the first READ, vdd steps down by 10 mV 0.5 us in and
vss steps up by 10 mV 1.0 us in, so that the two moves are measured apart. In the second READ, vdd ramps by 100 mV
over 1 us towards the middle of its range (down at ff_hot). Every level is taken against the macro's vss pin, and
the ADC capacitor is precharged to the output so that its switch adds no settling of its own. Figures from
``signoff sim signoff/kispdh.toml supply`` at each corner on the schematic (2026-12-21):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - limit
   * - captures from the steps while armed
     - 0
     - 0
     - 0
     - 0
   * - largest shaper excursion from those steps (mV)
     - 33.0
     - 28.5
     - 32.9
     - VBL is 50 mV up
   * - output move, vdd step 0.5 us into READ (mV)
     - -0.24
     - -0.19
     - -0.28
     - within 1
   * - output move, vss step 1.0 us into READ (mV)
     - -0.72
     - -0.67
     - -0.75
     - within 1
   * - READ coupling from vdd to the output, ``read_vdd_ratio``
     - 0.023
     - 0.019
     - 0.028
     -
   * - CSA output move during the ramp (mV)
     - 156
     - 157
     - -159
     -
   * - sampled output minus shaper peak with the ramp (mV)
     - 2.05
     - 0.90
     - -4.06
     - within 8

The vss step moves the output more than the vdd step in READ. That coupling lives in the PDH core and was not
changed here.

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
