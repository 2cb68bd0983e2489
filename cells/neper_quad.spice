* ==============================================================================
* neper_quad.spice  top level of the discriminator macro
* ==============================================================================

.subckt neper_quad vdd vss iref if_in res code0 code1 code2 code3 code4 audio audio_ref

xbias    vdd vss iref vbn_lim vbn                            nq_bias
xlim     vdd vss if_in vbn_lim lim_p lim_n                   nq_limiter
xfol     vdd vss lim_p lim_n vbn top                         nq_follower
xcore    vdd vss vbn top res th0 th1 th2 th3 th4 th5 th6 b0 b1 gil_p gil_n  nq_core
xdec     code0 code1 code2 code3 code4 th0 th1 th2 th3 th4 th5 th6 b0 b1 vdd vss  nq_trim_decode
xbuf     vdd vss gil_p gil_n vbn audio audio_ref             nq_buffer

* wire loads
* Estimated from each net's planned route on met1, about 0.09 fF/um for a
* 0.3 um wire (25.8 aF/um2 of area and 40.6 aF/um of each edge to the
* substrate), rounded up to whole femtofarads.
cwvbnlim  vbn_lim    vss  27f  $ limiter tail line, 300 um
cwvbn     vbn        vss  45f  $ follower, core and buffer, 500 um
cwlimp    lim_p      vss  7f   $ limiter to follower, 80 um each
cwlimn    lim_n      vss  7f
cwtop     top        vss  9f   $ Cd to the core, 100 um
cwgilp    gil_p      vss  9f   $ core to buffer, 100 um
cwgiln    gil_n      vss  9f
cwth0     th0        vss  14f  $ decoder to trim switches, 150 um each
cwth1     th1        vss  14f
cwth2     th2        vss  14f
cwth3     th3        vss  14f
cwth4     th4        vss  14f
cwth5     th5        vss  14f
cwth6     th6        vss  14f
cwb0      b0         vss  14f
cwb1      b1         vss  14f

.ends neper_quad
