* LOAD
* Two kit NMOS mirrors, so VOUT near 0 V draws nothing while EN is low. The light one carries
* the first 100 uA in strong inversion, because a wide device in weak inversion at that current
* is off by 40 % through DIBL. The heavy one adds the rest.
.subckt load_sink VOUT VSS IREFL IREFH
xmdl IREFL IREFL VSS VSS sg13_lv_nmos w=4u l=2u ng=1
xmsl VOUT IREFL VSS VSS sg13_lv_nmos w=4u l=2u ng=1
xmdh IREFH IREFH VSS VSS sg13_lv_nmos w=400u l=2u ng=40
xmsh VOUT IREFH VSS VSS sg13_lv_nmos w=400u l=2u ng=40
.ends load_sink

* SOURCE IMPEDANCES
.subckt r1k A B VSS
xr A B VSS rppd w=1u l=3.7u b=0
.ends r1k
.subckt r10k A B VSS
xr A B VSS rppd w=0.5u l=19u b=0
.ends r10k

* OUTPUT CAPACITOR
.subckt cout VOUT VSS
xc VOUT VSS cap_cmim w=182.6u l=182.6u
.ends cout
