# kispdh

kispdh is a pulse-height capture channel, a hard analog macro for a 3.3 V microcontroller on IHP SG13G2. A charge
amplifier and a CR-RC shaper of 1 us peaking time feed a two-phase peak detect and hold, which holds each pulse peak
on 2 pF within 8 mV, untrimmed, for the microcontroller's own SAR ADC. In READ the same OTA that wrote the peak
becomes a unity-gain follower of the hold node, so that its offset cancels. A 16 MHz SystemVerilog sequencer runs
wake, arm, write, read, reset, refresh, test injection and a time-out, and the channel powers down between bursts.

```
 ibias ─► BIAS ──── currents, VBASE, VBL, power-down to every block
 vtest ─► INJECTOR (Cinj) ─┐
  in ──────────────────────┴─► CSA ──► SHAPER ──► PDH CORE ──► out ─[ADC switch]─ 5 pF
                              reset    baseline   │ gate (Vg)
                                                  ▼
                                           PEAK COMPARATOR ─► LEVEL DOWN ─► SEQUENCER ◄─ clk rst_n enable test read_done
                                                                                │ ─► ready valid timeout
                              LEVEL UP / SWITCH DRIVERS ◄───────────────────────┘
```

## Results

Every channel bench simulates the peak-detect core extracted from its layout (capacitance only) and the other
cells from their schematics, so held error, droop and every other channel figure below are on the extracted core.
The core-alone row is the drawn core in its own configuration. The figures are from the full `signoff run` of
both configurations that `.ci/run` made on a clean clone of commit 61f5c2b on 2026-12-21. Both ended
`SIGNOFF PASS`: signoff/kispdh.toml with every one of its 34 rows, its goal and its three planted faults, and
signoff/pdh_core.toml with DRC, LVS, extraction, the core bench and the planted layout fault. The model row compares
the Verilog-A model with the extracted core, the logic rows come from RTL in Icarus, and the flow rows from the
routed sequencer. doc/datasheet.md gathers the same run with minimum, typical and maximum values and plots.
The later clean-clone runs of commits e7899f8 and 5b2039b (2026-12-21), with the same circuits and benches, also
ended `SIGNOFF PASS` on both and gave the same value in every row but the model's, whose agreement read 0.70 mV at tt,
1.48 mV at ss_cold and 0.93 mV at ff_hot. The model bench run again at tt on the same machine gave 0.70 mV, so
the fit repeats on one machine. What moved it between the two runs was not traced.
Corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, passives wcs) and ff_hot (3.6 V, 85 C, passives bcs).
Mismatch figures are 16 fixed-seed samples at tt. The margin is the distance from the worst figure to the limit,
in the row's unit. The last column names the bench.

