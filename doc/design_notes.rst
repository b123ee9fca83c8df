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

With the front-end change alone, before the bias start-up boost and the simulation settings of the section on
simulation cost joined it, the test injection (``signoff sim signoff/kispdh.toml test``, schematic, same day) held
2.2560 V at tt, 2.2476 V at ss_cold and 2.2416 V at ff_hot, within 0.64% of tt, and 2.2456 to 2.2721 V over the 16
mismatch samples at tt. The channel as merged holds 2.2714 V at tt (see Crossings); its corner and mismatch
figures are in the README and in the mismatch runs. The
stability bench gives the CSA 68.6 to 75.8 deg of phase margin over the three corners.

The shaper's loop closes only through nets inside the cell, and the stability bench prints for it an estimate
from the closed-loop response to VBASE, which takes that response to be flat and real from 2 MHz up. It is not.
Above the CR corner R1 isolates C1 from the inverting input, so the feedback factor rises towards C2 over C2 plus
the gate capacitance of M1 and M4, and the loop crosses higher than the estimate assumes. The estimate therefore
overstates the margin, and the shaper's loop gain is not measured, so these notes quote no shaper margin.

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
   * - output move, vdd step 0.56 us into READ (mV)
     - -0.24
     - -0.19
     - -0.28
     - within 1
   * - output move, vss step 1.06 us into READ (mV)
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

The core's schematic is drawn in groups that follow the signal from left to right. S1 brings the input to inn,
which drives the inn halves of both input pairs, the PMOS pair above and the NMOS pair below, each with its split
tails and degeneration resistor (the NMOS pair also with its keepers). The hold node returns to the other halves by
label. The four pair drains run right into the folded summing stage, whose mirrors add Ib + Ja - Ia - Jb at x. The
class-AB stage splits x into the source and sink mirrors with their cascodes and the two boosters, and its output
ota reaches inn through S3, vg through S2 and out (with CC) through S4. vg is the gate of the M1-M2 mirror and S5
can pull it to vdd. M1 charges CH at hold, and S6 resets hold to vbl. The bias, the cascode bias legs and the
current switch that hands the tail current from the PMOS pair to the NMOS pair sit in a row below. Each power-down
device is drawn at the node it parks. Supplies, biases and switch controls are labels, and every device has the
reason for its size beside it. The redrawn sheet netlists to the same devices, sizes, net names and port order as
the label-only sheet it replaced.

The picture doc/pdh_core_schematic.png is generated from the schematic by ``make pictures``, which also draws
doc/pdh_core_layout.png from the GDS. The schematic's SVG goes through a sed step that inlines the layer styles,
because ImageMagick's SVG reader stops with "vector graphics nested too deeply" on the class references. The
resistors' value text shows the kit's unevaluated expression in the picture.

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

Core bench
----------

``benches/core.sp`` holds the peak-detect core alone for the configuration ``signoff/pdh_core.toml``, whose one
row, ``core_held_error``, judges the extracted core at every corner. The core sees what the channel gives it:

- two CR-RC pulses of 1 us peaking time on the 0.25 V baseline, with 2.6 V and 0.4 V peaks, the small one in the
  capture right after the large one
- a 1 kOhm source and a 20 fF wire on the input. The shaper's closed-loop output impedance is 109 ohm at 100 kHz,
  231 ohm at 1 MHz and 1.46 kOhm at 10 MHz (scratch AC deck of the shaper cell with its bias, schematic, tt,
  2026-12-21), so 1 kOhm is the harder source in the pulse's band
- the switch sequence of the sequencer with 5 ns edges through 1 kOhm: READ entered 0.5 us after the peak (the peak
  bench at tt enters READ 0.46 us after the shaper peak), S1 one cycle later, S3 at two cycles and S4 at four, then
  RESET at read_done and 96 cycles of RESET and SETTLE with the hold on VBL
- the 5 uA bench current into ``ibias``, and VBL from 5 uA into the bias cell's six rppd segments and its
  cap_cmim
- the 5 pF ADC capacitor behind the microcontroller's MOS switches, precharged to the far end of the range and
  read where the sample switch starts to open, 2.06 us into READ

It prints ``err_out_mv`` and ``err_hold_mv`` for each capture and takes about 10 s of one core a corner.

Peak-detect core layout
-----------------------

The core is drawn by ``layout/pdh_core.tcl``, a Magic script that places the kit's own generator cells and wires
them with plain paint. ``make layout`` runs it in batch and writes ``build/gds/pdh_core.gds``. The picture is
``doc/pdh_core_layout.png``, made by ``layout/pdh_core_png.py`` through ``make pictures``.

We chose a legible floorplan over a small one. Every device stands in one row with its gate contacts on a common
top line and its width hanging down. Devices are grouped by function, and each group sits in its own tap ring.
From left to right the groups are:

- NMOS bias, cascode bias and power-down devices
- PMOS bias devices, then MBP alone in an n-well tied to ``vy``
- NMOS tails, the current switch's NMOS side, and RDN and RDP
- MS6
- the NMOS input quad, the PMOS input quad and the M1-M2 mirror
- the PMOS switches (S5, S2, S3, S1, S4), then the NMOS switches (S2, S3, S1, S4)
- the class-AB PMOS devices with MTHP, MDBP, MPD8 and MPD4, then the class-AB NMOS devices with MTHN, MDBN, MPD7
  and MPD3
- MSP2 and MSP in an n-well tied to ``x``
- the folded NMOS devices, then the folded PMOS loads, the PMOS tails and the current switch's PMOS side

The switches stand between the mirror and the output stage, so the loop nodes ``ota``, ``vg``, ``inn`` and
``out`` stay within a few groups. The devices that bias and clamp ``gb`` and ``gbp`` and the power-down devices
of ``gn`` and ``gp`` sit beside the output devices they serve, and within each group the devices on ``ota``,
``x`` and ``nr`` stand at the ends that face each other.

Above the row runs a channel of horizontal Metal4 tracks at 1.1 um pitch, one for each net. Every drain, gate
and source goes straight up on a Metal3 strap to its own track. CH and CC sit above the channel, and their plates
come down on Metal5. MPOC is drawn as two 6 um devices in parallel.

The input pairs are common-centroid quads (dummy, A, B, B, A, dummy), and each quad has a ring of its own. The
mirror is drawn as dummy, M2A, M1, M2B, dummy. Every dummy has all four terminals on its rail, so LVS drops it.

The track order sets most of the wiring capacitance, because a strap couples to the straps beside it over its
whole length, and a device's gate strap stands 0.2 um from its drain and source straps. The sensitive nodes
therefore take the lowest tracks. From the bottom the tracks are ``ota`` (sharing its level with ``s6``, whose
span is apart), ``vg``, ``inn``, ``out``, ``in``, the wide ``vss``, ``hold``, the wide ``vdd``, then the output
stage's ``gb``, ``x``, ``gbp``, ``gn`` and ``gp``, then ``nr``, ``na``, ``pbias`` and ``nb``. The remaining bias
and folded-cascode nets follow, and the switch controls and ``pd`` are the top tracks. The loop straps end 2 to
6 um above the row. ``pbias`` lies between ``na`` and ``nb``, which move in opposite directions.

