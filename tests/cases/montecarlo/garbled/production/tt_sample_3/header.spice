* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=1
.option seed=13 reltol=1e-4
.temp 27
