drawn core: trim resistance against the trim law
* ==============================================================================
* core.sp  R3 of the drawn core at codes 0, 15 and 31
* ==============================================================================

* default for runs by hand
.param vdd=1.8

* supply and bias
vsup    vdd  0  {vdd}
iref    vdd  vbn  1u
xmref   vbn  vbn  0  0  sky130_fd_pr__nfet_01v8  w=2  l=2  ad=0.58 as=0.58 pd=4.58 ps=4.58

* bridge drive and tap B
* 10 mV across R3 from a stiff source. Tap B is held at 0 V through the
* ammeter, so the ratio arm's current does not reach it.
vtop    top  0  0.01
vres    res  0  0

* trim lines through the decoder's output resistance
vth0    dth0  0  0
vth1    dth1  0  0
vth2    dth2  0  0
vth3    dth3  0  0
vth4    dth4  0  0
vth5    dth5  0  0
vth6    dth6  0  0
vb0     db0   0  0
vb1     db1   0  0
rth0    dth0  th0  1k
rth1    dth1  th1  1k
rth2    dth2  th2  1k
rth3    dth3  th3  1k
rth4    dth4  th4  1k
rth5    dth5  th5  1k
rth6    dth6  th6  1k
rb0     db0   b0   1k
rb1     db1   b1   1k

xcore   vdd 0 vbn top res th0 th1 th2 th3 th4 th5 th6 b0 b1 gil_p gil_n  nq_core

* Gilbert loads' next stage
rgilp   gil_p  vdd  1meg
rgiln   gil_n  vdd  1meg

.control
* code 0: every segment off
op
let r3_code0_ohm = 0.01 / i(vres)

* code 15: thermometer lines 0 to 2 and both binary lines
alter vth0 dc = $&vdd
alter vth1 dc = $&vdd
alter vth2 dc = $&vdd
alter vb0 dc = $&vdd
alter vb1 dc = $&vdd
op
let r3_code15_ohm = 0.01 / i(vres)

* code 31: every segment on
alter vth3 dc = $&vdd
alter vth4 dc = $&vdd
alter vth5 dc = $&vdd
alter vth6 dc = $&vdd
op
let r3_code31_ohm = 0.01 / i(vres)

* The trim law gives R3 / R3(15) = 77 / (62 + code).
let ratio_low = op1.r3_code0_ohm / op2.r3_code15_ohm
let ratio_high = r3_code31_ohm / op2.r3_code15_ohm
let law_error_low_pct = 100 * (ratio_low / (77 / 62) - 1)
let law_error_high_pct = 100 * (ratio_high / (77 / 93) - 1)
let law_error_pct = (abs(law_error_low_pct) + abs(law_error_high_pct) + abs(abs(law_error_low_pct) - abs(law_error_high_pct))) / 2
print op1.r3_code0_ohm op2.r3_code15_ohm r3_code31_ohm
print law_error_low_pct law_error_high_pct law_error_pct
.endc
.end
