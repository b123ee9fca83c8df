.subckt kispdh_mcu vdd vss clk valid out adc vpre read_done
.model mcu_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=0.1n fall_delay=0.1n)
.model mcu_switch dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
.model mcu_pin dac_bridge(out_low=0 out_high={vddd} t_rise=2n t_fall=2n)
.model mcu_flop d_dff(clk_delay=0.2n set_delay=0.2n reset_delay=0.2n rise_delay=0.2n fall_delay=0.2n)
.model mcu_and d_and(rise_delay=0.2n fall_delay=0.2n)
.model mcu_inv d_inverter(rise_delay=0.2n fall_delay=0.2n)
ain [clk valid] [d_clk d_valid] mcu_in

* DELAY LINE
* One ngspice run holds one Icarus instance, which the sequencer takes, so the microcontroller is a line of
* XSPICE flip-flops: tapN is valid delayed by N cycles.
adelay1 d_valid d_clk null null tap1 null mcu_flop
adelay2 tap1 d_clk null null tap2 null mcu_flop
adelay3 tap2 d_clk null null tap3 null mcu_flop
adelay4 tap3 d_clk null null tap4 null mcu_flop
adelay5 tap4 d_clk null null tap5 null mcu_flop
adelay6 tap5 d_clk null null tap6 null mcu_flop
adelay7 tap6 d_clk null null tap7 null mcu_flop
adelay8 tap7 d_clk null null tap8 null mcu_flop
adelay9 tap8 d_clk null null tap9 null mcu_flop
adelay10 tap9 d_clk null null tap10 null mcu_flop
adelay11 tap10 d_clk null null tap11 null mcu_flop
adelay12 tap11 d_clk null null tap12 null mcu_flop
adelay13 tap12 d_clk null null tap13 null mcu_flop
adelay14 tap13 d_clk null null tap14 null mcu_flop
adelay15 tap14 d_clk null null tap15 null mcu_flop
adelay16 tap15 d_clk null null tap16 null mcu_flop
adelay17 tap16 d_clk null null tap17 null mcu_flop
adelay18 tap17 d_clk null null tap18 null mcu_flop
adelay19 tap18 d_clk null null tap19 null mcu_flop
adelay20 tap19 d_clk null null tap20 null mcu_flop
adelay21 tap20 d_clk null null tap21 null mcu_flop
adelay22 tap21 d_clk null null tap22 null mcu_flop
adelay23 tap22 d_clk null null tap23 null mcu_flop
adelay24 tap23 d_clk null null tap24 null mcu_flop
adelay25 tap24 d_clk null null tap25 null mcu_flop
adelay26 tap25 d_clk null null tap26 null mcu_flop
adelay27 tap26 d_clk null null tap27 null mcu_flop
adelay28 tap27 d_clk null null tap28 null mcu_flop
adelay29 tap28 d_clk null null tap29 null mcu_flop
adelay30 tap29 d_clk null null tap30 null mcu_flop
adelay31 tap30 d_clk null null tap31 null mcu_flop
adelay32 tap31 d_clk null null tap32 null mcu_flop

* SAMPLE AND HANDSHAKE
* valid rises 4 cycles into READ, so tap5 is 0.56 us and tap29 is 2.06 us into READ
ainv4 tap4 d_precharge mcu_inv
ainv29 tap29 not_tap29 mcu_inv
ainv32 tap32 not_tap32 mcu_inv
asample [tap5 not_tap29] d_sample mcu_and
adone [tap30 not_tap32] d_done mcu_and
ainv_sample d_sample d_sample_b mcu_inv
ainv_precharge d_precharge d_precharge_b mcu_inv
aswitch [d_sample d_sample_b d_precharge d_precharge_b] [sample sample_b precharge precharge_b] mcu_switch
adone_pin [d_done] [done_drive] mcu_pin
rdone done_drive read_done 100

* ADC SAMPLING CAPACITOR
xsample_n out sample adc vss sg13_hv_nmos w=4u l=0.45u
xsample_p out sample_b adc vdd sg13_hv_pmos w=8u l=0.45u
xprecharge_n vpre precharge adc vss sg13_hv_nmos w=4u l=0.45u
xprecharge_p vpre precharge_b adc vdd sg13_hv_pmos w=8u l=0.45u
cadc adc vss 5p
.ends kispdh_mcu
