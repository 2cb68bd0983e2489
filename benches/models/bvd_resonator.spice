* ==============================================================================
* bvd_resonator.spice  ceramic resonator bench model
* ==============================================================================

* fs 10.45 MHz, fp 10.95 MHz, C0 15 pF with its pad, motional Q 300
.subckt bvd_resonator res gnd
rm     res  n1   34.54
lm     n1   n2   157.82u
cm     n2   gnd  1.4697p
c0     res  gnd  15p
.ends bvd_resonator