The hold track runs from MS6 to the mirror, 47 um, between the ``vss`` and ``vdd`` tracks. CH stands directly
above, and one Metal5 strap joins its top plate to the track. The ``s6`` track sits on the bottom level, so the
``s6`` strap of MS6 leaves the hold strap beside it after 2 um. The nearest other switch control strap is 12 um
to the right of the hold track's end.

Two steps work around the kit's Magic generators. The capacitor generator limits a side to 30 um, so the script
raises its limits to the netlist's 36.5 um and 23 um. Magic also writes rppd without the EXTBlock marker (111/0),
so ``layout/extblock.py`` adds the marker over each rppd cell of the GDS with KLayout.

``make pdh-layout`` (``signoff run signoff/pdh_core.toml --only drc,lvs``) passes DRC and LVS. The layout is
301.4 um by 122.0 um, giving 36762 um2 (``pdh_core.area_um2``). The planted fault in ``signoff/pdh_core.toml``
lands one drain of the inn half of the NMOS pair on ``na``. ``signoff run signoff/pdh_core.toml --only
lvs,faults`` shows that LVS catches it.

Wiring capacitance of the extracted layout, from ``signoff extract signoff/pdh_core.toml pdh_core``
(2026-12-21), capacitance only. A net's figure is the sum of the extracted wire capacitors on that net. The
earlier floorplan had the switches at the right end of the row, the loop nodes in the middle of the channel and
the class-AB bias devices among the bias groups at the left:

========  =========  =========  ===============================================================
Net       Earlier    Now (fF)   Largest parts now
========  =========  =========  ===============================================================
ota       117.9      19.8       4.0 to vss, 2.8 to vdd, 2.5 to op, 1.9 to vg, 2.9 to all switch controls
vg        30.6       11.3       4.1 to vdd, 1.9 to ota, 1.8 to inn, 0.7 each to s2, s2_b and s5_b
inn       49.2       28.0       5.6 to vss, 5.3 to vdd, 2.4 each to pb and psb, 4.0 to all switch controls
hold      39.2       41.9       18.8 to vss, 8.9 to vdd, at most 3.4 to any other net, 0.22 to s6
out       18.3       16.4       9.2 to vss, 1.2 each to s4 and s4_b
gb        64.8       17.0       7.3 to vss, 2.7 to pd
gbp       54.4       19.6       8.5 to vdd, 3.2 to pd_b
x         52.5       30.5       7.2 to vdd, 5.8 to vss, 3.9 to vbp
na        28.6       40.9       11.7 to vdd, 9.8 to pbias
nb        30.4       41.1       11.1 to vdd, 10.1 to pbias
nr        19.7       14.1       5.2 to vss, 3.5 to vdd
all nets  1010.6     953.1      ``pdh_core.wiring_fF``
========  =========  =========  ===============================================================

``na`` and ``nb`` grew because the folded PMOS loads now stand beyond the output stage, about 150 um from the
NMOS quad.

Held error of the core alone (``core_held_error``, the output read into the ADC load minus the input peak), from
``signoff sim signoff/pdh_core.toml core --corner C --samples 0`` on 2026-12-21. The schematic figures come from
the same bench on a scratch copy of the configuration without the layout:

=======  =============  =======================  ==================
Corner   Schematic      Extracted, earlier       Extracted, now
         2.6 V / 0.4 V  2.6 V / 0.4 V            2.6 V / 0.4 V
=======  =============  =======================  ==================
tt       -3.04 / +0.22  +1.46 / +1.87            -2.09 / +0.53
ss_cold  -4.50 / +0.20  -0.35 / +1.57            -3.66 / +0.46
ff_hot   -2.07 / +0.71  +2.79 / +2.54            -1.01 / +1.07
=======  =============  =======================  ==================

Every figure is within the +-8 mV limit. The extraction still moves the 2.6 V error by about +1 mV. Removing the
wire capacitors of one net at a time from the extracted netlist (tt, same bench, a scratch configuration with
``extracted`` set) moved it by -0.42 mV for ``ota``, -0.45 mV for ``vg``, under 0.05 mV for ``inn`` and ``out``,
and +0.22 mV for ``hold``.

The WRITE loop's phase margin is set by the output stage's inner nodes. The table gives the lowest of its six
cases and of the four READ cases at ff_hot, from a scratch deck that holds the PDH part of the stability bench
alone (the same core, bias, controls, hold sink and ADC load). The schematic column has no wire loads in the
core.

==============================  =========  ==================  ===============
Figure at ff_hot                Schematic  Extracted, earlier  Extracted, now
==============================  =========  ==================  ===============
WRITE, lowest (2.6 V, 16 uA)    62.1 deg   33.5 deg            53.8 deg
WRITE, 2.6 V at 50 nA           68.2 deg   36.8 deg            59.8 deg
READ, lowest (2.6 V, ADC off)   70.1 deg   59.8 deg            64.6 deg
==============================  =========  ==================  ===============

The locked limit is 45 deg, and on the earlier layout four of the six WRITE cases were under it. Removing one
net's wire capacitors at a time at 2.6 V and 16 uA showed which nodes set the margin. On an intermediate layout
(43.5 deg, switches already moved) removing ``gb`` gave +10.0 deg, ``x`` +5.8 deg, ``na`` +3.7 deg, ``nr``
+3.5 deg, ``nb`` +2.5 deg, ``ota`` +2.0 deg and ``gbp`` +1.9 deg. Moving the ``gb`` and ``gbp`` devices beside
the output stage and lowering their tracks gave 52.5 deg. At that point ``na``, ``gb``, ``x``, ``nb``, ``nr``
and ``ota`` were still worth 2 to 4 deg each, and reordering the folded-cascode devices gave 53.8 deg.

The stability bench itself first gave no figures at ff_hot on either layout, because its operating points fell
back to ngspice's transient operating point (Operating points, and Design failures, Stability bench lost its
operating points with the extracted core). With its operating points found by dynamic gmin stepping,
``signoff sim signoff/kispdh.toml stability --corner ff_hot --samples 0`` on the present layout gives a lowest
WRITE margin of 53.79 deg and a lowest READ margin of 64.65 deg, within 0.05 deg of the scratch deck.

Bias
----

- The CSA's ibias node carries the CSA's 5 pF bias filter through the reset switch during WAKE. Fed by the 5 uA of
  its leg alone, it was still 24 mV short at tt when SETTLE opened the reset, and the first capture after wake sat
  10.6 mV below the others. The bias adds 10 uA into that node from its start until a copy of the CSA diode in the
  bias (2 um by 6 um against a 1 uA pull-up) sees the node near its rest, after about 1 us. At rest the copy and
  its pull-up draw 1 uA.
- In power-down the bias holds the cascode node of its CSA leg at vdd and pulls ``pc`` up with ``pg``. The CSA's
  bias-filter PMOS devices have their gates on vss (Design failures, Wake at ss_cold stopped at the CSA bias
  node).

Crossings
---------

