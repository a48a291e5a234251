.subckt strongarm VDD VSS CLK INP INM OUT

* INPUT PAIR AND TAIL
* The pair area trades offset against load on the replica node: 1.2 um2 gives about
* 5 mV of offset and 14 to 16 fF on each input once decided, 3.5 fF while precharged.
xm1 dp INP tail VSS sg13_lv_nmos w=2.4u l=0.5u ng=2     ; 1.2 um2, offset against input load
xm2 dm INM tail VSS sg13_lv_nmos w=2.4u l=0.5u ng=2     ; matched to xm1
xmt tail CLK VSS VSS sg13_lv_nmos w=1u l=1u ng=1        ; long, limits the pair's overdrive at CM 0.9 V

* CROSS-COUPLED PAIRS
* dp falls first when INP is higher, so lp goes low and sets OUT. At CM 0.9 V the NMOS
* pair turns on early and half of its mismatch reaches the input, hence its area.
xm3 lp lm dp VSS sg13_lv_nmos w=1.5u l=0.4u ng=1        ; 0.6 um2, about 3 mV at the input
xm4 lm lp dm VSS sg13_lv_nmos w=1.5u l=0.4u ng=1        ; matched to xm3
xm5 lp lm VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1         ; a tenth of its mismatch reaches the input
xm6 lm lp VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1         ; matched to xm5

* PRECHARGE
* dp and dm are precharged too, so no charge from the last decision is left under the pair.
xm7 lp CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1     ; small, 62 ns to precharge
xm8 lm CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xm9 dp CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xm10 dm CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* BUFFERS
* Equal inverters keep the state of the SR latch off the latch nodes.
xmbpn set lp VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   ; minimum load on lp
xmbpp set lp VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmbmn reset lm VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same as the lp side
xmbmp reset lm VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* SR LATCH
* NOR pair, so OUT only changes when set or reset goes high and holds while both are low.
xmqn1 OUT reset VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; one buf_1 input and wiring to drive
xmqn2 OUT outb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmqp1 qs reset VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1   ; twice the NMOS width for the series stack
xmqp2 OUT outb qs VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmbn1 outb set VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; mirror of the OUT gate
xmbn2 outb OUT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmbp1 bs set VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmbp2 outb OUT bs VDD sg13_lv_pmos w=1u l=0.13u ng=1

* WIRING ESTIMATE
xcw1 dp VSS cparasitic c=2f
xcw2 dm VSS cparasitic c=2f
xcw3 lp VSS cparasitic c=3f
xcw4 lm VSS cparasitic c=3f
xcw5 tail VSS cparasitic c=2f
xcw6 set VSS cparasitic c=2f
xcw7 reset VSS cparasitic c=2f
xcw8 OUT VSS cparasitic c=2f
xcw9 outb VSS cparasitic c=2f
.ends strongarm
