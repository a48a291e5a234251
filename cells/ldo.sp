.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include calctl.sp

* The analog core on its own, so that the stability bench can tie the code.
.subckt ldo_core VDD VSS ENI VREF VOUT B0N B1N B2N B3N B4N B5N CAL CALN TRST STROBE CMP
xbias VDD VSS ENI nb pb bias
xringamp VDD VSS ENI VREF VOUT pg nb pb vdz ringamp
xdac VDD VSS pb B0N B1N B2N B3N B4N B5N vdz dzdac
xreplica VDD VSS CAL CALN TRST nb pb vdz y replica
xcomparator VDD VSS STROBE VREF y CMP strongarm
xpower vdd_pass vout_pass pg powerstage

* PASS DEVICE STRAPS
* Source and drain straps of the 1.2 mm array, 0.5 Ohm each, 15 mV at 20 mA.
xstrap_s VDD vdd_pass Rparasitic r=0.5
xstrap_d vout_pass VOUT Rparasitic r=0.5
.ends ldo_core

.subckt ldo VDD VSS EN CLK VREF VOUT READY
xen_buf eni EN VDD VSS sg13g2_buf_1
xcore VDD VSS eni VREF VOUT b0n b1n b2n b3n b4n b5n cal caln trst strobe cmp ldo_core
xlogic VDD VSS CLK EN cmp b0n b1n b2n b3n b4n b5n cal caln trst strobe READY calctl
.ends ldo
