* ==============================================================================
* nq_core.spice  drawn discriminator core: bridge, trim and phase comparator
* ==============================================================================

.include nq_bridge.spice
.include nq_trim.spice
.include nq_portamp.spice
.include nq_gilbert.spice

.subckt nq_core vdd vss vbn top res th0 th1 th2 th3 th4 th5 th6 b0 b1 gil_p gil_n

xbridge  vss top tapa res lo_p lo_n rf_p rf_n                nq_bridge
xtrim    vss top res th0 th1 th2 th3 th4 th5 th6 b0 b1       nq_trim
xlo      vdd vss lo_p lo_n vbn lo_qp lo_qn                   nq_portamp
xrf      vdd vss rf_p rf_n vbn rf_qp rf_qn                   nq_portamp
xgil     vdd vss lo_qp lo_qn rf_qp rf_qn vbn gil_p gil_n     nq_gilbert

.ends nq_core
