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
.include $ROOT/benches/static_core.sp

* SWEEP
.param itest=0
.param code=0

* SUPPLY AND INPUTS
* The trial reset is held low for the whole run.
vsupply vdd 0 pwl(0 0 200n {vdd})
ven en_src 0 pwl(0 0 300n 0 301n {vdd})
vref vref_src 0 0.9
vtrst trst_src 0 0

* TWO COPIES
* In xfree node Y moves as in a trial. In xheld a test probe holds Y at the VREF level and
* carries the net current at Y. The test current is a bench stimulus in parallel with I_T.
xfree vdd 0 en_src vref_src a0 a1 a2 a3 a4 a5 trst_src vout_free static_core
xheld vdd 0 en_src vref_src a0 a1 a2 a3 a4 a5 trst_src vout_held static_core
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
