line: VDD swept 1.08 to 1.32 V and back at 10 mA after calibration at the corner's supply
.include $ROOT/benches/fixture.sp
.include $ROOT/cells/ldo.sp

* SUPPLY AND INPUTS
* Calibration runs at the corner's supply, then the sweep starts at 7 us.
vsupply vdd 0 pwl(0 0 200n {vdd} 6u {vdd} 7u 1.08 17u 1.32 27u 1.08)
ven en_src 0 pwl(0 0 1u 0 1.001u 1.08)
vclk clk_src 0 pulse(0 1.08 0 1n 1n 61.5n 125n)
vref vref_src 0 0.9
xren en_src en 0 r1k
xrclk clk_src clk 0 r1k
xrref vref_src vref 0 r10k

* DUT
xdut vdd 0 en clk vref vout ready ldo
xcout vout 0 cout

* LOAD
irefl 0 irefl 100u
irefh 0 irefh pwl(0 0 5.5u 0 6u 9.9m)
xload vout 0 irefl irefh load_sink

.option method=gear reltol=1e-4
.tran 2n 27u uic
.control
save v(vdd) v(vout) @n.xdut.xcore.xringamp.xm3n.nsg13_lv_nmos[ids] @n.xdut.xcore.xringamp.xm3p.nsg13_lv_pmos[ids]
run
meas tran vout_pre_en_v min v(vout) from=0 to=1u
meas tran vout_max max v(vout) from=7u to=27u
meas tran vout_min min v(vout) from=7u to=27u
meas tran vout_up_v find v(vout) when v(vdd)=1.2 rise=1 td=7u
meas tran vout_down_v find v(vout) when v(vdd)=1.2 fall=1 td=7u
let dvout = 1000*(vout_max - vout_min)
echo "dvout_mv = $&dvout"

* STAGE-3 CURRENT AT BOTH SUPPLY ENDS
let i3n = 1e9*abs(@n.xdut.xcore.xringamp.xm3n.nsg13_lv_nmos[ids])
let i3p = 1e9*abs(@n.xdut.xcore.xringamp.xm3p.nsg13_lv_pmos[ids])
meas tran i3n_low_na avg i3n from=7u to=7.2u
meas tran i3p_low_na avg i3p from=7u to=7.2u
meas tran i3n_high_na avg i3n from=16.9u to=17.1u
meas tran i3p_high_na avg i3p from=16.9u to=17.1u
.endc
.end
