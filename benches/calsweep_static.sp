calsweep_static: replica decision and current at Y, one transient per code
* CORNER
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
* END CORNER

.include $ROOT/cells/bias.sp
.include $ROOT/cells/ringamp.sp
.include $ROOT/cells/dzdac.sp
.include $ROOT/cells/replica.sp
.include $ROOT/cells/strongarm.sp
.include $ROOT/cells/powerstage.sp
.include $ROOT/cells/ldo.sp
.include $ROOT/benches/fixture.sp

* SWEEP
.param itest=0
.param code=0

* CORE WITH STATIC CONTROLS
* Each bit comes from a kit buffer driven through 1 kOhm, so that one netlist serves every code.
* The replica is powered and its reset released for the whole run.
.subckt calsweep_core VDD VSS EN_SRC VREF_SRC A0 A1 A2 A3 A4 A5 VOUT
xren EN_SRC en VSS r1k
xen_buf eni en VDD VSS sg13g2_buf_1
xrref VREF_SRC vref VSS r10k
xr0 A0 a0_k VSS r1k
xr1 A1 a1_k VSS r1k
xr2 A2 a2_k VSS r1k
xr3 A3 a3_k VSS r1k
xr4 A4 a4_k VSS r1k
xr5 A5 a5_k VSS r1k
xb0_buf b0n a0_k VDD VSS sg13g2_buf_1
xb1_buf b1n a1_k VDD VSS sg13g2_buf_1
xb2_buf b2n a2_k VDD VSS sg13g2_buf_1
xb3_buf b3n a3_k VDD VSS sg13g2_buf_1
xb4_buf b4n a4_k VDD VSS sg13g2_buf_1
xb5_buf b5n a5_k VDD VSS sg13g2_buf_1
xcal_tie cal VDD VSS sg13g2_tiehi
xcaln_tie caln VDD VSS sg13g2_tielo
xtrst_tie trst VDD VSS sg13g2_tielo
xstrobe_tie strobe VDD VSS sg13g2_tielo
xcore VDD VSS eni vref VOUT b0n b1n b2n b3n b4n b5n cal caln trst strobe cmp ldo_core
xcout VOUT VSS cout
irefl VSS irefl 100u
irefh VSS irefh 900u
xload VOUT VSS irefl irefh load_sink
.ends calsweep_core

* SUPPLY AND INPUTS
* The bit levels are active low, as the DAC takes them.
vsupply vdd 0 pwl(0 0 200n {vdd})
ven en_src 0 pwl(0 0 300n 0 301n {vdd})
vref vref_src 0 0.9
va0 a0 0 {vdd*(1 - code + 2*floor(code/2))}
va1 a1 0 {vdd*(1 - floor(code/2) + 2*floor(code/4))}
va2 a2 0 {vdd*(1 - floor(code/4) + 2*floor(code/8))}
va3 a3 0 {vdd*(1 - floor(code/8) + 2*floor(code/16))}
va4 a4 0 {vdd*(1 - floor(code/16) + 2*floor(code/32))}
va5 a5 0 {vdd*(1 - floor(code/32))}

* TWO COPIES
* In xfree node Y moves as in a trial. In xheld a test probe holds Y at the VREF level and
* carries the net current at Y. The test current is a bench stimulus in parallel with I_T.
xfree vdd 0 en_src vref_src a0 a1 a2 a3 a4 a5 vout_free calsweep_core
xheld vdd 0 en_src vref_src a0 a1 a2 a3 a4 a5 vout_held calsweep_core
itest_free vdd xfree.xcore.y {itest}
itest_held vdd xheld.xcore.y {itest}
vprobe xheld.xcore.y 0 pwl(0 0 200n 0.9)

* Above code 25 the net current changes by picoamperes from code to code, which reltol=1e-4
* does not resolve on the 0.47 uA through the probe.
.option method=gear reltol=1e-5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set codes = ( 22 23 )

* Only the last 2.1 us are stored.
foreach code $codes
  alterparam code = $code
  reset
  save v(xfree.xcore.y) v(xfree.vref) i(vprobe) v(vout_free)
  tran 5n 6u 3.9u uic
  wrdata static_{$code}.txt v(xfree.xcore.y) v(xfree.vref) i(vprobe) v(vout_free)
  destroy all
end
.endc
.end
