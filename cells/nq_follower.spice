* ==============================================================================
* nq_follower.spice  harmonic ladder and class-A bridge driver
* ==============================================================================

.subckt nq_follower vdd vss drive vbn top

* low-pass ladder
* Three sections near 12 MHz, each of twice the impedance of the one before
* and none below the limiter's 50 kOhm load, so that they load each other
* little. With the limiter's last load they hold the gate's third harmonic
* to about 2%, and the bridge top's below that.
xr1     drive n1   vss  sky130_fd_pr__res_high_po  w=0.35 l=53
xc1     n1    vss       sky130_fd_pr__cap_mim_m3_1  w=11 l=11
xr2     n1    n2   vss  sky130_fd_pr__res_high_po  w=0.35 l=107
xc2     n2    vss       sky130_fd_pr__cap_mim_m3_1  w=7.5 l=7.5
xr3     n2    gate vss  sky130_fd_pr__res_high_po  w=0.35 l=214
xc3     gate  vss       sky130_fd_pr__cap_mim_m3_1  w=4 l=4

* source follower
xmf     vdd   gate src  vss  sky130_fd_pr__nfet_01v8  w=40 l=0.5 nf=8 ad=5.8 as=6.4 pd=47 ps=52

* sink
* 60 uA, twice the largest AC load current, so the follower stays class A.
xms     src   vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=100 l=2 nf=50 ad=14.5 as=15 pd=130 ps=135

* bridge coupling
xcd     src   top       sky130_fd_pr__cap_mim_m3_1  w=173 l=173

* top shunt
* 10 pF at the top tunes out part of the resonator arm's inductance at the
* fundamental, which keeps the top's amplitude, and shunts its third
* harmonic, which the ladder alone held only to 2.07% at 10.625 MHz and the
* fast corner. It does not move the balance, because both ports take their
* inputs from the top.
xcs     top   vss       sky130_fd_pr__cap_mim_m3_1  w=70 l=70

* wire loads
* Estimated from each net's planned route on met1, about 0.09 fF/um for a
* 0.3 um wire (25.8 aF/um2 of area and 40.6 aF/um of each edge to the
* substrate), rounded up to whole femtofarads.
cwn1      n1       vss  2f    $ ladder nodes, 20 um each
cwn2      n2       vss  2f
cwgate    gate     vss  2f
cwsrc     src      vss  3f    $ follower, sink and Cd, 30 um

.ends nq_follower
