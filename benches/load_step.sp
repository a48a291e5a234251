load_step: light to heavy load and back with 100 ns edges
.include $ROOT/benches/fixture.sp
.include $ROOT/cells/ldo.sp
.param ilow=100u ihigh=20m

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
* Rising edge at 10 us, falling edge at 15.1 us, 5 us holds.
irefl 0 irefl 100u
irefh 0 irefh pwl(0 {ilow-100u} 10u {ilow-100u} 10.1u {ihigh-100u} 15.1u {ihigh-100u} 15.2u {ilow-100u} 20.2u {ilow-100u})
xload vout 0 irefl irefh load_sink

.option method=gear reltol=1e-4
.tran 1n 20.2u uic
.control
save v(vout) v(xdut.xcore.pg) @n.xdut.xcore.xpower.xmpass.nsg13_lv_pmos[ids]
+ @n.xload.xmsl.nsg13_lv_nmos[ids] @n.xload.xmsh.nsg13_lv_nmos[ids]
run
meas tran vout_pre_en_v min v(vout) from=0 to=1u
meas tran vout_before_rise find v(vout) at=10u
meas tran vout_low min v(vout) from=10u to=15.1u
meas tran vout_before_fall find v(vout) at=15.1u
meas tran vout_high max v(vout) from=15.1u to=20.2u
meas tran vout_min_after_fall_v min v(vout) from=15.1u to=20.2u
meas tran cycle_light_v pp v(vout) from=18.2u to=20.2u
let cycle_light = 1000*cycle_light_v
let undershoot = 1000*(vout_before_rise - vout_low)
let overshoot = 1000*(vout_high - vout_before_fall)
echo "undershoot_mv = $&undershoot"
echo "overshoot_mv = $&overshoot"
echo "cycle_light_mv = $&cycle_light"
set wr_singlescale
set wr_vecnames
* The pass device's and the sink's drain currents, for t0 and k.
let ipass = abs(@n.xdut.xcore.xpower.xmpass.nsg13_lv_pmos[ids])
let iload = abs(@n.xload.xmsl.nsg13_lv_nmos[ids]) + abs(@n.xload.xmsh.nsg13_lv_nmos[ids])
wrdata load_step.txt v(vout) v(xdut.xcore.pg) ipass iload
.endc
.end
