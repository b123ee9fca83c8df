kispdh settle: a large pulse during SETTLE that must be discarded, then a pulse after re-arm
.include $ROOT/spice/kispdh.spice
.include $ROOT/benches/mcu.spice
.include $ROOT/benches/pins.spice

* DETECTOR PULSES
* The first starts 32 cycles into SETTLE and peaks while S5 and S6 are still closed.
iearly vdd_pin det pulse(0 {235f/(pulse_width+2n)} 5.4u 2n 2n {pulse_width} 1)
ilate vdd_pin det pulse(0 {125f/(pulse_width+2n)} 14.5u 2n 2n {pulse_width} 1)

* MICROCONTROLLER
xmcu vdd 0 clk valid out adc vpre read_done kispdh_mcu
vpre vpre 0 0.4

.control
set num_threads=1
* XSPICE bridges would cut trtol to 1; the simulation cost notes show why 15 serves
set xtrtol=15
save i(vdet) v(xchip.inj) v(xchip.xanalog.shaper_out) v(xchip.xanalog.xpdh.hold) v(out) v(adc) v(valid)
+ v(xmcu.sample) v(timeout)
tran 5n 19u 0 20n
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
