* pair, drawn
.subckt pair VDD VSS IN OUT NB
X0 OUT mid VDD VDD sg13_lv_pmos ad=0.7p pd=4.7u as=0.7p ps=4.7u w=2u l=0.13u pre_layout=0
X1 VSS NB OUT VSS sg13_lv_nmos ad=0.3p pd=2.7u as=0.3p ps=2.7u w=1u l=4u pre_layout=0
X2 mid mid VDD VDD sg13_lv_pmos ad=0.3p pd=2.7u as=0.3p ps=2.7u w=1u l=1u pre_layout=0
X3 mid IN VSS VSS sg13_lv_nmos ad=0.7p pd=4.7u as=0.7p ps=4.7u w=2u l=0.5u pre_layout=0
X4 VDD mid OUT VDD sg13_lv_pmos ad=0.7p pd=4.7u as=0.7p ps=4.7u w=2u l=0.13u pre_layout=0
X5 OUT VSS rppd l=5u w=0.5u b=0
C0 mid VSS 1.5f
.ends
