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
* w/l of 8 gives gm/Id near 18 at 7.9 uA. A wider pair would lift the tail and
* push the diode side towards triode. The 4 um length lowers the offset that
* the unequal drain voltages of the two sides leave.
xmplus     mirror     plus       tail  vss  sky130_fd_pr__nfet_01v8  w=32  l=4    nf=4   ad=9.28   as=9.28   pd=66.32  ps=66.32
xmminus    out        minus      tail  vss  sky130_fd_pr__nfet_01v8  w=32  l=4    nf=4   ad=9.28   as=9.28   pd=66.32  ps=66.32

* mirror load
* The 1.8 V PMOS needs 0.9 V to 1.05 V of gate drive over the corners. Wide
* devices keep the mirror node high enough for the input pair at 1.62 V.
xmdiode    mirror     mirror     vdd   vdd  sky130_fd_pr__pfet_01v8  w=320 l=2    nf=16  ad=92.80  as=92.80  pd=649.28 ps=649.28
xmload     out        mirror     vdd   vdd  sky130_fd_pr__pfet_01v8  w=320 l=2    nf=16  ad=92.80  as=92.80  pd=649.28 ps=649.28

* tail, 16 reference fingers for about 15.8 uA
xmtail     tail       vbn        vss   vss  sky130_fd_pr__nfet_01v8  w=32  l=2    nf=16  ad=9.28   as=9.28   pd=73.28  ps=73.28

* output resistor
* Both feedback paths, through the 300 kOhm arm and through the load to
* audio_ref, leave the amplifier through this 5.9 kOhm, so the loop-gain
* testbench breaks the loop here by injecting across it.
xrout      out        audio      vss   sky130_fd_pr__res_high_po   w=0.35  l=5

* reference
* audio_ref hangs a fixed IR drop below vdd, like the Gilbert common mode,
* so the standing current of the arms is set by two drops of the same
* resistor type and bias line and no longer moves with supply. The output
* then sits a fixed drop below vdd, as the mirror node does, and the drain
* voltages of the two OTA sides stay apart by a constant. A divider of vdd
* let the offset move 11 mV/V with supply. Twelve fingers keep the node at
* 80 kOhm, so that it settles in under 1 us with its pin load; at 820 kOhm
* every frequency step left a tail of 8 us.
xrreftop   vdd        audio_ref  vss   sky130_fd_pr__res_high_po   w=0.35  l=80
xmrefsink  audio_ref  vbn        vss   vss  sky130_fd_pr__nfet_01v8  w=24  l=2    nf=12  ad=6.96   as=6.96   pd=52.96  ps=52.96
xcref      audio_ref  vss              sky130_fd_pr__cap_mim_m3_1  w=50    l=50

* output bleed
* One reference finger draws the inverting arm's standing current, about
* 1.0 uA, out of audio, so the OTA need not sink it. Both track the bias.
xmbleed    audio      vbn        vss   vss  sky130_fd_pr__nfet_01v8  w=2   l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58

* wire loads
* Estimated from each net's planned route on met1, about 0.09 fF/um for a
* 0.3 um wire (25.8 aF/um2 of area and 40.6 aF/um of each edge to the
* substrate), rounded up to whole femtofarads.
cwlowp    lowpass_p  vss  3f  $ low-pass cap and arms, 30 um
cwlown    lowpass_n  vss  3f
cwplus    plus       vss  2f  $ OTA inputs and feedback, 20 um
cwminus   minus      vss  2f
cwmirror  mirror     vss  2f
cwout     out        vss  2f
cwtail    tail       vss  1f

.ends nq_buffer
