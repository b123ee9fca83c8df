kispdh wake: the earliest pulse after enable that is held within 8 mV, by bisection of its arrival
.include $ROOT/spice/kispdh.spice
.include $ROOT/benches/mcu.spice
.include $ROOT/benches/pins.spice
.param t_pulse=9.2u

* DETECTOR PULSE
* 80 fC gives a peak near 1.05 V
ipulse 0 det pulse(0 {80f/(pulse_width+2n)} {t_pulse} 2n 2n {pulse_width} 1)

* MICROCONTROLLER
xmcu vdd 0 clk valid out adc vpre read_done kispdh_mcu
vpre vpre 0 2.6

.control
set num_threads=1
* XSPICE bridges would cut trtol to 1 and triple the time points
set xtrtol=7
save v(valid) v(xmcu.sample) v(adc) v(xchip.xanalog.shaper_out)

* BISECTION
* The first trial, 9 us after enable, must hold its pulse; each later one halves the interval.
let enabled = 0.2e-6
let early = 6.2e-6
let late = 9.2e-6
let arrival = late
let wake = 0
let trial = 0
while trial < 7
  alterparam t_pulse = $&arrival
  reset
  let stop = arrival + 4.5e-6
  tran 5n $&stop 0 20n
  let held = 0
  if vecmax(v(valid)) > 0.55
    meas tran valid_at when v(valid)=0.55 rise=1
    meas tran sampled_at when v(xmcu.sample)=1.5 fall=1
    meas tran sampled find v(adc) at=$&sampled_at
    meas tran top max v(xchip.xanalog.shaper_out) from=$&arrival to=$&valid_at
    if abs(sampled - top) <= 8e-3
      let held = 1
    end
  end
  if trial = 0
    if held = 0
      echo "Error: a pulse 9 us after enable was not held within 8 mV"
    end
  end
  if held = 1
    let late = arrival
    let wake = valid_at - enabled
  else
    let early = arrival
  end
  let arrival = (early + late) / 2
  let trial = trial + 1
end
let wake_us = wake * 1e6
print wake_us
.endc
.end
