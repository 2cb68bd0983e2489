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
* W/L of 40 keeps 8 uA a side in weak inversion, for gm/Id near 20.
xm1     outn inp  tail vss  sky130_fd_pr__nfet_01v8  w=20 l=0.5 nf=4 ad=1.7 as=2.9 pd=12.3 ps=17.8
xm2     outp inn  tail vss  sky130_fd_pr__nfet_01v8  w=20 l=0.5 nf=4 ad=1.7 as=2.9 pd=12.3 ps=17.8

* loads
* 40 kOhm times 16 uA gives 0.6 V of differential swing when limiting, and
* 15 dB a stage at typical.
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
* 50 kOhm gives a 0.8 V square, and 0.5 pF rounds it with a pole near
* 6 MHz. The follower's ladder takes the rest of the third harmonic out.
xrlp    vdd  outp vss  sky130_fd_pr__res_high_po  w=0.35 l=53
xrln    vdd  outn vss  sky130_fd_pr__res_high_po  w=0.35 l=53
xclp    outp vss       sky130_fd_pr__cap_mim_m3_1  w=15.5 l=15.5
xcln    outn vss       sky130_fd_pr__cap_mim_m3_1  w=15.5 l=15.5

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

* common-mode level
* About 0.6 vdd: the tails keep 0.3 V at ss and -20 C, and the pairs' drains
* stay above their gates at 1.62 V.
xrv1    vdd  vcm  vss  sky130_fd_pr__res_high_po  w=0.35 l=190
xrv2    vcm  vss  vss  sky130_fd_pr__res_high_po  w=0.35 l=285
xcv     vcm  vss       sky130_fd_pr__cap_mim_m3_1  w=30 l=30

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
xs5     vdd vss g5p g5n lim_p lim_n vcm vbn_lim  nq_limiter_drive

* wire loads
* Estimated from each net's planned route on met1, about 0.09 fF/um for a
* 0.3 um wire (25.8 aF/um2 of area and 40.6 aF/um of each edge to the
* substrate), rounded up to whole femtofarads.
cwvcm     vcm      vss  27f   $ along all five stages, 300 um
cwg1p     g1p      vss  2f    $ input cap to stage 1, 20 um
cwg1n     g1n      vss  2f

.ends nq_limiter
