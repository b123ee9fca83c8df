Design failures
===============

Each note gives what failed, why, and what fixed it. Every run was on the schematic: a project bench where one is
named, otherwise a block bench run outside CI while the cell was drawn, which is not kept in the project.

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
1 TOhm shunt on every node (``rshunt``) lets it converge and leaks 3 pA at most. The first operating point of the
peak, test and settle benches still converges only through ngspice's transient fallback at some corners, which the
sign-off tool notes; those benches spend 7 us in power-down and wake before their first event.

Transient cost
--------------

The first channel run took 16 s of CPU for each simulated microsecond. XSPICE cut ngspice's trtol from 7 to 1, and
the 16 MHz clock restarts the time step at every edge. Keeping trtol at 7 (``set xtrtol=7``) and reltol at 1e-3 brought it
to about 7 s/us on the same circuit. KLU looked faster again, but two of the 16 mismatch samples of the peak bench
then stopped with 'timestep too small', and the default sparse solver ran the same sample through, so it stays. A
later test bench run with KLU took the same time points and iterations and the same factorisation time as the sparse
solver, so that gain most likely came from a less loaded machine. The droop bench also stops the clock while it waits
on each 100 us hold, because the sequencer only waits for ``read_done`` there.

Clock without breakpoints
-------------------------

A behavioural clock source with smooth 2 ns edges sets no breakpoints, and was tried in place of the PULSE clock
to save the step restarts at its corners. The test bench at tt then took 74% more Newton iterations: the
truncation error check of the 20 fF wire load on the clock pin still resolved every edge with 0.4 ns steps, and
a third of the steps that met an edge unannounced were rejected. Breakpoints at the start of each edge brought the
rejections down but not below the PULSE clock's count, so the PULSE clock stays. The figures are in the design
notes (Simulation cost).

Bias noise mirrored into the CSA
--------------------------------

The noise of the CSA's ``ibias`` diode was mirrored 26 times into the input-branch current sink and made up 49% of
the output noise (577 electrons at tt). The sink gate now has a 5 pF, 220 MOhm filter made of five long PMOS
devices, preset through the reset switch so that it is charged at wake. That brought the CSA and shaper alone to
397 electrons at tt.

Cascode bias noise
------------------

Noise on the NMOS cascode gate of the CSA reached the input through the low output resistance of the short input
device and made up 16% of the noise. The cascode gate now comes from two stacked wide diodes.

Baseline clamp below ground
---------------------------

With C1 first in the shaper input, the C1-R1 node swings 1.2 V below VBASE on a full-scale step, which would
forward-bias the junction of a clamp switch to VBASE. R1 now sits on the CSA side, and the baseline switch bypasses
R1 and shorts C2, so that VBASE is only the OTA's non-inverting input.

Baseline after wake
-------------------

The PMOS feedback resistor of the CSA is a GOhm RC line, whose inner nodes floated in power-down and took tens of
microseconds to settle, which moved the shaper baseline by 36 mV at the first capture. Every inner node of the
line and of the bias filter is now preset through the reset switch, and the replica current that biases the line
was raised to 1.2 uA so that it settles within WAKE.

Calibration pulse piled up on the CSA
-------------------------------------

The first peak bench calibrated its charge gain on a 100 fC pulse during SETTLE, after the CSA reset had opened. The
CSA kept that 0.5 V step until the next reset, so the 2.6 V pulse that followed ran out of output swing and the
shaper peaked at 0.28 V. The calibration pulse is now the bench's first capture, whose RESET clears the CSA, as the
R1 review finding requires for every capture.

PDH input pair out of headroom
------------------------------

At ss_cold the NMOS input pair of the PDH OTA went into triode at a 2.6 V input, because its PMOS loads were too
narrow, and the held error reached -21 mV. Widening the loads to 16 um fixed it.

Input gm doubled at the crossover
---------------------------------

With both input pairs on, the OTA's gm doubled in the crossover region, so the WRITE phase margin and the tracking
lag could not both be met. A current switch now moves the PMOS tail current to the NMOS pair above about 1.4 V.

