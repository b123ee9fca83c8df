.subckt kispdh_analog vdd vss vddd in ibias vtest out pd csa_rst bl s1 s2 s3 s4 s5 s6 inj peak

* LEVEL SHIFTERS
xup_pd vdd vddd vss pd pd_h pd_hb level_up
xup_rst vdd vddd vss csa_rst rst_h rst_hb level_up
xup_bl vdd vddd vss bl bl_h bl_hb level_up
xup_s1 vdd vddd vss s1 s1_h s1_hb level_up
xup_s2 vdd vddd vss s2 s2_h s2_hb level_up
xup_s3 vdd vddd vss s3 s3_h s3_hb level_up
xup_s4 vdd vddd vss s4 s4_h s4_hb level_up
xup_s5 vdd vddd vss s5 s5_h s5_hb level_up
xup_s6 vdd vddd vss s6 s6_h s6_hb level_up
xup_inj vdd vddd vss inj inj_h inj_hb level_up
xdown vdd vddd vss found peak level_down

* BIAS
xbias vdd vss ibias pd_h pd_hb ib_csa ib_shaper ib_pdh ib_comp vbase vbl bias

* SIGNAL PATH
xinj vdd vss vtest inj_h inj_hb in injector
xcsa vdd vss in csa_out rst_h rst_hb pd_h pd_hb ib_csa csa
xshaper vdd vss csa_out shaper_out vbase bl_h bl_hb pd_h pd_hb ib_shaper shaper
xpdh vdd vss shaper_out out vg vbl s1_h s1_hb s2_h s2_hb s3_h s3_hb s4_h s4_hb s5_h s5_hb s6_h s6_hb
+ pd_h pd_hb ib_pdh pdh_core
xcomp vdd vss vg found pd_h pd_hb ib_comp peak_comparator

* WIRE LOADS BETWEEN CELLS
xw_in in vss cparasitic c=20f
xw_csa csa_out vss cparasitic c=20f
xw_shaper shaper_out vss cparasitic c=20f
xw_out out vss cparasitic c=20f
xw_vg vg vss cparasitic c=20f
xw_found found vss cparasitic c=20f
xw_vbase vbase vss cparasitic c=20f
xw_vbl vbl vss cparasitic c=20f
xw_ib1 ib_csa vss cparasitic c=20f
xw_ib2 ib_shaper vss cparasitic c=20f
xw_ib3 ib_pdh vss cparasitic c=20f
xw_ib4 ib_comp vss cparasitic c=20f
xw_pd1 pd_h vss cparasitic c=20f
xw_pd2 pd_hb vss cparasitic c=20f
xw_rst1 rst_h vss cparasitic c=20f
xw_rst2 rst_hb vss cparasitic c=20f
xw_bl1 bl_h vss cparasitic c=20f
xw_bl2 bl_hb vss cparasitic c=20f
xw_s11 s1_h vss cparasitic c=20f
xw_s12 s1_hb vss cparasitic c=20f
xw_s21 s2_h vss cparasitic c=20f
xw_s22 s2_hb vss cparasitic c=20f
xw_s31 s3_h vss cparasitic c=20f
xw_s32 s3_hb vss cparasitic c=20f
xw_s41 s4_h vss cparasitic c=20f
xw_s42 s4_hb vss cparasitic c=20f
xw_s51 s5_h vss cparasitic c=20f
xw_s52 s5_hb vss cparasitic c=20f
xw_s61 s6_h vss cparasitic c=20f
xw_s62 s6_hb vss cparasitic c=20f
xw_inj1 inj_h vss cparasitic c=20f
xw_inj2 inj_hb vss cparasitic c=20f
.ends kispdh_analog

.subckt kispdh vdd vss vddd in ibias vtest out clk rst_n enable test read_done ready valid timeout
xanalog vdd vss vddd in ibias vtest out pd csa_rst bl s1 s2 s3 s4 s5 s6 inj peak kispdh_analog

* SEQUENCER
* The bridges stand for the standard cells at the sequencer's pins, with their edges into a small load. The
* input bridges have one threshold, because a level between two thresholds reaches Icarus as x, and 0 to x to 1
* clocks a flip-flop twice.
.model seq_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=0.1n fall_delay=0.1n)
.model seq_out dac_bridge(out_low=0 out_high={vddd} t_rise=0.3n t_fall=0.3n)
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/kispdh_sequencer.vvp"]
ain [clk rst_n enable test read_done peak] [d_clk d_rst_n d_enable d_test d_read_done d_peak] seq_in
aseq [d_clk d_rst_n d_enable d_test d_read_done d_peak]
+ [d_ready d_valid d_timeout d_pd d_csa_rst d_bl d_s1 d_s2 d_s3 d_s4 d_s5 d_s6 d_inj] seq
aout [d_ready d_valid d_timeout d_pd d_csa_rst d_bl d_s1 d_s2 d_s3 d_s4 d_s5 d_s6 d_inj]
+ [ready valid timeout pd csa_rst bl s1 s2 s3 s4 s5 s6 inj] seq_out

* PIN LOADS
xw_clk clk vss cparasitic c=20f
xw_rst_n rst_n vss cparasitic c=20f
xw_enable enable vss cparasitic c=20f
xw_test test vss cparasitic c=20f
xw_done read_done vss cparasitic c=20f
.ends kispdh
