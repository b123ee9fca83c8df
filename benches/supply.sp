kispdh supply: 10 mV steps on vdd and vss while armed and in READ, and a 100 mV vdd ramp in READ
.include $ROOT/spice/kispdh.spice
.include $ROOT/benches/mcu.spice
.include $ROOT/benches/pins.spice

* DETECTOR PULSES
* Two 125 fC pulses (holds near 1.5 V). The channel arms at 7.45 us, and again 10.2 us after the first pulse at
* ss_cold; the second comes 0.8 us after that, past the 8 cycles in which a new capture is refused.
ifirst vdd_pin det pulse(0 {125f/(pulse_width+2n)} 10.3u 2n 2n {pulse_width} 1)
isecond vdd_pin det pulse(0 {125f/(pulse_width+2n)} 21.2u 2n 2n {pulse_width} 1)

* MICROCONTROLLER
* The ADC capacitor returns to the macro's vss pin, against which it samples. It is precharged to the output
* itself, so that closing its switch 0.56 us into READ moves nothing and the READ figures show only the supply.
xmcu vdd vss_pin clk valid out adc vpre read_done kispdh_mcu
bpre vpre 0 v = v(out)

* ARMED STEPS
* vdd falls and vss rises, the directions that push the shaper output up towards the capture threshold. Each
* returns 1 us later, near the shaper's peak, so that the two responses do not add.
vstep_vdd_armed step_vdd_armed 0 pwl(0 0 7.6u 0 7.61u -10m 8.6u -10m 8.61u 0)
vstep_vss_armed step_vss_armed 0 pwl(0 0 8.9u 0 8.91u 10m 9.9u 10m 9.91u 0)

* READ TRIGGERS
* valid rises 4 cycles into READ, so a tap of valid delayed by 5 cycles is 0.56 us into READ. vdd steps down
* 0.56 us into the first READ and vss steps up 1.06 us into it; vdd ramps by 100 mV over 1 us from 0.94 us
* into the second READ, towards the middle of the supply range.
.param ramp_volts = {vdd > 3.45 ? -0.1 : 0.1}
.model supply_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=0.1n fall_delay=0.1n)
.model supply_flop d_dff(clk_delay=0.2n set_delay=0.2n reset_delay=0.2n rise_delay=0.2n fall_delay=0.2n)
.model supply_step dac_bridge(out_low=0 out_high=1 t_rise=10n t_fall=10n)
.model supply_ramp dac_bridge(out_low=0 out_high=1 t_rise=1u t_fall=1u)
asupply_in [clk valid vddd] [s_clk s_valid s_one] supply_in
atap1 s_valid s_clk null null tap1 null supply_flop
atap2 tap1 s_clk null null tap2 null supply_flop
atap3 tap2 s_clk null null tap3 null supply_flop
atap4 tap3 s_clk null null tap4 null supply_flop
atap5 tap4 s_clk null null tap5 null supply_flop
atap6 tap5 s_clk null null tap6 null supply_flop
atap7 tap6 s_clk null null tap7 null supply_flop
atap8 tap7 s_clk null null tap8 null supply_flop
atap9 tap8 s_clk null null tap9 null supply_flop
atap10 tap9 s_clk null null tap10 null supply_flop
atap11 tap10 s_clk null null tap11 null supply_flop
atap12 tap11 s_clk null null tap12 null supply_flop
atap13 tap12 s_clk null null tap13 null supply_flop
afirst s_one s_valid null null first_read null supply_flop
asecond first_read s_valid null null second_read null supply_flop
avdd_read s_one tap5 null null vdd_read null supply_flop
avss_read s_one tap13 null null vss_read null supply_flop
aramp second_read tap11 null null ramp null supply_flop
asteps [vdd_read vss_read] [step_vdd_read step_vss_read] supply_step
aramp_out [ramp] [ramp_vdd] supply_ramp

* PIN DISTURBANCES
bdisturb_vdd disturb_vdd 0 v = v(step_vdd_armed) - 10m*v(step_vdd_read) + {ramp_volts}*v(ramp_vdd)
bdisturb_vss disturb_vss 0 v = v(step_vss_armed) + 10m*v(step_vss_read)

.control
set num_threads=1
* XSPICE bridges would cut trtol to 1 and triple the time points
set xtrtol=7
save i(vdet) v(xchip.inj) v(xchip.xanalog.shaper_out) v(xchip.xanalog.xpdh.hold) v(out) v(adc) v(valid)
+ v(xmcu.sample) v(timeout) v(xchip.xanalog.csa_out) v(disturb_vdd) v(disturb_vss)
tran 5n 25.2u 0 20n
let det = i(vdet)
let inj = v(xchip.inj)
let shaper = v(xchip.xanalog.shaper_out)
let hold = v(xchip.xanalog.xpdh.hold)
let sample = v(xmcu.sample)
let csa = v(xchip.xanalog.csa_out)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata waves.dat det inj shaper hold v(out) v(adc) v(valid) sample v(timeout) csa v(disturb_vdd) v(disturb_vss)
.endc
.end