Floating tail nodes after READ entry
------------------------------------

After the current switch went in, the NMOS tail nodes floated at READ entry and moved the hold by 4.6 mV at a 0.4 V
peak. Keepers of 0.5 uA on those nodes fixed it.

Source booster on at cold
-------------------------

The output source booster of the PDH OTA was partly on at cold because its threshold margin was thin, which left
15 deg of WRITE phase margin at ff and -40 C. A half-size copy and a 2 uA threshold fixed it.

Slow comparator fall
--------------------

Miller coupling onto the comparator's mirror node gave a 157 ns fall delay. A cascode on that node fixed it.

Splitter headroom
-----------------

The current source of the tail splitter had 0.15 V of headroom at ss_cold. It now has a low-Vdsat reference of its
own.

Duplicate instance names
------------------------

Two instances of the PDH core shared one name, and xschem netlisted only one. The drafting script that wrote the
schematic text now refuses duplicate names, and every netlist is compared device by device with the intended list.

Sign-off run on the lock file
-----------------------------

The first full CI run ended with SIGNOFF FAIL, because ``make check`` ran ``signoff run`` on every file in signoff/,
the included limits file among them. The check target now leaves out ``*.limits.toml``.

Pile-up presented between two peaks
-----------------------------------

A second pulse that reached the hold level about 30 ns after READ entry charged the hold from 1.0075 V to 1.106 V,
and ``valid`` presented 1.094 V, neither the first peak (1.0 V) nor the pile-up peak (1.67 V). The sequencer
opened S2 one cycle after READ entry and closed S5 a cycle after that, so M1 stayed on for two cycles, and READ
ignored the comparator. S2 and S5 now switch on the edge that enters READ, and a comparator rise that reaches the
synchroniser before ``valid`` would rise sends the capture to RESET.

Power-down stopped the simulator
--------------------------------

``enable`` falling while a pulse was written stopped ngspice with 'timestep too small' at ``x_csa``, the cascode
node of the bias's CSA leg, 5.6 ns after the fall (enable falling 0.15, 0.4 and 0.7 us after the pulse started, at
tt). Rising ``pd`` turns off the CSA's bias-filter PMOS devices, whose n-well is the CSA's ibias node, and their
channel charge lifts the filter nodes to 3.37 V and ``ib_csa`` to 1.78 V. The bias turns M7 off at the same time,
M8 is then reverse biased, and ``x_csa`` floated on 5 fF. A PMOS now holds ``x_csa`` at vdd in power-down and a
second pulls ``pc`` up with ``pg``. The same three runs then went through.

Baseline lower after wake
-------------------------

The shaper rested at 240.6 mV at the first arming after wake and at 251.2 mV after RESET, at tt. The CSA's ibias
node carries the CSA's 5 pF bias filter through the reset switch in WAKE, and the bias's 5 uA CSA leg charged it so
slowly that it was still 24 mV short when SETTLE opened the reset. The feedback-resistor bias, which starts only
once that node is up, was 70 mV from its rest, and the CSA output then drifted by 1.8 mV/us while the channel
armed, which the shaper turns into a baseline offset of C1 R2 times that slope. The bias now adds 10 uA into
``ib_csa`` from the moment it starts until a copy of the CSA diode draws 1 uA, a fifth of its rest current. A first
copy of half that width stayed partly on under the 2 um by 2 um diode that loads ``ib_csa`` in the start-up bench
(6.39 uA there against 5.01 uA), so the copy is now as wide as the CSA diode.

Detector returned to the wrong rail
-----------------------------------

The benches returned the 10 pF detector to vss while the CSA input device is a PMOS on vdd, so the input followed
vdd and the detector pushed every change of vdd through Cf. The gain from vdd to the CSA output was 51, and a 1 mV,
10 ns fall of vdd made a false capture at tt. The detector now returns to vdd, as the connection rule says, in
every bench.

Gate-drain overlap of the input device
--------------------------------------