| row | limit | tt | worst, where | margin | bench |
|---|---|---|---|---|---|
| function (good events of 3, spurious captures counted against) | at least 3 | 3 | 3 at every corner | 0 events | channel |
| held-peak error, output minus shaper peak, 0.4 to 2.6 V | within 8 mV | -1.13 to +0.38 mV | -1.37 mV, ff_hot | 6.63 mV | peak |
| held-peak error over mismatch | within 8 mV | -1.61 to +1.44 mV | -1.61 mV, sample 2 | 6.39 mV | peak |
| held-peak error of the core alone, 2.6 V and 0.4 V peaks | within 8 mV | -2.09 to +0.53 mV | -3.66 mV, ss_cold | 4.34 mV | core |
| droop at 85 C, 0.4 V and 2.6 V holds | within 0.1 V/ms | -0.0023 to +0.0006 V/ms | +0.0024 V/ms, ff_hot | 0.098 V/ms | droop |
| wake-up, power-down release to a held pulse | at most 20 us | 9.31 us | 9.44 us, ss_cold | 10.56 us | wake |
| wake-up (stretch) | at most 10 us | 9.31 us | 9.44 us, ss_cold | 0.56 us | wake |
| ENC with a 10 pF detector, from .noise | at most 800 e rms | 376 e | 420 e, ff_hot | 380 e | enc |
| test-mode held output | within 4% of tt | 2.2723 V | 2.2500 V, ff_hot (0.98%) | 3.02 points | test |
| test-mode held output over mismatch | within 4% of tt | 2.2618 to 2.2810 V | 2.2618 V, sample 1 (0.46%) | 3.54 points | test |
| active power, both supplies | at most 2 mW | 1.218 mW | | 0.782 mW | power |
| powered-down current at 85 C (stretch) | at most 1 uA | 0.008 uA | 0.017 uA, ff_hot | 0.983 uA | power |
| CSA phase margin, 10 pF detector | at least 45 deg | 72.1 deg | 68.6 deg, ss_cold | 23.6 deg | stability |
| shaper phase margin | at least 45 deg | withdrawn, see below | | | stability |
| PDH WRITE loop, 50 nA to 16 uA in M1 | at least 45 deg | 64.1 deg | 53.8 deg, ff_hot | 8.8 deg | stability |
| PDH READ follower, ADC switch closed and open | at least 45 deg | 69.7 deg | 64.7 deg, ff_hot | 19.7 deg | stability |
| bias start-up after release and after a supply ramp | at most 20 us | 1.97 us | 2.32 us, ss_cold | 17.7 us | startup |
| CSA charge left on the detector at the shaper peak | under 3% | 1.29% | 1.98%, ff_hot | 1.02 points | enc |
| pulse peaking during SETTLE presented as a capture | none | 0 | 0 at every corner | 0 captures | settle |
| pulse after the discarded one held within 8 mV | at least 1 | 1 | 1 at every corner | 0 events | settle |
| baseline after RESET less baseline after wake | within 2 mV | +0.28 mV | -0.67 mV, ss_cold | 1.33 mV | channel |
| pile-up at READ entry or pulse lost to power-down presented as valid | none | 0 | tt only | 0 captures | sequence |
| first pulse after a power-down during a capture held within 8 mV | at least 1 | 1 | tt only | 0 captures | sequence |
| 10 mV, 10 ns steps on vdd and on vss while armed: captures | none | 0 | 0 at every corner | 0 captures | supply |
| 10 mV vdd step 0.56 us into READ: output move | within 1 mV | -0.26 mV | -0.32 mV, ff_hot | 0.68 mV | supply |
| 10 mV vss step 1.06 us into READ: output move | within 1 mV | -0.71 mV | -0.74 mV, ff_hot | 0.26 mV | supply |
| 100 mV vdd ramp over 1 us in READ: output minus shaper peak | within 8 mV | +2.66 mV | -3.49 mV, ff_hot | 4.51 mV | supply |
| Verilog-A model against the extracted core, held error over six peaks from 0.4 to 2.6 V | within 2 mV | 0.64 mV | 1.52 mV, ss_cold | 0.48 mV | model |
| failures of the sequencer's self-checking testbench | none | 0 | RTL | 0 | logic |
| sequencer outputs unknown after reset, reset asserted after time zero | none | 0 | RTL | 0 | logic |
| sequencer setup slack at 16 MHz, 5% derate | at least 0 | | 35.74 ns, slow | 35.74 ns | flow |
| sequencer hold slack, 5% derate | at least 0 | | 0.117 ns, fast | 0.117 ns | flow |
| violations after detailed routing | none | | 0 | 0 | flow |

The drawn core is 301.4 um by 122.0 um (36762 um2) with 953 fF of extracted wiring, and passes the kit's DRC and
LVS (Design notes, Peak-detect core layout). The four planted faults are caught in the same run:

| fault | slip | caught by |
|---|---|---|
| csa_input_length | the CSA input device drawn 4 um long instead of 0.4 um | ENC, 734 to 1107 e against 800 |
| csa_sink_units | the CSA's current sink drawn as 9 units of its reference instead of 39 | CSA charge loss, 3.37 to 7.42% against 3% |
| sequencer_read_follow | S3 closes on the same READ edge that opens S1, so the follower loop makes before the shaper input breaks | sequencer testbench, 282 failures |
| pdh_core_pair_drain | one drain of the NMOS input pair's inn half on the wrong net in the layout | LVS |

The sink slip moves a figure of the model: at tt the model bench fits a charge gain of 9.46 mV/fC and a peaking
time of 1.11 us with it, against 10.10 mV/fC and 1.03 us without (`signoff sim signoff/kispdh.toml model --corner
tt` on a copy with the patch applied, 2026-12-21).

