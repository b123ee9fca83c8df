kispdh stability: loop gain of the CSA, the shaper, the PDH WRITE loop and the PDH READ follower
.include $ROOT/spice/kispdh.spice
.include $ROOT/benches/analog_armed.spice

* OPERATING POINT
* Every analysis solves the whole circuit afresh by dynamic gmin stepping alone (see the control block). While
* armed, the channel's hold node is held only by leakage: S6 is open and the WRITE loop has cut M1 off. Gmin
* stepping reaches 1e-12 S, but its last Newton solve without that gmin diverges from the hold node at ff_hot.
* The include's 1 TOhm on every node therefore moves from rshunt to gshunt, where the stepping ends, and the
* operating point keeps the same shunt.
.options rshunt=1e30 gshunt=1e-12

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

* OPERATING POINT ROUTE
* No direct Newton start, no true gmin stepping, no source stepping and no transient operating point.
optran 0 1 0 0 1u 0
set dyngmin

* Each analysis must make a plot of its own and each measure must overwrite its sentinel, because a failed
* analysis leaves no plot and a failed meas keeps its old value. A miss prints an error and no figure.
set last = $curplot
let logic = @vddd[dc]
let supply = @vdd[dc]
set logic_high = $&logic
set supply_high = $&supply

* CSA
* Currents into in and into the CSA output give the two-port Y matrix with the detector and the shaper
* attached; the loop gain is the return ratio of its non-reciprocal part, T = -(y21 - y12) y12 / (y11 y22 - y12^2).
alter iprobe_in ac=1
ac dec 40 1k 1g
strcmp same_in $last $curplot
set last = $curplot
set plot_in = $curplot
alter iprobe_in ac=0
alter iprobe_cout ac=1
ac dec 40 1k 1g
strcmp same_out $last $curplot
set last = $curplot
alter iprobe_cout ac=0
if $same_in = 0
  echo "Error: no operating point for the CSA's input probe"
else
  if $same_out = 0
    echo "Error: no operating point for the CSA's output probe"
  else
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
    let csa_fc = -1
    let csa_ph = 1e30
    meas ac csa_fc when loop_db=0 fall=1
    meas ac csa_ph find loop_ph at=csa_fc
    if csa_fc < 0
      echo "Error: the CSA loop gain has no crossover"
    else
      if csa_ph > 1e29
        echo "Error: no CSA loop phase at the crossover"
      else
        let csa_pm_deg = 180 + csa_ph - 360*floor((180 + csa_ph)/360)
        echo "csa_pm_deg = $&csa_pm_deg"
      end
    end
  end
end

* SHAPER
* Its loop closes only through nets inside the cell, so the margin is estimated from the closed-loop
* response to VBASE, H = h0 T/(1 + T), with h0 = 1/Re(1/H) at 2 MHz. That takes the ideal response to be flat
* and real from 2 MHz up, which it is not above the CR corner, so the figure overstates the margin.
alter iprobe_vbase ac=1
ac lin 1 2meg 2meg
strcmp same_h0 $last $curplot
set last = $curplot
let h0 = 1/real(1/(v(xa.shaper_out)/v(xa.vbase)))
set plot_h0 = $curplot
ac dec 40 1k 1g
strcmp same_sweep $last $curplot
set last = $curplot
alter iprobe_vbase ac=0
if $same_h0 = 0
  echo "Error: no operating point for the shaper at 2 MHz"
else
  if $same_sweep = 0
    echo "Error: no operating point for the shaper sweep"
  else
    let response = v(xa.shaper_out)/v(xa.vbase)
    let loop = response/({$plot_h0}.h0 - response)
    let loop_db = db(loop)
    let loop_ph = 180/pi*cph(loop)
    let shaper_fc = -1
    let shaper_ph = 1e30
    meas ac shaper_fc when loop_db=0 fall=1 from=100k
    meas ac shaper_ph find loop_ph at=shaper_fc
    if shaper_fc < 0
      echo "Error: the shaper loop gain has no crossover above 100 kHz"
    else
      if shaper_ph > 1e29
        echo "Error: no shaper loop phase at the crossover"
      else
        let shaper_pm_deg = 180 + shaper_ph - 360*floor((180 + shaper_ph)/360)
        echo "shaper_pm_deg = $&shaper_pm_deg"
      end
    end
  end
