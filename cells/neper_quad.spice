* ==============================================================================
* neper_quad.spice  top level of the discriminator macro
* ==============================================================================

.subckt neper_quad vdd vss iref if_in res code0 code1 code2 code3 code4 audio audio_ref

xbias    vdd vss iref vbn_lim vbn                            nq_bias
xlim     vdd vss if_in vbn_lim lim_p lim_n                   nq_limiter
xfol     vdd vss lim_p vbn top                               nq_follower
xbridge  vss top tapa res lo_p lo_n rf_p rf_n                nq_bridge
xtrim    vss top res th0 th1 th2 th3 th4 th5 th6 b0 b1       nq_trim
xdec     code0 code1 code2 code3 code4 th0 th1 th2 th3 th4 th5 th6 b0 b1 vdd vss  nq_trim_decode
xlo      vdd vss lo_p lo_n vbn lo_qp lo_qn                   nq_portamp
xrf      vdd vss rf_p rf_n vbn rf_qp rf_qn                   nq_portamp
xgil     vdd vss lo_qp lo_qn rf_qp rf_qn vbn gil_p gil_n     nq_gilbert
xbuf     vdd vss gil_p gil_n vbn audio audio_ref             nq_buffer

.ends neper_quad
