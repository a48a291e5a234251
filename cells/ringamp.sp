.subckt ringamp VDD VSS EN VREF VOUT PG NB PB VDZ

* STAGE 1
* VOUT on the diode side, so V1 rises with VOUT and PG follows it.
xm1a VD VOUT ns VSS sg13_lv_nmos w=2u l=1u ng=1        ; moderate inversion, keeps ns low so V1 has headroom
xm1b V1 VREFS ns VSS sg13_lv_nmos w=2u l=1u ng=1        ; matched to xm1a
xm1c VD VD VDD VDD sg13_lv_pmos w=8u l=1u ng=2          ; mirror, W/L 8 at 2 uA so VD clears the pair at 1.08 V
xm1d V1 VD VDD VDD sg13_lv_pmos w=8u l=1u ng=2
xm1t ns NB VSS VSS sg13_lv_nmos w=8u l=4u ng=8         ; 8 bias units, 4 uA tail

* STAGE 2
* Both inverters are starved from VSS, so both switching points hang from VDD as V1 does.
* CSI_P has a fixed starving current and CSI_N the DAC's, so the code sets the gap.
xm2pp VGP V1 VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1     ; W/L 8, so the N edge and the rest point of V1 lie near VD
xm2pn VGP V1 sp VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm2ps sp NB VSS VSS sg13_lv_nmos w=1u l=8u ng=1         ; half a bias unit, 0.25 uA
xm2np VGN V1 VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1     ; copy of xm2pp
xm2nn VGN V1 sn VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm2ns sn VDZ VSS VSS sg13_lv_nmos w=4u l=2u ng=4       ; 4 x I_DZ
xm2d VDZ VDZ VSS VSS sg13_lv_nmos w=1u l=2u ng=1       ; DAC diode

* STAGE 3
* The clamp diode stops MP3 near the light-load gate level, so a return has little travel.
* The limits next to PG are small copies of the near-target bias. A long device there holds
* charge that keeps moving PG after its switch opens, so the long devices sit in the bias.
xm3p pl VGP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1     ; switch at the rail
xmplim pc vpu pl VDD sg13_lv_pmos w=4.8u l=2u ng=2     ; 16 x xmupdiode, for xcf's Miller load on PG
xm3c PG PG pc VDD sg13_lv_pmos w=96u l=0.13u ng=24      ; clamp, 1:12.5 of MPASS, so the pull-up keeps its strength near light load
xmdamp PG vnd nf VSS sg13_lv_nmos w=4.8u l=2u ng=2     ; 16 x xmdndiode, as xmplim
xm3n nf VGN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1     ; switch at the rail

* NEAR-TARGET BIAS
* Each limit follows the sense current up to a cap, which it reaches at a few mA of load.
xmdncap dnc PB VDD VDD sg13_lv_pmos w=0.3u l=7.5u ng=1    ; 56 nA cap at tt, 61 nA at ff_cold
xmdnlim vnd VDAMPP dnc VDD sg13_lv_pmos w=0.3u l=15u ng=1 ; 1/100 of the sense copy by W/L, 8 nA at 100 uA and tt
xmdndiode vnd vnd VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1
xmupdiode vpu vpu VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
xmuplim vpu VDAMP upc VSS sg13_lv_nmos w=0.3u l=30u ng=1  ; 1/100 of the sense diode by W/L, 14 nA at 100 uA and tt
xmupcap upc NB VSS VSS sg13_lv_nmos w=0.3u l=15u ng=1     ; 61 nA cap at tt, 65 nA at ff_cold

