replica_settle: replica node 62 ns after the trial reset is released, against its settled side
.include $ROOT/cells/ldo.sp
.include $ROOT/benches/fixture.sp
.param code=32

* CORE WITH STATIC CONTROLS
* Bits and the trial reset come from kit buffers driven through 1 kOhm, so one netlist serves
* every code. The replica is powered for the whole run, as during the search.
.subckt settle_core VDD VSS EN_SRC VREF_SRC A0 A1 A2 A3 A4 A5 TRST_SRC VOUT
xren EN_SRC en VSS r1k
xen_buf eni en VDD VSS sg13g2_buf_1
xrref VREF_SRC vref VSS r10k
xr0 A0 a0_k VSS r1k
xr1 A1 a1_k VSS r1k
xr2 A2 a2_k VSS r1k
xr3 A3 a3_k VSS r1k
xr4 A4 a4_k VSS r1k
xr5 A5 a5_k VSS r1k
xrt TRST_SRC trst_k VSS r1k
xb0_buf b0n a0_k VDD VSS sg13g2_buf_1
xb1_buf b1n a1_k VDD VSS sg13g2_buf_1
xb2_buf b2n a2_k VDD VSS sg13g2_buf_1
xb3_buf b3n a3_k VDD VSS sg13g2_buf_1
xb4_buf b4n a4_k VDD VSS sg13g2_buf_1
xb5_buf b5n a5_k VDD VSS sg13g2_buf_1
xtrst_buf trst trst_k VDD VSS sg13g2_buf_1
xcal_tie cal VDD VSS sg13g2_tiehi
xcaln_tie caln VDD VSS sg13g2_tielo
xstrobe_tie strobe VDD VSS sg13g2_tielo
xcore VDD VSS eni vref VOUT b0n b1n b2n b3n b4n b5n cal caln trst strobe cmp ldo_core
xcout VOUT VSS cout
irefl VSS irefl 100u
irefh VSS irefh 900u
xload VOUT VSS irefl irefh load_sink
.ends settle_core

* SUPPLY AND INPUTS
* Bit levels are active low, as the DAC takes them. The trial reset is released at 4 us, after
* the bias and the loop have settled at the code.
vsupply vdd 0 pwl(0 0 200n {vdd})
ven en_src 0 pwl(0 0 300n 0 301n {vdd})
vref vref_src 0 0.9
va0 a0 0 {vdd*(1 - code + 2*floor(code/2))}
va1 a1 0 {vdd*(1 - floor(code/2) + 2*floor(code/4))}
va2 a2 0 {vdd*(1 - floor(code/4) + 2*floor(code/8))}
va3 a3 0 {vdd*(1 - floor(code/8) + 2*floor(code/16))}
va4 a4 0 {vdd*(1 - floor(code/16) + 2*floor(code/32))}
va5 a5 0 {vdd*(1 - floor(code/32))}
vtrst trst_src 0 pwl(0 {vdd} 4u {vdd} 4.001u 0)
xdut vdd 0 en_src vref_src a0 a1 a2 a3 a4 a5 trst_src vout settle_core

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
