* ==============================================================================
* nq_limiter.spice  five-stage capacitor-coupled IF limiter
* ==============================================================================

* ------------------------------------------------------------------------------
* One gain stage
* ------------------------------------------------------------------------------

.subckt nq_limiter_stage vdd vss inp inn outp outn vcm vbn_lim

* gate bias
* 200 kOhm against the 1 pF coupling puts the high-pass corner near 0.8 MHz.
xrbp    vcm  inp  vss  sky130_fd_pr__res_high_po  w=0.35 l=210
xrbn    vcm  inn  vss  sky130_fd_pr__res_high_po  w=0.35 l=210

* input pair
* W/L of 40 keeps 6.4 uA a side in weak inversion, for gm/Id near 22.
xm1     outn inp  tail vss  sky130_fd_pr__nfet_01v8  w=20 l=0.5 nf=4 ad=1.7 as=2.9 pd=12.3 ps=17.8
xm2     outp inn  tail vss  sky130_fd_pr__nfet_01v8  w=20 l=0.5 nf=4 ad=1.7 as=2.9 pd=12.3 ps=17.8

* loads
* 40 kOhm and the 12.7 uA tail give 0.87 V peak-to-peak of differential
* swing when limiting, and 13 dB a stage at typical.
xrlp    vdd  outp vss  sky130_fd_pr__res_high_po  w=0.35 l=39.2
xrln    vdd  outn vss  sky130_fd_pr__res_high_po  w=0.35 l=39.2

* tail
xmt     tail vbn_lim vss vss  sky130_fd_pr__nfet_01v8  w=26 l=2 nf=13 ad=3.8 as=4.2 pd=33 ps=37

* wire loads
* Estimated from each net's planned route on met1, about 0.09 fF/um for a
* 0.3 um wire (25.8 aF/um2 of area and 40.6 aF/um of each edge to the
* substrate), rounded up to whole femtofarads.
cwinp     inp      vss  4f    $ coupling cap, bias resistor and gate, 40 um
cwinn     inn      vss  4f
cwoutp    outp     vss  5f    $ drain, load and next coupling cap, 55 um
cwoutn    outn     vss  5f
cwtail    tail     vss  1f    $ common source, 10 um

.ends nq_limiter_stage

* ------------------------------------------------------------------------------
* Last stage, which drives the follower
* ------------------------------------------------------------------------------

.subckt nq_limiter_drive vdd vss inp inn outp outn vcm vbn_lim

xrbp    vcm  inp  vss  sky130_fd_pr__res_high_po  w=0.35 l=210
xrbn    vcm  inn  vss  sky130_fd_pr__res_high_po  w=0.35 l=210

xm1     outn inp  tail vss  sky130_fd_pr__nfet_01v8  w=20 l=0.5 nf=4 ad=1.7 as=2.9 pd=12.3 ps=17.8
xm2     outp inn  tail vss  sky130_fd_pr__nfet_01v8  w=20 l=0.5 nf=4 ad=1.7 as=2.9 pd=12.3 ps=17.8

* loads
* 80 kOhm and the 12.7 uA tail give a 1 V square, which needs the lower gate
* level below, and 0.23 pF rounds it to 0.65 V peak-to-peak at each side. The follower's
* ladders take the rest of the third harmonic out. The capacitors are NMOS
* gates, like the ladders' shunts, so this pole spreads with them.
xrlp    vdd  outp vss  sky130_fd_pr__res_high_po  w=0.35 l=79.6
xrln    vdd  outn vss  sky130_fd_pr__res_high_po  w=0.35 l=79.6
xclp    vss  outp vss  vss  sky130_fd_pr__nfet_01v8  w=9.2 l=3 ad=2.7 as=2.7 pd=15 ps=15
xcln    vss  outn vss  vss  sky130_fd_pr__nfet_01v8  w=9.2 l=3 ad=2.7 as=2.7 pd=15 ps=15

