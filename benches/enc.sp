kispdh enc: charge gain from .tran and ENC from .noise, with the analog channel held armed
.include $ROOT/spice/kispdh.spice
.include $ROOT/benches/analog_armed.spice

* KLU breaks .noise, so this bench keeps the default sparse solver.
.options sparse

* DETECTOR, 10 FC IN 20 NS, THEN 100 FC
* The detector returns to vdd, as the channel's connection rule asks.
iq vdd in dc 0 ac 1 pwl(0 0 2u 0 2.001u 0.5u 2.020u 0.5u 2.021u 0 7u 0 7.001u 5u 7.020u 5u 7.021u 0)

.csparam cdet={cdet}

.control
set num_threads=1
save v(xa.shaper_out) v(in)
tran 2n 10u 0 2n
meas tran base find v(xa.shaper_out) at=1.95u
meas tran peak max v(xa.shaper_out) from=2u to=5u
meas tran tpeak max_at v(xa.shaper_out) from=2u to=5u
let charge_gain_mv_per_fc = 1e3*(peak - base)/10
let peaking_us = 1e6*(tpeak - 2.01u)

* CHARGE LOSS INTO THE SHAPER
* The charge that the detector still holds at the shaper peak never reached Cf. The 100 fC pulse keeps the
* input excursion well above the solver's tolerance.
meas tran in_base find v(in) at=6.95u
meas tran large_base find v(xa.shaper_out) at=6.95u
meas tran large_peak max v(xa.shaper_out) from=7u to=10u
meas tran large_tpeak max_at v(xa.shaper_out) from=7u to=10u
meas tran in_at_peak find v(in) at=large_tpeak
let csa_loss_pct = 100*cdet*(in_at_peak - in_base)/100f
set plot_tran = $curplot

* The peak must fall 0.5 to 2 us after the charge and exceed 1 mV/fC.
let shaped = 0
if tpeak > 2.5u
  if tpeak < 4u
    if charge_gain_mv_per_fc > 1
      if large_tpeak > 7.5u
        if large_tpeak < 9u
          let shaped = 1
        end
      end
    end
  end
end
if shaped = 0
  echo "Error: no shaped pulse; peaks at $&tpeak s and $&large_tpeak s with $&charge_gain_mv_per_fc mV/fC"
end

* The sequencer's switches are static while armed, so .noise of the armed channel is the estimate.
delete all
noise v(xa.shaper_out) iq dec 20 1 1g
setplot noise2
let charge_gain_mv_per_fc = {$plot_tran}.charge_gain_mv_per_fc
let peaking_us = {$plot_tran}.peaking_us
let csa_loss_pct = {$plot_tran}.csa_loss_pct
let enc_e = onoise_total/(charge_gain_mv_per_fc*1.602e-7)
print charge_gain_mv_per_fc
print peaking_us
print csa_loss_pct
print enc_e
rusage all
.endc
.end
