* ==============================================================================
* nq_buffer.spice  audio low-pass, difference amplifier and reference
* ==============================================================================

.subckt nq_buffer vdd vss inp inn vbn audio audio_ref

* input low-pass
* Each node sees 220 kOhm (Gilbert load and arm) in parallel with the 200 kOhm
* input arm, about 105 kOhm, so 4.1 pF across the pair puts the pole near
* 200 kHz.
xrlowp     inp        lowpass_p  vss   sky130_fd_pr__res_high_po   w=0.35  l=200
xrlown     inn        lowpass_n  vss   sky130_fd_pr__res_high_po   w=0.35  l=200
xclow      lowpass_p  lowpass_n        sky130_fd_pr__cap_mim_m3_1  w=45    l=45

* difference amplifier, gain 300k / (200k + 200k) = 0.75
* The Gilbert outputs sit 0.2 V below vdd. With a gain of 1 the input pair
* keeps only about 115 mV of Vds - Vdsat at the fast corner and at fast
* process, 1.62 V, -20 C. A gain of 0.75 lowers the common mode and the
* swing, and keeps at least 150 mV.
* 1.07 pF across each 300 kOhm arm puts the closed-loop pole near 500 kHz.
xrinp      lowpass_p  plus       vss   sky130_fd_pr__res_high_po   w=0.35  l=200
xrfbp      plus       audio_ref  vss   sky130_fd_pr__res_high_po   w=0.35  l=300
xcfbp      plus       audio_ref        sky130_fd_pr__cap_mim_m3_1  w=23    l=23
xrinn      lowpass_n  minus      vss   sky130_fd_pr__res_high_po   w=0.35  l=200
xrfbn      minus      audio      vss   sky130_fd_pr__res_high_po   w=0.35  l=300
xcfbn      minus      audio            sky130_fd_pr__cap_mim_m3_1  w=23    l=23

* input pair
* w/l of 8 gives gm/Id near 18 at 8 uA. A wider pair would lift the tail and
* push the diode side towards triode.
xmplus     mirror     plus       tail  vss  sky130_fd_pr__nfet_01v8  w=16  l=2    nf=4   ad=4.64   as=4.64   pd=34.32  ps=34.32
xmminus    out        minus      tail  vss  sky130_fd_pr__nfet_01v8  w=16  l=2    nf=4   ad=4.64   as=4.64   pd=34.32  ps=34.32

* mirror load
* The 1.8 V PMOS needs 0.9 V to 1.05 V of gate drive over the corners. Wide,
* short devices keep the mirror node high enough for the input pair at 1.62 V.
xmdiode    mirror     mirror     vdd   vdd  sky130_fd_pr__pfet_01v8  w=80  l=0.5  nf=16  ad=23.20  as=23.20  pd=169.28 ps=169.28
xmload     out        mirror     vdd   vdd  sky130_fd_pr__pfet_01v8  w=80  l=0.5  nf=16  ad=23.20  as=23.20  pd=169.28 ps=169.28

* tail, 16 reference fingers for about 15 uA
xmtail     tail       vbn        vss   vss  sky130_fd_pr__nfet_01v8  w=32  l=2    nf=16  ad=9.28   as=9.28   pd=73.28  ps=73.28

* output resistor
* Both feedback paths, through the 300 kOhm arm and through the load to
* audio_ref, leave the amplifier through this 5.9 kOhm, so the loop-gain
* testbench breaks the loop here by injecting across it.
xrout      out        audio      vss   sky130_fd_pr__res_high_po   w=0.35  l=5

* output bleed
* The inverting arm carries about 1 uA from the Gilbert common mode into
* audio, which the OTA would have to sink with a 10 to 19 mV output offset
* that drifts with supply. 926 kOhm to vss draws that current at balance.
xrbleed    audio      vss        vss   sky130_fd_pr__res_high_po   w=0.35  l=928

* mid-supply reference
* The top arm is the longer one because the reference arm of the difference
* amplifier feeds about 0.9 uA from the Gilbert outputs into audio_ref.
xrreftop   vdd        audio_ref  vss   sky130_fd_pr__res_high_po   w=0.35  l=195
xrrefbot   audio_ref  vss        vss   sky130_fd_pr__res_high_po   w=0.35  l=165
xcref      audio_ref  vss              sky130_fd_pr__cap_mim_m3_1  w=50    l=50

.ends nq_buffer
