kispdh droop: a 0.4 V and a 2.6 V hold, each read for 100 us
.include $ROOT/spice/kispdh.spice
.include $ROOT/benches/mcu.spice
.include $ROOT/benches/pins.spice

* The clock stops during each hold, where the sequencer only waits for read_done, to save time points.
.param clock_cycles=200 t_resume=113u resume_cycles=192

* DETECTOR PULSES
ilow vdd_pin det pulse(0 {15f/(pulse_width+2n)} 8.5u 2n 2n {pulse_width} 1)
ihigh vdd_pin det pulse(0 {235f/(pulse_width+2n)} 121u 2n 2n {pulse_width} 1)

* MICROCONTROLLER
* read_done comes late, so that each hold is read for 100 us
xmcu vdd 0 clk valid out adc vpre early_done kispdh_mcu
vpre vpre 0 pwl(0 2.6 100u 2.6 100.01u 0.4)
vdone done_drive 0 pwl(0 0 114u 0 114.002u {vddd} 114.5u {vddd} 114.502u 0)
rdone done_drive read_done 100

.control
set num_threads=1
* XSPICE bridges would cut trtol to 1; the simulation cost notes show why 15 serves
set xtrtol=15
save i(vdet) v(xchip.inj) v(xchip.xanalog.shaper_out) v(xchip.xanalog.xpdh.hold) v(out) v(adc) v(valid)
+ v(xmcu.sample) v(timeout)
tran 5n 225.5u 0 100n
let det = i(vdet)
let inj = v(xchip.inj)
let shaper = v(xchip.xanalog.shaper_out)
let hold = v(xchip.xanalog.xpdh.hold)
let sample = v(xmcu.sample)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata waves.dat det inj shaper hold v(out) v(adc) v(valid) sample v(timeout)
rusage all
.endc
.end