* BOOST
* Two small comparators with a built-in offset tell a large error from the small ones that the
* dead zone settles. About n.Ut.ln2 below VREF PG is pulled down hard, and as far above it PG is
* pulled up to the clamp. The rate capacitor damps each burst, so the boosts no longer answer
* each other at middle loads with the narrower gap between them. The gain of V1 makes it
* useless for this.
xmla lad VOUT lt VSS sg13_lv_nmos w=2u l=2u ng=2        ; 2:1 against xmlb sets the offset
xmlb lo VREFS lt VSS sg13_lv_nmos w=1u l=2u ng=1
xmlc lad lad VDD VDD sg13_lv_pmos w=2u l=1u ng=1
xmld lo lad VDD VDD sg13_lv_pmos w=2u l=1u ng=1
xmlt lt NB VSS VSS sg13_lv_nmos w=4u l=4u ng=4         ; four bias units, 2 uA, for the decision delay at ss
xmlen lsup PB VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1    ; open until the bias runs, so no boost at start-up
xmlip lon lo lsup VDD sg13_lv_pmos w=1.5u l=0.13u ng=1    ; lo falls only to the tail node, so a PMOS stage follows
xmlin lon NB VSS VSS sg13_lv_nmos w=4u l=2u ng=4       ; 4 uA, so the boost lets go within 2 ns, a third of xmlen; flows only while it is on
xmldown PG lon ldn VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ; L-H boost, 56 uA at ss_hot to 280 uA at ff_cold with xmlsc

xmlsc ldn fade lsoft VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; fades at heavy load, as VDAMPP falls with the load
xmlrest ldn NB lsoft VSS sg13_lv_nmos w=8u l=1u ng=2   ; 16 uA, so PG keeps up with the ramp at heavy load
xmlsoft lsoft VREFS VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 ; follows the soft start, so the boost can't outrun VOUT's first rise
xrfade VDAMPP fade VSS rhigh w=0.5u l=18.5u b=0        ; 50 kOhm and 1 pF, 50 ns, so the boost keeps its strength into a step
xcfade fade VSS cap_cmim w=25.8u l=25.8u

xmha had VOUT ht VSS sg13_lv_nmos w=1u l=2u ng=1        ; 1:2 against xmhb sets the offset
xmhb hi VREFS ht VSS sg13_lv_nmos w=2u l=2u ng=2
xmhc had had VDD VDD sg13_lv_pmos w=2u l=1u ng=1
xmhd hi had VDD VDD sg13_lv_pmos w=2u l=1u ng=1
xmht ht NB VSS VSS sg13_lv_nmos w=4u l=4u ng=4         ; four bias units, 2 uA, so the boost lets go in time
xmhip hin hi VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmhin hin NB VSS VSS sg13_lv_nmos w=3u l=4u ng=3       ; 1.5 uA at rest, so the boost turns on within a few ns
xmhup pc hin VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1  ; H-L boost, stops at the clamp

* RATE TERM
* MIM from VOUT onto PG. With the gate's own Cgd it makes the pass device nearly diode-connected
* above a few MHz, so the loop crosses over as one integrator. The bottom plate sits on VOUT,
* where its load does not matter.
xcf PG VOUT cap_cmim w=63.2u l=63.2u                   ; 6 pF, top plate on PG

* LOAD SENSE
xmsense VDAMP PG VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1  ; 1:300 of MPASS
xmdiode VDAMP VDAMP VSS VSS sg13_lv_nmos w=1u l=1u ng=1
xmcopy VDAMPP VDAMP VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ; sense copy for the pull-up limit
xmcopyp VDAMPP VDAMPP VDD VDD sg13_lv_pmos w=2u l=1u ng=1
xcdamp VDAMP VSS cap_cmim w=18.3u l=18.3u               ; 0.5 pF, 55 ns at 100 uA so one loop delay can't run away
xmfloor VDAMP PB VDD VDD sg13_lv_pmos w=0.15u l=8u ng=1  ; about 20 nA floor, a sixteenth of the 100 uA sense

* SOFT START
* Stage 1 and both boost comparators see VREF through 200 kOhm and 1.5 pF, emptied while EN is
* low, so VOUT rises with a reference that nears 0.9 V slowly and the pull-down boost lets go
* with little excess pass current.
xmsen_n enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmsen_p enb EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrsoft VREF VREFS VSS rhigh w=0.5u l=74u b=0            ; 200 kOhm, tau of 0.3 us with the cap
xcsoft VREFS VSS cap_cmim w=31.6u l=31.6u              ; 1.5 pF
xmsdis VREFS enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* POWER-DOWN
xmoff PG EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1     ; holds MPASS off while EN is low

.ends ringamp
