* Two-stage cell with one device drawn in two fingers
.subckt pair VDD VSS IN OUT NB
xmin mid IN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1      ; input
xmload mid mid VDD VDD sg13_lv_pmos w=1u l=1u ng=1
xmout OUT mid VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
xmsink OUT NB VSS VSS sg13_lv_nmos
+ w=1u l=4u ng=1
xr OUT VSS VSS rppd w=0.5u l=5u b=0
.ends pair