Before the corners are closed, each block's shortest bench is run once, outside CI, at the crossings of the
specification's ranges that the three locked corners leave out. The figures below are from the schematic of the
redesigned channel, run with ``signoff sim CONFIG BENCH --corner NAME --samples 0`` on a scratch configuration
that holds only these four crossings, one bench at one crossing per run, on 2026-12-21. They ran before the CSA
filter gates moved from ``pd`` to vss (Design failures, Wake at ss_cold stopped at the CSA bias node), a change
that acts only at power-down and its release. The enc and stability benches hold the channel armed and pass no
release; the test and startup benches pass one and were not rerun at the crossings after the change.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - res, cap, hbt
     - temperature
     - vdd
     - vddd
   * - slow_hot
     - ss
     - wcs
     - 85 C
     - 3.0 V
     - 1.08 V
   * - fast_hot_low
     - ff
     - bcs
     - 85 C
     - 3.0 V
     - 1.08 V
   * - slow_bcs
     - ss
     - bcs
     - -40 C
     - 3.0 V
     - 1.08 V
   * - fast_wcs
     - ff
     - wcs
     - 85 C
     - 3.6 V
     - 1.32 V

The test-mode output is compared with 2.2714 V, which the test bench holds at tt on the same tree
(``signoff sim signoff/kispdh.toml test --corner tt --samples 0``, same day). The PDH WRITE figure is the worst of
its six cases (0.4 V and 2.6 V, 50 nA to 16 uA in M1) and the READ figure the worst of its four.

.. list-table::
   :header-rows: 1

   * - bench, figure
     - slow_hot
     - fast_hot_low
     - slow_bcs
     - fast_wcs
     - limit
     - met
   * - enc, ENC (e rms)
     - 428.4
     - 420.5
     - 325.7
     - 422.8
     - at most 800
     - yes
   * - enc, charge gain (mV/fC)
     - 9.10
     - 11.17
     - 11.32
     - 9.08
     -
     -
   * - enc, peaking (us)
     - 1.28
     - 0.87
     - 0.84
     - 1.28
     -
     -
   * - enc, CSA charge loss (%)
     - 1.28
     - 1.96
     - 1.36
     - 1.37
     - under 3
     - yes
   * - startup, bias settling (us)
     - 2.31
     - 1.64
     - 1.71
     - 2.26
     - at most 20
     - yes
   * - startup, VBASE (mV)
     - 277.6
     - 227.9
     - 223.6
     - 278.1
     -
     -
   * - test, held output (V)
     - 2.2782
     - 2.2480
     - 2.2644
     - 2.2798
     -
     -
   * - test, held output against tt (%)
     - +0.30
     - -1.03
     - -0.31
     - +0.37
     - within 4
     - yes
   * - test, ``err_out_mv`` (mV)
     - -0.49
     - -0.77
     - -1.46
     - -0.01
     - within 8
     - yes
   * - stability, CSA phase margin (deg)
     - 72.5
     - 75.6
     - 70.7
     - 73.4
     - at least 45
     - yes
   * - stability, PDH WRITE phase margin (deg)
     - 70.0
     - 66.1
     - 70.6
     - 64.5
     - at least 45
     - yes
   * - stability, PDH READ phase margin (deg)
     - 74.4
     - 67.2
     - 73.2
     - 72.7
     - at least 45
     - yes

Every figure is met at every crossing, and every block works at each of them. The stability bench's shaper
estimate is left out of the table (Shaper resistors as segments). The test injection is captured
once at each crossing, with its valid strobe between 9.83 us and 10.33 us.

VBASE is 250.3 mV at tt (startup bench, same day) and rises to 277.6 mV and 278.1 mV with wcs resistors at
85 C, 27.3 mV and 27.8 mV above tt. The test-mode output at those two crossings still stays within 0.37% of tt,
because VBASE sets only the baseline under the held peak.

The supply bench was also run at slow_hot, with no capture from the steps while armed (largest shaper excursion
31.5 mV), output moves of -0.21 mV and -0.53 mV for the vdd and vss steps in READ, and 1.69 mV of sampled output
minus shaper peak with the ramp. All four are within their limits.

Not run at these crossings: the supply bench at the other three, the channel, peak, droop, wake, power, settle,
sequence and refresh benches, the PDH core's block bench and the mismatch samples. No sf or fs crossing was run.

Schematics
----------

The peak-detect core's schematic is drawn by hand and wired, with its devices grouped by function (Peak
detector). Its netlist was compared line by line with the netlist of the label-only sheet it replaced, after the
estimated inner wire loads had been taken out of that sheet, and no device, size, net or port differs.

The other seven leaf cells are redrawn the same way, wired and grouped
by function. Each netlist was compared with the one of its label-only sheet: the port order, every instance name,
model, size and the net on every terminal are unchanged, and only the order of the device lines differs. Their
estimated wire loads stay in the schematics, because these cells are not drawn.

- Injector: M1 and M2 form a transmission gate from ``vtest`` to the bottom plate ``bp``, with M3 holding ``bp`` at
  vss while idle. Cinj runs from ``bp`` to ``in``.
- Level-down shifter: two inverters on vddd, from ``in`` through M1/M2 to ``mid`` and through M3/M4 to ``out``.
- Level-up shifter: the input inverter on vddd (M1, M2) makes ``in_b``. The pull-downs M3 and M4 sit under the
  cross-coupled pair M5/M6, and two inverter chains drive ``out`` (M7 to M10) and ``out_b`` (M11 to M14).
- Peak comparator: the M1 replica MR on ``vg`` feeds the diode MD, and MM mirrors it into the cascode MMC to node
  ``c``, where the 50 nA reference MREF and the hysteresis device MHS (switched by ``out``) face it. The inverters
  MI1 to MI3 drive ``out``, and each power-down device is drawn at the node it holds.
- Shaper: R1 with its bypass gate, then C1 to ``vm``; the common-centroid halves of the PMOS pair under the tail M5
  with the mirror load below; the second stage with the Miller network from ``n1`` to ``out``; C2 and the discharge
  gate between ``vm`` and ``out``, with R2 above them as its 16 segments.

