kispdh wake: the earliest pulse after power-down release that is held within 8 mV, by bisection of its arrival
.include $ROOT/spice/kispdh.spice
.include $ROOT/benches/mcu.spice
.include $ROOT/benches/pins.spice

* TRIALS
* enable rises every 16 us and falls 13.5 us later, so each trial starts from 2.5 us of power-down. One
* 80 fC pulse per trial (a peak near 1.05 V) arrives at the time that the arrival source holds, which the
* control block moves between trials while the run is stopped.
.param t_disable=13.7u enable_period=16u
* The clock stops 0.3 us into each power-down, where the sequencer is held reset, and restarts 0.19 us
* before the next release, so each trial runs 224 cycles.
.param clock_cycles=224 clock_bursts_every=16u
varrival arrival 0 8.9u
bpulse vdd_pin det i = {80f/pulse_width} * max(0, min(1, min((time - v(arrival))/2n,
+ (v(arrival) + pulse_width + 2n - time)/2n)))

* MICROCONTROLLER
xmcu vdd 0 clk valid out adc vpre read_done kispdh_mcu
vpre vpre 0 2.6

.control
set num_threads=1
* XSPICE bridges would cut trtol to 1; the simulation cost notes show why 15 serves
set xtrtol=15
save v(valid) v(xmcu.sample) v(adc) v(xchip.xanalog.shaper_out)

* BISECTION
* Arrivals count from enable. The first trial, 8.7 us after enable, must hold its pulse; each later one
* halves the interval between the latest arrival that failed and the earliest that held.
let early = 6.7e-6
let late = 8.7e-6
let offset = late
let wake = 0
let trial = 0
let start = 0.2e-6
let finish = 13.6e-6
stop when time > $&finish
tran 5n 96u 0 20n
while trial < 6
  let held = 0
  let arrived = start + offset
  meas tran valid_top max v(valid) from=$&arrived to=$&finish
  if valid_top > 0.55
    meas tran valid_at when v(valid)=0.55 rise=1 td=$&arrived
    meas tran sample_top max v(xmcu.sample) from=$&valid_at to=$&finish
    if sample_top > 1.5
      meas tran sampled_at when v(xmcu.sample)=1.5 fall=1 td=$&valid_at
      meas tran sampled find v(adc) at=$&sampled_at
      meas tran top max v(xchip.xanalog.shaper_out) from=$&arrived to=$&valid_at
      if abs(sampled - top) <= 8e-3
        let held = 1
      end
    end
  end
  if trial = 0
    if held = 0
      echo "Error: a pulse 8.7 us after enable was not held within 8 mV"
    end
  end
  if held = 1
    let late = offset
    let wake = valid_at - start
  else
    let early = offset
  end
  let offset = (early + late) / 2
  let trial = trial + 1
  let start = start + 16e-6
  let finish = finish + 16e-6
  let next_arrival = start + offset
  alter varrival dc=$&next_arrival
  delete all
  stop when time > $&finish
  resume
end
let wake_us = wake * 1e6
print wake_us
rusage all
.endc
.end
