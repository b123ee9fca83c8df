Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had only the specification and the plan, and
then read again for a second set of cases. Each finding below is a failing case worked through the plan. The
table keeps the case, its severity, what changed, and the bench or run that would show the case if it came back.
Results quoted in the last column name their run. All simulated figures here come from the schematic.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The CSA was reset only in WAKE. Its PMOS feedback resistor recovers at about 0.25 V/ms, so a few captures
       step its output past the folded-cascode swing and the test charge is half lost.
     - serious
     - RESET closes the baseline switch and the CSA reset, and SETTLE releases them as after WAKE.
     - channel bench (three events in a row) and peak bench (six captures in a row), every corner.
   * - R2
     - At ss_cold the tail of a 2.6 V pulse was still above VBL when S6 opened after a 32-cycle RESET, so the
       loop charged onto it and the comparator reported a false peak.
     - serious
     - The reset sequence clamps the tail, and SETTLE (64 cycles) follows every RESET.
     - peak bench: each small peak follows a large one at re-arm, and spurious captures fail the run.
   * - R3
     - A shared VBASE and VBL string put the 4.6 pC reset dump of the hold capacitor onto VBASE, which the shaper
       amplifies, so a pulse after re-arm read up to 85 mV low.
     - serious
     - VBASE and VBL come from separate mirror legs and rppd resistors, each decoupled.
     - peak bench prints the shaper baseline before each pulse (``baseline_mv``).
   * - R4
     - ARMED closed S2 on the edge that opened S6, with the OTA output at VBL or a rail. Charge sharing pulled Vg
       down, M1 charged the hold and the comparator fired at every re-arm.
     - serious
     - Switch sets change break-before-make one cycle apart, and the OTA output is parked at vdd through S2 and
       S5 whenever the hold is neither written nor read. ARMED only opens S5, then S6.
     - channel and peak benches count spurious captures against their events.
   * - R5
     - The hold refresh was gated by a comparator state 2 to 3 cycles old and could fall in TRACK, resetting a
       pulse being tracked or the held peak.
     - serious
     - Refresh only in ARMED, with S5 and S6 closed together for 2 cycles, the count restarted on each entry to
       ARMED, and a comparator rise within 8 cycles after a refresh sent through RESET without ``valid``.
     - refresh bench, a pulse timed into a refresh at tt, run outside CI (``make refresh-case``). Last run: the
       pulse that starts at 71.30 us, 0.15 us before the refresh, is discarded without ``valid``, and the next
       pulse is held 0.0 mV from its shaper peak (schematic, tt).
   * - R6
     - M1 leakage raises a low hold and S6 leakage lowers a high one, so one mid-scale hold can read near zero
       droop while either end exceeds 0.1 V/ms.
     - serious
     - The droop bench holds 0.4 V and 2.6 V and prints both slopes.
     - droop bench, at 85 C at every process corner.
   * - R7
     - About 60 long transients at 5 minutes each need 300 core-minutes, more than CI has.
     - serious
     - One budget of 100 core-minutes, benches that simulate only what they measure, and circuit faults aimed at
       short benches.
     - the CI time that the README states.
   * - R8
     - The injector returned to vss at RESET entry, so the shaper clipped at its low rail for 8 to 10 us and a
       small pulse right after re-arm was lost.
     - serious
     - The injector returns while the CSA reset and the baseline switch are closed.
     - channel bench: the large pulse comes right after the test read.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The test-mode budget used the whole 4% window and left out the PDH error change and the CSA charge loss.
     - minor
     - ``vtest`` is 2.0 V, the budget is 71.5 mV of the 90 mV window, and the CSA charge loss is bounded at 3%.
     - test bench over corners and 16 mismatch samples, and the spread goal.
   * - M2
     - In WRITE the OTA output sits near vdd - |Vth|, where its gain falls.
     - minor
     - A0 of at least 2000 for outputs from 0.4 V to vdd - 0.3 V at every corner, with 1.5 mV carried.
     - peak bench at 0.4 V, the largest Eq. (4) residual.
   * - M3
     - R1 and R2 of the shaper give 130 to 180 electrons, not under 100.
     - minor
     - 200 electrons carried and C1 of at least 1 pF.
     - enc bench, every corner.
   * - M4
     - The wake budget counted the bias ahead of WAKE.
     - minor
     - Restated from the state table, about 8.6 us.
     - wake bench, every corner.
   * - M5
     - The WRITE loop is least stable at the smallest M1 current, and the READ follower must also be stable with
       the ADC switch open.
     - minor
     - The stability bench adds 50 nA and 16 uA in M1 and the open-switch case.
     - stability bench.
   * - M6
     - The sequencer draws nothing in d_cosim.
     - minor
     - The judged figure is the transistor channel on both supplies and leaves at least 0.3 mW for the logic.
     - power bench.
   * - M7
     - A pile-up in the 4 cycles after the comparator fell could open S1 while M1 still charged the hold.
     - minor
     - The quiet count restarts when the comparator rises again.
     - sequencer testbench (``make logic``): a second comparator rise in the quiet count, and pile-ups in the
       random phase; the cycle model compares every output each cycle.
   * - M8
     - The peak bench set neither the start voltage of the 5 pF nor when its switch closes.
     - minor
     - The 5 pF is precharged to the far end of the range and sampled from 0.56 to 2.06 us into READ.
     - peak bench.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A pulse that peaks during SETTLE, while S5 and S6 are closed, leaves the shaper near 1.9 V and falling when
       the channel arms. The loop charges the hold to that level and the capture is presented about 0.8 V low,
       because the 8-cycle rejection applied only after a refresh.
     - serious
     - The rejection applies on every entry to ARMED as well as after a refresh. The test injection steps 12
       cycles after S5 opens, after that window.
     - settle bench, every corner (rows ``settle_pulse_discarded`` and ``settle_pulse_recovery``). The case held
       for the plan: with the rejection applied only after a refresh, the settle bench at tt presented a capture
       of 1.877 V against a 2.590 V shaper peak (``signoff sim``, schematic). In the last CI run, with the fix, the
       pulse is discarded at every corner and the next one is held within 0.9 mV.
   * - S2
     - A test request raised while the channel is already armed, past the injection cycle, was never served,
       because ARMED stepped the injector only 8 cycles after entry.
     - serious
     - A request latched in ARMED after the injection cycle forces a refresh, and the injector steps 12 cycles
       after S5 reopens.
     - channel bench, whose test request comes 1.8 us after re-arm, and the sequencer testbench (``make logic``),
       which raises requests before and after the injection cycle and checks that each is served once.

