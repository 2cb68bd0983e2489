* ==============================================================================
* nq_bias.spice  reference mirror and filtered gate lines
* ==============================================================================

.subckt nq_bias vdd vss iref vbn_lim vbn

* reference diode
* Every tail in the macro is a whole number of these 2 um / 2 um fingers.
xmref   iref   iref   vss  vss  sky130_fd_pr__nfet_01v8  w=2  l=2  ad=0.58 as=0.58 pd=4.58 ps=4.58

* limiter tail branch
* 330 kOhm and 5 pF put the pole near 100 kHz, far below the IF, so the
* follower and Gilbert cell cannot couple into the stage 1 tail.
xrlim   iref   vbn_lim  vss  sky130_fd_pr__res_high_po  w=0.35 l=330
xclim   vbn_lim  vss       sky130_fd_pr__cap_mim_m3_1  w=50   l=50

* follower, port amplifier, Gilbert and buffer branch
xrgen   iref   vbn      vss  sky130_fd_pr__res_high_po  w=0.35 l=330
xcgen   vbn      vss       sky130_fd_pr__cap_mim_m3_1  w=50   l=50

* wire loads
* Estimated from each net's planned route on met1, about 0.09 fF/um for a
* 0.3 um wire (25.8 aF/um2 of area and 40.6 aF/um of each edge to the
* substrate), rounded up to whole femtofarads.
cwiref    iref     vss  3f    $ diode and two filter resistors, 30 um

.ends nq_bias
