{{generated}}

# kispdh pulse-height capture channel

kispdh is a hard analog macro for a 3.3 V microcontroller on IHP SG13G2. It integrates the charge of each detector
pulse, shapes it to a CR-RC pulse of 1 us peaking time and holds the pulse peak on 2 pF within 8 mV, untrimmed, so
that the microcontroller's own SAR ADC converts one sample per pulse. The peak detector works in two phases: the
OTA that writes the peak onto the hold capacitor becomes a unity-gain follower of the hold node in READ, so that its
offset cancels. A 16 MHz sequencer on the 1.2 V logic supply runs the channel, and the channel powers down between
bursts.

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

| block | contents |
|---|---|
| CSA | folded-cascode charge amplifier with a PMOS input, Cf = 200 fF and a long-channel PMOS feedback resistor, reset switch across Cf |
| shaper | inverting CR-RC around a two-stage Miller OTA, 1 us time constants, baseline switch |
| PDH core | rail-to-rail OTA with parallel NMOS and PMOS input pairs, M1-M2 mirror into the 2 pF hold capacitor, switches S1 to S6 |
| peak comparator | PMOS replica of M1 on the mirror gate against a 50 nA reference |
| bias | mirror of `ibias`, VBASE (0.25 V) and VBL (0.30 V) on separate rppd legs, power-down |
| injector | 100 fF injection capacitor whose bottom plate steps from vss to `vtest` |
| level shifters | 1.2 V to 3.3 V switch drivers, 3.3 V to 1.2 V comparator output |
| sequencer | SystemVerilog, 16 MHz, on vddd |

## Pins

| pin | kind | function |
|---|---|---|
| vdd, vss | supply | 3.3 V analog supply (3.0 to 3.6 V), ground |
| vddd | supply | 1.2 V logic supply (1.08 to 1.32 V) |
| in | analog input | detector node, positive charge into the pin; the detector returns to vdd |
| ibias | analog input | 10 uA sourced into the pin by the microcontroller |
| vtest | analog input | test voltage stepped onto the 100 fF injection capacitor (2.0 V nominal) |
| out | analog output | held peak while `valid` is high, sampled as given in the conditions of the electrical characteristics |
| clk | logic input | 16 MHz clock |
| rst_n | logic input | asynchronous reset, low active |
| enable | logic input | high powers the channel up, low powers it down with no clock needed. Raise `enable` only once vdd is within 3.0 to 3.6 V and `ibias` is at 10 uA. Enabled earlier in a supply ramp, the CSA can stay at vdd and capture nothing until `enable` is cycled. |
| test | logic input | a rising edge requests one test injection |
| read_done | logic input | the microcontroller has sampled `out` |
| ready | logic output | the channel is armed |
| valid | logic output | the peak is held and `out` is driven, but the ADC's capacitor still has to settle onto `out` (see the conditions of the electrical characteristics) |
| timeout | logic output | the last capture timed out |

The detector, its bias and its decoupling must return to the macro's vdd pin, because the CSA's input device is a
PMOS referred to vdd. The ADC samples `out` against the macro's vss pin, onto at most 5 pF behind its switch.

## Operating sequence

| state | what the channel does | leaves on |
|---|---|---|
| OFF | bias powered down, every reset closed, `out` undriven | `enable` high (synchronised, 2 cycles) |
| WAKE | bias on, resets held | 48 cycles (3 us) |
| SETTLE | CSA reset opens, baseline switch 16 cycles later, hold node at VBL | 64 cycles (4 us) |
| ARMED | hold node released, `ready` high; a pending test request injects 12 cycles in | comparator rises |
| TRACK | the OTA writes the peak onto the hold capacitor | comparator low for 4 cycles, or 256 cycles to the time-out |
| READ | OTA becomes the follower, `valid` high 4 cycles after entry | `read_done` |
| RESET | resets close, injector returns to vss | 32 cycles (2 us), then SETTLE |

Every switch set changes break-before-make, one cycle apart. A comparator rise in the first 8 cycles of ARMED is
sent through RESET without `valid`, and so is a rise that reaches the sequencer in the first cycles of READ (a
pile-up). While armed, the hold node is refreshed to VBL every 1024 cycles (64 us). The dead time after `read_done`
is about 6 us. `enable` low sends every state to OFF at once. With `rst_n` or `enable` held low from time zero,
RTL simulation leaves `valid` and S4 unknown in READ until one of them falls again, while silicon is cleared by the
reset level.

{{plot_timing}}

*Sequencer pins over a test injection, a read, a reset and a detector pulse, from {{run_timing}}.*

## Electrical characteristics

Conditions: 1 us peaking, shaper peaks of 0.4 to 2.6 V, 10 pF detector, 10 uA bias. The ADC's 5 pF is switched onto
`out` from the 5th to the 29th clock cycle after `valid` rises, which is 0.56 to 2.06 us after READ entry, and in the
held-error rows it is precharged to the far end of the 0.4 to 2.6 V range first. A shorter acquisition right after
`valid` can leave the sample more than 8 mV from the held value.

Min and max are taken over the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, passives wcs) and ff_hot (3.6 V,
85 C, passives bcs), or over the fixed-seed mismatch samples at tt where the source says so. Typ is the value at
tt, the worst one where a bench prints several. "Extracted core" means the whole channel with the peak-detect core
extracted from its layout (capacitance only) and the other blocks as schematics.

Recorded run: {{run}}.

{{characteristics}}

Other figures of the same run:

{{figures}}

ENC is an estimate from .noise of the armed channel, because ngspice has no periodic noise analysis.

## Plots

{{plot_held_error}}

*Held error against the shaper peak, extracted core at each corner with the fitted model, from {{run_held_error}}.*

{{plot_transient}}

*Channel transient at tt: shaper output, hold node, output and valid, from {{run_transient}}.*

{{plot_droop}}

*Held output over 100 us of READ at 85 C, 0.4 V and 2.6 V holds, from {{run_droop}}.*

{{plot_mismatch}}

*Held error over the mismatch samples at tt, all judged pulses, from {{run_mismatch}}.*

{{plot_enc}}

*ENC against detector capacitance at tt, from {{run_enc}}.*

![drawn core](pdh_core_layout.png)

*The peak-detect core as drawn, 301.4 um by 122.0 um (make pictures).*

## Open items

Rows of the specification that are not met or not built in this state of the design:

{{pending}}
