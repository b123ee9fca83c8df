Sequencer testbenches
=====================

The sequencer (``rtl/kispdh_sequencer.sv``) runs inside every transistor bench through d_cosim, so we check it on
its own in Icarus first. Two testbenches under ``tb/`` do that: a self-checking testbench around a behavioural model
of the channel, and a reset test. ``make logic`` (``tb/run_logic.sh``) compiles and runs both with
``iverilog -g2012 -Wall`` and prints ``failures`` and ``unknown_outputs``. The same script is the ``logic`` bench of
``signoff/kispdh.toml``, whose rows ``logic_bench`` and ``logic_reset`` must both be 0 and are judged at tt only,
because no corner bears on RTL. The script exits non-zero when a compile fails, when vvp stops with an error, or
when a bench does not reach its end and print its figure. A testbench prints its figure only as its last line.

Channel model
-------------

``tb/channel_model.sv`` stands in for the analog channel at the sequencer's pins. It is evaluated on a 10 ns grid
that never meets a clock edge, and only while the hold can follow the shaper.

- The shaper output is VBASE (0.25 V) plus a sum of CR-RC pulses, A (t/tp) exp(1 - t/tp), with tp of 1 us unless
  a case says otherwise. While ``pd``, the CSA reset or the baseline switch is closed it rests at VBASE, and a
  pulse that starts then is lost.
- S6 holds the hold node at VBL (0.30 V). While the write path is closed (S1 and S2 closed, S5 open) the hold
  follows the shaper upwards at up to 8 V/us, which is 16 uA of M1 into 2 pF.
- The comparator is high while the hold charges faster than 25 mV/us (the 50 nA reference into 2 pF), and, with
  the write path and S6 closed, while the shaper is above VBL. Its output has a transport delay of 30 ns in the
  directed cases and 10 to 100 ns in the random phase.
- ``out`` is the hold plus an error drawn for each READ, within 3 mV.
- A rise of ``inj`` with the CSA reset and baseline switch open starts a 2.25 V pulse, and a fall with them open
  starts an equal negative one.

The testbench drives the microcontroller's side. ``read_done`` rises a set number of cycles after ``valid`` and
stays high for three cycles, or never rises.

Checks
------

Every check that fails adds one to ``failures`` and prints its time, cycle, case and rule.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Check
     - Rule
   * - State table
     - ``tb/sequencer_rules.sv`` is a cycle model of the state table, written from the architecture's Sequencer
       section with the counts below. All 13 outputs are compared with it 2 ns after every clock edge and 1 ns
       after every change of ``rst_n`` or ``enable``, so the power-down is compared with the clock stopped.
   * - Switch sets
     - Every cycle: S1 and S3 never closed together, nor S2 and S3; S4 only with S3; ``valid`` equal to S4;
       ``ready`` and ``valid`` never together; S5 open only with S1 and S2 closed, S3 and S4 open, the front end
       running and ``ready`` high; S2 open only with S5 closed, and with S1 closed for one cycle at most; ``pd``
       high only with the parked set; the CSA reset closed only with the baseline switch closed; S6 open only with
       both front-end resets open.
   * - Break-before-make
     - S3 closes only a cycle after S1 and S2 opened. S2 closes only a cycle after S3 opened and onto Vg already
       parked by S5. S5 and S6 close on one edge only in a refresh. The injector steps only while armed with S5
       and S6 open, and returns only with the CSA reset and the baseline switch closed.
   * - Pin timing
     - The counts in the next table, measured between output edges without the cycle model.
   * - Held value
     - When ``valid`` rises, ``out`` is within 8 mV of the peak of the pulse that last charged the hold. That peak
       is the nearest local maximum of the shaper waveform made of the pulses that had started by then, ahead of
       the last charge if the waveform was still rising, behind it otherwise.
   * - Unknown outputs
     - No output is X or Z at a clock edge after the first reset.
   * - Case outcome
     - Each directed case counts captures presented (RESET after ``valid``), captures discarded (RESET without
       it), injections, refreshes and time-outs against its expected numbers.

