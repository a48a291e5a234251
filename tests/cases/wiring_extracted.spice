* Drawn netlist of the two-device cell, as Magic writes it.
.subckt pair VDD VSS IN OUT
X0 OUT IN mid VSS sg13_lv_nmos w=1u l=1u
X1 OUT OUT VDD VDD sg13_lv_pmos w=1u l=1u
X2 mid VSS VSS VSS sg13_lv_nmos w=2u l=1u
X3 OUT VSS cap_cmim w=5u l=5u
Cw0 OUT VSS 2.5e-15
Cw1 IN out 4e-16
Cw2 mid net_1_2_3 1.5e-17
Cw3 VDD VSS 12f
.ends
