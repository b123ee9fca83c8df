kispdh enc: charge gain from .tran and ENC from .noise, with the analog channel held armed
.include $ROOT/spice/kispdh.spice
.include $ROOT/benches/analog_armed.spice

* KLU breaks .noise, so this bench keeps the default sparse solver.
.options sparse

* DETECTOR, 10 FC IN 20 NS
iq 0 in dc 0 ac 1 pwl(0 0 2u 0 2.001u 0.5u 2.020u 0.5u 2.021u 0)

.control
set num_threads=1
save v(xa.shaper_out)
tran 2n 5u 0 2n
meas tran base find v(xa.shaper_out) at=1.95u
meas tran peak max v(xa.shaper_out) from=2u to=5u
meas tran tpeak max_at v(xa.shaper_out) from=2u to=5u
let charge_gain_mv_per_fc = 1e3*(peak - base)/10
set plot_tran = $curplot

* The peak must fall 0.5 to 2 us after the charge and exceed 1 mV/fC.
let shaped = 0
if tpeak > 2.5u
  if tpeak < 4u
    if charge_gain_mv_per_fc > 1
      let shaped = 1
    end
  end
end
if shaped = 0
  echo "Error: no shaped pulse; peak at $&tpeak s with $&charge_gain_mv_per_fc mV/fC"
end

* The sequencer's switches are static while armed, so .noise of the armed channel is the estimate.
delete all
noise v(xa.shaper_out) iq dec 20 1 1g
setplot noise2
let charge_gain_mv_per_fc = {$plot_tran}.charge_gain_mv_per_fc
let enc_e = onoise_total/(charge_gain_mv_per_fc*1.602e-7)
print charge_gain_mv_per_fc
print enc_e
rusage all
.endc
.end
