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

Every figure below comes from the schematic (no layout is drawn yet), from `signoff sim signoff/kispdh.toml BENCH`
runs at the corner shown, made on 2026-12-20 from the cells as committed here. Worst is over the corners run.
Mismatch figures are 16 fixed-seed samples at tt.

| row | limit | tt | worst over tt, ss_cold, ff_hot | bench |
|---|---|---|---|---|
| function (good events of 3) | at least 3 | 3 | 3 | channel |
| held_error, output minus shaper peak | within 8 mV | -1.23 to +1.29 mV | HELD_WORST | peak |
| held_error_mismatch | within 8 mV | MISMATCH_RANGE | | peak |
| droop at 85 C, 0.4 V and 2.6 V holds | within 0.1 V/ms | -0.0022 V/ms | +0.0046 V/ms (ff_hot) | droop |
| wake-up | at most 20 us (stretch 10 us) | 9.25 us | WAKE_WORST | wake |
| ENC, 10 pF detector, from .noise | at most 800 e rms | 429 e | 463 e (ff_hot) | enc |
| test-mode held output | within 4% of tt | 2.235 V | 2.250 V (ss_cold), 2.187 V (ff_hot mismatch run) | test |
| test-mode held output, mismatch | within 4% of tt | 2.223 to 2.248 V | | test |
| active power, both supplies | at most 2 mW | 0.956 mW | 1.061 mW (ff_hot) | power |
| powered-down current at 85 C (stretch) | at most 1 uA | 0.005 uA | 0.014 uA (ff_hot) | power |
| CSA phase margin, 10 pF detector | at least 45 deg | 81.4 deg | 79.2 deg (ss_cold) | stability |
| shaper phase margin (estimate, see below) | at least 45 deg | 70.1 deg | 68.3 deg (ss_cold) | stability |
| PDH WRITE loop, 50 nA to 16 uA in M1 | at least 45 deg | 64.7 deg | 61.3 deg (ff_hot) | stability |
| PDH READ follower, ADC switch closed and open | at least 45 deg | 68.8 deg | 62.3 deg (ff_hot) | stability |
| bias start-up | at most 20 us | 1.91 us | 2.27 us (ss_cold) | startup |

The hold-node error, which carries the OTA offset, spans -10.5 to +2.2 mV over the 16 mismatch samples of the test
bench, while the output error spans -2.6 to -0.1 mV: the READ follower cancels the offset that WRITE added. The
shaper loop closes only through nets inside the cell, so its margin is estimated from the closed-loop response to
VBASE; that estimate read 1 to 2 deg above a copy broken at the OTA input. ENC is an estimate from .noise of the
armed channel, because ngspice has no periodic noise analysis. The model, the sequencer's own benches and flow, the
drawn core and the planted faults are not built yet; signoff/pending lists them.

## Macro ports

| port | kind | function |
|---|---|---|
| vdd, vss | supply | 3.3 V analog supply (3.0 to 3.6 V), ground |
| vddd | supply | 1.2 V logic supply (1.08 to 1.32 V) for the sequencer and the level-shifter inputs |
| in | analog input | detector node, positive charge into the pin |
| ibias | analog input | 10 uA sourced into the pin by the microcontroller |
| vtest | analog input | test voltage stepped onto the 100 fF injection capacitor (2.0 V nominal) |
| out | analog output | held peak while `valid` is high |
| clk, rst_n | logic input | 16 MHz clock, asynchronous reset low |
| enable | logic input | high powers the channel up, low powers it down with no clock needed |
| test | logic input | a rising edge requests one test injection |
| read_done | logic input | the microcontroller has sampled `out` |
| ready, valid, timeout | logic output | armed; peak held and `out` driven; the last capture timed out |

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
| `make corners` | every row of the specification at every corner |
| `make refresh-case` | a pulse timed into a hold refresh, at tt |

`.ci/run` installs what is missing and calls `make check`. CI_TIME
