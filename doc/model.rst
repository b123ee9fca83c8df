Channel model
=============

``model/kispdh_channel.va`` is a continuous-time Verilog-A model of the channel, compiled by OpenVAF into
``build/model/kispdh_channel.osdi`` by ``make build``. It carries the charge amplifier, the CR-RC shaper, the
two-phase peak detect and hold and the peak comparator. The switches are conductances driven by their 3.3 V control
voltages, so the sequencer (or a bench) drives the model exactly as it drives the transistors. The model uses no
event function, because OpenVAF compiles cross, timer, transition, idtmod and absdelay and then gets them wrong.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - vdd, vss
     - supply and ground
   * - det
     - detector node, the CSA input (the detector returns to vdd)
   * - csa_out, shaper_out
     - CSA and shaper outputs
   * - csa_reset, baseline
     - controls of the CSA reset switch and the shaper's baseline switch
   * - pdh_in
     - peak detector input; tied to shaper_out in the channel
   * - out
     - READ output, loaded by the ADC through its switch
   * - vbl
     - hold reset level
   * - s1 to s6
     - controls of the core's switches
   * - peak
     - comparator output, high while the hold charges

Equations
---------

Each switch has the conductance

    g = 1/R_off + (1/R_on) / (1 + exp(-(V_ctrl - V_th)/V_w))

with R_on 3 kOhm, R_off 1 TOhm, V_th 1.65 V and V_w 50 mV.

Charge amplifier and shaper:

- The CSA is a transconductor gm_csa with open-loop gain A_csa about its input rest level vdd - 0.6 V. Cf, the
  feedback device Rf and the reset switch sit between det and csa_out.
- The shaper's input current is i1 = (V_x - VBASE)/R1, where C1 connects csa_out to V_x. R2 parallel C2 turns
  -i1 into the output above VBASE, V_y/R2 + C2 dV_y/dt = -i1. The baseline switch clamps V_x to VBASE and shorts
  C2. The peak of a charge Q is then (C1/C2) Q / (e Cf) after R1 C1 = R2 C2.

Peak detector:

- The OTA's hold node is the non-inverting input in both phases. Its tail current moves from the PMOS pair to the
  NMOS pair with the common mode, w = 1/(1 + exp(-(V_hold - V_x)/V_w)), and with it the offset
  V_os = V_os,low (1 - w) + V_os,high w and the transconductance
  gm = gm_low (1 - w) + gm_high w + 4 gm_x w (1 - w).
- The output current is I_max tanh(gm (V_hold - V_inn + V_os)/I_max), limited within about 50 mV of either rail,
  into the output node with gm/A0 to vdd/2 and its own capacitance. A WRITE and READ pair therefore leaves
  (Vg - V_peak)/A0, Eq. (4) of the two-phase paper, while the offset cancels.
- In WRITE, S2 ties the OTA output to Vg. M2 is the diode on Vg, I_M2 = I_s ln^2(1 + exp((V_sg - V_th)/(2 n U_T))),
  and M1 charges the hold with I_M2/2. Vg has its own capacitance C_g. S5 parks Vg at vdd.
- In READ, S3 closes the follower onto the inverting input and S4 drives out. The READ-entry pedestal is a coupling
  C_ped from the S2 control to the hold.
- The hold is 2 pF. S6 resets it to vbl, and droop is a leakage current that takes the slope of the hold linearly
  from its value at 0.4 V to its value at 2.6 V.
- The comparator compares a replica of M1's current with 115 nA (rising) or 50 nA (falling), with the hysteresis
  held in its own state, and drives peak to vdd through 1 kOhm.

Fit
---

The model bench (``[[bench]] model`` in signoff/kispdh.toml, ``python3 -m kispdh.model bench``) fits the model at
the corner that signoff sets, from block runs of the same circuits at that corner. The core is the extracted one
(capacitance only). The CSA, shaper and bias are schematics. Every core run uses the drives of
``benches/core.sp``: switch controls through 1 kOhm with 5 ns edges, the VBL leg of the bias cell, the 5 pF ADC
capacitor behind the microcontroller's MOS switches and an input through 1 kOhm and 20 fF.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Fitted from
   * - Cf, C1, C2 (gain, peaking)
     - a 10 fC charge into 10 pF through the CSA and shaper with the bias cell, loaded by the core; the model's
       front end is then scaled until it gives the same gain and peaking
   * - V_os,low, V_os,high, V_x, V_w
     - output minus hold in READ at six written levels (0.4, 1.0, 1.3, 1.6, 2.0, 2.6 V)
   * - gm_low, gm_high, gm_x, C_g
     - at each written level, a WRITE ramp of 0.2 of the level above VBASE per microsecond for 300 ns; the lag
       of the hold behind it is matched by a grid of model copies (gm 30 to 280 uS, C_g 20 to 160 fF), and the
       three gm terms are a least-squares fit over the levels
   * - A0, C_ped
     - held error at the written levels, by three rounds of a straight-line correction of the model's own error
   * - droop at 0.4 and 2.6 V
     - slope of the hold from 2 us into READ over a READ held 4 us longer at those two levels