With the detector on vdd, a 10 mV vdd step still moved the CSA output by 30 mV and the shaper by 62 mV, past VBL
(supply bench and scratch step deck, tt). M1's 0.3 pF gate-drain overlap faced the folding node, which is held
against vss. A PMOS cascode now keeps M1's drain a fixed voltage below vdd, and the step moves the CSA output by
16 mV.

CSA stuck at vdd after wake at ss_cold
--------------------------------------

The first input cascode took its gate from vcp, the bias of the output cascode. At ss_cold vcp was still 0.3 V
high 3 us after power-down release, so the input stage sank too little and the reset loop dragged the input below
its rest. When vcp settled, M1 flooded the folding node, and the CSA reset opened with the output at vdd and the
input 0.2 V low, which only the GOhm feedback device could recover (supply bench, ss_cold, no pulse captured). The
cascode gate now has a 5 uA leg of its own, and the CSA is settled at the reset's release.

Shaper feedback resistor simulated as a lumped strip
----------------------------------------------------

The shaper's R2 was 10.2 mm of rppd with an own RC of 5.1 us, and the kit model lumps that capacitance at the two
ends, where the OTA's virtual ground and output hide it. Drawn as 16 segments, the 100 fC response at tt peaked at
1.58 V above the baseline instead of 1.0 V, with a 193 mV undershoot. The shaper's impedances are halved and R2 is
drawn as 16 segments; C2 carries the line's negative capacitance.

Supply bench read the ADC switch as a supply effect
---------------------------------------------------

The first supply bench precharged the ADC capacitor to a fixed 1.5 V. Its switch closes 0.56 us into READ, on the
same edge as the vdd step, and the follower was still settling 0.5 us later, so the step read -1.46 mV at ff_hot
where the supply alone moves the output by 0.3 mV. The bench now precharges the capacitor to the output itself and
takes every level against the macro's vss pin, to which the ADC capacitor returns.

Wake at ss_cold stopped at the CSA bias node
--------------------------------------------

With the bias and front-end changes together, the wake bench at ss_cold stopped with 'timestep too small' at
``ib_csa`` at the second power-down release (32.45 us, ``signoff sim signoff/kispdh.toml wake --corner ss_cold``),
in the nanosecond in which ``pd`` fell. The five PMOS devices of the CSA's bias filter had their gates on ``pd``
and their n-well on the bias node, so the 3 V fall of ``pd`` pushed the charge of their 150 um2 of gate area into
that node and drove its well junction forward. A copy of the run with a hold on the bias boost node stopped at the
same point, and a copy with the filter gates on vss ran through. The filter gates are now on vss. In operation
``pd`` is at vss, and in power-down the reset switches preset the filter, so nothing else changes.

Core layout: small metal and a resistor LVS could not see
---------------------------------------------------------

The first GDS of the peak-detect core failed LVS because no rppd was found. Magic writes rppd without the EXTBlock
marker, so KLayout's LVS took both resistors for plain poly. A KLayout step now adds the marker over each rppd
cell. The same GDS failed DRC on the minimum metal area (M1.d, M2.d). The kit generator's Metal2 gate pads at
0.45 um gates, its drain and source stripes below 0.8 um of width and the resistor's contact pads were below
0.144 um2, and so were the tap-ring ties. Each of them now gets a Metal2 patch. The Metal1 of the 0.4 um wide
devices was below 0.09 um2. A first Metal1 patch came within 0.18 um of the gate contact (M1.b), so the patch
was made shorter and placed on the side away from the gate.

Core layout: loop nodes loaded through the switch straps
--------------------------------------------------------

Extracted, the core's held error at 2.6 V moved from -3.04 mV (schematic) to +1.46 mV at tt and to +2.79 mV at
ff_hot (``signoff sim signoff/pdh_core.toml core``). The ``ota`` net carried 118 fF of wiring, half of it to the
switch controls, because each switch's gate strap ran 0.2 um from its drain strap up to the ``ota`` track in the
middle of the channel. The extra load slowed the WRITE loop and the hold overshot the peak. The switches now stand
between the mirror and the output stage, and the loop nodes take the lowest tracks, so ``ota`` carries 19.8 fF
and ``vg`` 11.3 fF, and the error at 2.6 V is -2.09 mV at tt.