- Bias: the 10 uA from ``ibias`` enters a low-voltage cascode mirror (M1, M2, with R1 setting M1's drain voltage)
  behind the power-down switch M19. A centre column stacks the PMOS reference M5/M6, R2 between ``pg`` and ``pc``,
  and the NMOS leg M3/M4. Six cascoded legs hang from the ``pg`` and ``pc`` buses: the four block currents, then
  VBASE (R3 to R7, C1) and VBL (R8 to R13, C2). The wake-boost group M21 to M25 charges the CSA's bias filter.
- CSA: the folded cascode is in the middle, M1 with its cascode M74 down to the folding node, the sink M3 below
  and the output branch M4/M5 with M2. Above it, between an ``in`` rail and an ``out`` rail, sit Cf (C1, C2), the
  reset pair M18/M30 and the Rf stack M6 to M17, with the presets M19 to M29 from each stack node to ``in``. The
  bias legs, the sink gate filter (M39 to M48, C3) and the Rf gate bias (M49 to M72) are groups of their own.

With the bias cell and the CSA, every leaf cell is now a wired schematic.

Simulation cost
---------------

Every bench prints ngspice's own account (``rusage all``) at the end of its run. The figures below come from
``signoff sim signoff/kispdh.toml BENCH --corner tt --samples 0`` runs of 2026-12-21 on the schematic of the
circuits as they stand on that day (the CSA, the shaper and the sequencer are being redesigned, so they will move),
one run at a time but on a machine shared with other work. CPU seconds under load read up to 1.5 times high (the
test bench took 82 s and, unchanged, 114 s), while the counts of time points and Newton iterations do not depend on
the load.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - Accepted points
     - Points per us
     - Rejected
     - Iterations per point
     - CPU
   * - peak
     - 67.5 us
     - 34266
     - 508
     - 3227
     - 2.66
     - 509 s
   * - wake
     - 96 us
     - 47783
     - 498
     - 4418
     - 2.66
     - 710 s
   * - channel
     - 37.5 us
     - 19109
     - 510
     - 1810
     - 2.67
     - 240 s
   * - settle
     - 19 us
     - 9684
     - 510
     - 929
     - 2.72
     - 111 s
   * - test
     - 13 us
     - 6713
     - 516
     - 674
     - 2.76
     - 82 s
   * - droop (85 C)
     - 225.5 us, 24.5 us clocked
     - 14475
     - 64
     - 1232
     - 2.59
     - 189 s

Where the points go:

- While the clock runs, every transient bench places 464 accepted points per microsecond, 29 per clock period,
  whatever the analog part does. Captures and resets raise a 1 us stretch to about 600.
- The clock is a PULSE source with 2 ns edges, and each of its four corners a period is a breakpoint. At a
  breakpoint ngspice restarts the step at a tenth of the shorter of the last step and the gap to the next
  breakpoint, and a step can at most double from one point to the next. At tt the rise takes points at 0.05, 0.14,
  0.32, 0.69 and 1.42 ns, and after its end at 2 ns the step starts again at 0.15 ns and needs eight points to
  reach 13 ns before the fall, which repeats the pattern.
- A point takes 2.7 Newton iterations. Each iteration evaluates all 371 sg13_hv transistors through OSDI, 154 of
  them in the eleven level_up shifters, and the device load is 79% of the CPU time (3.3 ms an iteration, alone),
  LU factorisation 11% and the solve 3.5%. At tt, KLU gave the test bench the same points, iterations and figures
  and a factorisation time of 7.9 s against 7.7 s.
- At ss_cold the sparse solver's factorisation is about ten times slower than at tt (test bench: 79 s against
  7.7 s, wake bench: 422 s against 83 s) for the same number of points, which makes the ss_cold wake run the
  longest in CI. KLU factorised the ss_cold test bench in 9.9 s and solved it in 3.2 s (17 s before), 142 s of CPU
  against 234 s, with held_v 2.24869 V, err_out_mv -0.2717 and err_hold_mv -1.3890 against 2.24869 V, -0.2718 and
  -1.3890. The project still runs the sparse solver, because two peak mismatch samples stopped under KLU (see
  Design failures, Transient cost).
- About 9% of the attempted points are rejected, most of them by the truncation error check: few of the accepted
  steps show the eightfold cut that follows a Newton failure.
- A stopped PULSE source sets no breakpoints: the droop bench's 200 us of unclocked hold cost about 3000 points.

Clock shape
~~~~~~~~~~~

Scratch copies of the test bench at tt, with only the clock changed:

.. list-table::
   :header-rows: 1

   * - Clock
     - Accepted
     - Rejected
     - Iterations
     - held_v, err_out_mv, err_hold_mv
   * - PULSE, 2 ns edges (kept)
     - 6713
     - 674
     - 20416
     - 2.23592 V, -0.1194, -1.8840
   * - behavioural source, 2 ns raised-cosine edges, no breakpoints
     - 4490
     - 3091
     - 35484
     - 2.23594 V, -0.0971, -1.8909
   * - the same with a breakpoint at the start of each edge
     - 6702
     - 1687
     - 27513
     - 2.23594 V, -0.0919, -1.8894
   * - behavioural source, 2 ns linear edges, breakpoint at each edge start
     - 6164
     - 1642
     - 24753
     - 2.23591 V, -0.1184, -1.8807
   * - PULSE, 5 ns edges
     - 5583
     - 614
     - 17869
     - 2.23592 V, -0.0713, -1.8922
   * - 2 ns rise and a 60 ns fall (two corners a period)
     - 3701
     - 486
     - 13606
     - 2.23611 V, -0.0483, -1.8150

A clock without breakpoints costs more, not less. The truncation error check of the clock pin's own 20 fF wire
load resolves each smooth edge with 0.4 ns steps anyway, and the steps that arrive at an edge unannounced are
rejected. Longer edges save little, because the restart after a corner scales with the edge only through a
logarithm: 5 ns edges save 13% of the iterations. Only a waveform with fewer corners saves much, and the
two-corner clock (a third fewer iterations) has a falling edge that no microcontroller drives and moves held_v by
0.19 mV, so the PULSE clock with 2 ns edges stays.

Stopping the clock
~~~~~~~~~~~~~~~~~~

The shared bench clock runs in bursts, and a bench stops it where the sequencer waits on an input alone.
In power-down the sequencer is held reset by ``enable``, so the wake bench stops the clock 0.3 us after ``enable``
falls in each trial and restarts it 0.19 us before the next release, on the same clock phase, and the power
bench stops it 0.26 us into power-down. Runs before and after, on the schematic:

.. list-table::
   :header-rows: 1

   * - Bench
     - Accepted points
     - Iterations
     - Figures before
     - Figures after
   * - wake, tt
     - 47783 to 42995
     - 139001 to 127343
     - wake_us 9.25016, last trial sampled 1.027670 V, shaper top 1.029070 V
     - wake_us 9.25016, sampled 1.027674 V, top 1.029074 V
   * - wake, ss_cold
     - 48649 to 43332
     - 144521 to 128479
     - wake_us 9.43795, last trial sampled 1.017742 V, shaper top 1.018771 V
     - wake_us 9.43795, sampled 1.017784 V, top 1.018812 V
   * - power, tt
     - 8696 to 6322
     - 24190 to 17847
     - active_mw 0.95391, powerdown_ua 0.0029479
     - active_mw 0.95391, powerdown_ua 0.0029492
   * - power, tt at 85 C
     - 8684 to 6310
     - 24049 to 17707
     - powerdown_ua 0.0060192
     - powerdown_ua 0.0060219

The wake bench takes 8% fewer iterations at tt and 11% fewer at ss_cold, where the CPU time, read on a busier
machine, fell only from 1229 s to 1187 s. The test and channel benches, whose clock never stops, gave the same
points and figures as before the bursts were added. The remaining places where the sequencer waits on an input
alone are short: ARMED before each pulse takes about 1 us of every 11 us capture in the peak bench and 3.5 us of
the channel bench, and stopping there would also delay the refresh count.

Dead time between captures
~~~~~~~~~~~~~~~~~~~~~~~~~~

A capture holds the clock for about 10 us (TRACK, READ, a 32-cycle RESET and a 64-cycle SETTLE), which fixes the
11 us spacing of the peak bench. In the peak bench at tt the hold node has settled 0.5 us into SETTLE, but the
shaper baseline steps by 6.7 mV when the baseline switch opens 16 cycles into SETTLE and decays with a time
constant of about 1.6 us; it is still 0.65 mV above its final value when the channel arms. Together with the
ss_cold pulse tail that set RESET and SETTLE (review finding R2), these runs give no evidence for a shorter dead
time, so none is proposed.

Operating points
~~~~~~~~~~~~~~~~