A written level is reached by a raised-cosine rise over 1 us, a plateau and the ramp, and left by a 0.5 us fall
before READ. These runs are never the ones the model is judged on.

Agreement
---------

The bench then runs the extracted core and the fitted model with the same CR-RC pulses of 1 us peaking time at six
peaks, 2.6, 0.4, 2.16, 0.84, 1.72 and 1.28 V, in that order, with READ entered 0.5 us after the peak and the ADC
sampled 2.06 us into READ. ``agree_mv`` is the largest difference of held-peak error (sampled ADC voltage minus
shaper peak) between model and core over the six. Each run leaves ``agreement.csv`` in its folder, and
``make model`` keeps it under ``build/model/CORNER``.

Runs of ``make model`` on 2026-12-21 (``signoff sim signoff/kispdh.toml model --corner CORNER`` for each corner),
core extracted, front end on the schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - agree_mv (at most 2)
     - 0.64
     - 1.52
     - 0.98
   * - worst core error, mV
     - -2.09
     - -3.66
     - +1.07
   * - worst model error, mV
     - -2.73
     - -4.48
     - -2.00
   * - model on its own fit levels, mV
     - 0.15
     - 0.07
     - 0.15
   * - charge gain, mV/fC (front end)
     - 10.10 (10.10 model)
     - 9.18 (9.18 model)
     - 11.16 (11.16 model)
   * - peaking, us (front end)
     - 1.033 (1.043 model)
     - 1.232 (1.243 model)
     - 0.877 (0.870 model)
   * - WRITE pole at 0.4 / 2.6 V, MHz (core ramp lag)
     - 1.44 / 2.46
     - 1.50 / 2.17
     - 1.33 / 2.87
   * - gm_low / gm_high / gm_x, uS
     - 56.7 / 64.8 / 10.9
     - 54.0 / 57.3 / 4.2
     - 47.2 / 69.1 / 13.7
   * - C_g, fF
     - 40
     - 40
     - 20
   * - A0
     - 8376
     - 7507
     - 6546
   * - pedestal, mV
     - -0.00
     - -0.02
     - +0.47
   * - offset, PMOS / NMOS pair, mV
     - -8.35 / +0.42
     - -6.33 / +0.12
     - -11.70 / +0.02
   * - droop at 0.4 / 2.6 V, V/ms (27, -40 and 85 C)
     - -0.0003 / -0.0168
     - +0.0044 / -0.0187
     - +0.0023 / -0.0202
   * - CPU of the bench, s
     - 78
     - 94
     - 85

The CPU figure counts the bench's Python and every ngspice run it started (the two core runs take most of it), on
a machine shared with other work.

The long records that ``make sweep`` makes on the fitted model at tt are on the Model sweeps page.

What the model leaves out
-------------------------

Every core error so far is more positive than the model's at the larger peaks, by up to 1.5 mV at ss_cold. The
core tracks fast rises with less lag than a transconductor whose gm fits the slow WRITE ramps, and its error near
the crossover of the input pairs (1.72 V at ss_cold) is smaller than the crossover gm of the fit explains. Attempts
recorded on the way, each at ss_cold with the runs of the same day:

- one gm for both pairs, from a 20 mV WRITE step at 1.5 V: 2.14 mV.
- gm of each pair from 20 mV WRITE steps at five levels: 2.40 mV.
- gm of each pair from WRITE ramps at five levels: 1.83 mV.
- the same with a crossover term and ramps at 1.3 and 1.6 V: 1.52 mV (kept).
- written levels reached through a raised-cosine bump, with gm matched to the bump's held error: 1.08 mV, but the
  bump's lag went into the static fit and pushed A0 to its limit of 1e6, so it was not kept.
- the same with a slow final rise after the bump, which keeps the static fit clean: 1.86 mV.
- scratch runs of the kept fit with a class-AB drive that grows as sinh past a set input moved the large peaks
  towards the core but not the crossover. A delayed handover of the tail current between the pairs (300 ns) moved
  both, but overshot the core by 1 mV at 2.16 V. Neither is in the model, because no fit run sets its parameter
  yet.

The front end has no charge loss into the detector beyond what its finite CSA gain gives, no noise, and no
power-down. The comparator has no delay beyond its 20 ns state time constant.