Two variants did not help. With the loop tracks still above the ``vdd`` track, wider spacing around them (1.6 um
and 2.4 um instead of 0.8 um) raised ``ota`` from 37.3 fF to 37.8 fF and 39.3 fF, because the straps grew longer
and the strap coupling outweighs that between tracks. A separate bottom track for ``s6`` below the loop tracks cut
its coupling to hold from 0.8 fF to 0.2 fF but raised ``ota`` by 2.8 fF, so ``s6`` now shares the bottom level
with ``ota``.

Core layout: WRITE margin under the limit when extracted
--------------------------------------------------------

With the extracted core the PDH WRITE loop at ff_hot had 33.5 deg of phase margin at 2.6 V and 16 uA in M1, and
36.8 deg at 50 nA, against 45 deg (scratch deck holding the PDH part of the stability bench). Moving the switches
alone raised the worst case to 43.5 deg. The margin is set by the output stage's inner nodes. ``gb`` and ``gbp``
ran 240 um and 170 um from their bias and clamp devices among the bias groups, and ``x``, ``na`` and ``nr``
spanned the folded-cascode groups. Those devices now sit beside the output stage, their nodes take low tracks, and
the folded-cascode devices on ``x`` and ``nr`` face each other. The worst case is 53.8 deg.

Level shifter outputs still overlapped
--------------------------------------

The 14-device ``level_up`` that the first note above describes still crossed ``out`` and ``out_b`` near ground.
A scratch deck that drives it with 0.3 ns input edges gave crossings of 0.01 to 0.04 V with the gates of one
analog switch as its load (1 um NMOS, 2 um PMOS, 20 fF) and 0.13 to 0.30 V with the power-down gates of every block
(tt, ss_cold and ff_hot, 2026-12-21): ``out_b`` fell about 0.3 ns before ``out`` rose, and ``out`` fell about 0.3 ns
before ``out_b`` rose. The rising latch node, pulled up through a 0.5 um by 1 um PMOS, was the slow side, and the
low-threshold first buffer stage did not make up for it. A shifter with one inverter a side and latch
pull-ups of 1.2 um by 0.45 um (Design notes, Simulation cost) crossed at 1.4 to 3.3 V with either load, and its
two outputs passed mid-supply within 0.18 ns of each other, the rising one first. It was not kept (Ten-device
level shifter lost the operating point at ss_cold), so the 14-device cell and its overlap near ground stand.

Stability bench lost its operating points with the extracted core
-----------------------------------------------------------------

With the extracted core, ``signoff sim signoff/kispdh.toml stability --corner ff_hot`` failed dynamic and true gmin
stepping at every analysis. Source stepping found most operating points and ngspice's transient operating point the
rest, until one transient operating point stopped with 'timestep too small' at the CSA's ``rf1``. The failed AC
analysis left no plot of its own, so the bench measured the previous case's plot again. Gmin stepping reached
1e-12 S at every node, and its last solve, with only the 1 TOhm rshunt left, diverged from the armed channel's hold
node. That node is held by leakage alone while armed, because S6 is open and the WRITE loop has cut M1 off (0.68 V
against 0.23 V at ``inn`` at ff_hot, with ``ota`` and ``vg`` at vdd). A scratch copy with a 1 TOhm resistor on that
node alone converged, and one on ``out`` did not. The bench now moves the 1 TOhm from rshunt to gshunt, so that
dynamic gmin stepping ends at it, and allows no other route. Each AC analysis must make a plot of its own and each
measure must overwrite its sentinel, otherwise the bench prints an error and no figure.

Ten-device level shifter lost the operating point at ss_cold
------------------------------------------------------------

