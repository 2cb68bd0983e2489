limiter output level over the input range
* ==============================================================================
* limiter_levels.sp  limiter output against input level
* ==============================================================================

.include "../cells/nq_bias.spice"
.include "../cells/nq_limiter.spice"
.include "../cells/nq_follower.spice"
.include "models/bvd_resonator.spice"

.param amp_uv=100000

* supply and bias
vsup    vdd  0  {vdd}
iref    vdd  iref  1u
xbias   vdd 0 iref vbn_lim vbn  nq_bias

* source
vif     src  0  sin(0 {amp_uv*1e-6} 10.7meg)
rsrc    src  if_in  1k

* limiter and its load, as in limiter.sp
xlim    vdd 0 if_in vbn_lim lim_p lim_n  nq_limiter
xfol    vdd 0 lim_p lim_n vbn top  nq_follower
xcore   vdd 0 vbn top res hi hi hi lo lo lo lo hi hi gil_p gil_n  nq_core
xres    res 0 bvd_resonator
rhi     vdd hi 1k
rlo     lo  0  1k
rgilp   gil_p  vdd  1meg
rgiln   gil_n  vdd  1meg

.save v(lim_p) v(lim_n)

.control
* peak fundamental over the last 20 periods, one run for each level in uV
foreach microvolts 500 700 1000 1500 2000 3000 5000 7000 10000 20000 50000 100000
  alterparam amp_uv=$microvolts
  reset
  tran 0.5n 4u 0 0.5n
  let out = v(lim_p) - v(lim_n)
  let inphase = out * cos(2 * pi * 10.7e6 * time)
  let quadrature = out * sin(2 * pi * 10.7e6 * time)
  meas tran part_i integ inphase from=2.13084e-6 to=4e-6
  meas tran part_q integ quadrature from=2.13084e-6 to=4e-6
  let level = 1e3 * 2 / 1.86916e-6 * sqrt(part_i^2 + part_q^2)
  echo out_{$microvolts}uv_mv = $&level
end
.endc
.end
