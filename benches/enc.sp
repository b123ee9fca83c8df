kispdh enc: CSA and shaper with a 10 pF detector, charge gain from .tran and ENC from .noise

* SUPPLIES AND BIAS
vvdd vdd 0 {vdd}
ibias_csa 0 ibias_csa 5u
ibias_shaper 0 ibias_shaper 5u
vvbase vbase_src 0 0.25
rvbase vbase_src vbase 50k
cvbase vbase 0 10p

* CONTROLS, ARMED STATE
vrst rst_src 0 0
rrst rst_src rst 1k
vrst_b rst_b_src 0 {vdd}
rrst_b rst_b_src rst_b 1k
vbl bl_src 0 0
rbl bl_src bl 1k
vbl_b bl_b_src 0 {vdd}
rbl_b bl_b_src bl_b 1k
vpd pd_src 0 0
rpd pd_src pd 1k
vpd_b pd_b_src 0 {vdd}
rpd_b pd_b_src pd_b 1k
vinj inj_src 0 0
rinj inj_src inj 1k
vinj_b inj_b_src 0 {vdd}
rinj_b inj_b_src inj_b 1k
vvtest vtest_src 0 2.0
rvtest vtest_src vtest 1k

* DETECTOR, 10 fC IN 20 NS
cdet in 0 10p
iq 0 in dc 0 ac 1 pwl(0 0 2u 0 2.001u 0.5u 2.020u 0.5u 2.021u 0)

* CHANNEL FRONT END
xinjector vdd 0 vtest inj inj_b in injector
xcsa vdd 0 in cout rst rst_b pd pd_b ibias_csa csa
xshaper vdd 0 cout out vbase bl bl_b pd pd_b ibias_shaper shaper
cwire_in in 0 20f
cwire_cout cout 0 20f
cwire_out out 0 20f
cpdh out 0 0.3p

* The CSA input is held only by its GOhm feedback device, and gmin stepping alone can lose
* the operating point there, so the nodes behind GOhm paths start near their quiescent levels.
.nodeset v(in)={vdd-0.6} v(cout)={vdd-0.6} v(xcsa.va)={vdd-0.6} v(xcsa.vrf)={vdd-1.65} v(xcsa.vbnf)=1.15
+ v(xcsa.flt1)=1.15 v(xcsa.flt2)=1.15 v(xcsa.flt3)=1.15 v(xcsa.flt4)=1.15
+ v(xcsa.rf1)={vdd-0.6} v(xcsa.rf2)={vdd-0.6} v(xcsa.rf3)={vdd-0.6} v(xcsa.rf4)={vdd-0.6} v(xcsa.rf5)={vdd-0.6} v(xcsa.rf6)={vdd-0.6} v(xcsa.rf7)={vdd-0.6} v(xcsa.rf8)={vdd-0.6} v(xcsa.rf9)={vdd-0.6} v(xcsa.rf10)={vdd-0.6} v(xcsa.rf11)={vdd-0.6}
.options method=gear reltol=1e-4 noopiter

.control
set num_threads=1
save v(out)
tran 2n 5u 0 2n
meas tran base find v(out) at=1.95u
meas tran peak max v(out) from=2u to=5u
meas tran tpeak max_at v(out) from=2u to=5u
let charge_gain_mv_per_fc = 1e3*(peak - base)/10
set plot_tran = $curplot

* The peak must fall 0.5 to 2 us after the charge and exceed 1 mV/fC, otherwise no figure is printed.
if tpeak > 2.5u
  if tpeak < 4u
    if charge_gain_mv_per_fc > 1
      delete all
      noise v(out) iq dec 20 1 1g
      setplot noise2
      let charge_gain_mv_per_fc = {$plot_tran}.charge_gain_mv_per_fc
      let enc_e = onoise_total/(charge_gain_mv_per_fc*1.602e-7)
      print charge_gain_mv_per_fc
      print enc_e
    end
  end
end
.endc
.end
