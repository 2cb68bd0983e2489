whole-macro quiet input through a real supply
* ==============================================================================
* quiet.sp  self-oscillation check with the input terminated
* ==============================================================================

.include "../cells/neper_quad.spice"
.include "models/bvd_resonator.spice"

* board supply and return
* 5 Ohm and 2 nH in each of vdd and vss, the largest that the macro allows,
* stand for the grid, bumps and package up to the board's decoupling. The IF
* source and the resonator return to the board ground, so the chip's vss
* bounce appears at the limiter input.
vsup    vbrd  0  {vdd}
rvdd    vbrd  vdd_l  5
lvdd    vdd_l  vdd  2n
rvss    vss  vss_l  5
lvss    vss_l  0  2n
iref    vdd  iref  1u

* terminated input, kicked by a 10 uV step
* The kick stays in the chain's linear range, where a stable chain rings down
* in a few microseconds. A 1 mV kick drove every stage into limiting, and
* the coupling capacitors then took 9 us to recover at the slow corner. With
* mismatch the start-up itself leaves up to 0.9 mV at 3 to 5 us, so the
* output is read from 6 to 8 us.
vkick   src  0  pwl(0 0 0.5u 0 0.502u 10u)
rsrc    src  if_in  1k

vhi     chi  vss  {vdd}
rc0     chi  code0  1k
rc1     chi  code1  1k
rc2     chi  code2  1k
rc3     chi  code3  1k
rc4     code4  vss  1k

xdut    vdd vss iref if_in res code0 code1 code2 code3 code4 audio audio_ref  neper_quad
xres    res 0 bvd_resonator
cload   audio 0 10p
rload   audio audio_ref 1meg
cref    audio_ref 0 10p

.save v(xdut.lim_p) v(xdut.lim_n)

.control
tran 0.5n 8u 0 0.5n
let out = v(xdut.lim_p) - v(xdut.lim_n)
meas tran out_max max out from=6u to=8u
meas tran out_min min out from=6u to=8u
let quiet_mv = 500 * (out_max - out_min)
print quiet_mv
.endc
.end
