* ==============================================================================
* nq_bridge.spice  ratio arm and port couplings of the bridge
* ==============================================================================

.subckt nq_bridge vss top tapa tapb lo_p lo_n rf_p rf_n

* ratio arm
* R1 = R2 = 5 kOhm, so the arm loads the top node four times less than the
* resonator arm and tap A sits at exactly half the top. The 2.85 um width is
* the generator's, and 43.25 um keeps the 5.08 kOhm of the first cut.
xr1     top   tapa vss  sky130_fd_pr__res_high_po  w=2.85 l=43.25
xr2     tapa  vss  vss  sky130_fd_pr__res_high_po  w=2.85 l=43.25

* port couplings
* One matched group of four. Tap A feeds both port amplifiers.
xcct    top   lo_p      sky130_fd_pr__cap_mim_m3_1  w=22 l=22
xcca1   tapa  lo_n      sky130_fd_pr__cap_mim_m3_1  w=22 l=22
xccb    tapb  rf_p      sky130_fd_pr__cap_mim_m3_1  w=22 l=22
xcca2   tapa  rf_n      sky130_fd_pr__cap_mim_m3_1  w=22 l=22

.ends nq_bridge
