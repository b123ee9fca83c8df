.param t_enable=0.2u t_disable=1 enable_period=10 t_bias_off=1 t_test=1 pulse_width=20n
.param clock_cycles=1e9 clock_bursts_every=1 t_resume=1 resume_cycles=1

* SUPPLIES AND BENCH CURRENT
vdd vdd 0 pwl(0 0 50n {vdd})
vddd vddd 0 {vddd}
ibias 0 ibias pwl(0 10u {t_bias_off} 10u {t_bias_off+2n} 0)
vtest_drive vtest_drive 0 2.0
rtest vtest_drive vtest 100

* LOGIC PINS
* Every clock edge costs about 15 time points, so a bench stops the clock where the sequencer waits on an
* input alone: the clock runs in bursts of clock_cycles, one every clock_bursts_every (up to six, for the
* wake trials), and once more for resume_cycles from t_resume. A stopped source sets no breakpoints.
vclk clk_drive clk_burst1 pulse(0 {vddd} 10n 5n 5n 26.25n 62.5n {clock_cycles})
vclk_burst1 clk_burst1 clk_burst2 pulse(0 {vddd} {clock_bursts_every+10n} 5n 5n 26.25n 62.5n {clock_cycles})
vclk_burst2 clk_burst2 clk_burst3 pulse(0 {vddd} {2*clock_bursts_every+10n} 5n 5n 26.25n 62.5n {clock_cycles})
vclk_burst3 clk_burst3 clk_burst4 pulse(0 {vddd} {3*clock_bursts_every+10n} 5n 5n 26.25n 62.5n {clock_cycles})
vclk_burst4 clk_burst4 clk_burst5 pulse(0 {vddd} {4*clock_bursts_every+10n} 5n 5n 26.25n 62.5n {clock_cycles})
vclk_burst5 clk_burst5 clk_resumed pulse(0 {vddd} {5*clock_bursts_every+10n} 5n 5n 26.25n 62.5n {clock_cycles})
vclk_resumed clk_resumed 0 pulse(0 {vddd} {t_resume+10n} 5n 5n 26.25n 62.5n {resume_cycles})
rclk clk_drive clk 100
vrst rst_drive 0 pwl(0 0 0.1u 0 0.102u {vddd})
rrst rst_drive rst_n 100
venable enable_drive 0 pulse(0 {vddd} {t_enable} 2n 2n {t_disable-t_enable-2n} {enable_period})
renable enable_drive enable 100
vtestpin test_drive 0 pwl(0 0 {t_test} 0 {t_test+2n} {vddd} {t_test+1u} {vddd} {t_test+1u+2n} 0)
rtestpin test_drive test 100

* CHANNEL
* The detector returns to the macro's vdd pin, the rail that the CSA input is referred to. Both supply pins
* follow the bench supplies through disturbance sources that stay at 0 V unless a bench drives their
* control nodes (the supply bench).
cdet in vdd_pin 10p
vdet det in 0
rdisturb_vdd disturb_vdd 0 1
rdisturb_vss disturb_vss 0 1
edisturb_vdd vdd_pin vdd disturb_vdd 0 1
edisturb_vss vss_pin 0 disturb_vss 0 1
xchip vdd_pin vss_pin vddd in ibias vtest out clk rst_n enable test read_done ready valid timeout kispdh
