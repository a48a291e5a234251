* CORE WITH STATIC CONTROLS
* Bits and the trial reset come from kit buffers driven through 1 kOhm, so one netlist serves
* every code. CAL is tied high, so the replica is powered for the whole run as during the search.
.subckt static_core VDD VSS EN_SRC VREF_SRC A0 A1 A2 A3 A4 A5 TRST_SRC VOUT
xren EN_SRC en VSS r1k
xen_buf eni en VDD VSS sg13g2_buf_1
xrref VREF_SRC vref VSS r10k
xr0 A0 a0_k VSS r1k
xr1 A1 a1_k VSS r1k
xr2 A2 a2_k VSS r1k
xr3 A3 a3_k VSS r1k
xr4 A4 a4_k VSS r1k
xr5 A5 a5_k VSS r1k
xrt TRST_SRC trst_k VSS r1k
xb0_buf b0n a0_k VDD VSS sg13g2_buf_1
xb1_buf b1n a1_k VDD VSS sg13g2_buf_1
xb2_buf b2n a2_k VDD VSS sg13g2_buf_1
xb3_buf b3n a3_k VDD VSS sg13g2_buf_1
xb4_buf b4n a4_k VDD VSS sg13g2_buf_1
xb5_buf b5n a5_k VDD VSS sg13g2_buf_1
xtrst_buf trst trst_k VDD VSS sg13g2_buf_1
xcal_tie cal VDD VSS sg13g2_tiehi
xcaln_tie caln VDD VSS sg13g2_tielo
xstrobe_tie strobe VDD VSS sg13g2_tielo
xcore VDD VSS eni vref VOUT b0n b1n b2n b3n b4n b5n cal caln trst strobe cmp ldo_core
xcout VOUT VSS cout
irefl VSS irefl 100u
irefh VSS irefh 900u
xload VOUT VSS irefl irefh load_sink
.ends static_core

* CODE
* Bit levels are active low, as the DAC takes them.
va0 a0 0 {vdd*(1 - code + 2*floor(code/2))}
va1 a1 0 {vdd*(1 - floor(code/2) + 2*floor(code/4))}
va2 a2 0 {vdd*(1 - floor(code/4) + 2*floor(code/8))}
va3 a3 0 {vdd*(1 - floor(code/8) + 2*floor(code/16))}
va4 a4 0 {vdd*(1 - floor(code/16) + 2*floor(code/32))}
va5 a5 0 {vdd*(1 - floor(code/32))}
