* ==============================================================================
* nq_trim_decode.spice  trim decoder, RTL in Icarus under d_cosim
* ==============================================================================

.subckt nq_trim_decode code0 code1 code2 code3 code4 th0 th1 th2 th3 th4 th5 th6 b0 b1 vdd vss

* code pins to logic
aadc     [code4 code3 code2 code1 code0] [c4 c3 c2 c1 c0]      nq_decode_in

* decoder RTL
* The path is the project's. make decoder writes a copy of this cell with
* the path made absolute, because every run has a folder of its own.
adecode  [c4 c3 c2 c1 c0] [qb1 qb0 qt6 qt5 qt4 qt3 qt2 qt1 qt0] null  nq_decode_rtl

* output stages
* Each line leaves through 1 kOhm, about the output resistance of a small
* kit buffer, into its wire load and the switch gates.
adac     [qb1 qb0 qt6 qt5 qt4 qt3 qt2 qt1 qt0] [db1 db0 dt6 dt5 dt4 dt3 dt2 dt1 dt0]  nq_decode_out
rb1      db1  b1   1k
rb0      db0  b0   1k
rt6      dt6  th6  1k
rt5      dt5  th5  1k
rt4      dt4  th4  1k
rt3      dt3  th3  1k
rt2      dt2  th2  1k
rt1      dt1  th1  1k
rt0      dt0  th0  1k

.model nq_decode_in   adc_bridge(in_low = {0.3 * vdd} in_high = {0.7 * vdd})
.model nq_decode_rtl  d_cosim(simulation = "ivlng" sim_args = ["build/decoder/nq_trim_decode.vvp"])
.model nq_decode_out  dac_bridge(out_low = 0 out_high = {vdd} t_rise = 0.2n t_fall = 0.2n)

.ends nq_trim_decode
