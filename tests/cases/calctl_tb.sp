* calctl testbench: one calibration against a comparator that answers for a chosen target code

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../cells/calctl.sp

.param target=31 supply=1.2
.csparam target_code={target}
.option method=gear reltol=1e-4

* STIMULUS TIMING
* CLK rises (at 50 %) at 300.5 ns + n x 125 ns after EN rises at 250 ns, so clock n of the
* sequence is known exactly. With a working SAR every answer (trial code <= target) is the
* target's own bit, MSB first, so the comparator is a fixed PWL that moves 5 ns after each
* strobe edge and holds.
.param period=125n edge0=300.5n
.param strobe5={edge0 + 20*period + 5n} strobe4={strobe5 + 2*period} strobe3={strobe4 + 2*period}
.param strobe2={strobe3 + 2*period} strobe1={strobe2 + 2*period} strobe0={strobe1 + 2*period}
.param b5={floor(target/32)} b4={floor(target/16) - 2*floor(target/32)}
.param b3={floor(target/8) - 2*floor(target/16)} b2={floor(target/4) - 2*floor(target/8)}
.param b1={floor(target/2) - 2*floor(target/4)} b0={target - 2*floor(target/2)}

* SUPPLY
vdd vdd 0 {supply}

* CLOCK, ENABLE AND COMPARATOR
vclk clk_src 0 pulse(0 {supply} 50n 1n 1n 61.5n {period})
ven en_src 0 pwl(0 0 250n 0 251n {supply} 5.4u {supply} 5.401u 0)
vcmp cmp_src 0 pwl(0 0
+ {strobe5} 0 {strobe5 + 1n} {supply*b5}
+ {strobe4} {supply*b5} {strobe4 + 1n} {supply*b4}
+ {strobe3} {supply*b4} {strobe3 + 1n} {supply*b3}
+ {strobe2} {supply*b3} {strobe2 + 1n} {supply*b2}
+ {strobe1} {supply*b2} {strobe1 + 1n} {supply*b1}
+ {strobe0} {supply*b1} {strobe0 + 1n} {supply*b0})
* 1 kOhm source impedance
xrclk clk_src clk 0 rppd w=1u l=3.62u b=0
xren en_src en 0 rppd w=1u l=3.62u b=0
xrcmp cmp_src cmp 0 rppd w=1u l=3.62u b=0

* DEVICE UNDER TEST
xdut vdd 0 clk en cmp b0n b1n b2n b3n b4n b5n cal caln trst strobe ready calctl

.control
set num_threads=1
if $?target
  alterparam target = $target
end
if $?supply
  alterparam supply = $supply
end
reset
save v(vdd) v(clk) v(en) v(cmp) v(b0n) v(b1n) v(b2n) v(b3n) v(b4n) v(b5n) v(cal) v(caln)
+ v(trst) v(strobe) v(ready)
tran 1n 6u

* EXPECTED EDGES
let vdd_level = v(vdd)[0]
let half = vdd_level/2
set half_level = "$&half"
let period = 125n
let edge0 = 300.5n
let slack = 5n
let failed = 0

* CODE AT RESET, AFTER CALIBRATION AND AFTER EN FALLS
* Every code output must sit within 10 % of a rail. The start value of each level fails that.
let rail_band = 0.1*vdd_level
let code_reset = 0
let code_done = 0
let code_off = 0
let weight = 1
foreach bit b0n b1n b2n b3n b4n b5n
  let level_reset = -1e3
  let level_done = -1e3
  let level_off = -1e3
  meas tran level_reset find v($bit) at=200n
  meas tran level_done find v($bit) at=5.2u
  meas tran level_off find v($bit) at=5.9u
  foreach phase reset done off
    if abs(level_$phase) gt rail_band and abs(level_$phase - vdd_level) gt rail_band
      echo "calctl_tb: $bit is not at a rail ($phase)"
      let failed = failed + 1
    end
  end
  let code_reset = code_reset + weight*(level_reset lt half)
  let code_done = code_done + weight*(level_done lt half)
  let code_off = code_off + weight*(level_off lt half)
  let weight = 2*weight
