resistor divider measured past the end of the run
* ==============================================================================
* late_window.sp  vlate asks for 2 us of a 1 us run
* ==============================================================================

v1 in  0 dc 1.8
r1 in  out 2k
r2 out 0   1k

.tran 1n 1u
.meas tran vout  find v(out) at=0.5u
.meas tran vlate find v(out) at=2u
.end
