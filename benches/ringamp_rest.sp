ringamp_rest: ring-amplifier supply current at rest, VOUT at VREF and PG held at VDD
.include $ROOT/cells/bias.sp
.include $ROOT/cells/dzdac.sp

* SUPPLY AND INPUTS
* The bias and the DAC run from their own supply, so vsupply carries the ring amplifier alone.
vsupply vdd 0 pwl(0 0 200n {vdd})
vbias vbias 0 pwl(0 0 200n {vdd})
vref vref_src 0 0.9
vout vout_src 0 0.9
vpg pg_src 0 pwl(0 0 200n {vdd})
xrpg pg_src pg 0 rppd w=0.5u l=19u b=0
xrref vref_src vref 0 rppd w=0.5u l=19u b=0
xrout vout_src vout 0 rppd w=0.5u l=19u b=0

* BIAS AND DAC
* EN is tied high and the code to 100000, mid-scale, with the bits active low.
xbias vbias 0 vbias nb pb bias
xdac vbias 0 pb vbias vbias vbias vbias vbias 0 vdz dzdac

* DUT
xdut vdd 0 vbias vref vout pg nb pb vdz ringamp

.option method=gear reltol=1e-4
.control
tran 10n 10u uic
meas tran isupply avg i(vsupply) from=8u to=10u
let iq_ua = -isupply * 1e6
echo "iq_ua = $&iq_ua"
.endc
.end
