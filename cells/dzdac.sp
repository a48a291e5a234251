.subckt dzdac VDD VSS PB B0N B1N B2N B3N B4N B5N IDZ

* LOCAL REFERENCE
* The NMOS mirror is built from self-cascode pairs. A plain L = 8 um mirror gains about 35 %
* between the 0.35 V of its diode and the 0.8 V at the unit diode, because the NMOS output
* resistance of the kit is low, and the gain would follow VDD.
xmref_p nref PB VDD VDD sg13_lv_pmos w=1u l=4u ng=1          ; half the PB unit, 0.27 uA with its higher VSD
xmref_ndb ndx nref VSS VSS sg13_lv_nmos w=4u l=8u ng=4      ; 1:1 NMOS mirror, long lower half
xmref_ndt nref nref ndx VSS sg13_lv_nmos w=8u l=1u ng=4     ; 16 times the W/L of the lower half
xmref_nmb nmx nref VSS VSS sg13_lv_nmos w=4u l=8u ng=4
xmref_nmt gate nref nmx VSS sg13_lv_nmos w=8u l=1u ng=4
xmdiode gate gate VDD VDD sg13_lv_pmos w=15u l=4u ng=30       ; 30 units take the 0.3 uA, so one unit carries 10 nA

* FLOOR
xmfloor IDZ gate VDD VDD sg13_lv_pmos w=17u l=4u ng=34       ; 34 units, 340 nA, so ss_cold lands near code 44 and the rest near 20

* BITS
* Every source repeats the unit finger w=0.5u l=4u. The 2 um2 unit trades matching against the
* settling of the gate node, and L = 4 um holds the current with 0.38 V across the unit.
xmbit0 d0 gate VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1          ; 1 unit
xmbit1 d1 gate VDD VDD sg13_lv_pmos w=1u l=4u ng=2            ; 2 units
xmbit2 d2 gate VDD VDD sg13_lv_pmos w=2u l=4u ng=4            ; 4 units
xmbit3 d3 gate VDD VDD sg13_lv_pmos w=4u l=4u ng=8            ; 8 units
xmbit4 d4 gate VDD VDD sg13_lv_pmos w=8u l=4u ng=16           ; 16 units
xmbit5 d5 gate VDD VDD sg13_lv_pmos w=16u l=4u ng=32          ; 32 units

* SWITCHES
xmsw0 IDZ B0N d0 VDD sg13_lv_pmos w=0.3u l=0.5u ng=1          ; L of 0.5 um keeps off leakage far below an LSB
xmsw1 IDZ B1N d1 VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
xmsw2 IDZ B2N d2 VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
xmsw3 IDZ B3N d3 VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
xmsw4 IDZ B4N d4 VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
xmsw5 IDZ B5N d5 VDD sg13_lv_pmos w=0.3u l=0.5u ng=1

* ESTIMATED WIRE LOADS
xcw_gate gate VSS cparasitic c=10f
xcw_nref nref VSS cparasitic c=3f
xcw_idz IDZ VSS cparasitic c=5f

.ends dzdac
