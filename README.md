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

RESULTS_TABLE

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
