* ==============================================================================
* nq_trim.spice  five-bit segmented R3 trim array
* ==============================================================================

.subckt nq_trim vss top tapb th0 th1 th2 th3 th4 th5 th6 b0 b1

* base resistor
* 62 units in parallel, 1.242 R3n with R3n = 1100 Ohm, so the trim law is set
* by unit counts alone and the base shares the units' array. Code 15 puts
* 15 more units in parallel and gives R3n.
xrbase  top   tapb vss  sky130_fd_pr__res_high_po  w=0.35 l=84 m=62

* thermometer segments
* Each unit is 77.0 R3n less its switch, and each switch is 2 um wide per
* unit, about 0.3% of the unit, so its drift over temperature stays small.
xru00   top   s0   vss  sky130_fd_pr__res_high_po  w=0.35 l=84
xru01   top   s0   vss  sky130_fd_pr__res_high_po  w=0.35 l=84
xru02   top   s0   vss  sky130_fd_pr__res_high_po  w=0.35 l=84
xru03   top   s0   vss  sky130_fd_pr__res_high_po  w=0.35 l=84
xms0    s0    th0  tapb vss  sky130_fd_pr__nfet_01v8  w=8 l=0.15 nf=2 ad=1.2 as=2.3 pd=8.6 ps=17.2

xru10   top   s1   vss  sky130_fd_pr__res_high_po  w=0.35 l=84
xru11   top   s1   vss  sky130_fd_pr__res_high_po  w=0.35 l=84
xru12   top   s1   vss  sky130_fd_pr__res_high_po  w=0.35 l=84
xru13   top   s1   vss  sky130_fd_pr__res_high_po  w=0.35 l=84
xms1    s1    th1  tapb vss  sky130_fd_pr__nfet_01v8  w=8 l=0.15 nf=2 ad=1.2 as=2.3 pd=8.6 ps=17.2

xru20   top   s2   vss  sky130_fd_pr__res_high_po  w=0.35 l=84
xru21   top   s2   vss  sky130_fd_pr__res_high_po  w=0.35 l=84
xru22   top   s2   vss  sky130_fd_pr__res_high_po  w=0.35 l=84
xru23   top   s2   vss  sky130_fd_pr__res_high_po  w=0.35 l=84
xms2    s2    th2  tapb vss  sky130_fd_pr__nfet_01v8  w=8 l=0.15 nf=2 ad=1.2 as=2.3 pd=8.6 ps=17.2

xru30   top   s3   vss  sky130_fd_pr__res_high_po  w=0.35 l=84
xru31   top   s3   vss  sky130_fd_pr__res_high_po  w=0.35 l=84
xru32   top   s3   vss  sky130_fd_pr__res_high_po  w=0.35 l=84
xru33   top   s3   vss  sky130_fd_pr__res_high_po  w=0.35 l=84
xms3    s3    th3  tapb vss  sky130_fd_pr__nfet_01v8  w=8 l=0.15 nf=2 ad=1.2 as=2.3 pd=8.6 ps=17.2

xru40   top   s4   vss  sky130_fd_pr__res_high_po  w=0.35 l=84
xru41   top   s4   vss  sky130_fd_pr__res_high_po  w=0.35 l=84
xru42   top   s4   vss  sky130_fd_pr__res_high_po  w=0.35 l=84
xru43   top   s4   vss  sky130_fd_pr__res_high_po  w=0.35 l=84
xms4    s4    th4  tapb vss  sky130_fd_pr__nfet_01v8  w=8 l=0.15 nf=2 ad=1.2 as=2.3 pd=8.6 ps=17.2

xru50   top   s5   vss  sky130_fd_pr__res_high_po  w=0.35 l=84
xru51   top   s5   vss  sky130_fd_pr__res_high_po  w=0.35 l=84
xru52   top   s5   vss  sky130_fd_pr__res_high_po  w=0.35 l=84
xru53   top   s5   vss  sky130_fd_pr__res_high_po  w=0.35 l=84
xms5    s5    th5  tapb vss  sky130_fd_pr__nfet_01v8  w=8 l=0.15 nf=2 ad=1.2 as=2.3 pd=8.6 ps=17.2

xru60   top   s6   vss  sky130_fd_pr__res_high_po  w=0.35 l=84
xru61   top   s6   vss  sky130_fd_pr__res_high_po  w=0.35 l=84
xru62   top   s6   vss  sky130_fd_pr__res_high_po  w=0.35 l=84
xru63   top   s6   vss  sky130_fd_pr__res_high_po  w=0.35 l=84
xms6    s6    th6  tapb vss  sky130_fd_pr__nfet_01v8  w=8 l=0.15 nf=2 ad=1.2 as=2.3 pd=8.6 ps=17.2
* binary segments
xrb00   top   sb0  vss  sky130_fd_pr__res_high_po  w=0.35 l=84
xmsb0   sb0   b0   tapb vss  sky130_fd_pr__nfet_01v8  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xrb10   top   sb1  vss  sky130_fd_pr__res_high_po  w=0.35 l=84
xrb11   top   sb1  vss  sky130_fd_pr__res_high_po  w=0.35 l=84
xmsb1   sb1   b1   tapb vss  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends nq_trim
