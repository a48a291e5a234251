.subckt ringamp VDD VSS EN VREF VOUT PG NB PB VDZ

* STAGE 1
* VOUT on the diode side, so V1 rises with VOUT and PG follows it.
xm1a VD VOUT ns VSS sg13_lv_nmos w=4u l=1u ng=1        ; moderate inversion, keeps ns low so V1 has headroom
xm1b V1 VREF ns VSS sg13_lv_nmos w=4u l=1u ng=1        ; matched to xm1a
xm1c VD VD VDD VDD sg13_lv_pmos w=4u l=2u ng=1         ; mirror, long for gain and matching
xm1d V1 VD VDD VDD sg13_lv_pmos w=4u l=2u ng=1
xm1t ns NB VSS VSS sg13_lv_nmos w=8u l=4u ng=8         ; 8 bias units, 4 uA tail

* STAGE 2
* Both inverters are starved from VSS, so both switching points hang from VDD as V1 does.
* CSI_P has a fixed starving current and CSI_N the DAC's, so the code sets the gap.
xm2pp VGP V1 VDD VDD sg13_lv_pmos w=1u l=2u ng=1       ; same density as the mirror, trips near VD
xm2pn VGP V1 sp VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm2ps sp NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1        ; one bias unit, 0.5 uA
xm2np VGN V1 VDD VDD sg13_lv_pmos w=1u l=2u ng=1       ; copy of xm2pp
xm2nn VGN V1 sn VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm2ns sn VDZ VSS VSS sg13_lv_nmos w=4u l=2u ng=4       ; 4 x I_DZ
xm2d VDZ VDZ VSS VSS sg13_lv_nmos w=1u l=2u ng=1       ; DAC diode

* STAGE 3
* The clamp diode stops MP3 near the light-load gate level, so a return has little travel.
xm3p pc VGP pl VDD sg13_lv_pmos w=4u l=0.13u ng=1     ; switch, the limiter sets the current
xmplim pl VDAMPP VDD VDD sg13_lv_pmos w=0.3u l=4u ng=1 ; 1/27 of the sense copy, damps the pull-up too
xm3c PG PG pc VDD sg13_lv_pmos w=4u l=0.13u ng=1       ; clamp, same L as MPASS so it tracks
xm3n PG VGN nd VSS sg13_lv_nmos w=2u l=0.13u ng=1
xmdamp nd VDAMP VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 ; 1/27 of the sense diode, 0.7 uA at 20 mA, so a nudge moves PG little

* BOOST
* A third inverter on V1, starved four times harder than CSI_P, trips only well past the N edge
* and pulls PG down hard. Vd drops only once the pair is switched over, so it marks a large positive error.
xmbdp bd V1 VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1      ; 0.3 of the CSI input device
xmbdn bd NB VSS VSS sg13_lv_nmos w=2u l=4u ng=2        ; 1 uA, seven times the rest current of xmbdp
xmbdip bdn bd VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xmbdin bdn bd VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmbdbp bdb bdn VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xmbdbn bdb bdn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmbdown PG bdb VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; L-H boost
xmbup bu VD VDD VDD sg13_lv_pmos w=1u l=2u ng=1        ; quarter of the mirror current
xmbun bu NB VSS VSS sg13_lv_nmos w=1.5u l=4u ng=1      ; 0.75 uA, trips at 3 uA of mirror current
xmbuip bun bu VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xmbuin bun bu VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmbupp pc bun VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 ; H-L boost, stops at the clamp

* LOAD SENSE
xmsense VDAMP PG VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1  ; 1:300 of MPASS
xmdiode VDAMP VDAMP VSS VSS sg13_lv_nmos w=1u l=1u ng=1
xmcopy VDAMPP VDAMP VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ; sense copy for the pull-up limit
xmcopyp VDAMPP VDAMPP VDD VDD sg13_lv_pmos w=2u l=1u ng=1
xcdamp VDAMP VSS cap_cmim w=18.3u l=18.3u               ; 0.5 pF, 55 ns at 100 uA so one loop delay can't run away
xmfloor VDAMP PB VDD VDD sg13_lv_pmos w=0.15u l=8u ng=1  ; about 20 nA floor, a sixteenth of the 100 uA sense

* POWER-DOWN
xmoff PG EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1     ; holds MPASS off while EN is low

* WIRING ESTIMATE
xcw1 V1 VSS cparasitic c=4f
xcw2 VGP VSS cparasitic c=3f
xcw3 VGN VSS cparasitic c=3f
xcw4 VDAMP VSS cparasitic c=3f
xcw7 VDAMPP VSS cparasitic c=3f
xcw8 bd VSS cparasitic c=2f
xcw9 bu VSS cparasitic c=2f
xcw5 VD VSS cparasitic c=3f
xcw6 ns VSS cparasitic c=2f
.ends ringamp
