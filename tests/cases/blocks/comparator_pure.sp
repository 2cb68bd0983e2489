* neper-quad phase comparator block, phase staircase
* tt
.temp 27
.param vdd=1.8
.include "cells.spice"

vsup   vdd  0  {vdd}
iref   vdd  iref  1u
xbias  vdd 0 iref vbn_lim vbn  nq_bias
vphase phase 0 pwl(0 0.314159265 3e-06 0.314159265 3.05e-06 0.523598776 4.5e-06 0.523598776 4.55e-06 0.733038286 6e-06 0.733038286 6.05e-06 0.942477796 7.5e-06 0.942477796 7.55e-06 1.15191731 9e-06 1.15191731 9.05e-06 1.36135682 1.05e-05 1.36135682 1.055e-05 1.57079633 1.2e-05 1.57079633 1.205e-05 1.78023584 1.35e-05 1.78023584 1.355e-05 1.98967535 1.5e-05 1.98967535 1.505e-05 2.19911486 1.65e-05 2.19911486 1.655e-05 2.40855437 1.8e-05 2.40855437 1.805e-05 2.61799388 1.95e-05 2.61799388 1.955e-05 2.82743339 2.1e-05 2.82743339 2.105e-05 1.98967535 2.25e-05 1.98967535 2.255e-05 1.57079633 2.4e-05 1.57079633 2.405e-05 1.15191731)
vscale size  0 pwl(0 1 3e-06 1 3.05e-06 1 4.5e-06 1 4.55e-06 1 6e-06 1 6.05e-06 1 7.5e-06 1 7.55e-06 1 9e-06 1 9.05e-06 1 1.05e-05 1 1.055e-05 1 1.2e-05 1 1.205e-05 1 1.35e-05 1 1.355e-05 1 1.5e-05 1 1.505e-05 1 1.65e-05 1 1.655e-05 1 1.8e-05 1 1.805e-05 1 1.95e-05 1 1.955e-05 1 2.1e-05 1 2.105e-05 0.7 2.25e-05 0.7 2.255e-05 0.7 2.4e-05 0.7 2.405e-05 0.7)
btop   stop  0  v = 0.0145*v(size)*sin(67230082.79*time)
bres   sres  0  v = 0.00725*v(size)*(sin(67230082.79*time) + sin(67230082.79*time + v(phase)))
rtop   stop  top  100
rres   sres  res  100
vline_th0  drv_th0  0  1.8
rline_th0  drv_th0  th0  1k
vline_th1  drv_th1  0  1.8
rline_th1  drv_th1  th1  1k
vline_th2  drv_th2  0  1.8
rline_th2  drv_th2  th2  1k
vline_th3  drv_th3  0  0
rline_th3  drv_th3  th3  1k
vline_th4  drv_th4  0  0
rline_th4  drv_th4  th4  1k
vline_th5  drv_th5  0  0
rline_th5  drv_th5  th5  1k
vline_th6  drv_th6  0  0
rline_th6  drv_th6  th6  1k
vline_b0  drv_b0  0  1.8
rline_b0  drv_b0  b0  1k
vline_b1  drv_b1  0  1.8
rline_b1  drv_b1  b1  1k
xcore  vdd 0 vbn top res th0 th1 th2 th3 th4 th5 th6 b0 b1 gil_p gil_n  nq_core
xbuf   vdd 0 gil_p gil_n vbn audio audio_ref  nq_buffer
cload  audio 0 10p
rload  audio audio_ref 1meg
cref   audio_ref 0 10p
.save v(xcore.lo_p) v(xcore.lo_n) v(xcore.rf_p) v(xcore.rf_n) v(xcore.lo_qp) v(xcore.lo_qn) v(xcore.rf_qp) v(xcore.rf_qn) v(gil_p) v(gil_n) v(audio) v(audio_ref)
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
tran 1e-09 2.55e-05 0 1e-09
let gilbert_cm = (v(gil_p)[0] + v(gil_n)[0]) / 2
print gilbert_cm
let lo_in = v(xcore.lo_p) - v(xcore.lo_n)
let rf_in = v(xcore.rf_p) - v(xcore.rf_n)
let lo_out = v(xcore.lo_qp) - v(xcore.lo_qn)
let rf_out = v(xcore.rf_qp) - v(xcore.rf_qn)
let gilbert = v(gil_p) - v(gil_n)
let audio_out = v(audio) - v(audio_ref)
wrdata comparator.txt lo_in rf_in lo_out rf_out gilbert audio_out
.endc
.end
