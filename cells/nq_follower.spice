* ==============================================================================
* nq_follower.spice  harmonic ladders and push-pull bridge driver
* ==============================================================================

.subckt nq_follower vdd vss drive_p drive_n vbn top

* follower ladder
* Three 110 kOhm sections from lim_p, with the limiter's last load and its
* 0.23 pF as the fourth pole. The shunts are NMOS gate capacitors, not MIM:
* oxide thickness moves against the poly resistors at the process corners,
* so the poles spread about 10% instead of 25% and the slow corner keeps
* its level while the fast one keeps its third harmonic down. The ladder
* sits at lim_p's level, vdd - 0.5 V, deep in inversion. The first shunt
* is 2.2 um wide, not 4 um, because the delay stage's coupling loads n1p.
xr1p    drive_p n1p   vss  sky130_fd_pr__res_high_po  w=0.35 l=110.5
xc1p    vss   n1p   vss  vss  sky130_fd_pr__nfet_01v8  w=2.2 l=3 ad=0.66 as=0.66 pd=5 ps=5
xr2p    n1p   n2p   vss  sky130_fd_pr__res_high_po  w=0.35 l=110.5
xc2p    vss   n2p   vss  vss  sky130_fd_pr__nfet_01v8  w=4 l=3 ad=1.2 as=1.2 pd=8.6 ps=8.6
xr3p    n2p   endp  vss  sky130_fd_pr__res_high_po  w=0.35 l=110.5

* delay stage
* The sink's ladder is fed from a re-limited copy of the first ladder nodes,
* which lags lim_n by 66 to 75 degrees at the fundamental. The two paths'
* third harmonics then meet nearly in antiphase at the top, where the sink's
* gate sits 140 degrees from the follower's instead of 182 (transients of
* the limiter, drive and extracted core at tt, slow and fast). A limiter
* turns the RC lag into a time delay, which turns the third harmonic by
* three times the angle, and a filter would not. The input section from
* lim_n matches the follower's first one, to load both limiter outputs alike.
xr1d    drive_n n1d   vss  sky130_fd_pr__res_high_po  w=0.35 l=110.5
xc1d    vss   n1d   vss  vss  sky130_fd_pr__nfet_01v8  w=2.2 l=3 ad=0.66 as=0.66 pd=5 ps=5
xcip    n1p   ginp       sky130_fd_pr__cap_mim_m3_1  w=14 l=14
xcin    n1d   ginn       sky130_fd_pr__cap_mim_m3_1  w=14 l=14
xrgp    vmid  ginp  vss  sky130_fd_pr__res_high_po  w=0.35 l=1105
xrgn    vmid  ginn  vss  sky130_fd_pr__res_high_po  w=0.35 l=1105

* delay stage gate level
* 0.55 vdd keeps each tail above 0.16 V and the conducting drain 0.29 V
* above it at ss, -20 C and 1.62 V (transient at slow). At 0.4 vdd a shared
* tail fell to 0.02 V there.
xrm1    vdd   vmid  vss  sky130_fd_pr__res_high_po  w=0.35 l=1990
xrm2    vmid  vss   vss  sky130_fd_pr__res_high_po  w=0.35 l=2430
xcm     vmid  vss        sky130_fd_pr__cap_mim_m3_1  w=20 l=20

* delay stage pair and loads
* 8 uA into 130 kOhm gives about 0.8 V peak-to-peak, and 0.15 pF puts the
* pole near the limiter's last one, so that both ladders see alike edges.
* Each side has its own tail, and 2 pF between the sources closes the pair
* at the IF only. With one shared tail the stage's small-signal gain closed
* a loop at 1.3 MHz through the vss pin, and the quiet bench read 0.52 V at
* slow.
xmdp    late_n ginp dtailp vss  sky130_fd_pr__nfet_01v8  w=10 l=0.5 nf=2 ad=1.45 as=1.5 pd=7.9 ps=8.6
xmdn    late_p ginn dtailn vss  sky130_fd_pr__nfet_01v8  w=10 l=0.5 nf=2 ad=1.45 as=1.5 pd=7.9 ps=8.6
xcsd    dtailp dtailn     sky130_fd_pr__cap_mim_m3_1  w=31.6 l=31.6
xrlp    vdd   late_p vss  sky130_fd_pr__res_high_po  w=0.35 l=129.4
xrln    vdd   late_n vss  sky130_fd_pr__res_high_po  w=0.35 l=129.4
xclp    vss   late_p vss  vss  sky130_fd_pr__nfet_01v8  w=6.2 l=3 ad=1.8 as=1.8 pd=13 ps=13
xcln    vss   late_n vss  vss  sky130_fd_pr__nfet_01v8  w=6.2 l=3 ad=1.8 as=1.8 pd=13 ps=13
xmdtp   dtailp vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=8 l=2 nf=4 ad=1.2 as=1.5 pd=10 ps=12
xmdtn   dtailn vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=8 l=2 nf=4 ad=1.2 as=1.5 pd=10 ps=12

* sink ladder
* The follower's sections from late_n, the first one 20 kOhm because the
* delay stage's load gives most of its resistance. The sink's gate and its
* coupling load the last node in place of a capacitor of its own.
xr1n    late_n n1n   vss  sky130_fd_pr__res_high_po  w=0.35 l=20
xc1n    vss   n1n   vss  vss  sky130_fd_pr__nfet_01v8  w=4 l=3 ad=1.2 as=1.2 pd=8.6 ps=8.6
xr2n    n1n   n2n   vss  sky130_fd_pr__res_high_po  w=0.35 l=110.5
xc2n    vss   n2n   vss  vss  sky130_fd_pr__nfet_01v8  w=4 l=3 ad=1.2 as=1.2 pd=8.6 ps=8.6
xr3n    n2n   endn  vss  sky130_fd_pr__res_high_po  w=0.35 l=110.5

