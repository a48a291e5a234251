ringamp_gain_tb: stage gains and stage-3 transconductance of the ring amplifier at its rest point
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../cells/bias.sp
.include ../../cells/ringamp.sp

* OPEN LOOP
* VOUT is swept at the input of stage 1 with PG held at its 100 uA level, and the DAC current
* is that of code 22, the code that calibration finds at tt.
vdd vdd 0 1.2
ven en 0 1.2
vref vref 0 0.9
xbias vdd 0 en nb pb bias
idz vdd vdz 0.32u
vin vin 0 0.9
xra vdd 0 en vref vin pg nb pb vdz ringamp
vpg pg 0 0.873

.control
dc vin 0.89 0.91 0.0001
let a1 = deriv(v(xra.v1))
let a2n = deriv(v(xra.vgn))/deriv(v(xra.v1))
let a2p = deriv(v(xra.vgp))/deriv(v(xra.v1))
meas dc a1_rest find a1 at=0.8963
meas dc a1_peak max a1
meas dc a2n_rest find a2n at=0.8963
meas dc a2p_rest find a2p at=0.8963
meas dc edge_n when v(xra.vgn)=0.6 fall=1
meas dc edge_p when v(xra.vgp)=0.6 fall=1
op
print @n.xra.xm3n.nsg13_lv_nmos[gm] @n.xra.xm3p.nsg13_lv_pmos[gm]
.endc
.end
