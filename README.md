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

Every figure below comes from the schematic, because no layout is drawn yet. They are from the last full
`signoff run signoff/kispdh.toml` (the one that `.ci/run` makes), on 2026-12-20. Corners are tt (3.3 V, 27 C),
ss_cold (3.0 V, -40 C, passives wcs) and ff_hot (3.6 V, 85 C, passives bcs). Mismatch figures are 16 fixed-seed
samples at tt. The last column names the bench.

| row | limit | tt | worst, where | bench |
|---|---|---|---|---|
| function (good events of 3, spurious captures counted against) | at least 3 | 3 | 3 at every corner | channel |
| held-peak error, output minus shaper peak, 0.4 to 2.6 V | within 8 mV | within 1.3 mV | -1.71 mV, ff_hot | peak |
| held-peak error over mismatch | within 8 mV | -2.11 to +1.14 mV | -2.11 mV, sample 15 | peak |
| droop at 85 C, 0.4 V and 2.6 V holds | within 0.1 V/ms | | +0.0046 V/ms, ff_hot | droop |
| wake-up, power-down release to a held pulse | at most 20 us (stretch 10 us) | | 9.44 us, ss_cold | wake |
| ENC with a 10 pF detector, from .noise | at most 800 e rms | | 463 e, ff_hot | enc |
| test-mode held output | within 4% of tt | 2.236 V | 2.195 V, ff_hot (spread 1.83%) | test |
| test-mode held output over mismatch | within 4% of tt | 2.225 to 2.250 V | | test |
| active power, both supplies | at most 2 mW | 0.954 mW | | power |
| powered-down current at 85 C (stretch) | at most 1 uA | | 0.014 uA, ff_hot | power |
| CSA phase margin, 10 pF detector | at least 45 deg | | 79.2 deg, ss_cold | stability |
| shaper phase margin (estimate, see below) | at least 45 deg | | 68.3 deg, ss_cold | stability |
| PDH WRITE loop, 50 nA to 16 uA in M1 | at least 45 deg | | 59.8 deg, ff_hot | stability |
| PDH READ follower, ADC switch closed and open | at least 45 deg | | 67.9 deg, ff_hot | stability |
| bias start-up after release and after a supply ramp | at most 20 us | | 2.27 us, ss_cold | startup |
| pulse peaking during SETTLE presented as a capture | none | 0 | 0 at every corner | settle |

The hold-node error, which carries the OTA offset, spans -10.5 to +2.2 mV over the 16 mismatch samples of the test
bench in a `signoff sim` run of the same day, while the output error spans -2.6 to -0.1 mV: the READ follower
removes the offset that WRITE added. The shaper loop closes only through nets inside the cell, so its margin is
estimated from the closed-loop response to VBASE, which read 1 to 2 deg above a copy broken at the OTA input. ENC is
an estimate from .noise of the armed channel, because ngspice has no periodic noise analysis. The model, the
sequencer's own benches and flow, the drawn core and the planted faults are not built yet, and signoff/pending
lists them with the plan figures that are missed.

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
| enable | logic input | high powers the channel up, low powers it down with no clock needed |
| test | logic input | a rising edge requests one test injection |
| read_done | logic input | the microcontroller has sampled `out` |
| ready, valid, timeout | logic output | armed; peak held and `out` driven; the last capture timed out |

The CSA's input device is a PMOS referred to vdd, so the detector, its bias and its decoupling must return to the
macro's vdd pin, never to vss or to board ground. Returned anywhere else, every change of vdd between the two
returns is amplified by Cdet/Cf into the CSA output. The ADC samples `out` against the macro's vss pin.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells as xschem schematics, netlisted into build/xschem/ by the build |
| spice/ | the channel above the leaf cells, hand-written SPICE, with the sequencer in ngspice's d_cosim |
| rtl/ | the sequencer in synthesisable SystemVerilog |
| benches/ | ngspice decks, one per bench, and the microcontroller side they share |
| kispdh/ | Python measurement code that the benches call after each run |
| tests/ | pytest cases for the measurement code, with their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the copy of the locked limits, and the pending list |
| doc/ | design notes, the review table and the design failures met on the way |

## Building and testing

The build needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, xschem, Python 3 with NumPy and pytest,
the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges every row. Only a last line of
`SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
signoff/pending.

| command | what it does |
|---|---|
| `make check` | the test command: netlists the schematics, compiles the sequencer, runs pytest, then `signoff run` on each configuration in signoff/ |
| `make typ` | the channel bench at tt, printing its figures |
| `make corners` | every bench at every corner, with the 16 mismatch samples of the rows that have them |
| `make mc` | the peak and test benches over 32 fixed-seed mismatch samples at tt, outside CI, summarised in doc/mismatch.rst |
| `make refresh-case` | a pulse timed into a hold refresh, at tt |

`.ci/run` installs what is missing and calls `make check`. The last full run took 30.3 minutes on 8 cores and
228 core-minutes of CPU, most of it in ngspice, against the plan's budget of 100 core-minutes (listed in
signoff/pending). On 2 cores it would take about two hours.