The clean-clone ``.ci/run`` of commit 5ee28f2 (2026-12-21) gave no enc and no stability figures at ss_cold. In
both benches the armed channel's operating point failed dynamic and true gmin stepping and source stepping. In the
enc bench ngspice's transient operating point then left a channel with no shaped pulse (0.29 mV/fC), and the
stability bench, which allows no transient operating point, stopped at its first analysis. The ten-device
``level_up`` had come in after both benches last ran at ss_cold. With only that cell put back to the 14-device one,
``signoff sim signoff/kispdh.toml enc --corner ss_cold --samples 0`` gave 332 e rms and 0.92% charge loss, and the
stability bench at ss_cold ran through. The 14-device cell is back. Each shifter's latch is bistable with static
inputs, so every operating point of the armed channel must also settle ten latches, and the stronger pull-ups of
the ten-device cell are the likely change of path. That was not traced further.


Mismatch sample 23 stopped at the CSA bias node (open)
------------------------------------------------------

``make mc`` on commit 610f3a9 (2026-12-21, peak bench, 32 samples at tt, core extracted, 14-device level shifter)
lost sample 23: ngspice stopped with 'timestep too small' at ``xchip.xanalog.ib_csa`` at 9.67 us, during the
first capture after wake. The other 31 samples ran, and so did all 32 in the ``make mc`` run of the same day with
the ten-device level shifter, as well as the 16 samples that CI judges. The node is the one where the wake bench
stopped before the CSA filter gates moved to vss (Wake at ss_cold stopped at the CSA bias node). The cause has not
been traced yet, so the sample stays in the run as a miss and doc/mismatch.rst counts it as not run.


Sequencer hold repair ran out of buffers
----------------------------------------

The first constraints for the sequencer's flow gave the clock its 0.5 ns of jitter for hold as well as setup. After
the clock tree, the hold repair saw 58 endpoints short by up to 0.82 ns (register-to-register paths by up to
0.39 ns at the fast corner), inserted 101 delay buffers and stopped at its buffer limit (RSZ-0060), so the flow
failed in the clock tree stage. Jitter does not act between a launch and a capture on the same edge, so the
uncertainty is now set for setup only. The repair then adds four delay cells, on the ``test`` and ``read_done``
inputs, and the routed hold slack is 0.116 ns at the fast corner (Sequencer layout flow, Results).

Pile-up comparator pulse between two clock edges at READ entry
--------------------------------------------------------------

In its random phase the sequencer testbench (``make logic``, 2026-12-21, RTL in Icarus with the behavioural
channel) saw ``valid`` present 2.540 V, 128 mV above the peak of the pulse being read and 1.21 V below that of the
pulse piling up on it. The second pulse started charging the hold about 30 ns before READ entry, and S5 stopped it
on the entry edge. With a comparator delay of 57 ns the comparator was high from 26 to 57 ns after that edge, so its
whole pulse fell between two clock edges and the two-flop synchroniser never sampled it. The check on a late rise
in the first READ cycles therefore did not fire, and ``valid`` presented a hold that was neither peak. The
directed case that reproduces it presented 1.084 V for a 1.0 V pulse with a 2.38 V pile-up. Each rising edge of the
comparator now toggles a flip-flop clocked by the comparator itself, and READ takes a change of the synchronised
toggle in its first four cycles as a late rise, as it already did for a sampled high level. Captures with no
comparator edge in those cycles are unchanged: the sequence and channel benches at tt (``signoff sim``, schematic
cells with the core extracted) gave the same figures and byte-identical waveforms with either sequencer. Two comparator rises less than a clock period apart would toggle
back and be lost, which the comparator's hysteresis makes unlikely.

Model hold leaked through its open switches
-------------------------------------------

The first fit of the Verilog-A model moved the hold by 13 mV at 2.6 V within 2 us of READ, against 1.3 mV on the
extracted core. The model's switches are logistic conductances of their control voltage, and with a 0.15 V control
span an open switch still passed 5.6 nS, which S6 turned into a 13 nA leak to VBL. A span of 0.05 V leaves an open
switch at 1e-18 S, under the 1 TOhm floor that the model adds on purpose. Found with scratch decks of the model
bench at tt (2026-12-21).