The stability bench has no clock. It runs 14 AC analyses (two for the CSA, two for the shaper, six WRITE and
four READ cases), and ngspice solves the operating point of the whole circuit before each one: the armed channel
and the second peak-detect core with its own bias, 5024 equations with the core extracted. The READ switch levels
are read from the supply sources, so no separate ``op`` is run. The AC sweeps themselves take about 10 s.

Every operating point takes one route. The control block starts with ``optran 0 1 0 0 1u 0`` and ``set
dyngmin``: no direct Newton start, dynamic gmin stepping alone, no true gmin stepping, no source stepping and no
transient operating point. The deck moves the 1 TOhm that the armed include puts from every node to ground from
``rshunt`` to ``gshunt`` (``.options rshunt=1e30 gshunt=1e-12``), so that the stepping ends at that conductance
instead of a last Newton solve without it. At tt this operating point equals the one with rshunt within 3 uV on
the CSA's nodes and 20 uV on the floating outputs, and every figure of the bench is unchanged.

A failed analysis leaves no plot, and a failed ``meas`` keeps its old value. The deck therefore checks that each
AC analysis made a plot of its own and that each measure overwrote its sentinel. A miss prints an error and no
figure, and the six WRITE and four READ margins are printed only when every case gave one. Scratch copies showed
both: with no route allowed, every analysis printed its error and no figure came out, and with the READ crossover
and the shaper phase measures made to miss, only the CSA and WRITE figures were printed.

Why Newton failed with the extracted core, from scratch copies of the bench's ``run.sp`` at ff_hot that solve one
``op`` each (2026-12-21):

- Direct Newton from zero reached NaN within 101 iterations, with the armed include's nodesets on the CSA's
  input, ``rf1`` to ``rf11`` and bias filter, and diverged in 400 iterations with ``nodedamping``. Nodesets act
  only in that direct start and in the first gmin step at 1e-3 S, so they cannot steer gmin stepping.
- Dynamic gmin stepping reached 1e-12 S, and its last solve with only rshunt left diverged, also with 1000
  iterations (``itl1=1000``). The nodes that failed to converge were in the channel's PDH, comparator and shaper.
  The cause is the channel's hold node. While armed, S6 is open and the WRITE loop has cut M1 off, so only
  leakage holds it: 0.68 V at ff_hot with ``inn`` at 0.23 V and ``ota`` and ``vg`` at vdd, against 0.26 V at tt
  with the loop in regulation. A 1 TOhm resistor on that node alone let dynamic gmin stepping finish in 2925
  iterations, and one on ``out``, which S4 also leaves to leakage, did not.
- Source stepping alone stopped at 15.44 % of the supplies. Gmin stepping in fixed steps (``gminsteps`` 10 and
  40, 200 iterations a step) failed at 1e-6 S and 1e-5 S.
- Adding gshunt and keeping rshunt converged as well (2797 iterations), but the second 1 TOhm on the
  pseudo-resistor nodes moved the CSA output by 18 mV and its margin by 0.11 deg at tt, so the shunt was moved
  rather than doubled.
- A smaller iteration limit per gmin step cut one ff_hot operating point from 3350 iterations to 2329
  (``itl2=20``) and 1973 (``itl2=10``), but ``itl2=7`` took 35652, ``itl2=5`` failed, and ``itl2=20`` lost the
  WRITE case at 2.6 V and 1 uA at ss_cold in the whole bench. The default of 50 is kept.
- A first ``op`` seeds nothing. With a direct Newton start allowed, an ``op``, two AC analyses after it and a
  second ``op`` took 3428, 3477, 3477 and 3669 iterations, each by dynamic gmin stepping, which starts from zero.
  The PDH sweep therefore cannot keep the channel's solution within one deck, and option ``noopac`` skips the
  operating point only in a linear circuit.

Before and after, with the core extracted (2026-12-21). The runs after are ``signoff sim signoff/kispdh.toml
stability --corner C --samples 0``. Before, tt is the same command, and ss_cold and ff_hot are the same deck run by
hand on the run folder's header and netlist. CPU is ngspice's analysis time on the shared machine, read under
different loads (6.4 ms an iteration before at tt, 8.1 ms after), so the iterations are the measure to compare.

.. list-table::
   :header-rows: 1

   * - Corner
     - Routes before
     - Iterations, CPU before
     - Iterations, CPU after
   * - tt
     - 15 by dynamic gmin
     - 40868, 260 s
     - 38480, 311 s
   * - ss_cold
     - 15 by dynamic gmin
     - 54043, 409 s
     - 49315, 340 s
   * - ff_hot
     - 10 by source stepping, 4 by the transient operating point, 1 failed
     - 122815, 976 s
     - 42461, 377 s

Figures before and after, in degrees, lowest and highest of the WRITE and READ cases (the shaper's estimate is left
out, see Shaper resistors as segments):

.. list-table::
   :header-rows: 1

   * - Corner
     - CSA
     - WRITE
     - READ
   * - tt, before
     - 72.14
     - 64.06 to 81.34
     - 69.73 to 99.72
   * - tt, after
     - 72.14
     - 64.06 to 81.34
     - 69.73 to 99.72
   * - ss_cold, before
     - 68.61
     - 69.47 to 85.91
     - 75.54 to 100.55
   * - ss_cold, after
     - 68.61
     - 69.47 to 85.91
     - 75.54 to 100.55
   * - ff_hot, before
     - 75.78
     - 53.79 to 78.30, one case repeated
     - 64.65 to 90.86
   * - ff_hot, after
     - 75.78
     - 53.79 to 78.30
     - 64.65 to 97.89

Before, at ff_hot, the WRITE case at 2.6 V and 50 nA lost its operating point and printed the margin of the case
before it again (61.75 deg, against 59.79 deg after). Two READ cases read 90.86 and 72.24 deg, against 97.89 and
68.37 deg after, in a run that took four operating points from the transient fallback. After, every figure at tt
and ss_cold is the same as before within 0.0001 deg, and the ff_hot margins agree with the scratch deck that holds
the PDH part alone (Peak-detect core layout) within 0.01 deg for WRITE and 0.05 deg for READ.

Tolerances, solver and clock source
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Scratch configurations that differ from signoff/kispdh.toml in one setting each, run with ``signoff sim`` on
2026-12-21 on the schematic of the bias and sequencer fixes, before the front-end changes:

.. list-table::
   :header-rows: 1

   * - Setting
     - Run
     - Iterations, CPU
     - Figures against the kept settings
   * - ``pivtol=1e-20``
     - test, ss_cold
     - 22078 both, 145 s against 222 s (factorisation 16.7 s against 74.9 s)
     - held_v 2.28481 V, err_out_mv -0.2684, err_hold_mv -1.4206, all equal
   * - ``pivtol=1e-20``
     - test, tt
     - 20869 both, 128 s against 130 s
     - equal
   * - ``bypass=1`` with the above
     - test, ss_cold
     - 22078, 151 s
     - equal
   * - XSPICE ``square`` clock, 2 ns edges, which sets only temporary breakpoints
     - test, tt
     - 24688 against 20869, 1088 points rejected
     - err_out_mv -0.0769 against -0.1017
   * - ``xtrtol=15``
     - test, tt
     - 17356 against 20869
     - held_v equal, err_out_mv -0.0691 against -0.1017, err_hold_mv -1.8858 against -1.8947
   * - ``xtrtol=30``
     - test, tt
     - 15761 against 20869
     - err_out_mv -0.0700, err_hold_mv -1.8874
   * - ``xtrtol=15``, 5 ns clock edges and ``pivtol=1e-20``
     - peak, tt
     - 78000 against 102730, 446 s against 588 s
     - err_out_mv 0.0146, -1.3473, -0.4391, -1.4004, -0.3381 against -0.0254, -1.3055, -0.4382, -1.3965,
       -0.3431; err_hold_mv moves by 0.009 mV at most
   * - the same
     - test, ss_cold
     - 146 s against 222 s
     - held_v 2.28488 V against 2.28481 V, err_out_mv -0.1835 against -0.2684, err_hold_mv -1.4161 against
       -1.4206

