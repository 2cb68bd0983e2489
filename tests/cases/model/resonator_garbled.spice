* resonator model with a garbled value
.subckt bvd_resonator res gnd
rm     res  n1   34.54
lm     n1   n2   157.82u
cm     n2   gnd  1.4697p
c0     res  gnd  15q
.ends bvd_resonator
