kispdh core: the peak-detect core alone, a 2.6 V peak then a 0.4 V peak, written and read into the ADC load

* SEQUENCE TIMES
* One capture as the sequencer runs it: ARMED, the pulse, READ half a microsecond after the peak, RESET at
* read_done, then RESET and SETTLE with the hold on VBL until the next ARMED.
.param cycle=62.5n edge=5n tau=1u vbase=0.25
.param t_wake=0.3u
.param t_arm1=1u t_pulse1={t_arm1+0.5u} t_read1={t_pulse1+tau+0.5u} t_reset1={t_read1+36*cycle}
.param t_arm2={t_reset1+96*cycle} t_pulse2={t_arm2+0.5u} t_read2={t_pulse2+tau+0.5u} t_reset2={t_read2+36*cycle}
.param t_stop={t_reset2+0.2u}
.csparam cycle={cycle}
.csparam t_pulse1={t_pulse1}
.csparam t_read1={t_read1}
.csparam t_pulse2={t_pulse2}
.csparam t_read2={t_read2}
.csparam t_stop={t_stop}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 5u

* VBL leg as the bias draws it: its 5 uA through six rppd segments, decoupled by a cap_cmim
ivbl vdd vbl 5u
xrl1 vbl rl1 vss rppd w=0.5e-6 l=19.4e-6 b=0
xrl2 rl1 rl2 vss rppd w=0.5e-6 l=19.4e-6 b=0
xrl3 rl2 rl3 vss rppd w=0.5e-6 l=19.4e-6 b=0
xrl4 rl3 rl4 vss rppd w=0.5e-6 l=19.4e-6 b=0
xrl5 rl4 rl5 vss rppd w=0.5e-6 l=19.4e-6 b=0
xrl6 rl5 vss vss rppd w=0.5e-6 l=19.4e-6 b=0
xcbl vbl vss cap_cmim w=25e-6 l=25e-6

* SHAPED PULSES
* CR-RC pulses of 1 us peaking time on VBASE, 2.35 V and 0.15 V above it. The 1 kOhm source is more than the
* shaper's closed-loop output impedance up to a few MHz, and the 20 fF is the channel's wire on that node.
bshape shape 0 v = {vbase} + 2.35*max(time-t_pulse1,0)/tau*exp(1-max(time-t_pulse1,0)/tau)
+ + 0.15*max(time-t_pulse2,0)/tau*exp(1-max(time-t_pulse2,0)/tau)
rshape shape in 1k
cwire in vss 20f

* SWITCH DRIVES
* 3.3 V switch controls and their complements, 5 ns edges through 1 kOhm. S2 opens
* and S5 closes on the READ entry edge, S1 opens a cycle later, S3 closes a cycle after that and S4 with
* valid at the fourth. At RESET entry S3 and S4 open and S1 closes, S2 and S6 close a cycle later.
vpd pd_drive 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake+edge} 0)
vpd_b pd_b_drive 0 pwl(0 0 {t_wake} 0 {t_wake+edge} {vdd})
vs1 s1_drive 0 pwl(0 {vdd} {t_read1+cycle} {vdd} {t_read1+cycle+edge} 0 {t_reset1} 0 {t_reset1+edge} {vdd}
+ {t_read2+cycle} {vdd} {t_read2+cycle+edge} 0)
vs1_b s1_b_drive 0 pwl(0 0 {t_read1+cycle} 0 {t_read1+cycle+edge} {vdd} {t_reset1} {vdd} {t_reset1+edge} 0
+ {t_read2+cycle} 0 {t_read2+cycle+edge} {vdd})
vs2 s2_drive 0 pwl(0 {vdd} {t_read1} {vdd} {t_read1+edge} 0 {t_reset1+cycle} 0 {t_reset1+cycle+edge} {vdd}
+ {t_read2} {vdd} {t_read2+edge} 0)
vs2_b s2_b_drive 0 pwl(0 0 {t_read1} 0 {t_read1+edge} {vdd} {t_reset1+cycle} {vdd} {t_reset1+cycle+edge} 0
+ {t_read2} 0 {t_read2+edge} {vdd})
vs3 s3_drive 0 pwl(0 0 {t_read1+2*cycle} 0 {t_read1+2*cycle+edge} {vdd} {t_reset1} {vdd} {t_reset1+edge} 0
+ {t_read2+2*cycle} 0 {t_read2+2*cycle+edge} {vdd})
vs3_b s3_b_drive 0 pwl(0 {vdd} {t_read1+2*cycle} {vdd} {t_read1+2*cycle+edge} 0 {t_reset1} 0 {t_reset1+edge} {vdd}
+ {t_read2+2*cycle} {vdd} {t_read2+2*cycle+edge} 0)
vs4 s4_drive 0 pwl(0 0 {t_read1+4*cycle} 0 {t_read1+4*cycle+edge} {vdd} {t_reset1} {vdd} {t_reset1+edge} 0
+ {t_read2+4*cycle} 0 {t_read2+4*cycle+edge} {vdd})
vs4_b s4_b_drive 0 pwl(0 {vdd} {t_read1+4*cycle} {vdd} {t_read1+4*cycle+edge} 0 {t_reset1} 0 {t_reset1+edge} {vdd}
+ {t_read2+4*cycle} {vdd} {t_read2+4*cycle+edge} 0)
vs5 s5_drive 0 pwl(0 {vdd} {t_arm1} {vdd} {t_arm1+edge} 0 {t_read1} 0 {t_read1+edge} {vdd}
+ {t_arm2} {vdd} {t_arm2+edge} 0 {t_read2} 0 {t_read2+edge} {vdd})
vs5_b s5_b_drive 0 pwl(0 0 {t_arm1} 0 {t_arm1+edge} {vdd} {t_read1} {vdd} {t_read1+edge} 0
+ {t_arm2} 0 {t_arm2+edge} {vdd} {t_read2} {vdd} {t_read2+edge} 0)
vs6 s6_drive 0 pwl(0 {vdd} {t_arm1+cycle} {vdd} {t_arm1+cycle+edge} 0 {t_reset1+cycle} 0
+ {t_reset1+cycle+edge} {vdd} {t_arm2+cycle} {vdd} {t_arm2+cycle+edge} 0)
vs6_b s6_b_drive 0 pwl(0 0 {t_arm1+cycle} 0 {t_arm1+cycle+edge} {vdd} {t_reset1+cycle} {vdd}
+ {t_reset1+cycle+edge} 0 {t_arm2+cycle} 0 {t_arm2+cycle+edge} {vdd})
rpd pd_drive pd 1k
rpd_b pd_b_drive pd_b 1k
rs1 s1_drive s1 1k
rs1_b s1_b_drive s1_b 1k
rs2 s2_drive s2 1k
rs2_b s2_b_drive s2_b 1k
rs3 s3_drive s3 1k
rs3_b s3_b_drive s3_b 1k
rs4 s4_drive s4 1k
rs4_b s4_b_drive s4_b 1k
rs5 s5_drive s5 1k
rs5_b s5_b_drive s5_b 1k
rs6 s6_drive s6 1k
rs6_b s6_b_drive s6_b 1k

