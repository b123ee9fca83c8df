bias start-up after a supply ramp and after power-down release

* SUPPLIES
* vdd ramps from 0 over the first 10 us, the logic supply is already up
vdd vdd 0 pwl(0 0 10u {vdd})
vddd vddd 0 {vddd}
vlevel level 0 {vddd}

* BENCH CURRENT
ib 0 ibias dc 10u

* POWER-DOWN CONTROL
* pd is low through the ramp, asserted at 30 us and released at 40 us
vpd pd_src 0 pwl(0 0 30u 0 30.002u {vddd} 40u {vddd} 40.002u 0)
rpd pd_src pd_in 1k
xshift vdd vddd 0 pd_in pd pd_b level_up

* DEVICE UNDER TEST
xbias vdd 0 ibias pd pd_b ib_csa ib_shaper ib_pdh ib_comp vbase vbl bias

* BLOCK LOADS
* each output ends in an NMOS diode like the blocks' own, behind a 0 V probe
vprobe_csa ib_csa load_csa 0
vprobe_shaper ib_shaper load_shaper 0
vprobe_pdh ib_pdh load_pdh 0
vprobe_comp ib_comp load_comp 0
xload_csa load_csa load_csa 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xload_shaper load_shaper load_shaper 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xload_pdh load_pdh load_pdh 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xload_comp load_comp load_comp 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
cwire_csa ib_csa 0 20f
cwire_shaper ib_shaper 0 20f
cwire_pdh ib_pdh 0 20f
cwire_comp ib_comp 0 20f
cwire_base vbase 0 20f
cwire_bl vbl 0 20f

* The trapezoidal rule rings on the probe currents here, so Gear is used.
.options method=gear reltol=1e-4
.tran 10n 60u

.control
set num_threads=1
save i(vprobe_csa) i(vprobe_shaper) i(vprobe_pdh) i(vprobe_comp) v(vbase) v(vbl) v(pd_in) v(level)
run

let i_csa = i(vprobe_csa)
let i_shaper = i(vprobe_shaper)
let i_pdh = i(vprobe_pdh)
let i_comp = i(vprobe_comp)
let v_base = v(vbase)
let v_bl = v(vbl)
let half = v(level)[0] / 2

* A failed meas keeps the value it had, so every event time starts at -1 and is checked.
let missing = 0
let t_assert = -1
let t_release = -1
meas tran t_assert when v(pd_in)=$&half rise=1
meas tran t_release when v(pd_in)=$&half fall=1
if t_assert < 0 | t_release < 0
  let missing = missing + 1
end

* SUPPLY RAMP
* a signal already inside the 5% band when the ramp ends counts as settled at 0
let settle_ramp = 0
foreach sig i_csa i_shaper i_pdh i_comp v_base v_bl
  meas tran final_$sig find $sig at=29.5u
  let err_$sig = abs($sig / final_$sig - 1)
  let ramp_$sig = -1
  meas tran ramp_$sig when err_$sig=0.05 cross=last from=0 to=29.5u
  if ramp_$sig < 0
    echo ERROR: $sig never enters its 5% band after the supply ramp
    let missing = missing + 1
  end
  let settle_ramp = max(settle_ramp, ramp_$sig - 10u)
end

* POWER-DOWN RELEASE
let settle_release = 0
foreach sig i_csa i_shaper i_pdh i_comp v_base v_bl
  meas tran final_$sig find $sig at=59.5u
  let err_$sig = abs($sig / final_$sig - 1)
  let release_$sig = -1
  meas tran release_$sig when err_$sig=0.05 cross=last from=$&t_release to=59.5u
  if release_$sig < 0
    echo ERROR: $sig is not powered down or never returns to its 5% band
    let missing = missing + 1
  end
  let settle_release = max(settle_release, release_$sig - t_release)
end

if missing > 0
  echo ERROR: $&missing events missing, no figure printed
else
  let settle_ramp_us = settle_ramp * 1e6
  let settle_release_us = settle_release * 1e6
  let settle_us = max(settle_ramp_us, settle_release_us)
  print settle_ramp_us settle_release_us settle_us
end
rusage all
.endc
.end