xmt     tail vbn_lim vss vss  sky130_fd_pr__nfet_01v8  w=26 l=2 nf=13 ad=3.8 as=4.2 pd=33 ps=37

* wire loads
* Estimated from each net's planned route on met1, about 0.09 fF/um for a
* 0.3 um wire (25.8 aF/um2 of area and 40.6 aF/um of each edge to the
* substrate), rounded up to whole femtofarads.
cwinp     inp      vss  4f
cwinn     inn      vss  4f
cwoutp    outp     vss  5f
cwoutn    outn     vss  5f
cwtail    tail     vss  1f

.ends nq_limiter_drive

* ------------------------------------------------------------------------------
* Limiter
* ------------------------------------------------------------------------------

.subckt nq_limiter vdd vss in vbn_lim lim_p lim_n

* common-mode levels
* About 0.6 vdd: the tails keep 0.3 V at ss and -20 C, and the pairs' drains
* stay above their gates at 1.62 V. The last stage's gates sit at 0.5 vdd
* from a tap of the same divider, so that its larger swing leaves the
* conducting side out of triode at 1.62 V.
xrv1    vdd   vcm   vss  sky130_fd_pr__res_high_po  w=0.35 l=190
xrv2    vcm   vcm5  vss  sky130_fd_pr__res_high_po  w=0.35 l=47.5
xrv3    vcm5  vss   vss  sky130_fd_pr__res_high_po  w=0.35 l=237.5
xcv     vcm   vss        sky130_fd_pr__cap_mim_m3_1  w=30 l=30
xcv5    vcm5  vss        sky130_fd_pr__cap_mim_m3_1  w=20 l=20

* input coupling
* The unused input is held to vss at the IF by a capacitor equal to the input one.
xcin    in   g1p       sky130_fd_pr__cap_mim_m3_1  w=40 l=40
xcgnd   g1n  vss       sky130_fd_pr__cap_mim_m3_1  w=40 l=40

xs1     vdd vss g1p g1n o1p o1n vcm vbn_lim  nq_limiter_stage
xc1p    o1p  g2p       sky130_fd_pr__cap_mim_m3_1  w=22 l=22
xc1n    o1n  g2n       sky130_fd_pr__cap_mim_m3_1  w=22 l=22
xs2     vdd vss g2p g2n o2p o2n vcm vbn_lim  nq_limiter_stage
xc2p    o2p  g3p       sky130_fd_pr__cap_mim_m3_1  w=22 l=22
xc2n    o2n  g3n       sky130_fd_pr__cap_mim_m3_1  w=22 l=22
xs3     vdd vss g3p g3n o3p o3n vcm vbn_lim  nq_limiter_stage
xc3p    o3p  g4p       sky130_fd_pr__cap_mim_m3_1  w=22 l=22
xc3n    o3n  g4n       sky130_fd_pr__cap_mim_m3_1  w=22 l=22
xs4     vdd vss g4p g4n o4p o4n vcm vbn_lim  nq_limiter_stage
xc4p    o4p  g5p       sky130_fd_pr__cap_mim_m3_1  w=22 l=22
xc4n    o4n  g5n       sky130_fd_pr__cap_mim_m3_1  w=22 l=22
xs5     vdd vss g5p g5n lim_p lim_n vcm5 vbn_lim  nq_limiter_drive

* wire loads
* Estimated from each net's planned route on met1, about 0.09 fF/um for a
* 0.3 um wire (25.8 aF/um2 of area and 40.6 aF/um of each edge to the
* substrate), rounded up to whole femtofarads.
cwvcm     vcm      vss  22f   $ along the first four stages, 240 um
cwvcm5    vcm5     vss  6f    $ to the last stage, 60 um
cwg1p     g1p      vss  2f    $ input cap to stage 1, 20 um
cwg1n     g1n      vss  2f

.ends nq_limiter
