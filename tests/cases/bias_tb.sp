* bias testbench: start-up from zero, unit currents, power-down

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

.include ../../cells/bias.sp
.option method=gear reltol=1e-4

* SUPPLY AND ENABLE
vdd vdd 0 {vsupply}
vblock vdd vddb 0
vmid mid 0 {vsupply/2}
ven en_src 0 pulse 0 {vsupply} 1u 1n 1n 100u 200u
ren en_src en 1k

xdut vddb 0 en nb pb bias

* NB LOAD
vsense_n mid dn 0
xload_n0 dn nb 0 0 sg13_lv_nmos w=1u l=4u ng=1
xload_n1 mid nb 0 0 sg13_lv_nmos w=1u l=4u ng=1
xload_n2 mid nb 0 0 sg13_lv_nmos w=1u l=4u ng=1
xload_n3 mid nb 0 0 sg13_lv_nmos w=1u l=4u ng=1
xload_n4 mid nb 0 0 sg13_lv_nmos w=1u l=4u ng=1
xload_n5 mid nb 0 0 sg13_lv_nmos w=1u l=4u ng=1
xload_n6 mid nb 0 0 sg13_lv_nmos w=1u l=4u ng=1
xload_n7 mid nb 0 0 sg13_lv_nmos w=1u l=4u ng=1
xload_n8 mid nb 0 0 sg13_lv_nmos w=1u l=4u ng=1
xload_n9 mid nb 0 0 sg13_lv_nmos w=1u l=4u ng=1
xcload_n nb 0 cparasitic c=20f

* PB LOAD
vsense_p dp mid 0
xload_p0 dp pb vdd vdd sg13_lv_pmos w=2u l=4u ng=1
xload_p1 mid pb vdd vdd sg13_lv_pmos w=2u l=4u ng=1
xload_p2 mid pb vdd vdd sg13_lv_pmos w=2u l=4u ng=1
xload_p3 mid pb vdd vdd sg13_lv_pmos w=2u l=4u ng=1
xload_p4 mid pb vdd vdd sg13_lv_pmos w=2u l=4u ng=1
xload_p5 mid pb vdd vdd sg13_lv_pmos w=2u l=4u ng=1
xload_p6 mid pb vdd vdd sg13_lv_pmos w=2u l=4u ng=1
xload_p7 mid pb vdd vdd sg13_lv_pmos w=2u l=4u ng=1
xload_p8 mid pb vdd vdd sg13_lv_pmos w=2u l=4u ng=1
xload_p9 mid pb vdd vdd sg13_lv_pmos w=2u l=4u ng=1
xload_p10 mid pb vdd vdd sg13_lv_pmos w=2u l=4u ng=1
xload_p11 mid pb vdd vdd sg13_lv_pmos w=2u l=4u ng=1
xcload_p pb 0 cparasitic c=20f

.control
set num_threads=1
save time i(vsense_n) i(vsense_p) i(vblock) v(nb) v(pb) v(en)
* Every node starts at zero, so the circuit has to leave the zero-current state by itself.
tran 2n 8u 0 2n uic

* FINAL VALUES
* Each figure starts at a value that fails its check, because a failed meas leaves it untouched.
let unit_n = -1
let unit_p = -1
let iq = -1
let max_n = -1
let min_n = -1
let iq_off = -1
let nb_off = -1
let pb_off = -1
meas tran unit_n avg i(vsense_n) from=7u to=8u
meas tran unit_p avg i(vsense_p) from=7u to=8u
meas tran iq avg i(vblock) from=7u to=8u
meas tran max_n max i(vsense_n) from=7u to=8u
meas tran min_n min i(vsense_n) from=7u to=8u

* POWER-DOWN
meas tran iq_off max i(vblock) from=0.5u to=0.95u
meas tran nb_off max v(nb) from=0.5u to=0.95u
meas tran pb_off min v(pb) from=0.5u to=0.95u

* START-UP TIME
let t_en = 1e-6
let t_start_n = 10
let t_start_p = 10
if unit_n gt 0 and unit_p gt 0
  let after = time ge t_en
  let out_n = after * (abs(i(vsense_n) / unit_n - 1) gt 0.1)
  let out_p = after * (abs(i(vsense_p) / unit_p - 1) gt 0.1)
  let t_start_n = vecmax(time * out_n) - t_en
  let t_start_p = vecmax(time * out_p) - t_en
end

let unit_n_ua = unit_n * 1e6
let unit_p_ua = unit_p * 1e6
let iq_ua = iq * 1e6
let iq_off_na = iq_off * 1e9
let t_start_n_us = t_start_n * 1e6
let t_start_p_us = t_start_p * 1e6
echo "RESULT unit_n_ua $&unit_n_ua"
echo "RESULT unit_p_ua $&unit_p_ua"
echo "RESULT iq_ua $&iq_ua"
echo "RESULT iq_off_na $&iq_off_na"
echo "RESULT t_start_n_us $&t_start_n_us"
echo "RESULT t_start_p_us $&t_start_p_us"

* CHECKS
* Written so that a check passes only when its figure was measured and lies inside its limits.
let passed = 0
let checks = 0
let checks = checks + 1
if unit_n ge 0.35e-6 and unit_n le 0.7e-6
  let passed = passed + 1
else
  echo "FAIL NB unit current outside 0.7 to 1.4 of 0.5 uA"
end
let checks = checks + 1
if unit_p ge 0.35e-6 and unit_p le 0.7e-6
  let passed = passed + 1
else
  echo "FAIL PB unit current outside 0.7 to 1.4 of 0.5 uA"
end
let checks = checks + 1
if t_start_n ge 0 and t_start_n le 2e-6 and t_start_p ge 0 and t_start_p le 2e-6
  let passed = passed + 1
else
  echo "FAIL start-up slower than 2 us"
end
let checks = checks + 1
if min_n gt 0 and max_n - min_n le 0.01 * unit_n
  let passed = passed + 1
else
  echo "FAIL unit current still moving at the end"
end
let checks = checks + 1
if iq gt 0 and (check_iq eq 0 or iq le 1.5e-6)
  let passed = passed + 1
else
  echo "FAIL block current above 1.5 uA"
end
let checks = checks + 1
if nb_off ge -0.01 and nb_off le 0.01 and pb_off ge vsupply - 0.01 and iq_off gt -1e-9 and iq_off le 100e-9
  let passed = passed + 1
else
  echo "FAIL power-down leaves a mirror on"
end
if passed eq checks
  echo "PASS"
  quit 0
end
quit 1
.endc

.end
