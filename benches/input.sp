limiter input impedance at the IF
* ==============================================================================
* input.sp  input impedance of if_in at 10.7 MHz
* ==============================================================================

.include "../cells/nq_bias.spice"
.include "../cells/nq_limiter.spice"
.include "../cells/nq_follower.spice"

* supply and bias
vsup    vdd  0  {vdd}
iref    vdd  iref  1u
xbias   vdd 0 iref vbn_lim vbn  nq_bias

* limiter with the follower as its load, driven by a test source
vin     if_in  0  dc 0  ac 1
xlim    vdd 0 if_in vbn_lim lim_p lim_n  nq_limiter
xfol    vdd 0 lim_p lim_n vbn top  nq_follower
ctop    top  0  10p

.control
ac lin 1 10.7meg 10.7meg
let zin = -1 / i(vin)
let zin_kohm = mag(zin) / 1k
let zin_deg = 180 / pi * cph(zin)
let cin_pf = -1e12 / (2 * pi * 10.7e6 * imag(zin) * (1 + (real(zin) / imag(zin))^2))
let rin_kohm = (real(zin) * (1 + (imag(zin) / real(zin))^2)) / 1k
print zin_kohm zin_deg rin_kohm cin_pf
.endc
.end
