.subckt replica VDD VSS CAL CALN TRST NB PB VDZ Y

* P EDGE
* A diode copy of the CSI_P input at CSI_P's starving current, so VR sits where V1 trips CSI_P.
xmrd VR VR VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1        ; same as xm2pp
xmrs VR CAL rs VSS sg13_lv_nmos w=1u l=0.13u ng=1      ; power switch
xmrt rs NB VSS VSS sg13_lv_nmos w=1u l=8u ng=1         ; same as xm2ps, 0.25 uA
xmrh VR CAL VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1   ; holds VR at VDD while idle, so the copy below is off

* CSI_N COPY
* The input is six times the main one, so the copy trips at VR when the main N edge lies
* n.Ut.ln 6 below the P edge.
xmcp VGR VR VDD VDD sg13_lv_pmos w=24u l=0.5u ng=6       ; 6 x xm2np
xmcn VGR VR cs VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmcs cs VDZ VSS VSS sg13_lv_nmos w=4u l=2u ng=4        ; 4 x I_DZ, as in the main CSI_N

* MN3 COPY AGAINST I_T
* Y falls when the copy sinks more than I_T, that is when the N edge sits above VR.
xmn3 Y VGR VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; twice MN3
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