The square clock shows that the restart after a permanent breakpoint is not what costs most: the truncation
error of the clock pin's wire load at each corner of a real edge is. The three settings of the last rows are kept:
every figure moves by less than 0.1 mV, the largest by 0.085 mV, and a clocked run takes about a quarter fewer
iterations, with ss_cold runs about a third cheaper again.

We also ran the clock inside the co-simulated logic, as a prototype outside the project: the analog side then
took 120 points per simulated microsecond instead of 520, and the test bench ran in 43 s instead of 122 s. The run
ended with 'time reversal' from the Icarus shim. XSPICE hands a time step to the co-simulation after each
converged Newton step and before the truncation error check, so a step that is rejected afterwards returns to a
time that the logic has already passed, and d_cosim skips an input that changes in that interval (as its source reads). With the clock on
an analog pin every input event of the logic lies on an accepted point. The specification also asks for clocks
fed through a real source impedance with real edges, so the clock stays on the pin.

CI projection
~~~~~~~~~~~~~

``signoff run signoff/kispdh.toml`` makes 63 simulations. The table gives the CPU of one run at tt, measured alone
on the shared machine as above, before and after the clock bursts, and the whole bench in CI. ss_cold is measured
for the test and wake benches and taken as 1.9 times tt elsewhere. ff_hot and the mismatch samples are
taken as equal to tt, and the supply and sequence benches are not included.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - tt, before and after
     - ss_cold, before
     - Whole bench, before and after
   * - peak
     - 3 corners and 16 samples
     - 509 s
     - 967 s (estimate)
     - 169 min
   * - test
     - 3 corners and 16 samples
     - 114 s
     - 234 s
     - 38 min
   * - wake
     - 3 corners
     - 710 s, 569 s
     - 1229 s, 1187 s
     - 44 min, 39 min
   * - channel
     - 3 corners
     - 240 s
     - 456 s (estimate)
     - 16 min
   * - droop
     - 3 corners at 85 C
     - 189 s
     - 359 s (estimate)
     - 12 min
   * - settle
     - 3 corners
     - 111 s
     - 211 s (estimate)
     - 7 min
   * - power
     - tt, and 3 corners at 85 C
     - 145 s, 108 s
     - 276 s (estimate)
     - 12 min, 9 min
   * - stability
     - 3 corners
     - 280 s
     - 280 s (estimate)
     - 14 min
   * - enc
     - 3 corners
     - 42 s
     - 42 s (estimate)
     - 2 min
   * - startup
     - 3 corners
     - 6 s
     - 6 s (estimate)
     - 0.3 min

The whole of CI comes to about 314 core-minutes before and 307 after, against the plan's 100, so the bar is missed
by about 200 core-minutes. The peak bench's 16 mismatch samples alone take about 136 core-minutes. Candidates that
remain, with what these runs suggest for them:

- KLU for every run: about 22 core-minutes from the ss_cold runs, once the two peak mismatch samples that stopped
  under it are found and made to run.
- 5 ns clock edges: about 12% of the iterations of every clocked run, about 35 core-minutes, if the sequencer's
  clock input may be specified with edges that slow.
- Stopping the clock in ARMED before each pulse: about 10 core-minutes, with the refresh count delayed by the
  same time.
- Fewer level shifters: the eleven level_up cells are 41% of the transistors that every iteration evaluates.

Together these still leave CI near 230 core-minutes. What is left is the 16 MHz clock itself: 464 points per
simulated microsecond at about 4 ms per iteration, 6 to 9 s of CPU per clocked microsecond, and the benches
simulate about 2100 clocked microseconds.

The kept settings then met the redesigned front end, the bias start-up boost and the supply and sequence benches.
The clean-clone ``.ci/run`` of commit d91cc43 on 2026-12-21 took 32.2 minutes on 8 cores and 250 core-minutes of
CPU (``/usr/bin/time``), 2.5 times the plan's bar, so the bar stays in the pending list. The run of commit 4629f4b,
the same circuits before a change to the measurement scripts' entry points, took 32.4 minutes and 252.

Peak bench with five captures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The peak bench spent its first 11 us capture on a 100 fC pulse whose held value was not judged. That capture is
now judged like the others (its shaper peak is about 1.26 V at tt), and the 1.5 V pulse at the end is gone, so the
bench holds five judged peaks (near 1.25 V, then 2.6, 0.4, 2.0 and 1.0 V) in 56.5 us instead of 67.5 us. Each small
peak still follows a large one at re-arm, and the charges of the last four still come from the first capture's
gain. Runs of ``signoff sim signoff/kispdh.toml peak --corner C --samples 0`` on the schematic, 2026-12-21, the old
bench on commit e29b479 and the new one on the same circuits:

.. list-table::
   :header-rows: 1

   * - Run
     - Accepted
     - Rejected
     - Iterations
     - CPU
     - ``err_out_mv``, in the order of the pulses
   * - six captures, tt
     - 26491
     - 1642
     - 79021
     - 460 s
     - (not judged), -0.5389, -1.4274, -0.8644, -1.6393, -0.5726
   * - five captures, tt
     - 22173
     - 1344
     - 66105
     - 370 s
     - -1.6816, -0.5389, -1.4274, -0.8644, -1.6393
   * - five captures, ss_cold
     - 22035
     - 1481
     - 69310
     - 390 s
     - -1.2319, -0.9285, -0.9591, -0.4101, -1.1718
   * - five captures, ff_hot
     - 22225
     - 1529
     - 67183
     - 385 s
     - -1.0798, -0.7106, -1.4737, -1.4366, -2.1263

Every capture was found and judged at each corner. The four captures that both benches share give the same
figures to 0.1 uV at tt, because nothing differs before the dropped pulse, and a run takes 16% fewer iterations.
The worst figures are -1.68 mV at tt (the first capture), -1.23 mV at ss_cold and -2.13 mV at ff_hot (the 1.0 V
capture). The README's figures come from commit d91cc43, before the estimated inner wire loads of the PDH core
were dropped, and its ff_hot worst (-1.98 mV) is the same 1.0 V capture. ``err_hold_mv`` of the new first
capture is +6.1 mV at tt, within the spread of the others.

Level shifter with one inverter a side
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ten ``level_up`` cells had 14 transistors each: the input inverter on vddd, the cross-coupled pair and a
two-inverter buffer on each side. They were 140 of the 382 sg13_hv transistors that every Newton iteration
evaluates (the channel's 378 and the microcontroller's ADC switches). Each output is now driven by one inverter
from its own latch node (``out`` from ``a``, ``out_b`` from ``b``), 10 transistors a cell. With no buffer to
square the slow rising latch node, the sizes change:

