kispdh stability: loop gain of the CSA, the shaper, the PDH WRITE loop and the PDH READ follower
.include $ROOT/spice/kispdh.spice
.include $ROOT/benches/analog_armed.spice

* CSA AND SHAPER PROBES
* The channel is held armed, so the CSA sees the 10 pF detector and the shaper, and the shaper the PDH input.
iprobe_in 0 in dc 0 ac 0
iprobe_cout 0 xa.csa_out dc 0 ac 0
iprobe_vbase 0 xa.vbase dc 0 ac 0

* PEAK DETECTOR
* A second core with its own bias, switched to WRITE or READ by the control sources below. In WRITE a
* sink on the hold node sets the M1 current; in READ the hold is biased through 1 GOhm and driven.
ibias_core 0 core_ibias 10u
xbias_core vdd 0 core_ibias core_pd_h core_pd_hb ib_spare1 ib_spare2 ib_core ib_spare3 vbase_core vbl_core bias
xload1 ib_spare1 ib_spare1 0 0 sg13_hv_nmos w=2u l=2u
xload2 ib_spare2 ib_spare2 0 0 sg13_hv_nmos w=2u l=2u
xload3 ib_spare3 ib_spare3 0 0 sg13_hv_nmos w=2u l=2u
vcore_pd core_pd 0 0
vcore_s1 core_s1 0 {vddd}
vcore_s2 core_s2 0 {vddd}
vcore_s3 core_s3 0 0
vcore_s4 core_s4 0 0
vcore_s5 core_s5 0 0
vcore_s6 core_s6 0 0
xup_pd vdd vddd 0 core_pd core_pd_h core_pd_hb level_up
xup_s1 vdd vddd 0 core_s1 s1_h s1_hb level_up
xup_s2 vdd vddd 0 core_s2 s2_h s2_hb level_up
xup_s3 vdd vddd 0 core_s3 s3_h s3_hb level_up
xup_s4 vdd vddd 0 core_s4 s4_h s4_hb level_up
xup_s5 vdd vddd 0 core_s5 s5_h s5_hb level_up
xup_s6 vdd vddd 0 core_s6 s6_h s6_hb level_up
vcore_in core_in 0 dc 1.5 ac 0
xp vdd 0 core_in core_out core_vg vbl_core s1_h s1_hb s2_h s2_hb s3_h s3_hb s4_h s4_hb s5_h s5_hb s6_h s6_hb
+ core_pd_h core_pd_hb ib_core pdh_core
xcomp vdd 0 core_vg core_found core_pd_h core_pd_hb ib_spare3 peak_comparator
isink xp.hold 0 dc 1u
rhold xp.hold hold_bias 1g
vhold hold_bias 0 dc 1.5 ac 0

* ADC SAMPLING CAPACITOR
vadc adc_on 0 {vdd}
badc_b adc_off 0 v = v(vdd) - v(adc_on)
xadc_n core_out adc_on adc 0 sg13_hv_nmos w=4u l=0.45u
xadc_p core_out adc_off adc vdd sg13_hv_pmos w=8u l=0.45u
cadc adc 0 5p

.control
set num_threads=1
op
let logic = v(vddd)
let supply = v(vdd)
set logic_high = $&logic
set supply_high = $&supply

* CSA
* Currents into in and into the CSA output give the two-port Y matrix with the detector and the shaper
* attached; the loop gain is the return ratio of its non-reciprocal part, T = -(y21 - y12) y12 / (y11 y22 - y12^2).
alter iprobe_in ac=1
ac dec 40 1k 1g
set plot_in = $curplot
alter iprobe_in ac=0
alter iprobe_cout ac=1
ac dec 40 1k 1g
alter iprobe_cout ac=0
let z11 = {$plot_in}.v(in)
let z21 = {$plot_in}.v(xa.csa_out)
let z12 = v(in)
let z22 = v(xa.csa_out)
let det = z11*z22 - z12*z21
let y11 = z22/det
let y12 = -z12/det
let y21 = -z21/det
let y22 = z11/det
let loop = -(y21 - y12)*y12/(y11*y22 - y12*y12)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac csa_fc when loop_db=0 fall=1
meas ac csa_ph find loop_ph at=csa_fc
let csa_pm_deg = 180 + csa_ph - 360*floor((180 + csa_ph)/360)
print csa_pm_deg

* SHAPER
* Its loop closes only through nets inside the cell, so the margin is estimated from the closed-loop
* response to VBASE, H = h0 T/(1 + T), with h0 = 1/Re(1/H) at 2 MHz where T is close to an integrator.
* This read 1 to 2 deg above a copy of the shaper broken at its OTA input.
alter iprobe_vbase ac=1
ac lin 1 2meg 2meg
let h0 = 1/real(1/(v(xa.shaper_out)/v(xa.vbase)))
set plot_h0 = $curplot
ac dec 40 1k 1g
alter iprobe_vbase ac=0
let response = v(xa.shaper_out)/v(xa.vbase)
let loop = response/({$plot_h0}.h0 - response)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac shaper_fc when loop_db=0 fall=1 from=100k
meas ac shaper_ph find loop_ph at=shaper_fc
let shaper_pm_deg = 180 + shaper_ph - 360*floor((180 + shaper_ph)/360)
print shaper_pm_deg

* PDH WRITE LOOP
* The hold node is the non-inverting input and the drive is the inverting one, so hold/inn = T/(1 + T).
alter vcore_in ac=1
foreach level 0.4 2.6
  foreach current 50n 1u 16u
    alter vcore_in dc=$level
    alter vhold dc=$level
    alter isink dc=$current
    ac dec 40 1k 1g
    let response = v(xp.hold)/v(xp.inn)
    let loop = response/(1 - response)
    let loop_db = db(loop)
    let loop_ph = 180/pi*cph(loop)
    echo "write loop at $level V and $current in M1:"
    * A loop whose gain starts below 1 has no crossover, and its margin is printed as 0.
    if loop_db[0] > 0
      meas ac write_fc when loop_db=0 fall=1
      meas ac write_ph find loop_ph at=write_fc
      let pdh_write_pm_deg = 180 + write_ph - 360*floor((180 + write_ph)/360)
    else
      echo "the loop gain stays below 1 from 1 kHz up"
      let pdh_write_pm_deg = 0
    end
    print pdh_write_pm_deg
  end
end
alter vcore_in ac=0

* PDH READ FOLLOWER
* The hold drives the non-inverting input and the follower closes through S3, so inn/hold = T/(1 + T).
alter isink dc=0
alter vcore_s1 dc=0
alter vcore_s2 dc=0
alter vcore_s5 dc=$logic_high
alter vcore_s3 dc=$logic_high
alter vcore_s4 dc=$logic_high
alter vhold ac=1
foreach gate $supply_high 0
  alter vadc dc=$gate
  foreach level 0.4 2.6
    alter vhold dc=$level
    ac dec 40 1k 1g
    let response = v(xp.inn)/v(xp.hold)
    let loop = response/(1 - response)
    let loop_db = db(loop)
    let loop_ph = 180/pi*cph(loop)
    echo "read follower at $level V, ADC switch gate at $gate V:"
    if loop_db[0] > 0
      meas ac read_fc when loop_db=0 fall=1
      meas ac read_ph find loop_ph at=read_fc
      let pdh_read_pm_deg = 180 + read_ph - 360*floor((180 + read_ph)/360)
    else
      echo "the loop gain stays below 1 from 1 kHz up"
      let pdh_read_pm_deg = 0
    end
    print pdh_read_pm_deg
  end
end
rusage all
.endc
.end
