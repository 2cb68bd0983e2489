resistor divider for the runner
* ==============================================================================
* divider.sp  2k over 1k from 1.8 V, out settles at 0.600 V
* ==============================================================================

v1 in  0 dc 1.8
r1 in  out 2k
r2 out 0   1k

.tran 1n 1u
.meas tran vout find v(out) at=0.5u
.meas tran iin  find i(v1)  at=0.5u
.end
