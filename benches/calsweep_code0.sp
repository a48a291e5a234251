calsweep_code0: regulation with the code tied to 000000 and the calibration off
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

* SUPPLY AND INPUTS
vsupply vdd 0 pwl(0 0 200n {vdd})
ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})
vref vref_src 0 0.9
xren en_src en 0 r1k
xrref vref_src vref 0 r10k
xen_buf eni en vdd 0 sg13g2_buf_1

* CODE AND CONTROLS
* Every DAC switch is off, so only the floor current starves CSI_N.
xb0_tie b0n vdd 0 sg13g2_tiehi
xb1_tie b1n vdd 0 sg13g2_tiehi
xb2_tie b2n vdd 0 sg13g2_tiehi
xb3_tie b3n vdd 0 sg13g2_tiehi
xb4_tie b4n vdd 0 sg13g2_tiehi
xb5_tie b5n vdd 0 sg13g2_tiehi
xcal_tie cal vdd 0 sg13g2_tielo
xcaln_tie caln vdd 0 sg13g2_tiehi
xtrst_tie trst vdd 0 sg13g2_tielo
xstrobe_tie strobe vdd 0 sg13g2_tielo

* DUT
xdut vdd 0 eni vref vout b0n b1n b2n b3n b4n b5n cal caln trst strobe cmp ldo_core
xcout vout 0 cout

* LOAD
* 100 uA until 9 us, then a 1 us ramp to 20 mA.
irefl 0 irefl 100u
irefh 0 irefh pwl(0 0 9u 0 10u 19.9m)
vmeter vout vsink 0
xload vsink 0 irefl irefh load_sink

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) i(vmeter)
tran 2n 16u uic
wrdata code0.txt v(vout) i(vmeter)
.endc
.end
