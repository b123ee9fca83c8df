kispdh power: supply current while armed, then powered down
.include $ROOT/spice/kispdh.spice
.include $ROOT/benches/mcu.spice
.include $ROOT/benches/pins.spice
.param t_disable=12u t_bias_off=12u
* the clock stops 0.26 us into power-down, where the sequencer is held reset
.param clock_cycles=196

* MICROCONTROLLER
idle vdd_pin det 0
xmcu vdd 0 clk valid out adc vpre read_done kispdh_mcu
vpre vpre 0 0.4

.control
set num_threads=1
* XSPICE bridges would cut trtol to 1; the simulation cost notes show why 15 serves
set xtrtol=15
save i(vdd) i(vddd) v(vdd) v(vddd) v(ready) v(xchip.pd)
tran 5n 18u 0 20n
meas tran armed_at when v(ready)=0.55 rise=1
meas tran down_at when v(xchip.pd)=0.55 rise=last
if armed_at > 9e-6
  echo "Error: the channel armed at $&armed_at s, after the armed window opens"
end
if down_at > 16e-6
  echo "Error: the channel powered down at $&down_at s, after the powered-down window opens"
end
meas tran vdd_level avg v(vdd) from=9u to=11u
meas tran vddd_level avg v(vddd) from=9u to=11u
meas tran idd_armed avg i(vdd) from=9u to=11u
meas tran iddd_armed avg i(vddd) from=9u to=11u
meas tran idd_down avg i(vdd) from=16u to=18u
meas tran iddd_down avg i(vddd) from=16u to=18u

* the microcontroller sources the 10 uA bench current from its own 3.3 V supply
let active_mw = 1e3 * (-idd_armed * vdd_level - iddd_armed * vddd_level + 10e-6 * vdd_level)
let powerdown_ua = 1e6 * (-idd_down - iddd_down)
print active_mw powerdown_ua
rusage all
.endc
.end
