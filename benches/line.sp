line: VOUT settled at VDD 1.08, 1.2 and 1.32 V at 10 mA after calibration at the corner's supply
.include $ROOT/benches/fixture.sp
.include $ROOT/cells/ldo.sp
.include $ROOT/build/probes/ringamp.sp

* SUPPLY AND INPUTS
* Calibration runs at the corner's supply. From 7 us VDD moves in 1 us between holds at 1.2,
* 1.08, 1.2, 1.32 and 1.2 V, so 1.2 V is reached from both sides. The 1.08 V hold is the
* longest because VOUT recovers slowest from the step down.
vsupply vdd 0 pwl(0 0 200n {vdd} 7u {vdd} 8u 1.2 11u 1.2 12u 1.08 18u 1.08 19u 1.2 23u 1.2
+ 24u 1.32 27u 1.32 28u 1.2 32u 1.2)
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
.tran 2n 32u uic
.control
save v(vout) @n.xdut.xcore.xringamp.{$dev_xm3n}.nsg13_lv_nmos[ids] @n.xdut.xcore.xringamp.{$dev_xm3p}.nsg13_lv_pmos[ids]
run
meas tran vout_pre_en_v min v(vout) from=0 to=1u

* SETTLED VOUT AT THE END OF EACH HOLD
meas tran vout_mid_start_v avg v(vout) from=10.5u to=11u
meas tran vout_low_v avg v(vout) from=17.5u to=18u
meas tran vout_mid_up_v avg v(vout) from=22.5u to=23u
meas tran vout_high_v avg v(vout) from=26.5u to=27u
meas tran vout_mid_down_v avg v(vout) from=31.5u to=32u

* DRIFT OVER THE LAST MICROSECOND OF EACH HOLD
meas tran vout_mid_start_early avg v(vout) from=10u to=10.5u
meas tran vout_low_early avg v(vout) from=17u to=17.5u
meas tran vout_mid_up_early avg v(vout) from=22u to=22.5u
meas tran vout_high_early avg v(vout) from=26u to=26.5u
meas tran vout_mid_down_early avg v(vout) from=31u to=31.5u

* STAGE-3 CURRENT AT BOTH SUPPLY ENDS
let i3n = 1e9*abs(@n.xdut.xcore.xringamp.{$dev_xm3n}.nsg13_lv_nmos[ids])
let i3p = 1e9*abs(@n.xdut.xcore.xringamp.{$dev_xm3p}.nsg13_lv_pmos[ids])
meas tran i3n_low_na avg i3n from=17.5u to=18u
meas tran i3p_low_na avg i3p from=17.5u to=18u
meas tran i3n_high_na avg i3n from=26.5u to=27u
meas tran i3p_high_na avg i3p from=26.5u to=27u

* MEASURE CHECK
* A failed meas leaves its vector undefined, and the comparison below is then false.
let found = 0
foreach name vout_mid_start_v vout_low_v vout_mid_up_v vout_high_v vout_mid_down_v
+ vout_mid_start_early vout_low_early vout_mid_up_early vout_high_early vout_mid_down_early
  if $name gt -1e30
    let found = found + 1
  else
    echo "line: meas $name failed"
  end
end
if found ne 10
  quit 1
end

let levels = vector(5)
let levels[0] = vout_mid_start_v
let levels[1] = vout_low_v
let levels[2] = vout_mid_up_v
let levels[3] = vout_high_v
let levels[4] = vout_mid_down_v
let dvout = 1000*(vecmax(levels) - vecmin(levels))
echo "dvout_mv = $&dvout"

let drift = vector(5)
let drift[0] = vout_mid_start_v - vout_mid_start_early
let drift[1] = vout_low_v - vout_low_early
let drift[2] = vout_mid_up_v - vout_mid_up_early
let drift[3] = vout_high_v - vout_high_early
let drift[4] = vout_mid_down_v - vout_mid_down_early
let drift_worst = 1000*vecmax(abs(drift))
echo "vout_drift_mv = $&drift_worst"
.endc
.end