* gate couplings
* 2 pF against 1.1 MOhm puts each corner near 70 kHz. A lower bias resistor
* loads the ladder's last node, and 300 kOhm cost a quarter of the drive. The
* follower's gate sits at vdd, which leaves the sink's stack about 0.75 V
* at ss and -20 C.
xccp    endp  gate       sky130_fd_pr__cap_mim_m3_1  w=31.6 l=31.6
xrbp    vdd   gate  vss  sky130_fd_pr__res_high_po  w=0.35 l=1105
xccn    endn  gaten      sky130_fd_pr__cap_mim_m3_1  w=31.6 l=31.6
xrbn    bias  gaten vss  sky130_fd_pr__res_high_po  w=0.35 l=1105

* follower
xmf     vdd   gate  src  vss  sky130_fd_pr__nfet_01v8  w=40 l=0.5 nf=8 ad=5.8 as=6.4 pd=47 ps=52

* sink
* Fifteen 2 um fingers at 0.25 um in weak inversion, degenerated by 0.51 kOhm,
* so the drive from the sink ladder stays nearly linear while its gate load
* on that ladder stays small. 62 reference fingers below, whose drain sits
* near 0.28 V, give it 59.6 uA at tt, 61.7 uA at slow and 57.8 uA at fast,
* and its IF current returns to vdd through a PMOS capacitor of 35.6, 33.6
* and 36.2 pF (transients of the limiter, drive and extracted core, and AC
* runs of the capacitor at its gate level, under the sign-off tool's
* settings). Returned through the vss pin's impedance, that current reached
* the limiter input and the chain oscillated at ss and -20 C. The
* capacitor's fingers are 2 um long because the models hold no channel
* resistance, and 10 um fingers put about 113 Ohm in series with the
* degeneration at slow, which no run showed.
xms     src   gaten ssrc vss  sky130_fd_pr__nfet_01v8  w=30 l=0.25 nf=15 ad=4.35 as=4.64 pd=36 ps=39
xrs     ssrc  sg    vss  sky130_fd_pr__res_high_po  w=2.85 l=3.2
xcg     vdd   sg    vdd  vdd  sky130_fd_pr__pfet_01v8  w=2400 l=2 nf=240 ad=70 as=70 pd=2450 ps=2450
xmcs    sg    vbn   vss  vss  sky130_fd_pr__nfet_01v8  w=124 l=2 nf=62 ad=18 as=18.6 pd=161 ps=167

* sink gate level
* 4 uA from vbn, turned by a PMOS mirror into one finger of the sink, over
* 5.6 kOhm for the sink's own degeneration and 62 kOhm for its mirror's
* drain, so the gate sits where the sink's stack keeps every device out of
* triode.
xmm     pd    vbn   vss  vss  sky130_fd_pr__nfet_01v8  w=8 l=2 nf=4 ad=1.2 as=1.5 pd=10 ps=12
xpd     pd    pd    vdd  vdd  sky130_fd_pr__pfet_01v8  w=8 l=2 nf=4 ad=1.2 as=1.5 pd=10 ps=12
xpm     bias  pd    vdd  vdd  sky130_fd_pr__pfet_01v8  w=8 l=2 nf=4 ad=1.2 as=1.5 pd=10 ps=12
xnr     bias  bias  brep vss  sky130_fd_pr__nfet_01v8  w=2 l=0.25 ad=0.58 as=0.58 pd=4.6 ps=4.6
xrr     brep  bfoot vss  sky130_fd_pr__res_high_po  w=2.85 l=48
xrf     bfoot vss   vss  sky130_fd_pr__res_high_po  w=0.35 l=69
xcb     bias  vss        sky130_fd_pr__cap_mim_m3_1  w=20 l=20

* bridge coupling
xcd     src   top        sky130_fd_pr__cap_mim_m3_1  w=173 l=173

* top shunt
* 15 pF at the top tunes out part of the resonator arm's inductance at the
* fundamental and shunts the third harmonic. It does not move the balance,
* because both ports take their inputs from the top. It returns to vdd: its
* IF current is the largest in the drive, and through the vss pin's
* impedance it would reach the limiter input, which is referred to vss.
xcs     top   vdd        sky130_fd_pr__cap_mim_m3_1  w=86.6 l=86.6

* wire loads
* Estimated from each net's planned route on met1, about 0.09 fF/um for a
* 0.3 um wire (25.8 aF/um2 of area and 40.6 aF/um of each edge to the
* substrate), rounded up to whole femtofarads.
cwn1p     n1p      vss  2f    $ ladder nodes, 20 um each
cwn2p     n2p      vss  2f
cwn1n     n1n      vss  2f
cwn2n     n2n      vss  2f
cwn1d     n1d      vss  2f
cwginp    ginp     vss  2f    $ coupling, bias resistor and gate, 20 um
cwginn    ginn     vss  2f
cwvmid    vmid     vss  3f    $ divider, bypass and both bias resistors, 30 um
cwlatep   late_p   vss  3f    $ drain, load and capacitor, 30 um
cwlaten   late_n   vss  3f
cwdtailp  dtailp   vss  1f
cwdtailn  dtailn   vss  1f
cwendp    endp     vss  2f
cwendn    endn     vss  2f
cwgate    gate     vss  2f
cwgaten   gaten    vss  3f    $ coupling to the sink's fingers, 30 um
cwsg      sg       vss  3f    $ sink, its capacitor and mirror, 30 um
cwbias    bias     vss  3f    $ replica, bypass and bias resistor, 30 um
cwpd      pd       vss  1f
cwsrc     src      vss  3f    $ follower, sink and Cd, 30 um

.ends nq_follower
