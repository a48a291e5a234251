.subckt powerstage VDD VOUT PG

* PASS DEVICE
* Sized at ss_hot, 1.08 V, 20 mA with 0.15 V across it: 32 uA/um at L = 0.13 um, so 1.2 mm leaves margin for wiring.
xmpass VOUT PG VDD VDD sg13_lv_pmos w=1200u l=0.13u ng=120  ; w is the total over the fingers

* WIRING ESTIMATE
* The source and drain straps are in the top level, see ldo.sp.
xcg PG VDD cparasitic c=100f
.ends powerstage
