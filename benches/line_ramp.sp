line_ramp: VDD ramped 1.08 to 1.32 V and back at 24 mV/us and 10 mA after calibration at the corner's supply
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
save v(vdd) v(vout)
run
meas tran vout_pre_en_v min v(vout) from=0 to=1u
meas tran vout_max max v(vout) from=7u to=27u
meas tran vout_min min v(vout) from=7u to=27u
meas tran vout_up_v find v(vout) when v(vdd)=1.2 rise=1 td=7u
meas tran vout_down_v find v(vout) when v(vdd)=1.2 fall=1 td=7u

* MEASURE CHECK
* A failed meas leaves its vector undefined, and the comparison below is then false.
let found = 0
foreach name vout_max vout_min
  if $name gt -1e30
    let found = found + 1
  else
    echo "line_ramp: meas $name failed"
  end
end
if found ne 2
  quit 1
end

let dvout = 1000*(vout_max - vout_min)
echo "dvout_mv = $&dvout"
.endc
.end
