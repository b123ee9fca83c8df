Sequencer layout flow
=====================

The sequencer (``rtl/kispdh_sequencer.sv``) goes through OpenROAD-flow-scripts as installed (``$FLOW_HOME``) on
the stock ihp-sg13g2 platform. ``flow/run.sh`` runs synthesis, floorplan, placement, clock tree, routing and the
finish stage in ``build/flow``, then times the routed database in one openroad session for each corner
(``flow/report.tcl``). ``kispdh.flow`` prints the figures from those sessions and from the flow's route metrics,
and fails on any that is missing or not a finite number. The script is the ``flow`` bench of the sign-off
configuration, and ``make flow`` runs it by hand. Nothing of ORFS is copied into the project. The flow reads
``flow/config.mk`` as its design configuration, with the constraints, tracks and routing script beside it.

Synthesis
---------

Yosys reads the SystemVerilog with ``read_slang``, which is built into the installed Yosys. ORFS calls it itself
when ``SYNTH_HDL_FRONTEND = slang``, with its own arguments (``-D SYNTHESIS --keep-hierarchy --compat=vcs
--ignore-assertions --top``), so no plugin is loaded and no netlist is handed over from outside the flow.

The netlist has 47 registers. Yosys recodes the state as one-hot (8 registers), and merges ``valid`` and ``s4``
into one register, because their decoded values are equal in every state.

Settings
--------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``CORNERS``
     - ``slow fast``
     - repair and timing at both ends of vddd, not at the typical library alone
   * - ``SLOW_LIB_FILES``
     - ``sg13g2_stdcell_slow_1p08V_125C``
     - vddd at 1.08 V
   * - ``FAST_LIB_FILES``
     - ``sg13g2_stdcell_fast_1p32V_m40C``
     - vddd at 1.32 V
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 ns
     - the repair aims above zero, so that the routed slack keeps a margin
   * - ``DIE_AREA``, ``CORE_AREA``
     - 135.36 x 137.34 um die, 100.8 x 102.06 um core
     - the platform's ring and its TopMetal stripes (75.6 um pitch) need a core of about 100 um
   * - ``MAKE_TRACKS``
     - 0.48 um in x, 0.42 um in y on Metal1 to Metal5
     - the platform's tracks miss the cells' pin grid
   * - ``FASTROUTE_TCL``
     - layer adjustment 0.3 on Metal2 to Metal5
     - global routing leaves 30% of each layer free, so detailed routing converges in a few iterations
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - the Liberty fanout limit of 8 holds on the clock tree too
   * - ``FILL_CELLS``
     - ``sg13g2_fill_1 sg13g2_fill_2``
     - no decap cells
   * - ``OR_SEED``
     - 17
     - repeatable detailed routing
   * - ``NUM_CORES``
     - 2
     - the flow's share of the machine

Every run starts from an empty ``build/flow``, because ORFS does not rebuild a stage when only the configuration
has changed.

Constraints
-----------

The clock is the microcontroller's 16 MHz (62.5 ns). Its jitter is taken as 0.5 ns of setup uncertainty. Hold gets
none, because a hold check launches and captures on the same edge. Every cell and wire delay is derated by 5% at
both ends (``set_timing_derate -early 0.95 -late 1.05``).

.. list-table::
   :header-rows: 1

   * - Ports
     - Delay (max / min)
     - Why
   * - ``test``, ``read_done``
     - 25 / 0 ns
     - launched by the microcontroller's registers on the same edge. Its clock-to-output, logic and route get
       40% of the period, and the minimum takes no credit for its clock-to-output.
   * - ``rst_n``, ``enable``
     - 25 ns, no hold
     - they clear every register at once, and recovery is timed. Their release reaches the state only through
       the ``run_sync`` pair, and nothing that the outputs show moves before that, so removal is not checked.
   * - ``peak``
     - 25 ns, no hold
     - the comparator has no clock. Its first register is a synchroniser stage, so the delay only bounds the route.
       ``peak`` also clocks the toggle of the sequencer's comparator edge catcher, so it carries a clock of one
       16 MHz period of its own, asynchronous to ``clk``; the toggle enters ``clk`` through two flip-flops.
   * - ``ready``, ``valid``, ``timeout``
     - 25 / 0 ns
     - sampled by the microcontroller on the next edge, with the same 40% for its route and setup
   * - switch lines and ``inj``
     - 25 / 0 ns
     - they drive level shifters only, and their order is set by whole cycles, so they get the same window

