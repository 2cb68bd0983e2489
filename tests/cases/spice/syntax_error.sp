resistor divider with a garbled element
* ==============================================================================
* syntax_error.sp  r1 carries a parameter no resistor has
* ==============================================================================

v1 in  0 dc 1.8
r1 in  out 2k nonsense=3
r2 out 0   1k

.tran 1n 1u
.meas tran vout find v(out) at=0.5u
.end
