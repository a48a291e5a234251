* dzdac testbench: static sweep of all 64 codes with IDZ held at 0.3 V and 0.6 V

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

.include ../../cells/dzdac.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4

* SUPPLIES
vdd vdd 0 {vsupply}
vlogic vlogic 0 {vsupply}

* PB FROM A 0.5 UA UNIT DIODE
iref pb 0 0.5u
xmunit pb pb vdd vdd sg13_lv_pmos w=2u l=4u ng=1

* CODE BITS THROUGH KIT INVERTERS
va0 a0 0 0
va1 a1 0 0
va2 a2 0 0
va3 a3 0 0
va4 a4 0 0
va5 a5 0 0
xinv0 b0n a0 vlogic 0 sg13g2_inv_1
xinv1 b1n a1 vlogic 0 sg13g2_inv_1
xinv2 b2n a2 vlogic 0 sg13g2_inv_1
xinv3 b3n a3 vlogic 0 sg13g2_inv_1
xinv4 b4n a4 vlogic 0 sg13g2_inv_1
xinv5 b5n a5 vlogic 0 sg13g2_inv_1

vidz idz 0 0.3
vblock vdd vddb 0
xdut vddb 0 pb b0n b1n b2n b3n b4n b5n idz dzdac

.control
set num_threads=1

* CODE SWEEP
* Both sweeps start from -1 so that a code whose operating point fails shows up as a negative current.
let i_low = vector(64) * 0 - 1
let i_high = vector(64) * 0 - 1
let iq_low = vector(64) * 0 - 1
let levels = 0.3 + 0.3 * vector(2)
let held = vector(2) * 0 - 1
let side = 0
while side < 2
  let vlevel = levels[side]
  alter vidz dc = $&vlevel
  let code = 0
  while code < 64
    let b0 = vsupply * (code - 2 * floor(code / 2))
    let b1 = vsupply * (floor(code / 2) - 2 * floor(code / 4))
    let b2 = vsupply * (floor(code / 4) - 2 * floor(code / 8))
    let b3 = vsupply * (floor(code / 8) - 2 * floor(code / 16))
    let b4 = vsupply * (floor(code / 16) - 2 * floor(code / 32))
    let b5 = vsupply * floor(code / 32)
    alter va0 dc = $&b0
    alter va1 dc = $&b1
    alter va2 dc = $&b2
    alter va3 dc = $&b3
    alter va4 dc = $&b4
    alter va5 dc = $&b5
    destroy all
    op
    let held[side] = v(idz)
    if side eq 0
      let i_low[code] = i(vidz)
      let iq_low[code] = i(vblock) - i(vidz)
    else
      let i_high[code] = i(vidz)
    end
    let code = code + 1
  end
  let side = side + 1
end

* POWER-DOWN
let i_off = -1
let iq_off = -1
alter iref dc = 0
destroy all
op
let i_off = i(vidz)
let iq_off = i(vblock)

* FIGURES
let floor_low = i_low[0]
let floor_high = i_high[0]
let lsb_low = (i_low[63] - i_low[0]) / 63
let lsb_high = (i_high[63] - i_high[0]) / 63
let dnl_low = (i_low[1,63] - i_low[0,62]) / lsb_low - 1
let dnl_high = (i_high[1,63] - i_high[0,62]) / lsb_high - 1
let dnl_low_max = vecmax(abs(dnl_low))
let dnl_high_max = vecmax(abs(dnl_high))
let step_min = vecmin(i_low[1,63] - i_low[0,62])
let step_min_high = vecmin(i_high[1,63] - i_high[0,62])
let hold_worst = vecmax(abs(i_high / i_low - 1))
let iq_max = vecmax(iq_low)
let i_mid = i_low[32]

let floor_na = floor_low * 1e9
let floor_high_na = floor_high * 1e9
let lsb_na = lsb_low * 1e9
let floor_units = floor_low / lsb_low
let lsb_high_na = lsb_high * 1e9
let i_mid_na = i_mid * 1e9
let dnl_lsb = max(dnl_low_max, dnl_high_max)
let step_min_na = min(step_min, step_min_high) * 1e9
let hold_pct = hold_worst * 100
let iq_ua = iq_max * 1e6
let i_off_na = i_off * 1e9
let iq_off_na = iq_off * 1e9
echo "RESULT floor_na $&floor_na"
echo "RESULT floor_06_na $&floor_high_na"
echo "RESULT lsb_na $&lsb_na"
echo "RESULT floor_units $&floor_units"
echo "RESULT lsb_06_na $&lsb_high_na"
echo "RESULT code32_na $&i_mid_na"
echo "RESULT dnl_worst_lsb $&dnl_lsb"
echo "RESULT step_min_na $&step_min_na"
echo "RESULT hold_pct $&hold_pct"
echo "RESULT overhead_ua $&iq_ua"
echo "RESULT off_idz_na $&i_off_na"
echo "RESULT off_supply_na $&iq_off_na"

* CHECKS
* Written so that a check passes only when its figure was measured and lies inside its limits.
let passed = 0
let checks = 0
let checks = checks + 1
if held[0] gt 0.299 and held[0] lt 0.301 and held[1] gt 0.599 and held[1] lt 0.601
  let passed = passed + 1
else
  echo "FAIL IDZ was not held at 0.3 V and 0.6 V"
end
let checks = checks + 1
if vecmin(i_low) gt 0 and vecmin(i_high) gt 0
  let passed = passed + 1
else
  echo "FAIL a code has no operating point"
end
let checks = checks + 1
if floor_low ge 200e-9 and floor_low le 540e-9
  let passed = passed + 1
else
  echo "FAIL floor outside 200 to 540 nA"
end
let checks = checks + 1
if floor_units ge 33 and floor_units le 35
  let passed = passed + 1
else
  echo "FAIL floor outside 33 to 35 units"
end
let checks = checks + 1
if lsb_low ge 6e-9 and lsb_low le 16e-9
  let passed = passed + 1
else
  echo "FAIL LSB outside 6 to 16 nA"
end
let checks = checks + 1
if step_min gt 0 and step_min_high gt 0
  let passed = passed + 1
else
  echo "FAIL not monotonic"
end
let checks = checks + 1
if dnl_lsb ge 0 and dnl_lsb le 0.5
  let passed = passed + 1
else
  echo "FAIL DNL above 0.5 LSB"
end
let checks = checks + 1
if hold_worst ge 0 and hold_worst le 0.05
  let passed = passed + 1
else
  echo "FAIL current moves more than 5 % between IDZ at 0.3 V and 0.6 V"
end
let checks = checks + 1
if iq_max gt 0 and (check_iq eq 0 or iq_max le 0.6e-6)
  let passed = passed + 1
else
  echo "FAIL overhead above 0.6 uA"
end
let checks = checks + 1
if i_off gt -1e-9 and i_off le 40e-9 and iq_off gt -1e-9 and iq_off le 50e-9
  let passed = passed + 1
else
  echo "FAIL current flows with PB at VDD"
end
if passed eq checks
  echo "PASS"
  quit 0
end
quit 1
.endc

.end
