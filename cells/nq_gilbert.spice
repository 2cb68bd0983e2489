* ==============================================================================
* nq_gilbert.spice  NMOS Gilbert phase comparator
* ==============================================================================

.subckt nq_gilbert vdd vss lo_p lo_n rf_p rf_n vbn outp outn

* bias levels
* 0.70 vdd for the quad gates and 0.55 vdd for the lower pair, about 3.6 uA.
* At 0.45 vdd the tail fell to 50 mV at ss, -20 C and 1.62 V.
xrq1    vdd  vq   vss  sky130_fd_pr__res_high_po  w=0.35 l=145
xrq2    vq   vl   vss  sky130_fd_pr__res_high_po  w=0.35 l=73
xrq3    vl   vss  vss  sky130_fd_pr__res_high_po  w=0.35 l=266
xcq     vq   vss       sky130_fd_pr__cap_mim_m3_1  w=20 l=20
xcl     vl   vss       sky130_fd_pr__cap_mim_m3_1  w=20 l=20

* port couplings
* 1 pF against 200 kOhm, the same corner as the port amplifiers' own.
xclop   lo_p gqp       sky130_fd_pr__cap_mim_m3_1  w=22 l=22
xclon   lo_n gqn       sky130_fd_pr__cap_mim_m3_1  w=22 l=22
xcrfp   rf_p glp       sky130_fd_pr__cap_mim_m3_1  w=22 l=22
xcrfn   rf_n gln       sky130_fd_pr__cap_mim_m3_1  w=22 l=22
xrbqp   vq   gqp  vss  sky130_fd_pr__res_high_po  w=0.35 l=210
xrbqn   vq   gqn  vss  sky130_fd_pr__res_high_po  w=0.35 l=210
xrblp   vl   glp  vss  sky130_fd_pr__res_high_po  w=0.35 l=210
xrbln   vl   gln  vss  sky130_fd_pr__res_high_po  w=0.35 l=210

* switching quad
xmq1    outp gqp  ea   vss  sky130_fd_pr__nfet_01v8  w=8 l=0.15 nf=2 ad=1.2 as=2.3 pd=8.6 ps=17.2
xmq2    outn gqn  ea   vss  sky130_fd_pr__nfet_01v8  w=8 l=0.15 nf=2 ad=1.2 as=2.3 pd=8.6 ps=17.2
xmq3    outn gqp  eb   vss  sky130_fd_pr__nfet_01v8  w=8 l=0.15 nf=2 ad=1.2 as=2.3 pd=8.6 ps=17.2
xmq4    outp gqn  eb   vss  sky130_fd_pr__nfet_01v8  w=8 l=0.15 nf=2 ad=1.2 as=2.3 pd=8.6 ps=17.2

* lower pair
xml1    ea   glp  tail vss  sky130_fd_pr__nfet_01v8  w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.2 ps=22.3
xml2    eb   gln  tail vss  sky130_fd_pr__nfet_01v8  w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.2 ps=22.3

* tail
xmt     tail vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=34 l=2 nf=17 ad=4.9 as=5.4 pd=42 ps=47

* loads
* 20 kOhm: 0.2 V below vdd at rest, 0.34 V of differential range.
xrlp    vdd  outp vss  sky130_fd_pr__res_high_po  w=0.35 l=20
xrln    vdd  outn vss  sky130_fd_pr__res_high_po  w=0.35 l=20

.ends nq_gilbert
