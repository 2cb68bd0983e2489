whole-macro supply current
* ==============================================================================
* supply.sp  supply current of the whole macro at 10 mV
* ==============================================================================

.include "../cells/neper_quad.spice"
.include "models/bvd_resonator.spice"

* supply and bias
vsup    vdd  0  {vdd}
iref    vdd  iref  1u

* IF source
vif     src  0  sin(0 10m 10.7meg)
rsrc    src  if_in  1k

* code 15 through the pins' series resistance
vhi     chi  0  {vdd}
rc0     chi  code0  1k
rc1     chi  code1  1k
rc2     chi  code2  1k
rc3     chi  code3  1k
rc4     code4  0  1k

xdut    vdd 0 iref if_in res code0 code1 code2 code3 code4 audio audio_ref  neper_quad
xres    res 0 bvd_resonator
cload   audio 0 10p
rload   audio audio_ref 1meg
cref    audio_ref 0 10p

.save i(vsup)

.control
tran 0.5n 4u 0 0.5n
let isup = -i(vsup)
meas tran idd avg isup from=2.13084e-6 to=4e-6
let idd_ua = 1e6 * idd
print idd_ua
.endc
.end