The test-mode spread is the largest departure from the tt value over corners and mismatch, against the 4% of the
specification. The hold-node error, which carries the OTA offset, spans -14.0 to +17.2 mV over the 31 samples of
`make mc` on the extracted core that ran (Mismatch runs; sample 23 stopped in the simulation, Design failures),
while the output error spans -2.17 to +1.51 mV: the READ follower removes the offset that WRITE added. The shaper
loop closes only through nets inside the cell, and the stability bench estimates its margin from the closed-loop
response to VBASE. That estimate overstates the margin, and the loop gain is not measured, so no shaper margin is
quoted. ENC is an estimate from .noise of the armed channel, because ngspice has no
periodic noise analysis. The supply bench prints the READ coupling from vdd to the output, 0.025 at tt.

The wake stretch margin at ss_cold is 0.56 us. Most of the 9.44 us is fixed by the state table: two cycles to
synchronise `enable`, 48 cycles of WAKE and 64 of SETTLE (7.1 us), and the 8 cycles after S5 opens in which a
comparator rise is discarded (0.5 us). The rest is the pulse itself at ss_cold, whose peaking time is 1.24 us with
wcs passives, then the comparator fall, the 4-cycle quiet count and the 4 cycles to `valid`. A shorter wake would
need shorter WAKE or SETTLE states, which the bias start-up and the baseline settling set.

Each block's shortest bench was also run at the crossings of the ranges (slow and hot, fast and hot at 3.0 V,
passives against transistors both ways), outside CI, and every figure was met (Design notes, Crossings). Those
runs were on the schematic core and have not been repeated on the drawn one.
The Verilog-A model (model/kispdh_channel.va) is fitted at each corner from block runs of the extracted core and
the front end that the model bench makes itself, and is then judged on other pulses than it was fitted to
(Channel model). On the model fitted at tt, `make sweep` recorded 221 peaks from 0.4 to 2.6 V (held error -2.73
to +0.70 mV, integral nonlinearity 0.76 mV) and 2820 Poisson events at 1 to 100 kHz through the RTL sequencer, of
which 1516 were presented and none within the input range was more than 8 mV off (Model sweeps, 2026-12-21). The sequencer's testbench compares the RTL with a cycle model of the
state table around a behavioural channel, and found a pile-up whose comparator pulse fell between two clock edges
at READ entry, which the sequencer now catches (Sequencer testbench; Design failures). The sequencer routes through
the stock flow at 278 cells with 66 uW at 16 MHz and typical conditions (Sequencer layout flow).
signoff/pending keeps two plan figures that are missed, each with its attempts: the CI simulation time and the PDH
OTA's gain at the top of its output range.

## Macro ports

| port | kind | function |
|---|---|---|
| vdd, vss | supply | 3.3 V analog supply (3.0 to 3.6 V) and the detector's return, ground |
| vddd | supply | 1.2 V logic supply (1.08 to 1.32 V) for the sequencer and the level-shifter inputs |
| in | analog input | detector node, positive charge into the pin; the detector returns to vdd |
| ibias | analog input | 10 uA sourced into the pin by the microcontroller |
| vtest | analog input | test voltage stepped onto the 100 fF injection capacitor (2.0 V nominal) |
| out | analog output | held peak while `valid` is high |
| clk, rst_n | logic input | 16 MHz clock, asynchronous reset low |
| enable | logic input | high powers the channel up, low powers it down with no clock needed. Raise `enable` only once vdd is within 3.0 to 3.6 V and `ibias` is at 10 uA. Enabled earlier in a supply ramp, the CSA can stay at vdd and capture nothing until `enable` is cycled. |
| test | logic input | a rising edge requests one test injection |
| read_done | logic input | the microcontroller has sampled `out` |
| ready, valid, timeout | logic output | armed; peak held and `out` driven, to be sampled as the datasheet's conditions give; the last capture timed out |