end

* PDH WRITE LOOP
* The hold node is the non-inverting input and the drive is the inverting one, so hold/inn = T/(1 + T).
* The six margins are printed together, and only when every case gave one.
set write_values = ( )
alter vcore_in ac=1
foreach level 0.4 2.6
  foreach current 50n 1u 16u
    alter vcore_in dc=$level
    alter vhold dc=$level
    alter isink dc=$current
    ac dec 40 1k 1g
    strcmp same $last $curplot
    set last = $curplot
    if $same = 0
      echo "Error: no operating point for the write loop at $level V and $current in M1"
    else
      let response = v(xp.hold)/v(xp.inn)
      let loop = response/(1 - response)
      let loop_db = db(loop)
      let loop_ph = 180/pi*cph(loop)
      * A loop whose gain starts below 1 has no crossover, and its margin is 0.
      if loop_db[0] > 0
        let write_fc = -1
        let write_ph = 1e30
        meas ac write_fc when loop_db=0 fall=1
        meas ac write_ph find loop_ph at=write_fc
        if write_fc < 0
          echo "Error: the write loop at $level V and $current in M1 has no crossover"
        else
          if write_ph > 1e29
            echo "Error: no write loop phase at $level V and $current in M1"
          else
            let margin = 180 + write_ph - 360*floor((180 + write_ph)/360)
            echo "write loop at $level V and $current in M1: crossover $&write_fc Hz, margin $&margin deg"
            set write_values = ( $write_values $&margin )
          end
        end
      else
        echo "write loop at $level V and $current in M1: the loop gain stays below 1 from 1 kHz up"
        set write_values = ( $write_values 0 )
      end
    end
  end
end
alter vcore_in ac=0

* PDH READ FOLLOWER
* The hold drives the non-inverting input and the follower closes through S3, so inn/hold = T/(1 + T).
set read_values = ( )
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
    strcmp same $last $curplot
    set last = $curplot
    if $same = 0
      echo "Error: no operating point for the read follower at $level V, ADC switch gate at $gate V"
    else
      let response = v(xp.inn)/v(xp.hold)
      let loop = response/(1 - response)
      let loop_db = db(loop)
      let loop_ph = 180/pi*cph(loop)
      if loop_db[0] > 0
        let read_fc = -1
        let read_ph = 1e30
        meas ac read_fc when loop_db=0 fall=1
        meas ac read_ph find loop_ph at=read_fc
        if read_fc < 0
          echo "Error: the read follower at $level V, ADC switch gate at $gate V has no crossover"
        else
          if read_ph > 1e29
            echo "Error: no read follower phase at $level V, ADC switch gate at $gate V"
          else
            let margin = 180 + read_ph - 360*floor((180 + read_ph)/360)
            echo "read follower at $level V, ADC switch gate at $gate V: crossover $&read_fc Hz, margin $&margin deg"
            set read_values = ( $read_values $&margin )
          end
        end
      else
        echo "read follower at $level V, ADC switch gate at $gate V: the loop gain stays below 1 from 1 kHz up"
        set read_values = ( $read_values 0 )
      end
    end
  end
end

* PDH FIGURES
if $#write_values = 6
  foreach value $write_values
    echo "pdh_write_pm_deg = $value"
  end
else
  echo "Error: $#write_values of the six write loop cases gave a margin"
end
if $#read_values = 4
  foreach value $read_values
    echo "pdh_read_pm_deg = $value"
  end
else
  echo "Error: $#read_values of the four read follower cases gave a margin"
end
rusage all
.endc
.end
