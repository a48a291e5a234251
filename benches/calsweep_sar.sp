calsweep_sar: one start-up calibration at 1 mA with a test current into Y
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

* SUPPLY AND INPUTS
* EN rises midway between clock edges, so the synchroniser has no race. The logic then releases
* its reset at 1.375 us, strobes at 3.625 us + n x 250 ns and raises READY at 5.0 us.
vsupply vdd 0 pwl(0 0 200n {vdd})
ven en_src 0 pwl(0 0 1.05u 0 1.051u {vdd})
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
vref vref_src 0 0.9
xren en_src en 0 r1k
xrclk clk_src clk 0 r1k
xrref vref_src vref 0 r10k

* DUT
xdut vdd 0 en clk vref vout ready ldo
xcout vout 0 cout

* LOAD
irefl 0 irefl 100u
irefh 0 irefh 900u
vmeter vout vsink 0
xload vsink 0 irefl irefh load_sink

* TEST CURRENT
* Bench stimulus in parallel with I_T. It flows only while the trial reset or the replica holds
* Y, from 2.0 us to 4.95 us, because Y floats before the first reset and after the last strobe.
itest vdd xdut.xcore.y pwl(0 0 2u 0 2.01u {itest} 4.95u {itest} 4.96u 0)

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(ready) v(xdut.strobe) v(xdut.b0n) v(xdut.b1n) v(xdut.b2n) v(xdut.b3n) v(xdut.b4n)
+ v(xdut.b5n)
tran 2n 5.4u uic
wrdata sar.txt v(vout) v(ready) v(xdut.strobe) v(xdut.b0n) v(xdut.b1n) v(xdut.b2n) v(xdut.b3n)
+ v(xdut.b4n) v(xdut.b5n)
.endc
.end
