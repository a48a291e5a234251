.subckt replica VDD VSS CAL CALN TRST NB PB VDZ Y

* REFERENCE INPUT
* Twice the density of the stage-1 mirror, so VR sits n.Ut.ln2 (about 25 mV) below the rest level of V1 and tracks it.
xmrd VR VR VDD VDD sg13_lv_pmos w=2u l=2u ng=1         ; half the mirror device at the same 2 uA
xmrs VR CAL rs VSS sg13_lv_nmos w=1u l=0.13u ng=1      ; power switch
xmrt rs NB VSS VSS sg13_lv_nmos w=4u l=4u ng=4         ; 4 bias units, 2 uA
xmrh VR CAL VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1   ; holds VR at VDD while idle, so the copy below is off

* CSI_N COPY
xmcp VGR VR VDD VDD sg13_lv_pmos w=1u l=2u ng=1        ; same devices as the main CSI_N
xmcn VGR VR cs VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmcs cs VDZ VSS VSS sg13_lv_nmos w=4u l=2u ng=4        ; 4 x I_DZ, as in the main CSI_N

* MN3 COPY AGAINST I_T
* Y falls when the copy sinks more than I_T, that is when the N edge sits above VR.
xmn3 Y VGR VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; same as MN3
xmit it PB VDD VDD sg13_lv_pmos w=2u l=4u ng=1         ; one bias unit, I_T = 0.5 uA
xmis Y CALN it VDD sg13_lv_pmos w=1u l=0.13u ng=1      ; power switch

* TRIAL RESET
* Each trial starts from Y at VSS, so no decision reads the last one.
xmry Y TRST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* WIRING ESTIMATE
xcw1 VR VSS cparasitic c=3f
xcw2 VGR VSS cparasitic c=3f
xcw3 Y VSS cparasitic c=4f
.ends replica