- latch pull-ups M5 and M6 of 1.2 um by 0.45 um (were 0.5 um by 1 um), so that the rising latch node is fast
  enough for the output it drives to fall about when the other output rises;
- pull-downs M3 and M4 of 8 um (were 4 um), so that they still overpower the stronger pull-ups at vddd = 1.08 V,
  including sf at -40 C;
- output inverters of 8 um NMOS and 4 um PMOS, the PMOS as in the old last stage, and the NMOS wide for a low
  switching threshold.

A scratch deck drives the old and the new cell side by side with 0.3 ns input edges, as the sequencer's output
bridges do, into the heaviest load, the power-down pair (the NMOS gates of every block on ``out``, 5.6 um2,
and their PMOS gates on ``out_b``, 7.0 um2, drawn as one 12.4 um NMOS and one 15.6 um PMOS, with 20 fF of wire
each), and into the gates of one analog switch (1 um NMOS, 2 um PMOS, 20 fF). Edges are 10 to 90% of vdd,
schematic, 2026-12-21:

.. list-table::
   :header-rows: 1

   * - Figure, heaviest load
     - tt, old
     - tt, new
     - ss_cold, old
     - ss_cold, new
     - ff_hot, old
     - ff_hot, new
   * - ``out`` rise / fall (ns)
     - 0.27 / 0.29
     - 0.32 / 0.18
     - 0.30 / 0.31
     - 0.44 / 0.25
     - 0.24 / 0.28
     - 0.27 / 0.16
   * - ``out_b`` rise / fall (ns)
     - 0.26 / 0.32
     - 0.34 / 0.18
     - 0.29 / 0.34
     - 0.46 / 0.23
     - 0.24 / 0.31
     - 0.29 / 0.17
   * - later output, from ``in`` rising / falling (ns)
     - 1.10 / 1.84
     - 0.81 / 1.95
     - 1.45 / 3.13
     - 1.71 / 4.60
     - 0.95 / 1.41
     - 0.63 / 1.29
   * - ``out`` at the crossing of the outputs, rising / falling ``in`` (V)
     - 0.25 / 0.13
     - 2.49 / 2.16
     - 0.22 / 0.15
     - 1.84 / 1.44
     - 0.30 / 0.16
     - 2.85 / 2.47
   * - the same with one switch as load (V)
     - 0.03 / 0.01
     - 2.91 / 2.58
     - 0.02 / 0.01
     - 2.17 / 1.70
     - 0.04 / 0.02
     - 3.29 / 2.92
   * - static current from vdd, either state
     - 2.3 pA
     - 2.6 pA
     - under 0.1 pA
     - under 0.1 pA
     - 349 pA
     - 441 pA

The rising edges into the power-down gates are up to 0.17 ns slower, the falling edges faster, and the delay
is at most 4.6 ns against the one cycle (62.5 ns) that every break-before-make step leaves. The old cell crossed
its outputs near ground (Design failures, Level shifter outputs still overlapped); the new one crosses them
between 1.4 and 3.3 V, with both outputs briefly high. The static current stays at junction leakage, 4.4 nA for
the ten cells at ff_hot against the stretch row's 1 uA. At slow_hot and fast_hot_low (3.0 V, 85 C) and at sf,
-40 C, 3.0 V and 1.08 V, the same deck switched with delays of at most 3.9 ns.

The switches were then run with the new cell through ``signoff sim signoff/kispdh.toml BENCH --corner C
--samples 0`` on the schematic, 2026-12-21. The old cell's runs are of commit e984dfe (the five-capture peak
bench), the new cell's of the same tree with only ``level_up`` changed. Each pair of test runs, and the settle
pairs at tt and ss_cold, ran at the same time on the shared machine; the other CPU times were read at different
loads and compare less well.

.. list-table::
   :header-rows: 1

   * - Run
     - Accepted, old / new
     - Rejected, old / new
     - Iterations, old / new
     - CPU, old / new
     - Figures, old / new
   * - test, tt
     - 5184 / 5173
     - 357 / 425
     - 16129 / 16430
     - 115 s / 100 s
     - held_v 2.27146 / 2.27140 V, ``err_out_mv`` -0.4849 / -0.4894
   * - test, ss_cold
     - 5179 / 5161
     - 392 / 419
     - 19144 / 19052
     - 135 s / 111 s
     - held_v 2.28820 / 2.28809 V, ``err_out_mv`` -0.5559 / -0.5524
   * - test, ff_hot
     - 5193 / 4904
     - 405 / 404
     - 16376 / 15401
     - 108 s / 92 s
     - held_v 2.24886 / 2.24877 V, ``err_out_mv`` -1.0829 / -1.0848
   * - settle, tt
     - 7436 / 7426
     - 477 / 584
     - 22492 / 22919
     - 140 s / 126 s
     - no wrong capture, the later pulse held, sampled 1.5141 / 1.5140 V
   * - settle, ss_cold
     - 7407 / 7400
     - 536 / 564
     - 25652 / 25672
     - 137 s / 141 s
     - the same, sampled 1.4180 / 1.4179 V
   * - settle, ff_hot
     - 7437 / 7414
     - 527 / 569
     - 22863 / 22837
     - 145 s / 104 s
     - the same
   * - channel, tt
     - 14740 / 14718
     - 911 / 1134
     - 44072 / 44972
     - 261 s / 259 s
     - 3 good events both, ``err_out_mv`` -1.4422 to -0.4868 / -1.4404 to -0.4911, baseline step 0.284 /
       0.309 mV
   * - channel, ss_cold
     - / 14660
     - / 1086
     - / 47616
     - / 292 s
     - 3 good events, ``err_out_mv`` -0.9942 to -0.5540, baseline step -0.543 mV
   * - channel, ff_hot
     - / 14719
     - / 1109
     - / 44533
     - / 255 s
     - 3 good events, ``err_out_mv`` -1.4671 to -0.7389, baseline step 0.347 mV
   * - peak, tt
     - 22173 / 22167
     - 1344 / 1662
     - 66105 / 67177
     - 370 s / 297 s
     - ``err_out_mv`` moves by 0.006 mV at most, ``err_hold_mv`` by 0.006 mV
   * - wake, tt (96 us bench)
     - 33110 (d91cc43) / 33071
     - 2407 (d91cc43) / 2760
     - 100939 (d91cc43) / 102021
     -
     - wake_us 9.31378 (d91cc43) / 9.3139

Every row of these benches stays met with its margin. The held error moves by at most 0.006 mV and the test
spread by 0.001 points (0.995% to 0.996%, ff_hot against tt), well inside the 0.3 mV and 0.1 points that would
call for an explanation, so the switch charge that the new crossing moves does not show in the held figures.

The new cell leaves the points and the iterations as they were (within 2% either way, with up to a quarter more
rejected points, from the faster falling edges) and makes each iteration cheaper. The circuit has 2827
equations instead of 3127 and 16984 non-zeros instead of 18844, and 342 transistors instead of 382, each 10%
fewer. Of the five pairs that ran together, four took 10% to 18% less CPU and one (settle at ss_cold) 3% more, so
we count 10%, the share of the devices and equations, for every clocked run.

