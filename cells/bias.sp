.subckt bias VDD VSS EN NB PB

* ENABLE INVERTER
xmen_n enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1    ; drives three small gates only
xmen_p enb EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1    ; twice the NMOS for a centred trip point

* CORE
xmpa NB PB VDD VDD sg13_lv_pmos w=2u l=4u ng=1            ; equal to the PB unit so both branches carry 0.5 uA
xmpb PB PB VDD VDD sg13_lv_pmos w=2u l=4u ng=1            ; PB diode, same as the unit that mirrors it
xmna NB NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1            ; NB diode, same as the unit that mirrors it
xmnb PB NB src VSS sg13_lv_nmos w=6u l=12u ng=2           ; W/L twice the NB diode, L explained below
xrbias src VSS VSS rppd w=0.5u l=24.8u b=10              ; sets 0.5 uA at tt, about 142 kOhm in 11 segments

* MNB is longer than the NB diode on purpose. Its lower threshold adds a nearly constant term to
* the PTAT drop across the resistor and flattens the temperature drift. With L = 4 um the current
* at ss_cold falls to about 0.6 of typical.

* START-UP
xmsu_p2 sup1 enb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1  ; opens the start-up path only while EN is high
xmsu_p1a sup2 NB sup1 VDD sg13_lv_pmos w=0.15u l=10u ng=1  ; four long devices in series keep the running
xmsu_p1b sup3 NB sup2 VDD sg13_lv_pmos w=0.15u l=10u ng=1  ; pull-up on kick near 60 nA at tt
xmsu_p1c sup4 NB sup3 VDD sg13_lv_pmos w=0.15u l=10u ng=1
xmsu_p1d kick NB sup4 VDD sg13_lv_pmos w=0.15u l=10u ng=1
xmsu_n1 kick NB VSS VSS sg13_lv_nmos w=2u l=4u ng=1        ; two units, over ten times the pull-up once running
xmsu_n2 kick enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1   ; holds kick low while EN is low
xmsu_inj PB kick VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1     ; a few uA into PB, enough to start without a large overshoot

* POWER-DOWN
xmpd_p PB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1      ; PB to VDD, turns every PMOS mirror off
xmpd_n NB enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1     ; NB to VSS, turns every NMOS mirror off

* ESTIMATED WIRE LOADS
xcw_enb enb VSS cparasitic c=2f
xcw_src src VSS cparasitic c=3f
xcw_kick kick VSS cparasitic c=2f
xcw_nb NB VSS cparasitic c=3f
xcw_pb PB VSS cparasitic c=3f

.ends bias
