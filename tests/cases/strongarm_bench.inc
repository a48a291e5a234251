.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../cells/strongarm.sp

* SUPPLIES
* The comparator has its own source so that its current is measured alone.
vdda vdda 0 {vdd}
vddl vddl 0 {vdd}

* STROBE
* Seven strobes 125 ns apart, a 2 us hold with CLK low, then one more strobe.
vclk clks 0 pwl(0 0
+ 60n 0 61n {vdd} 122.5n {vdd} 123.5n 0
+ 185n 0 186n {vdd} 247.5n {vdd} 248.5n 0
+ 310n 0 311n {vdd} 372.5n {vdd} 373.5n 0
+ 435n 0 436n {vdd} 497.5n {vdd} 498.5n 0
+ 560n 0 561n {vdd} 622.5n {vdd} 623.5n 0
+ 685n 0 686n {vdd} 747.5n {vdd} 748.5n 0
+ 810n 0 811n {vdd} 872.5n {vdd} 873.5n 0
+ 2935n 0 2936n {vdd} 2997.5n {vdd} 2998.5n 0)
xrclk clks clka 0 rppd w=0.5u l=1.7u b=0                ; 1 kOhm source
xclkbuf clk clka vddl 0 sg13g2_buf_1

* INPUTS
* +-1 mV about 0.5 and 0.9 V, changed 50 ns before each strobe. The expected OUT is
* 1 0 0 1 1 0 1, then held at 1 while the inputs are reversed, then 0.
vinp srcp 0 pwl(0 0.5005 135n 0.5005 136n 0.4995 385n 0.4995 386n 0.9005
+ 635n 0.9005 636n 0.8995 760n 0.8995 761n 0.5005 885n 0.5005 886n 0.4995
+ 2885n 0.4995 2886n 0.8995)
vinm srcm 0 pwl(0 0.4995 135n 0.4995 136n 0.5005 385n 0.5005 386n 0.8995
+ 635n 0.8995 636n 0.9005 760n 0.9005 761n 0.4995 885n 0.4995 886n 0.5005
+ 2885n 0.5005 2886n 0.9005)
xrinp srcp INP 0 rppd w=0.5u l=19u b=0                  ; 10 kOhm source
xrinm srcm INM 0 rppd w=0.5u l=19u b=0

* DEVICE AND LOAD
xdut vdda 0 clk INP INM out strongarm
xload outl out vddl 0 sg13g2_buf_1
