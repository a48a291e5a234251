* StrongARM comparator block testbench at tt, ss_cold and ff_hot

.control
set num_threads=1
set benchdir = $inputdir

* CORNERS
* Each corner is a small deck written to the run folder and sourced, because
* a model section can't be switched after the circuit is read.
set corners = ( tt ss_cold ff_hot )
set mos = ( mos_tt mos_ss mos_ff )
set res = ( res_typ res_wcs res_bcs )
set cap = ( cap_typ cap_wcs cap_bcs )
set temps = ( 27 -40 85 )
set supplies = ( 1.2 1.08 1.32 )

* STROBES
* CLK source 50 % points. OUT must flip at the strobes marked 1 and stay put at those marked 2.
* The first strobe starts from the power-up state of the SR latch, so only its result is checked.
compose strobes values 60.5n 185.5n 310.5n 435.5n 560.5n 685.5n 810.5n 2935.5n
compose expected values 1 0 0 1 1 0 1 0
compose edges values 0 1 2 1 2 1 1 1

let total_failures = 0
let n = 0
repeat 3
  let n = n + 1
  set corner = $corners[$&n]
  echo * strongarm $corner > strongarm_corner.cir
  echo .lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib $mos[$&n] >> strongarm_corner.cir
  echo .lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib $res[$&n] >> strongarm_corner.cir
  echo .lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib $cap[$&n] >> strongarm_corner.cir
  echo .temp $temps[$&n] >> strongarm_corner.cir
  echo .param vdd = $supplies[$&n] >> strongarm_corner.cir
  echo .option method=gear reltol=1e-4 >> strongarm_corner.cir
  echo .include $benchdir/strongarm_bench.inc >> strongarm_corner.cir
  echo .end >> strongarm_corner.cir
  source strongarm_corner.cir
  save v(clk) v(out) i(vdda) i(vinp) i(vinm)
  tran 50p 3000n

  let vdd = $supplies[$&n]
  let half = vdd / 2
  let failures = 0
  let td_max = 0

  * DECISIONS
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
      else
        if td > td_max
          let td_max = td
        end
      end
    end
    if edges[k] = 2
      let out_min = -1
      let out_max = -1
      meas tran out_min min v(out) from=$&tfrom to=$&tto
      meas tran out_max max v(out) from=$&tfrom to=$&tto
      if (out_min < -0.5) or (out_max < -0.5) or (out_max - out_min > 0.1 * vdd)
        echo "error: OUT moved at strobe $&k without a change of decision"
        let failures = failures + 1
      end
    end
    let k = k + 1
  end

  * HOLD
  let hold_min = -1
  meas tran hold_min min v(out) from=880n to=2930n
  if hold_min < 0.9 * vdd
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
  * Charge drawn from the INP source between the rising edge and the decided state.
  let q_kick_low = 1
  let q_kick_high = 1
  meas tran q_kick_low integ i(vinp) from=183n to=225n
  meas tran q_kick_high integ i(vinp) from=433n to=475n
  if (i_low > 0) or (i_high > 0) or (q_strobe > 0) or (abs(q_kick_low) > 1p) or (abs(q_kick_high) > 1p)
    echo "error: supply or kickback measure failed"
    let failures = failures + 1
  end

  echo corner = $corner
  echo decision_failures = $&failures
  let td_max_ns = td_max * 1e9
  echo td_max_ns = $&td_max_ns
  let i_low_na = -i_low * 1e9
  let i_high_na = -i_high * 1e9
  let q_strobe_fc = -q_strobe * 1e15
  let q_kick_low_fc = -q_kick_low * 1e15
  let q_kick_high_fc = -q_kick_high * 1e15
  echo hold_min_v = $&hold_min
  echo i_clk_low_na = $&i_low_na
  echo i_decided_na = $&i_high_na
  echo q_strobe_fc = $&q_strobe_fc
  echo q_kick_cm0p5_fc = $&q_kick_low_fc
  echo q_kick_cm0p9_fc = $&q_kick_high_fc
  let total_failures = total_failures + failures
  remcirc
end

echo failures = $&total_failures
if total_failures > 0
  quit 1
end
.endc

.end
