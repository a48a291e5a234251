* strongarm testbench: decisions at CM 0.5 and 0.9 V, hold, supply current, kickback

* CORNER
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vsupply=1.2
.param check_iq=1
* END CORNER
.csparam vsupply={vsupply}
.csparam check_iq={check_iq}

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../cells/strongarm.sp
.option method=gear reltol=1e-4

* SUPPLIES
* The comparator has its own source so that its current is measured alone.
vdda vdda 0 {vsupply}
vddl vddl 0 {vsupply}

* STROBE
* Seven strobes 125 ns apart, a 2 us hold with CLK low, then one more strobe.
vclk clks 0 pwl(0 0
+ 60n 0 61n {vsupply} 122.5n {vsupply} 123.5n 0
+ 185n 0 186n {vsupply} 247.5n {vsupply} 248.5n 0
+ 310n 0 311n {vsupply} 372.5n {vsupply} 373.5n 0
+ 435n 0 436n {vsupply} 497.5n {vsupply} 498.5n 0
+ 560n 0 561n {vsupply} 622.5n {vsupply} 623.5n 0
+ 685n 0 686n {vsupply} 747.5n {vsupply} 748.5n 0
+ 810n 0 811n {vsupply} 872.5n {vsupply} 873.5n 0
+ 2935n 0 2936n {vsupply} 2997.5n {vsupply} 2998.5n 0)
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

.control
set num_threads=1
save v(clk) v(out) i(vdda) i(vinp)
tran 50p 3000n

let half = vsupply / 2
let failures = 0

* STROBES
* CLK source 50 % points. OUT must flip at the strobes marked 1 and stay put at those marked 2.
* The first strobe starts from the power-up state of the SR latch, so only its result is checked.
compose strobes values 60.5n 185.5n 310.5n 435.5n 560.5n 685.5n 810.5n 2935.5n
compose expected values 1 0 0 1 1 0 1 0
compose edges values 0 1 2 1 2 1 1 1

* DECISIONS
let td_max = 0
let k = 0
repeat 8
  let t = strobes[k]
  let tsample = t + 59n
  let out_v = -1
  meas tran out_v find v(out) at=$&tsample
  if out_v < 0
    echo "error: OUT not measured at strobe $&k"
    let failures = failures + 1
  else
    if (out_v > half) ne expected[k]
      echo "error: wrong decision at strobe $&k, OUT = $&out_v V"
      let failures = failures + 1
    end
  end
  let tfrom = t - 10n
  let tto = t + 62n
  if edges[k] = 1
    let td = -1
    meas tran td trig v(clk) val=$&half td=$&tfrom rise=1 targ v(out) val=$&half td=$&tfrom cross=1
    if td < 0
      echo "error: no OUT edge after strobe $&k"
      let failures = failures + 1
    end
    if td > td_max
      let td_max = td
    end
  end
  if edges[k] = 2
    let out_min = -1
    let out_max = -1
    meas tran out_min min v(out) from=$&tfrom to=$&tto
    meas tran out_max max v(out) from=$&tfrom to=$&tto
    if (out_min < -0.5) or (out_max < -0.5) or (out_max - out_min > 0.1 * vsupply)
      echo "error: OUT moved at strobe $&k without a change of decision"
      let failures = failures + 1
    end
  end
  let k = k + 1
end

* HOLD
let hold_min = -1
meas tran hold_min min v(out) from=880n to=2930n
if hold_min < 0.9 * vsupply
  echo "error: OUT lost its value during the hold"
  let failures = failures + 1
end

* SUPPLY CURRENT
let i_low = 1
let i_high = 1
let q_strobe = 1
meas tran i_low avg i(vdda) from=1400n to=2900n
meas tran i_high avg i(vdda) from=470n to=495n
meas tran q_strobe integ i(vdda) from=430n to=550n

* KICKBACK
* Charge drawn from the INP source from the rising edge to the decided state.
let q_kick_low = 1
let q_kick_high = 1
meas tran q_kick_low integ i(vinp) from=183n to=225n
meas tran q_kick_high integ i(vinp) from=433n to=475n
if (i_low > 0) or (i_high > 0) or (q_strobe > 0) or (abs(q_kick_low) > 1p) or (abs(q_kick_high) > 1p)
  echo "error: supply or kickback measure failed"
  let failures = failures + 1
end

let td_max_ns = td_max * 1e9
let i_clk_low_na = -i_low * 1e9
let i_decided_na = -i_high * 1e9
let q_strobe_fc = -q_strobe * 1e15
let q_kick_cm0p5_fc = -q_kick_low * 1e15
let q_kick_cm0p9_fc = -q_kick_high * 1e15
echo "RESULT td_max_ns $&td_max_ns"
echo "RESULT hold_min_v $&hold_min"
echo "RESULT i_clk_low_na $&i_clk_low_na"
echo "RESULT i_decided_na $&i_decided_na"
echo "RESULT q_strobe_fc $&q_strobe_fc"
echo "RESULT q_kick_cm0p5_fc $&q_kick_cm0p5_fc"
echo "RESULT q_kick_cm0p9_fc $&q_kick_cm0p9_fc"
echo "RESULT failures $&failures"

* LIMITS
* Decisions well inside the 62.5 ns strobe, and leakage only with CLK low or once decided.
let i_limit = 100
if check_iq > 0
  let i_limit = 5
end
if td_max_ns > 10
  echo "error: decision slower than 10 ns"
  let failures = failures + 1
end
if (i_clk_low_na > i_limit) or (i_decided_na > i_limit)
  echo "error: static current above leakage"
  let failures = failures + 1
end

if failures = 0
  echo "PASS"
  quit 0
end
quit 1
.endc

.end
