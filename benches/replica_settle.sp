replica_settle: replica node 62 ns after the trial reset is released, against its settled side
.include $ROOT/cells/ldo.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/static_core.sp
.param code=32


* SUPPLY AND INPUTS
* The trial reset is released at 4 us, after the bias and the loop have settled at the code.
vsupply vdd 0 pwl(0 0 200n {vdd})
ven en_src 0 pwl(0 0 300n 0 301n {vdd})
vref vref_src 0 0.9
vtrst trst_src 0 pwl(0 {vdd} 4u {vdd} 4.001u 0)
xdut vdd 0 en_src vref_src a0 a1 a2 a3 a4 a5 trst_src vout static_core

.option method=gear reltol=1e-4
.control
set num_threads=1

* SEARCH
* A bisection on the settled side of Y (1 us after release) finds the pair of codes where the
* decision turns. Each code is one transient, so the search costs seven or eight runs.
let lo = 0
let hi = 63
let side_lo = 0
let side_hi = 0
let wrong = 0
let runs = 0
let first = 1
let codes = vector(4)
let early = vector(4)
let late = vector(4)

* ends first: both sides must differ, or the answer is off the DAC
foreach code 0 63
  alterparam code = $code
  reset
  save v(xdut.xcore.y) v(xdut.vref)
  tran 2n 5u 3.9u uic
  meas tran y_late find v(xdut.xcore.y) at=5u
  meas tran r_late find v(xdut.vref) at=5u
  let runs = runs + 1
  if $code eq 0
    let side_lo = y_late gt r_late
  else
    let side_hi = y_late gt r_late
  end
  destroy all
end
if side_lo eq side_hi
  echo "replica_settle: the settled decision is the same at codes 0 and 63"
  quit 1
end

while hi - lo gt 1
  let mid = floor((lo + hi) / 2)
  let code_now = mid
  alterparam code = $&code_now
  reset
  save v(xdut.xcore.y) v(xdut.vref)
  tran 2n 5u 3.9u uic
  meas tran y_late find v(xdut.xcore.y) at=5u
  meas tran r_late find v(xdut.vref) at=5u
  let runs = runs + 1
  let side = y_late gt r_late
  if side eq side_lo
    let lo = mid
  else
    let hi = mid
  end
  destroy all
end

* CHECK
* Codes one and two LSB outside the turning pair must already be decided right 62 ns after
* release, when the strobe comes.
let codes[0] = lo - 2
let codes[1] = lo - 1
let codes[2] = hi + 1
let codes[3] = hi + 2
let worst = 0
let index = 0
while index lt 4
  let code_now = codes[index]
  if code_now ge 0
    if code_now le 63
      alterparam code = $&code_now
      reset
      save v(xdut.xcore.y) v(xdut.vref)
      tran 2n 5u 3.9u uic
      meas tran y_early find v(xdut.xcore.y) at=4.0635u
      meas tran r_early find v(xdut.vref) at=4.0635u
      let runs = runs + 1
      let side = y_early gt r_early
      let right = side_lo
      if index gt 1
        let right = side_hi
      end
      if side ne right
        let distance = lo - code_now
        if index gt 1
          let distance = code_now - hi
        end
        if distance gt worst
          let worst = distance
        end
      end
      destroy all
    end
  end
  let index = index + 1
end

echo "turn_code = $&lo"
echo "settle_error_lsb = $&worst"
echo "settle_runs = $&runs"
.endc
.end
