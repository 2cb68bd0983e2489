oscillating divider run far longer than its time-out
* ==============================================================================
* long_run.sp  10 MHz source over 1 s at a 1 ns step
* ==============================================================================

v1 in  0 sin(0.9 0.9 10meg)
r1 in  out 2k
r2 out 0   1k
c1 out 0   1p

.tran 1n 1 0 1n
.meas tran vout find v(out) at=0.5
.end