end
if code_reset ne 32
  echo "calctl_tb: code before EN is $&code_reset, not 32"
  let failed = failed + 1
end
if code_done ne target_code
  echo "calctl_tb: code after calibration is $&code_done, not $&target_code"
  let failed = failed + 1
end
if code_off ne 32
  echo "calctl_tb: code after EN falls is $&code_off, not 32"
  let failed = failed + 1
end

* EDGE TIMES
* Each crossing is due within 5 ns after its clock edge, counted in half periods from edge 0.
let t_cal_rise = -1
let t_cal_fall = -1
let t_caln_fall = -1
let t_ready_rise = -1
let t_trst_rise1 = -1
let t_trst_fall1 = -1
let t_trst_rise2 = -1
let t_trst_fall6 = -1
let t_strobe_rise1 = -1
let t_strobe_fall1 = -1
let t_strobe_rise6 = -1
let t_strobe_rise7 = -1
let t_b4n_fall1 = -1
let t_b0n_fall1 = -1
meas tran t_cal_rise when v(cal)=$half_level rise=1
meas tran t_cal_fall when v(cal)=$half_level fall=1
meas tran t_caln_fall when v(caln)=$half_level fall=1
meas tran t_ready_rise when v(ready)=$half_level rise=1
meas tran t_trst_rise1 when v(trst)=$half_level rise=1
meas tran t_trst_fall1 when v(trst)=$half_level fall=1
meas tran t_trst_rise2 when v(trst)=$half_level rise=2
meas tran t_trst_fall6 when v(trst)=$half_level fall=6
meas tran t_strobe_rise1 when v(strobe)=$half_level rise=1
meas tran t_strobe_fall1 when v(strobe)=$half_level fall=1
meas tran t_strobe_rise6 when v(strobe)=$half_level rise=6
* This one must fail: there are exactly six strobes.
meas tran t_strobe_rise7 when v(strobe)=$half_level rise=7
meas tran t_b4n_fall1 when v(b4n)=$half_level fall=1
meas tran t_b0n_fall1 when v(b0n)=$half_level fall=1

let due = vector(13)
let seen = vector(13)
let due[0] = 4
let seen[0] = t_cal_rise
let due[1] = 62
let seen[1] = t_cal_fall
let due[2] = 4
let seen[2] = t_caln_fall
let due[3] = 62
let seen[3] = t_ready_rise
let due[4] = 4
let seen[4] = t_trst_rise1
let due[5] = 39
let seen[5] = t_trst_fall1
let due[6] = 42
let seen[6] = t_trst_rise2
let due[7] = 59
let seen[7] = t_trst_fall6
let due[8] = 40
let seen[8] = t_strobe_rise1
let due[9] = 41
let seen[9] = t_strobe_fall1
let due[10] = 60
let seen[10] = t_strobe_rise6
let due[11] = 42
let seen[11] = t_b4n_fall1
let due[12] = 58
let seen[12] = t_b0n_fall1
let index = 0
foreach name cal_rise cal_fall caln_fall ready_rise trst_rise1 trst_fall1 trst_rise2 trst_fall6 strobe_rise1 strobe_fall1 strobe_rise6 b4n_fall1 b0n_fall1
  let expected = edge0 + due[index]*period/2
  let seen_time = seen[index]
  let late = seen_time - expected
  if seen_time lt 0 or late lt 0 or late gt slack
    echo "calctl_tb: $name at $&seen_time s, due at $&expected s"
    let failed = failed + 1
  end
  let index = index + 1
end
if t_strobe_rise7 ge 0
  echo "calctl_tb: a seventh strobe at $&t_strobe_rise7 s"
  let failed = failed + 1
end

* STROBE AND TRIAL RESET NEVER HIGH TOGETHER
let overlap = vecmax((v(strobe) gt half) and (v(trst) gt half))
if overlap gt 0
  echo "calctl_tb: strobe and trst high together"
  let failed = failed + 1
end

let ready_us = t_ready_rise*1e6
echo "calctl_tb target=$&target_code code=$&code_done ready_us=$&ready_us failed=$&failed"
.endc

.end