Inputs are driven by ``sg13g2_buf_4`` and every output carries 20 fF.

Results
-------

From ``flow/run.sh``, the flow bench's command, on the sequencer with its comparator edge catcher (2026-12-21), on the routed layout with the flow's own
extraction (OpenRCX with the platform's rules). Each corner is timed in an openroad session of its own with one
Liberty loaded and the constraints above.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Corner
   * - worst setup slack (``setup_slack_ns``)
     - 35.736 ns
     - slow, 1.08 V, 125 C
   * - worst hold slack (``hold_slack_ns``)
     - 0.117 ns
     - fast, 1.32 V, -40 C
   * - worst setup slack
     - 36.469 ns
     - fast
   * - worst hold slack
     - 0.277 ns
     - slow
   * - violations after detailed routing (``route_violations``)
     - 0
     - no corner
   * - nets with antenna violations
     - 0
     - no corner
   * - logic power at 16 MHz (``logic_power_uw``)
     - 66.4 uW
     - typical, 1.2 V, 25 C
   * - logic power at 16 MHz
     - 52.9 uW / 82.1 uW
     - slow / fast
   * - cells (without fill)
     - 278
     - no corner
   * - cell area
     - 4552 um2
     - no corner
   * - die area
     - 18590 um2
     - no corner

The path figures in this paragraph and the CPU times below come from the runs before the edge catcher was
added (258 cells). The worst setup path is the recovery check from ``enable``, and the worst data path is an input to its
synchroniser. Both start 25 ns into the cycle. Between registers the longest path is 2.6 ns, with 59.6 ns of slack
at the slow corner. The clock tree has 9 buffers, and its latency is 0.38 to 0.43 ns at the slow corner (these
figures come from a separate openroad session on the same database). The worst hold path at the fast corner runs
between the first two stages of the ``peak`` synchroniser. The hold repair adds four delay cells,
all on the ``test`` and ``read_done`` inputs, whose minimum input delay is 0.

The power figure has no vectors. Every input toggles once in ten cycles, and the registers pass that on. The clock
tree and the registers' clock pins make most of it: before the edge catcher was added, the same estimate at the
typical corner gave 49.3 uW with every input held still and 70.8 uW with every input toggling every other cycle
(separate openroad sessions on that database, against 59.3 uW for the default activity). The fast corner's 82 uW
stays far below the 0.3 mW that the channel's judged power leaves for the logic.

Two runs of the bench took 195 and 209 s of user and about 30 s of system CPU time (188 and 197 s wall), with
``NUM_CORES = 2`` on this machine while other jobs used about half of its eight cores. Detailed routing is 70 to
110 s of it and global routing about 30 s, of which each spends 12 to 22 s on pin access. The tools themselves
account for about 150 s, and the rest is the flow's Makefile and the three timing sessions. An earlier run with
the placement density at 0.6, on a quieter machine, took 165 s of user CPU time.

.. image:: sequencer_routed.png
   :alt: routed sequencer, from the flow's final routing image

The picture is cut down by ``make flow`` from the flow's own image of the final routing. The TopMetal ring and
stripes are not drawn in it.

What was not run
----------------

- LVS of the routed block. The flow's ``make lvs`` fails as installed.
- DRC in CI. The platform's minimal KLayout deck (``sg13g2_minimal.lydrc``), run once by hand on one thread on the
  GDS of the run above, found 15 items, one for each density and fill rule (``AFil``, ``GFil``, ``M1`` to ``M5``
  ``j/k``, ``M1Fil`` to ``M5Fil`` ``h/k``, ``TM1`` and ``TM2`` ``c/d``) and none for any other rule. The flow
  places no metal fill (``USE_FILL`` is off), so these rules are left to the fill of the whole macro.
- Timing at a slow or fast RC corner. Both Liberty corners use the one extraction that the platform's rules give.
- Power from the sequencer's own vectors.