.. list-table:: Counts checked at the pins
   :header-rows: 1
   :widths: 60 40

   * - From, to
     - Cycles
   * - ``enable`` and ``rst_n`` both high, ``pd`` low
     - at most 4 edges
   * - ``pd`` low, CSA reset open (WAKE)
     - 48
   * - CSA reset open, baseline switch open
     - 16
   * - CSA reset open, S5 open (SETTLE)
     - 64
   * - S5 open, S6 open
     - 1
   * - S5 and S6 closed together (refresh), S5 open again
     - 2
   * - S5 open, injector step
     - 13
   * - first edge that samples the comparator low, READ entry (S2 open, S5 closed)
     - 5
   * - CSA reset closed in RESET
     - 31

The cycle model holds the rest of the state table: 1024 armed cycles to a refresh, S1 opening one cycle after READ
entry, S3 one after that and S4 with ``valid`` two cycles later, 256 cycles of TRACK to the time-out, and
``timeout`` held until the next READ.

Directed cases
--------------

The cases run in this order, each from the state the last one left.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Case
     - Expected
   * - Wake with ``rst_n`` and ``enable`` released, resets held through WAKE
     - counts of the pin table, no capture
   * - Captures of 1.0, 2.6 and 0.4 V with ``read_done`` after 10, 0 and 25 cycles
     - one capture each, held value within 8 mV
   * - 3000 armed cycles
     - two refreshes
   * - Capture after 600 armed cycles
     - no refresh within 1000 cycles of re-arming, one by 1040
   * - 4 us pulse starting 7 cycles before a refresh is due
     - no refresh while the hold is written, one capture
   * - Pulse starting 0, 3 and 6 cycles after a refresh began
     - discarded without ``valid``
   * - Pulse starting 7 and 12 cycles after a refresh began
     - presented
   * - Pulse starting 1 cycle before a refresh is due (its rise reaches the sequencer in REFRESH)
     - discarded after the refresh
   * - Pulse starting 4 cycles before a refresh is due
     - presented, no refresh
   * - 2.6 V pulse starting just after the baseline switch opens, so that it peaks in SETTLE, then a 1.0 V pulse
     - the first discarded, the second presented
   * - Test request during a READ, before the next injection cycle
     - one injection 13 cycles after S5 opens, two captures
   * - Test request 100 cycles into ARMED, after the injection cycle
     - a forced refresh, one injection, one capture
   * - Two test rises before service
     - one injection
   * - Test request while the injected capture is in TRACK
     - two injections, each served once
   * - Second pulse 1 cycle after the comparator falls in TRACK
     - quiet count restarts, one capture of the higher peak
   * - Pile-up starting 130 and 90 ns before READ entry, comparator delay 30 ns
     - discarded (rise in the last TRACK cycles, high at READ entry), next pulse presented
   * - Pile-up starting 90 ns before READ entry, comparator delay 110 ns
     - discarded (rise 30 ns into READ), next pulse presented
   * - Pile-up whose comparator pulse falls between the READ entry edge and the next one
     - discarded, next pulse presented
   * - 2.0 V pulse with 30 us peaking
     - time-out after 256 cycles of TRACK, ``timeout`` high until the next READ
   * - ``read_done`` pulse in the first READ cycle
     - ignored, READ ends on the next rise
   * - ``read_done`` pulse in the second READ cycle
     - READ ends with ``valid`` high for one cycle
   * - ``read_done`` at once, after 5000 cycles, and never for 3000 cycles then given
     - ``valid`` held until ``read_done``, one capture each
   * - ``enable`` falling with the clock stopped, in OFF, WAKE, SETTLE, ARMED, REFRESH, TRACK, READ, RESET, RESET
       after a time-out, and ARMED with the injector stepped
     - parked outputs within 40 ns and no clock edge, ``timeout`` and ``inj`` low, wake again after ``enable``
   * - ``rst_n`` low then ``enable`` low, ``enable`` released first; and the reverse order
     - no wake until both are high, then ``pd`` low within 4 edges
   * - ``rst_n`` pulse while armed with the clock stopped
     - parked with no clock, armed again after release