* CORE
xdut vdd vss in out vg vbl s1 s1_b s2 s2_b s3 s3_b s4 s4_b s5 s5_b s6 s6_b pd pd_b ibias pdh_core
cout_wire out vss 20f

* ADC
* The microcontroller precharges its 5 pF to the far end of the range, opens the precharge switch four cycles
* after valid, and samples from the fifth to the 29th.
vpre vpre 0 pwl(0 0.4 {t_reset1} 0.4 {t_reset1+edge} 2.6)
vsample sample 0 pwl(0 0 {t_read1+9*cycle} 0 {t_read1+9*cycle+edge} {vdd} {t_read1+33*cycle} {vdd}
+ {t_read1+33*cycle+edge} 0 {t_read2+9*cycle} 0 {t_read2+9*cycle+edge} {vdd} {t_read2+33*cycle} {vdd}
+ {t_read2+33*cycle+edge} 0)
vsample_b sample_b 0 pwl(0 {vdd} {t_read1+9*cycle} {vdd} {t_read1+9*cycle+edge} 0 {t_read1+33*cycle} 0
+ {t_read1+33*cycle+edge} {vdd} {t_read2+9*cycle} {vdd} {t_read2+9*cycle+edge} 0 {t_read2+33*cycle} 0
+ {t_read2+33*cycle+edge} {vdd})
vprecharge precharge 0 pwl(0 {vdd} {t_read1+8*cycle} {vdd} {t_read1+8*cycle+edge} 0 {t_reset1+4*cycle} 0
+ {t_reset1+4*cycle+edge} {vdd} {t_read2+8*cycle} {vdd} {t_read2+8*cycle+edge} 0)
vprecharge_b precharge_b 0 pwl(0 0 {t_read1+8*cycle} 0 {t_read1+8*cycle+edge} {vdd} {t_reset1+4*cycle} {vdd}
+ {t_reset1+4*cycle+edge} 0 {t_read2+8*cycle} 0 {t_read2+8*cycle+edge} {vdd})
xsample_n out sample adc vss sg13_hv_nmos w=4u l=0.45u
xsample_p out sample_b adc vdd sg13_hv_pmos w=8u l=0.45u
xprecharge_n vpre precharge adc vss sg13_hv_nmos w=4u l=0.45u
xprecharge_p vpre precharge_b adc vdd sg13_hv_pmos w=8u l=0.45u
cadc adc vss 5p

.control
set num_threads=1
save v(in) v(adc) v(xdut.hold) v(sample)
tran 5n $&t_stop 0 20n

* each read is taken where the ADC switch starts to open
let t_sampled1 = t_read1 + 33 * cycle
let t_sampled2 = t_read2 + 33 * cycle
meas tran peak1 max v(in) from=$&t_pulse1 to=$&t_read1
meas tran peak2 max v(in) from=$&t_pulse2 to=$&t_read2
meas tran adc1 find v(adc) at=$&t_sampled1
meas tran adc2 find v(adc) at=$&t_sampled2
meas tran hold1 find v(xdut.hold) at=$&t_sampled1
meas tran hold2 find v(xdut.hold) at=$&t_sampled2

let err_out_mv = 1e3 * (adc1 - peak1)
let err_hold_mv = 1e3 * (hold1 - peak1)
print peak1 err_out_mv err_hold_mv
let err_out_mv = 1e3 * (adc2 - peak2)
let err_hold_mv = 1e3 * (hold2 - peak2)
print peak2 err_out_mv err_hold_mv
rusage all
.endc
.end