Model OTA output passed the supply
----------------------------------

The same first fit let the OTA output of the model reach 18 V after each peak, where the core's rails at vdd. The
output current of the model's transconductor now falls to zero within about 50 mV of either rail.

Droop fitted from a settling output
-----------------------------------

The model bench first took droop as the slope of ``out`` from 1 us into READ, while the 5 pF ADC capacitor was
still settling, and read 0.37 and 0.46 V/ms at tt. The model then drifted by 2 mV over a READ. Droop is now the
slope of the hold node from 2 us into a READ held 4 us longer than usual, which gave -0.0003 and -0.017 V/ms at tt
(``signoff sim signoff/kispdh.toml model --corner tt``, 2026-12-21).

Model copies shared one VBL leg
-------------------------------

The loop fit runs many copies of the model side by side. With one VBL leg for all of them, every RESET dumped up to
44 hold capacitors into it and the next captures started from a wrong level. Each grid run now holds a single WRITE
ramp and ends before READ, so no hold is reset during the run.

Edge catcher unknown with reset held from time zero
---------------------------------------------------

The datasheet's timing stimulus (tb/kispdh_sequencer_timing.sv, Icarus, 2026-12-21) held ``rst_n`` and ``enable``
low from time zero, and ``valid`` and S4 were unknown for one cycle in the first READ. The toggle of the comparator
edge catcher is clocked only by the comparator, so while the reset is held it sees no clock, and in simulation its
asynchronous reset acts only on a falling edge, which a level set at time zero does not give. In silicon the held
reset clears it. The stimulus now asserts the reset after time zero, as the reset test already does (inputs
unknown at power-up, reset asserted at 100 ns), and the table has no unknown value. The RTL is unchanged. The
README's and the datasheet's row on unknown outputs first left out that the reset is asserted after time zero.
Both rows now say so, and the datasheet and the sequencer's page state what RTL simulation does with the reset
held from time zero.

Flow constraints after the edge catcher
---------------------------------------

With the comparator edge catcher in the sequencer, the flow bench stopped in its timing step: ``check_setup``
reported one unclocked register (the toggle, clocked by ``peak``) and two unconstrained endpoints (``flow/run.sh``,
2026-12-21). The constraints now give ``peak`` a clock of one 16 MHz period, asynchronous to ``clk``, and the
routed sequencer meets both slacks (Sequencer layout flow).

Pulse trains with overlapping detector pulses
---------------------------------------------

The first ``make sweep`` with 600 and 2000 events at 30 and 100 kHz (2026-12-21) stopped both trains at the end
with ngspice's "breakpoint in the past". Two arrivals closer than the 20 ns detector pulse had written the detector
current's PWL with time points that did not increase. The trains now sum overlapping pulses into one current with
increasing time points, a pytest case covers it, and the rerun finished all four trains.

Shaper margin estimated from the closed-loop response
-----------------------------------------------------

The stability bench cannot break the shaper's loop, which closes only through nets inside the cell, so it
estimates the loop gain from the closed-loop response to VBASE, taking that response to be flat and real from
2 MHz up. Above the CR corner R1 isolates C1 from the inverting input and the feedback factor rises, so the
response is neither, and the estimate overstates the margin. The README, the datasheet and the design notes
quoted it as the shaper's margin. They now withdraw it and say that the shaper's loop gain is not measured. The
bench and the shaper are unchanged.

Enable raised during the supply ramp
------------------------------------

The CSA's sink bias is set through its filter switches only while WAKE holds the CSA reset, and is then held on
the filter for milliseconds. The sequencer never resets the CSA while armed. With ``enable`` raised while vdd or
``ibias`` is still ramping, WAKE can end before the bias is at its rest, and the CSA output can then stay at vdd
until ``enable`` falls and rises again. No bench of the project ramps the supply with ``enable`` high, because
the specification's conditions start from vdd within its range. The datasheet and the README now give the
power-up order at ``enable``. The circuit is unchanged.
