* strongarm offset testbench: input offset and hysteresis under mismatch at tt

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../cells/strongarm.sp
.option method=gear reltol=1e-4
.param vsupply=1.2
.csparam vsupply={vsupply}

* SUPPLIES
vdda vdda 0 {vsupply}
vddl vddl 0 {vsupply}

* STROBE
* 20 ns period, so each ramp below gives 80 decisions 0.5 mV apart.
vclk clks 0 pulse(0 {vsupply} 5n 0.5n 0.5n 9.5n 20n)
xrclk clks clka 0 rppd w=0.5u l=1.7u b=0                ; 1 kOhm source
xclkbuf clk clka vddl 0 sg13g2_buf_1

* INPUTS
* The difference ramps -20 to +20 mV and back about 0.5 V, then the same about 0.9 V.
vinp srcp 0 pwl(0 0.49 1.6u 0.51 3.2u 0.49 3.201u 0.89 4.8u 0.91 6.4u 0.89)
vinm srcm 0 pwl(0 0.51 1.6u 0.49 3.2u 0.51 3.201u 0.91 4.8u 0.89 6.4u 0.91)
xrinp srcp INP 0 rppd w=0.5u l=19u b=0                  ; 10 kOhm source
xrinm srcm INM 0 rppd w=0.5u l=19u b=0

* DEVICE AND LOAD
xdut vdda 0 clk INP INM out strongarm
xload outl out vddl 0 sg13g2_buf_1

.control
set num_threads=1
save v(out) v(srcp) v(srcm)
let seeds = 10
let half = vsupply / 2
let offset_low = vector(seeds)
let offset_high = vector(seeds)
let hysteresis = vector(seeds)
let failures = 0

* SEEDS
* The offset is the input difference at the first strobe that flips OUT, less half a step
* on the way up and plus half a step on the way down, averaged over both ramps.
let n = 0
repeat $&seeds
  let seed = n + 1
  setseed $&seed
  mc_source
  tran 50p 6.4u

  let trip = vector(4)
  compose from values 25n 1.6u 3.225u 4.8u
  let j = 0
  repeat 4
    let tstart = from[j]
    let tflip = -1
    if (j = 0) or (j = 2)
      meas tran tflip when v(out)=$&half rise=1 td=$&tstart
    else
      meas tran tflip when v(out)=$&half fall=1 td=$&tstart
    end
    if tflip < 0
      echo "error: seed $&seed, ramp $&j: OUT never flipped within +-20 mV"
      let failures = failures + 1
    end
    let tstrobe = 5.25n + 20n * floor((tflip - 5.25n) / 20n)
    let plus = -1
    let minus = -1
    meas tran plus find v(srcp) at=$&tstrobe
    meas tran minus find v(srcm) at=$&tstrobe
    if (plus < 0) or (minus < 0)
      echo "error: seed $&seed, ramp $&j: input not measured"
      let failures = failures + 1
    end
    if (j = 0) or (j = 2)
      let trip[j] = plus - minus - 0.25m
    else
      let trip[j] = plus - minus + 0.25m
    end
    let j = j + 1
  end

  let offset_low[n] = (trip[0] + trip[1]) / 2
  let offset_high[n] = (trip[2] + trip[3]) / 2
  let gap_low = abs(trip[0] - trip[1])
  let gap_high = abs(trip[2] - trip[3])
  let hysteresis[n] = gap_low
  if gap_high > gap_low
    let hysteresis[n] = gap_high
  end
  let low_mv = offset_low[n] * 1e3
  let high_mv = offset_high[n] * 1e3
  echo "seed $&seed: offset $&low_mv mV at CM 0.5 V, $&high_mv mV at CM 0.9 V"
  let n = n + 1
end

* STATISTICS
let sigma_low_mv = 1e3 * sqrt(mean((offset_low - mean(offset_low))^2) * seeds / (seeds - 1))
let sigma_high_mv = 1e3 * sqrt(mean((offset_high - mean(offset_high))^2) * seeds / (seeds - 1))
let mean_low_mv = 1e3 * mean(offset_low)
let mean_high_mv = 1e3 * mean(offset_high)
let hysteresis_mv = 1e3 * vecmax(hysteresis)
echo "RESULT offset_mean_cm0p5_mv $&mean_low_mv"
echo "RESULT offset_sigma_cm0p5_mv $&sigma_low_mv"
echo "RESULT offset_mean_cm0p9_mv $&mean_high_mv"
echo "RESULT offset_sigma_cm0p9_mv $&sigma_high_mv"
echo "RESULT hysteresis_max_mv $&hysteresis_mv"
echo "RESULT failures $&failures"

* LIMITS
* Loose bounds that catch a lost match or a memory effect, not a specification figure.
if (sigma_low_mv > 10) or (sigma_high_mv > 10) or (hysteresis_mv > 1)
  echo "error: offset sigma above 10 mV or hysteresis above 1 mV"
  let failures = failures + 1
end

if failures = 0
  echo "PASS"
  quit 0
end
quit 1
.endc

.end