Random phase
------------

After the directed cases, 100 000 iterations of at least one cycle each draw from a fixed-seed xorshift generator:
pulse arrivals 8 to 268 cycles apart (a quarter of them 8 to 68 cycles, for pile-ups), peaks of 0.4 to 2.6 V with
0.9 to 1.1 us peaking, 4% of pulses at 2.0 to 2.6 V with 30 us peaking for time-outs, comparator delays of 10 to
100 ns, ``read_done`` after 0 to 40 cycles (70%), 40 to 400 (15%), 400 to 3000 (10%) or never (5%, then a random
pulse), test requests 500 to 8500 cycles apart, and a power-down every 5000 to 45000 cycles, a quarter of them by
``rst_n`` and a quarter by ``enable`` with the clock stopped. Every check above runs throughout. The 30 us pulses keep
the hold charging faster than 25 mV/us past the 16 us time-out only from about 2 V up. A slower rise lets the
comparator fall before the peak and the hold is read below it, which is a property of the comparator outside the
1 us peaking of the specification, so the random phase does not draw such pulses.

Reset test
----------

``tb/sequencer_reset_tb.sv`` powers up 44 copies of the sequencer with every input unknown and counts the outputs
that are X or Z at any time after ``rst_n`` or ``enable`` is first asserted. Each copy asserts the reset, releases
it, runs 200 cycles past arming, then asserts and releases it again from the armed state, in one of these orders:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Cases
   * - Assertion
     - ``rst_n`` first, ``enable`` first, both together, ``rst_n`` alone with ``enable`` high, ``enable`` alone
       with ``rst_n`` high
   * - Release (both asserted)
     - ``rst_n`` first, ``enable`` first, both together
   * - Clock while they change
     - stopped low, stopped high, running, unknown until it starts

``unknown_outputs`` is the sum over the copies of the outputs found unknown. An output left out of the
asynchronous reset (``timeout``, in a scratch copy) gave 44.

Every copy asserts the reset after time zero (at 100.3 ns, from unknown inputs). With ``rst_n`` or ``enable`` held
low from time zero, RTL simulation leaves ``valid`` and S4 unknown in READ until one of them falls again, because
the comparator edge catcher is clocked by the comparator alone and its asynchronous clear acts in simulation only
on a falling edge. Silicon is cleared by the reset level.

Timing the testbench pins down
------------------------------

The cycle model and the pin counts fix some timing that other documents give more loosely.

- The injector steps 13 cycles after S5 opens, where the design review (S1, S2) says 12. Its count of 12 starts at
  ARMED entry, one cycle before the registered S5 opens, and ``inj`` has an output register of its own. The
  injected pulse still rises well past the rejection window.
- The rejection window counts 8 cycles of ARMED on the synchronised comparator. At the pins a rise is discarded
  when the first edge that samples it high comes at most 5 edges after the edge that opened S5, and kept from the
  sixth on (the cases 6 and 7 cycles after a refresh began).
- RESET opens S3 and S4 and closes S1 on one edge, as the state table has it, so the OTA's inverting input gets no
  gap there. The hold is isolated at that moment (S2 open, S5 closed), and an overlap can only move the shaper
  output, which the front-end resets clamp a cycle later. The break-before-make check on the inverting input
  therefore applies where S3 closes, and the cycle model holds the RESET step to the state table.
- READ takes a ``read_done`` rise from the cycle in which ``valid`` is decoded. A rise at the pin in the second
  READ cycle, before ``valid``, still ends READ with ``valid`` high for one cycle, and a rise in the first READ
  cycle is ignored. The microcontroller must not raise ``read_done`` before it has seen ``valid``.
