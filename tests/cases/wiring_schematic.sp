* A two-device cell for scripts/wiring.py.
.subckt pair VDD VSS IN OUT
xmin OUT IN mid VSS sg13_lv_nmos w=1u l=1u ng=1   ; a comment with = in it
xmload OUT OUT VDD VDD sg13_lv_pmos w=1u l=1u ng=1
xmsink mid VSS VSS VSS sg13_lv_nmos
+ w=2u l=1u ng=1
xc OUT VSS cap_cmim w=5u l=5u
.ends pair
