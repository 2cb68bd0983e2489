* ==============================================================================
* nq_portamp.spice  three-stage re-limiter for one Gilbert port
* ==============================================================================

.subckt nq_portamp_stage vdd vss inp inn outp outn vcm vbn

xrbp    vcm  inp  vss  sky130_fd_pr__res_high_po  w=0.35 l=210
xrbn    vcm  inn  vss  sky130_fd_pr__res_high_po  w=0.35 l=210

* input pair
* Half the limiter device at half its current, for the same gm/Id.
xm1     outn inp  tail vss  sky130_fd_pr__nfet_01v8  w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.2 ps=22.3
xm2     outp inn  tail vss  sky130_fd_pr__nfet_01v8  w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.2 ps=22.3

* loads
* 90 kOhm and the 6.9 uA tail give 0.9 V peak-to-peak differential, which
* keeps three times 2nUT at the Gilbert gates at 70 C with resistors low.
xrlp    vdd  outp vss  sky130_fd_pr__res_high_po  w=0.35 l=89.4
xrln    vdd  outn vss  sky130_fd_pr__res_high_po  w=0.35 l=89.4

xmt     tail vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=14 l=2 nf=7 ad=2.3 as=2.6 pd=19 ps=22

.ends nq_portamp_stage

.subckt nq_portamp vdd vss inp inn vbn outp outn

* Three stages, not two: a stage gives only 13 dB at 3.4 uA a side. From the
* 23 to 35 mV peak port inputs at tt, two stages reach 0.35 to 0.42 V peak,
* short of the 0.46 V that limiting gives.

* common-mode level
xrv1    vdd  vcm  vss  sky130_fd_pr__res_high_po  w=0.35 l=190
xrv2    vcm  vss  vss  sky130_fd_pr__res_high_po  w=0.35 l=285
xcv     vcm  vss       sky130_fd_pr__cap_mim_m3_1  w=20 l=20

xs1     vdd vss inp inn o1p o1n vcm vbn  nq_portamp_stage
xc1p    o1p  g2p       sky130_fd_pr__cap_mim_m3_1  w=16 l=16
xc1n    o1n  g2n       sky130_fd_pr__cap_mim_m3_1  w=16 l=16
xs2     vdd vss g2p g2n o2p o2n vcm vbn  nq_portamp_stage
xc2p    o2p  g3p       sky130_fd_pr__cap_mim_m3_1  w=16 l=16
xc2n    o2n  g3n       sky130_fd_pr__cap_mim_m3_1  w=16 l=16
xs3     vdd vss g3p g3n outp outn vcm vbn  nq_portamp_stage

.ends nq_portamp