The CSA's input device is a PMOS referred to vdd, so the detector, its bias and its decoupling must return to the
macro's vdd pin, never to vss or to board ground. Returned anywhere else, every change of vdd between the two
returns is amplified by Cdet/Cf into the CSA output. The ADC samples `out` against the macro's vss pin.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells as wired xschem schematics, netlisted into build/xschem/ by the build |
| layout/ | the peak-detect core's layout as one Magic script, the step that completes its GDS, and the picture's generator |
| spice/ | the channel above the leaf cells, hand-written SPICE, with the sequencer in ngspice's d_cosim |
| rtl/ | the sequencer in synthesisable SystemVerilog |
| tb/ | the sequencer's self-checking testbench around a behavioural channel, its reset test, their runner, and the stimulus of the datasheet's timing diagram |
| flow/ | the script, configuration and constraints that take the sequencer through OpenROAD-flow-scripts on ihp-sg13g2 |
| model/ | the Verilog-A model of the channel, compiled by OpenVAF |
| benches/ | ngspice decks, one per bench, and the microcontroller side they share |
| kispdh/ | Python measurement code that the benches call after each run, the model's fit and bench, the model sweeps, the flow's figures and the datasheet's generator with its template |
| tests/ | pytest cases for the measurement code, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations of the channel (kispdh.toml) and of the drawn core alone (pdh_core.toml), the copies of the locked limits, and the pending list |
| doc/ | the datasheet (generated, with its record of the sign-off run in doc/records/), design notes, the review table, the design failures met on the way, the pages of the model, its sweeps, the sequencer's testbench and its flow, and their pictures |

## Building and testing

The build needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, xschem, Magic, OpenVAF, Yosys with
read_slang built in, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow), Python 3 with
NumPy, pytest and KLayout's Python module, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off tool
that judges every row. `make sweep` and `make datasheet` also plot with matplotlib, which they install when it is
missing; CI does not need it. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
signoff/pending.

| command | what it does |
|---|---|
| `make check` | the test command: netlists the schematics, draws the core's layout, compiles the sequencer, runs pytest, prints signoff/pending, then `signoff run` on each configuration in signoff/ |
| `make typ` | the channel bench at tt, printing its figures |
| `make corners` | every bench at every corner, with the 16 mismatch samples of the rows that have them |
| `make mc` | the peak and test benches over 32 fixed-seed mismatch samples at tt, outside CI, summarised in doc/mismatch.rst |
| `make refresh-case` | a pulse timed into a hold refresh, at tt |
| `make pdh-layout` | draws the peak-detect core into build/gds/ and runs sign-off's DRC and LVS on it |
| `make pdh-pex` | extracts the drawn core (capacitance only) and reruns every channel bench with it |
| `make pictures` | redraws the PNGs of the core's schematic and layout in doc/ |
| `make model` | fits the Verilog-A model at tt, ss_cold and ff_hot from block runs of the extracted core and front end, prints each corner's parameters and its agreement with the core, and keeps the fits in build/model/ |
| `make sweep` | runs the fitted model at tt: the amplitude sweep from 0.4 to 2.6 V in 10 mV steps and Poisson pulse trains at 1 to 100 kHz through the RTL sequencer, recorded in doc/sweep.rst (needs `make model` first) |
| `make logic` | the sequencer's self-checking testbench and reset test in Icarus |
| `make flow` | the sequencer through OpenROAD-flow-scripts, with its slack, routing and power figures, and the picture of the routed block |
| `make datasheet` | builds doc/datasheet.md from the record in doc/records/; `RESULTS=build/signoff/kispdh RUN="..."` records a sign-off run first and redraws its plots |
| `make enc-cdet` | ENC at tt over a detector of 2 to 40 pF, and the datasheet's plot of it |

`.ci/run` installs what is missing and calls `make check`. The last clean-clone run (commit 5b2039b, empty HOME,
2026-12-21, on an otherwise idle 8-core machine) took 39.6 minutes and 283 core-minutes of CPU by `/usr/bin/time`
(16829 s user, 126 s system), nearly all of it in ngspice. Its benches and circuits are those of commit 61f5c2b,
whose clean-clone run on 2026-12-21 took 32.2 minutes and 225 core-minutes (13376 s user, 100 s system), and the
run of e7899f8 between them took 302 core-minutes. The cause of that spread was not traced. Every reading misses
the plan's budget of 100 core-minutes, which stays in signoff/pending with its attempts (Design notes, Simulation
cost). On a 2-core machine the CPU time alone would be 112 to 151 minutes over these three readings, and 141 at
the last one, so CI on such a machine can run past the 120 minutes that it allows. The benches run somewhat faster two at a time than eight at
a time, which was not measured here.