Runs of the landed channel
--------------------------

These faults were found by running the landed schematic, outside the plan's review. Each was mended at its
cause and is kept as a case of a bench. The sequence cases (L) run in the sequence bench, a plain deck of the
whole channel with the sequencer that runs the three cases in 28.9 us, and the front-end cases (C) in the supply,
enc, test and stability benches.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Two pulses 1.5 us apart, 1.0 V then 1.2 V. READ began at 10.074 us and the second pulse reached the hold
       level about 30 ns later. S2 opened a cycle after READ entry and S5 a cycle after that, and READ ignored the
       comparator, so M1 charged the hold from 1.0075 V to 1.106 V and ``valid`` presented 1.094 V, neither peak.
     - serious
     - S2 opens and S5 closes on the edge that enters READ, as the switch table has them, so M1 is off from READ
       entry. S1 opens one cycle later and S3 closes one cycle after S1, break-before-make on the inverting input.
       A comparator rise that reaches the synchroniser in the first three cycles of READ, before ``valid`` would
       rise, sends the capture to RESET without ``valid``. S2 only opens here, so the R4 case of S2 closing onto
       the OTA output cannot arise, and S5 closing while S2 is still closed is the parked state. The refresh (R5)
       and the quiet count of TRACK (M7) are unchanged.
     - sequence bench at tt, rows ``sequence_wrong_captures`` and ``sequence_held_after_wake``. Its second pulse
       reaches the hold 0.11 us before READ entry and charges it from 1.006 V to 1.180 V before S5 closes, and the
       capture is discarded (``signoff sim signoff/kispdh.toml sequence --corner tt``, schematic). The same deck
       with the previous sequencer presented 1.272 V for that pair, whose peaks were 1.000 V and 1.542 V.
   * - L2
     - ``enable`` falling 0.15 to 0.7 us after a pulse started, while the write loop was active, stopped ngspice
       with 'timestep too small' at ``x_csa`` in the bias 5.6 ns later. Every switch and ``pd`` change together,
       and the CSA's bias-filter PMOS devices, whose gates are on ``pd`` and whose n-well is the CSA's ibias node,
       lift that node to 1.78 V as they turn off, while the bias turns off M7 and leaves ``x_csa`` floating.
     - serious
     - In power-down the bias holds ``x_csa`` at vdd and pulls ``pc`` up with ``pg``. The sequencer still powers
       down asynchronously, because ``enable`` low must work with no clock.
     - sequence bench at tt: ``enable`` falls 0.15 us after the third pulse starts, no capture is presented for
       it, and the first pulse after wake is held 1.43 mV low. Before the fix, scratch runs of the channel at tt
       with ``enable`` falling 0.15, 0.4 and 0.7 us into a pulse stopped, and the same runs went through after it
       (schematic, decks not kept).
   * - L3
     - The shaper rested at 240.6 mV at the first arming after wake and at 251.2 mV after every RESET, so the
       first pulse of a burst was 10.6 mV lower than the rest. The held error hides it, because it is taken
       against the shaper peak.
     - serious
     - The CSA bias was still settling when SETTLE opened the CSA reset (see the failure note on the baseline
       after wake). The bias now adds 10 uA into the CSA's bias node until that node is near its rest. WAKE and
       SETTLE keep their lengths.
     - channel bench, row ``baseline_step`` at every corner, which prints the baseline before each event and the
       step between the first capture after wake and those after RESET: +0.26 mV at tt, -0.87 mV at ss_cold and
       +0.26 mV at ff_hot (``signoff sim signoff/kispdh.toml channel --corner tt``, and the same at ss_cold and
       ff_hot, schematic). The sequence bench prints the same step over two wakes and one RESET, 0.53 mV at tt.
       Its first run, on the landed bias, rested at 240.6 mV after wake.
   * - C1
     - The CSA input is referred to vdd but the detector returned to vss, so vdd reached the CSA output with a gain
       of 51 and the shaper output with 143 at 160 kHz. A 1 mV, 10 ns fall of vdd made a false capture at tt.
     - serious
     - The detector returns to vdd (connection rule in the design notes), and a PMOS cascode keeps the input
       device's drain on vdd. The gain from vdd to the CSA output is 1.6.
     - supply bench, every corner: 10 mV steps on vdd and on vss while armed (row ``supply_armed_captures``).
   * - C2
     - In READ a 100 mV vdd ramp over 1 us moved a 1.5 V hold by -2.7 mV and the sampled output by -2.26 mV at
       tt, through the PDH input pairs, and the CSA output fell 2.0 V.
     - minor
     - No change in the PDH core. The CSA output now moves 0.16 V with the ramp.
     - supply bench, every corner: 10 mV steps 0.56 and 1.06 us into READ (rows ``supply_read_vdd_step`` and
       ``supply_read_vss_step``), the ramp (row ``supply_read_ramp``), and the printed ``read_vdd_ratio``.
   * - C3
     - The shaper's R2 (10.2 mm of rppd, own RC 5.1 us) was simulated as a lumped strip. As 16 segments it peaked
       at 1663 mV instead of 1049 mV for 100 fC at tt, 1.26 us instead of 1.07 us, with a 200 mV undershoot.
     - serious
     - Every rppd is checked, and R2 is drawn as 16 segments. The shaper's impedances are halved and C2 carries
       the line's capacitance; the CSA input is widened to keep its charge loss under 3%.
     - enc bench (charge gain, peaking, ENC and row ``csa_charge_loss``), test and stability benches, every
       corner; 16 and 32 segments compared in the design notes.

Sequencer testbench
-------------------

This case was found by the sequencer's self-checking testbench, which runs the RTL in Icarus around a behavioural
model of the channel (doc/sequencer.rst).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A pile-up starts charging the hold less than a cycle before S5 closes at READ entry. S5 cuts the charge, and
       with a comparator delay of 41 ns (directed case) or 57 ns (random phase) the whole comparator pulse falls
       between two clock edges, so the synchroniser never samples it. ``valid`` presented 1.084 V for a 1.0 V pulse
       with a 2.38 V pile-up.
     - serious
     - Each comparator rise toggles a flip-flop clocked by the comparator, and READ takes a change of the
       synchronised toggle in its first four cycles as a late rise, so the capture goes to RESET without
       ``valid``.
     - sequencer testbench, directed case ``pile-up whose comparator pulse falls between two clock edges``
       (``signoff sim signoff/kispdh.toml logic --corner tt``, RTL).