The stability bench, whose operating points need gmin stepping, converged at tt with the new cell in 40247
iterations (41007 in the d91cc43 run), with phase margins of 72.1 deg (CSA), 70.8 to 84.2 deg
(PDH WRITE) and 74.7 to 100.7 deg (PDH READ). The enc bench at tt gave 376.8 e rms and a CSA charge loss of 1.29%.
Neither was run at the other corners with the new cell, nor were the supply, droop, power and sequence benches.

The cell was not kept. In the clean-clone ``.ci/run`` of commit 5ee28f2 (2026-12-21) it lost the armed channel's
operating point at ss_cold in the enc and stability benches, which the 14-transistor cell passes, and the
14-transistor cell is back (Design failures, Ten-device level shifter lost the operating point at ss_cold).

Wake bench trials
~~~~~~~~~~~~~~~~~

The wake bench finds the earliest pulse after power-down release that is held within 8 mV. A trial is decided
when the ADC switch opens, 2 us into READ, and the 1.4 to 2.4 us of clock that followed in every trial served
nothing. The bisection also spent one of its six trials on arrivals below 7.2 us after enable: a pulse that
arrives before the channel arms (2 cycles to synchronise ``enable``, 48 of WAKE and 64 of SETTLE) raises the
comparator within the first 8 cycles of ARMED, which the sequencer discards. The bench now bisects from 7.2 to
8.2 us instead of 6.7 to 8.7 us, in five trials instead of six, to the same resolution of one clock cycle, and the
first trial, at 8.2 us, must still hold its pulse or the run fails. Each trial ends 12.3 us after enable (the
switch opens 12.0 us after enable at the latest, at ss_cold with the pulse at 8.2 us), so the bench simulates
72.2 us with 1035 clock cycles instead of 96 us with 1344. The row still judges the same figure: the time from
release to ``valid`` of the earliest arrival that is held.

Runs of ``signoff sim signoff/kispdh.toml wake --corner C --samples 0`` on the schematic, 2026-12-21, both with
the new level shifter (the 96 us bench at ss_cold and ff_hot is the clean-clone CI run of d91cc43):

.. list-table::
   :header-rows: 1

   * - Run
     - Accepted
     - Rejected
     - Iterations
     - CPU
     - wake_us
   * - 96 us, tt
     - 33071
     - 2760
     - 102021
     - 493 s
     - 9.3139
   * - 72.2 us, tt
     - 25560
     - 2188
     - 79801
     - 275 s
     - 9.3139
   * - 96 us, ss_cold (d91cc43)
     - 32735
     - 2513
     - 102499
     -
     - 9.44039
   * - 72.2 us, ss_cold
     - 25209
     - 2063
     - 82058
     - 297 s
     - 9.43937
   * - 96 us, ff_hot (d91cc43)
     - 33001
     - 2502
     - 100813
     -
     - 9.12799
   * - 72.2 us, ff_hot
     - 25457
     - 2119
     - 78940
     - 232 s
     - 9.1267

A run takes 20 to 22% fewer iterations. The figures are those of the longer bench, equal at tt and 1 ns apart at
ss_cold and ff_hot, where the older run also had the old level shifter and the PDH core's inner wire loads.

Test bench end
~~~~~~~~~~~~~~

The test bench ran 13 us, and its ADC switch opens 12.08 us in at ss_cold, the latest corner. It now stops at
12.3 us, which drops the last 6% of its points in each of its 19 runs. Runs of ``signoff sim
signoff/kispdh.toml test --corner C --samples 0``, schematic, 2026-12-21, with the new level shifter:

.. list-table::
   :header-rows: 1

   * - Run
     - Accepted
     - Rejected
     - Iterations
     - Figures
   * - 13 us, tt
     - 5173
     - 425
     - 16430
     - held_v 2.27140 V, ``err_out_mv`` -0.4894, ``err_hold_mv`` -2.3923
   * - 12.3 us, tt
     - 4876
     - 396
     - 15408
     - the same
   * - 13 us, ss_cold
     - 5161
     - 419
     - 19052
     - held_v 2.28809 V, ``err_out_mv`` -0.5524, ``err_hold_mv`` -1.7865
   * - 12.3 us, ss_cold
     - 4803
     - 369
     - 17624
     - the same

CPU readings
~~~~~~~~~~~~

The machine was shared all day, and the CPU of one run moved by a factor of two with the load on it: the 12.3 us
test bench at ss_cold took 51 s late in the day against 111 s for the 13 us bench earlier the same day, for 7%
fewer iterations. The estimate below therefore scales counts, not CPU readings.

CI estimate after these cuts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The estimate starts from the CPU that each bench took in the clean-clone CI run of d91cc43 (the ngspice time in
each run's log, summed over its runs, 240 core-minutes; the supply and sequence benches print no account and are
estimated from their time points at the test bench's cost a point). Each bench is scaled by the change of its
Newton iterations (measured at tt, and at ss_cold where it was run) and by 0.9 a iteration for the level
shifter, except the start-up bench, which has none. The planted faults are not counted.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - d91cc43
     - Iterations, after against before
     - Estimate
   * - peak
     - 3 corners and 16 samples
     - 135.2 min
     - 0.85 (five captures, then the shifter's 2% more)
     - 103.4 min
   * - test
     - 3 corners and 16 samples
     - 28.0 min
     - 0.92 (the shifter 0.99, the end 0.93)
     - 23.2 min
   * - wake
     - 3 corners
     - 24.0 min
     - 0.79
     - 17.1 min
   * - stability
     - 3 corners
     - 18.0 min
     - 0.98
     - 15.9 min
   * - channel
     - 3 corners
     - 12.5 min
     - 1.02
     - 11.5 min
   * - supply
     - 3 corners
     - about 9 min
     - 1.0 (not run)
     - 8.2 min
   * - droop
     - 3 corners at 85 C
     - 7.0 min
     - 1.0 (not run)
     - 6.3 min
   * - settle
     - 3 corners
     - 6.7 min
     - 1.0
     - 6.0 min
   * - power
     - tt, and 3 corners at 85 C
     - 5.2 min
     - 1.0 (not run)
     - 4.7 min
   * - sequence
     - tt
     - about 3 min
     - 1.0 (not run)
     - 2.9 min
   * - enc
     - 3 corners
     - 3.1 min
     - 1.02
     - 2.8 min
   * - startup
     - 3 corners
     - 0.3 min
     - 1.0 (not run)
     - 0.3 min

The whole of CI then comes to about 202 core-minutes of simulation, against 252 in the d91cc43 run and the
plan's 100, so the bar is still missed. The 19 peak runs alone take about 100 core-minutes, and the drawn core,
once extracted, adds capacitance but no devices. What is left is the clock on its analog pin, about 460 points per
simulated microsecond, and the simulated time that the rows need: 7.2 us of wake before the first event of every
run, and about 11 us a capture.

Measured with the core extracted, the level shifter back at 14 devices and the stability bench's new operating
point route, the clean-clone ``.ci/run`` of commit 0eaf479 (2026-12-21) took 31.5 minutes on 8 cores and 228
core-minutes of CPU by ``/usr/bin/time`` (13589 s user, 77 s system), against 250 in the run of d91cc43. The bar
stays unmet. With the same benches, the clean-clone runs of commits 61f5c2b, e7899f8 and 5b2039b (all 2026-12-21, each
alone on an 8-core machine) took 225, 302 and 283 core-minutes. The cause of that spread was not traced.
