startup: EN to regulation at 1 mA, calibration included
.include $ROOT/benches/fixture.sp
.include $ROOT/cells/ldo.sp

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
irefl 0 irefl 100u
irefh 0 irefh 0.9m
xload vout 0 irefl irefh load_sink

.option method=gear reltol=1e-4
.tran 2n 14u uic
.control
save v(vout) v(ready) @n.xdut.xcore.xbias.xmna.nsg13_lv_nmos[ids]
run
meas tran vout_pre_en_v min v(vout) from=0 to=1u
meas tran vout_peak_v max v(vout) from=1u to=14u
meas tran t_ready_abs when v(ready)=0.5 rise=1
let t_ready_us = 1e6*(t_ready_abs - 1u)
echo "t_ready_us = $&t_ready_us"
set wr_singlescale
set wr_vecnames
let ibias = @n.xdut.xcore.xbias.xmna.nsg13_lv_nmos[ids]
let ibias_ua = 1e6*ibias
meas tran ibias_peak_ua max ibias_ua from=1u to=3.3u
meas tran ibias_final_ua avg ibias_ua from=3.1u to=3.3u
wrdata startup.txt v(vout) ibias
.endc
.end