- Each rising edge of the comparator toggles a flip-flop clocked by the comparator output itself (Design failures,
  Pile-up comparator pulse between two clock edges at READ entry). Its output reaches the 16 MHz domain only
  through a two-stage synchroniser, so the flow must time no path from ``peak`` as a clock.

Planted fault
-------------

``tests/faults/sequencer_read_follow.patch`` sets ``READ_FOLLOW`` to 0, so that S3 closes on the edge that opens S1
and the follower loop makes before the shaper input breaks. In a scratch copy of commit fc490df with the patch
applied, ``signoff sim signoff/kispdh.toml logic --corner tt`` gave ``failures = 282`` (2026-12-21), from the state
table and the break-before-make check at every READ entry. The clean copy gives 0.

Ten more slips were tried in scratch copies outside CI (2026-12-21, random phase cut to 20 000 iterations), and
each gave failures:

- the quiet count counting while the comparator is high, so that no rise restarts it;
- a rejection window of 2 cycles instead of 8;
- ``valid`` one cycle earlier in READ (``READ_PRESENT`` of 2 instead of 3), and no late-rise discard at all;
- the comparator edge catcher left out of the late-rise check (the held-value check fires);
- S6 left open in a refresh, and S6 closed only in a refresh, so that it opens with S5 at arming;
- the injector returned at RESET entry, before the front-end resets close;
- S2 closed in the first RESET cycle, on the edge that opens S3;
- one synchroniser stage on the comparator instead of two.

Results
-------

All figures below come from the RTL in Icarus, except the last table, which comes from transistor benches.

``signoff sim signoff/kispdh.toml logic --corner tt`` on commit fc490df (2026-12-21) gave:

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Limit
   * - ``logic.failures``
     - 0
     - at most 0 (``logic_bench``)
   * - ``logic.unknown_outputs``
     - 0
     - at most 0 (``logic_reset``)

The testbench made 1 756 130 checks. In its random phase 103 captures were presented and 36 discarded, with 12
injections, 3 refreshes and 2 time-outs. Over the whole run the cycle model went through these transitions, with
38 comparator rises discarded in the first ARMED cycles, 5 late rises discarded in READ, 3 restarts of the quiet
count and 6 refreshes forced by a late test request:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - From
     - To (count)
   * - OFF
     - WAKE 19
   * - WAKE
     - SETTLE 18, OFF 1
   * - SETTLE
     - ARMED 193, OFF 2
   * - ARMED
     - TRACK 146, RESET 38, REFRESH 19, OFF 8
   * - REFRESH
     - ARMED 18, OFF 1
   * - TRACK
     - READ 141, RESET 4, OFF 1
   * - READ
     - RESET 137, OFF 3
   * - RESET
     - SETTLE 177, OFF 2

The whole command took 17.4 s of CPU on one core, of which the reset test takes under a second. Before the
comparator edge catcher went in, the directed case of a comparator pulse between two clock edges presented 1.084 V
for a 1.0 V pulse with a 2.38 V pile-up, and an earlier random phase presented 2.540 V in the same way.

The transistor benches that run this sequencer through d_cosim were run once at tt with it, on the schematic with
the core extracted, and again with the sequencer as it was before the edge catcher, in a scratch copy:

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Run (2026-12-21)
     - Result
   * - ``signoff sim signoff/kispdh.toml sequence --corner tt``
     - ``wrong_captures`` 0, ``held_after_wake`` 1, 229 s of CPU; the same figures and a byte-identical
       ``waves.dat`` with the earlier sequencer
   * - ``signoff sim signoff/kispdh.toml channel --corner tt``
     - 3 good events, no spurious capture, ``baseline_step_mv`` 0.284, 298 s of CPU; the same figures and a
       byte-identical ``waves.dat`` with the earlier sequencer
