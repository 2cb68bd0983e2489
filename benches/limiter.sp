limiter output level against input level
* ==============================================================================
* limiter.sp  limiter compression with its real load
* ==============================================================================

.include "../cells/nq_bias.spice"
.include "../cells/nq_limiter.spice"
.include "../cells/nq_follower.spice"
.include "models/bvd_resonator.spice"

.param amp=100m

* supply and bias
vsup    vdd  0  {vdd}
iref    vdd  iref  1u
xbias   vdd 0 iref vbn_lim vbn  nq_bias

* source
vif     src  0  sin(0 {amp} 10.7meg)
rsrc    src  if_in  1k

* limiter and its load
* The follower drives the drawn core, whose trim lines hold code 15, the
* nominal balance, through the decoder's output resistance.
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
* one run for each input level
alterparam amp=100m
reset
tran 0.5n 4u 0 0.5n
let out = v(lim_p) - v(lim_n)
let inphase = out * cos(2 * pi * 10.7e6 * time)
let quadrature = out * sin(2 * pi * 10.7e6 * time)
meas tran large_i integ inphase from=2.13084e-6 to=4e-6
meas tran large_q integ quadrature from=2.13084e-6 to=4e-6
let large = 2 / 1.86916e-6 * sqrt(large_i^2 + large_q^2)

alterparam amp=2m
reset
tran 0.5n 4u 0 0.5n
let out = v(lim_p) - v(lim_n)
let inphase = out * cos(2 * pi * 10.7e6 * time)
let quadrature = out * sin(2 * pi * 10.7e6 * time)
meas tran small_i integ inphase from=2.13084e-6 to=4e-6
meas tran small_q integ quadrature from=2.13084e-6 to=4e-6
let small = 2 / 1.86916e-6 * sqrt(small_i^2 + small_q^2)

alterparam amp=1m
reset
tran 0.5n 4u 0 0.5n
let out = v(lim_p) - v(lim_n)
let inphase = out * cos(2 * pi * 10.7e6 * time)
let quadrature = out * sin(2 * pi * 10.7e6 * time)
meas tran least_i integ inphase from=2.13084e-6 to=4e-6
meas tran least_q integ quadrature from=2.13084e-6 to=4e-6
let least = 2 / 1.86916e-6 * sqrt(least_i^2 + least_q^2)

* levels against the 100 mV one
let level_100mv_mv = 1e3 * tran1.large
let level_2mv_db = 20 * log10(tran2.small / tran1.large)
let level_1mv_db = 20 * log10(least / tran1.large)
print level_100mv_mv level_2mv_db level_1mv_db
.endc
.end
