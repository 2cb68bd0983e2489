* ==============================================================================
* core.spice  a core with one coupling at each port input, as extracted
* ==============================================================================

.subckt nq_bias vdd vss iref vbn_lim vbn
X1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
.ends nq_bias

.subckt nq_core vdd vss vbn top res gil_p gil_n
X0 nq_portamp_1/li_1764_18062# vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X157 nq_portamp_0/li_2864_5487# lo_p vss sky130_fd_pr__res_high_po_0p35 l=21
X159 nq_portamp_0/m1_4493_1038# lo_p nq_portamp_0/m2_10523_5743# vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=2
X299 top lo_p sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X300 tapa lo_n sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X301 tapa rf_n sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X302 res rf_p sky130_fd_pr__cap_mim_m3_1 l=22 w=22
C27 lo_p nq_portamp_0/m2_10523_5743# 0.43624f
C15 rf_p rf_n 2.89192f
.ends nq_core
