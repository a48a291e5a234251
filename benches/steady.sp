steady: VOUT held at one load for 20 us after calibration
.include $ROOT/benches/fixture.sp
.include $ROOT/cells/ldo.sp
.param iload=1e-4

* SUPPLY AND INPUTS
vsupply vdd 0 pwl(0 0 200n {vdd})
ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
vref vref_src 0 0.9
xren en_src en 0 r1k
xrclk clk_src clk 0 r1k
xrref vref_src vref 0 r10k

* DUT
xdut vdd 0 en clk vref vout ready ldo
xcout vout 0 cout

* LOAD
* The load reaches its level before calibration ends and is held from 8 to 28 us.
irefl 0 irefl 100u
irefh 0 irefh pwl(0 0 5u 0 6u {iload-100u})
vmeter vout vsink 0
xload vsink 0 irefl irefh load_sink

.option method=gear reltol=1e-4
.tran 2n 28u uic
.control
save v(vout) i(vmeter) i(vsupply)
run
meas tran vout_pre_en_v min v(vout) from=0 to=1u
meas tran pp_mv_v pp v(vout) from=8u to=28u
meas tran cycle_v pp v(vout) from=26u to=28u
meas tran isupply avg i(vsupply) from=26u to=28u
meas tran iout avg i(vmeter) from=26u to=28u
let pp = 1000*pp_mv_v
let cycle = 1000*cycle_v
let ignd = 1e6*(-isupply - iout)
echo "pp_mv = $&pp"
echo "cycle_mv = $&cycle"
echo "ignd_ua = $&ignd"
.endc
.end
