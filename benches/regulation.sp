regulation: VOUT at 100 uA, 1 mA, 10 mA and 20 mA after calibration
.include $ROOT/benches/fixture.sp
.include $ROOT/cells/ldo.sp
.include $ROOT/build/probes/ringamp.sp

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

* LOAD STEPS
* Reference currents, 1 us ramps between holds.
irefl 0 irefl 100u
irefh 0 irefh pwl(0 0 9u 0 10u 0.9m 15u 0.9m 16u 9.9m 21u 9.9m 22u 19.9m 27u 19.9m)
vmeter vout vsink 0
xload vsink 0 irefl irefh load_sink

.option method=gear reltol=1e-4
.tran 2n 27u uic
.control
save v(vdd) v(vout) v(ready) i(vmeter) v(xdut.b0n) v(xdut.b1n) v(xdut.b2n) v(xdut.b3n) v(xdut.b4n) v(xdut.b5n)
save @n.xdut.xcore.xringamp.{$dev_xm3n}.nsg13_lv_nmos[ids] @n.xdut.xcore.xringamp.{$dev_xm3p}.nsg13_lv_pmos[ids]
run
meas tran vout_pre_en_v min v(vout) from=0 to=1u
meas tran t_ready when v(ready)=0.5 rise=1
meas tran vout_100u avg v(vout) from=8u to=9u
meas tran vout_1m avg v(vout) from=14u to=15u
meas tran vout_10m avg v(vout) from=20u to=21u
meas tran vout_20m avg v(vout) from=26u to=27u
meas tran iload_100u avg i(vmeter) from=8u to=9u
meas tran iload_20m avg i(vmeter) from=26u to=27u
meas tran code_b5n_v find v(xdut.b5n) at=8u
meas tran code_b4n_v find v(xdut.b4n) at=8u
meas tran code_b3n_v find v(xdut.b3n) at=8u
meas tran code_b2n_v find v(xdut.b2n) at=8u
meas tran code_b1n_v find v(xdut.b1n) at=8u
meas tran code_b0n_v find v(xdut.b0n) at=8u
meas tran vdd_v find v(vdd) at=8u
let i3n = 1e9*abs(@n.xdut.xcore.xringamp.{$dev_xm3n}.nsg13_lv_nmos[ids])
let i3p = 1e9*abs(@n.xdut.xcore.xringamp.{$dev_xm3p}.nsg13_lv_pmos[ids])
meas tran i3n_100u_na avg i3n from=8u to=9u
meas tran i3p_100u_na avg i3p from=8u to=9u

* CALIBRATED CODE
* The bits are active low.
let half = vdd_v/2
let code = 32*(code_b5n_v lt half) + 16*(code_b4n_v lt half) + 8*(code_b3n_v lt half)
let code = code + 4*(code_b2n_v lt half) + 2*(code_b1n_v lt half) + (code_b0n_v lt half)
echo "vout_v = $&vout_100u"
echo "vout_v = $&vout_1m"
echo "vout_v = $&vout_10m"
echo "vout_v = $&vout_20m"
echo "vout_1ma_v = $&vout_1m"
echo "code = $&code"

* REST CURRENT OF THE OUTPUT DEVICES
* MN3 and MP3 at 100 uA, against 0.0856 nA, their sum at tt without mismatch.
let iq_rest = i3n_100u_na + i3p_100u_na
let iq_error = 100*abs(iq_rest/0.0856 - 1)
echo "iq_rest_na = $&iq_rest"
echo "iq_error_pct = $&iq_error"
.endc
.end
