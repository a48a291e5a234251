* Core and ring amplifier ports as cells/ldo.sp and cells/ringamp.sp give them, bodies cut short
.subckt ringamp VDD VSS EN VREF VOUT PG NB PB VDZ
xm1a VD VOUT ns VSS sg13_lv_nmos w=4u l=1u ng=1
xm1b V1 VREF ns VSS sg13_lv_nmos w=4u l=1u ng=1
.ends ringamp

.subckt ldo_core VDD VSS ENI VREF VOUT B0N
xbias VDD VSS ENI nb pb bias
xringamp VDD VSS ENI VREF VOUT
+ pg nb pb vdz
+ ringamp ; the sense input drives gates only
xdac VDD VSS pb B0N vdz dzdac
xpower vdd_pass vout_pass pg powerstage
xstrap_s VDD vdd_pass Rparasitic r=0.5
xstrap_d vout_pass VOUT Rparasitic r=0.5
.ends ldo_core

.subckt ldo VDD VSS EN VREF VOUT
xcore VDD VSS EN VREF VOUT b0n ldo_core
.ends ldo
