* resonator model without its shunt capacitance
.subckt bvd_resonator res gnd
rm     res  n1   34.54
lm     n1   n2   157.82u
cm     n2   gnd  1.4697p
.ends bvd_resonator
