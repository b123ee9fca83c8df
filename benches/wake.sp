kispdh wake: the earliest pulse after power-down release that is held within 8 mV, by bisection of its arrival
.include $ROOT/spice/kispdh.spice
.include $ROOT/benches/mcu.spice
.include $ROOT/benches/pins.spice

* TRIALS
* enable rises every 14.9 us and falls 12.4 us later, so each trial starts from 2.5 us of power-down. One
* 80 fC pulse per trial (a peak near 1.05 V) arrives at the time that the arrival source holds, which the
* control block moves between trials while the run is stopped. A trial is decided when the ADC switch opens,
* at most 12.0 us after enable (ss_cold, pulse at 8.2 us), so its measures end 12.3 us after enable.
.param t_disable=12.6u enable_period=14.9u
* The clock stops 0.35 us into each power-down, where the sequencer is held reset, and restarts 0.19 us
* before the next release, so each trial runs 207 cycles.
.param clock_cycles=207 clock_bursts_every=14.9u
varrival arrival 0 8.4u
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
* Arrivals count from enable. The first trial, 8.2 us after enable, must hold its pulse; each later one
* halves the interval between the latest arrival that failed and the earliest that held, down to one clock
* cycle. A pulse that arrives before the channel arms, about 7.2 us after enable (2 cycles to synchronise
* enable, 48 of WAKE and 64 of SETTLE), is never held: its comparator rise falls in the first 8 cycles of ARMED,
* which the sequencer discards.
let early = 7.2e-6
let late = 8.2e-6
let offset = late
let wake = 0
let trial = 0
let start = 0.2e-6
let finish = 12.5e-6
stop when time > $&finish
tran 5n 72.2u 0 20n
while trial < 5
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
      echo "Error: a pulse 8.2 us after enable was not held within 8 mV"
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
  let start = start + 14.9e-6
  let finish = finish + 14.9e-6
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
