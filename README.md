# lyssa-ring

lyssa-ring is a capless low-dropout regulator on IHP SG13G2. It gives a radio's synthesizer and
receive chain 0.9 V from a 1.08 to 1.32 V rail, at loads from 100 uA to 20 mA, with 50 pF on chip,
and is back in regulation within 10 us of EN. The error amplifier is a three-stage ring amplifier
whose output stage rests in its dead zone, and a start-up calibration sets that dead zone.

```
                      VDD
                       |
          +------------+-------------------------------+
          |                                            |
  VREF -->|  ringamp                                   |
  VOUT -->|  stage 1 -> CSI_P / CSI_N -> MP3 + clamp --+-- PG --> powerstage (MPASS) --> VOUT
          |  (pair,      (starved      MN3 + MDAMP     |                                  |
          |   mirror)     inverters)   boosts, sense   |                             50 pF on chip
          +---------------^----------------------------+
                          | VDZ (dead-zone current)
  bias --> NB, PB         |
                        dzdac <-- CODE -- dzcal (SAR) <-- CMP -- strongarm <-- Y -- replica
                                            ^
  EN, CLK --> kit cells --> d_cosim bridges +
```

## Blocks

| Block | File | Contents |
|---|---|---|
| bias | cells/bias.sp | self-biased reference on rppd with start-up and EN power-down, NB and PB |
| ringamp | cells/ringamp.sp | stage 1, CSI_P and CSI_N, MP3 with the PG clamp, MN3 with MDAMP, the load sense, the two boost comparators and the EN pull-up on PG |
| dzdac | cells/dzdac.sp | dead-zone current, a floor of 340 nA and 6 binary bits of 10 nA |
| replica | cells/replica.sp | diode copy of the CSI_P input, a six-times copy of CSI_N and a copy of MN3 against the 0.5 uA target, reset at each trial |
| strongarm | cells/strongarm.sp | StrongARM comparator of Y against VREF |
| powerstage | cells/powerstage.sp | MPASS, 1.2 mm of sg13_lv PMOS |
| calctl | cells/calctl.sp | kit standard cells and the d_cosim bridges around the SAR logic |
| ldo | cells/ldo.sp | top level, with the estimated straps of the pass device |
| dzcal | rtl/dzcal.sv | EN synchroniser, wait counter, 6-bit SAR at two clocks a bit, clock gate, READY |
| model | models/ldo.va | Verilog-A model of the regulator, its parameters taken from block runs at each corner (doc/model.rst) |

Every block is sized from the gm/ID and delay tables in sizing/tables, which `make tables` makes
from ngspice sweeps at tt, ss_cold and ff_hot (sizing/gmid.py). The reason for each size sits
beside the device. Every schematic block carries junction areas and estimated wire loads from
the kit's cparasitic and Rparasitic. The drawn ring amplifier carries none in its schematic,
because LVS would take those capacitors for ideal elements, and the rows simulate its extraction.

The design notes (doc/design_notes.rst) keep the operating point at tt and every design failure
met so far with its cause and fix. The design review (doc/design_review.rst) lists each failing
case found in the plan, its fix and the run that covers it.

## Results

Every row of signoff/ldo.limits.toml and of the project's own rows in signoff/ldo.toml, from the
CI run of commit 7057710 (`.ci/run` on a clean clone with an empty HOME). Typical is the figure at
tt, worst the one farthest beyond or nearest to its limit over the row's corners, loads and
samples. Every analog figure comes from the extracted core: the ring amplifier is simulated from
Magic's extraction of its layout, and the other blocks from their schematics with estimated wire
loads. model_undershoot compares the Verilog-A model with the extracted core at each corner. A
missed row stands in signoff/pending with its reason. `make datasheet` writes this table and the
datasheet's (doc/datasheet.rst) from the same run, so the two agree. doc/design_notes.rst (Rows with
the rate term) compares them with the drawn core before the rate term.

<!-- results table: written by scripts/datasheet.py -->

Written by scripts/datasheet.py from CI run of commit 7057710.

| Row | Limit | Typical | Worst | Where | Status | Source |
|---|---|---|---|---|---|---|
| function_tt | 0.882 to 0.918 V | 0.9032 V (tt, 1 mA) | 0.9032 V | tt, 1 mA | met | extracted core |
| function | 0.882 to 0.918 V | 0.9032 V (tt, 1 mA) | 0.9032 V | tt, 1 mA | met | extracted core |
| vout_1ma | 0.882 to 0.918 V | 0.9032 V | 0.9032 V | tt | met | extracted core |
| vout_1ma_mismatch | 0.882 to 0.918 V | 0.9052 V (tt, sample 9 of 10) | 0.9052 V | tt, sample 9 of 10 | met | extracted core |
| undershoot | at most 300 mV | 175.1 mV | 207.8 mV | ss_cold | met | extracted core |
| settle_rise | at most 2 us | 0.3835 us | 1.032 us | ss_hot | met | extracted core |
| overshoot | at most 200 mV | 158.4 mV | 180.5 mV | ff_hot | met | extracted core |
| settle_fall | at most 2 us | 0.3714 us | 0.554 us | ff_hot | met | extracted core |
| ground_current | at most 25 uA | 15 uA | 15 uA | tt, iload 100 uA | met | extracted core |
| enable_time | at most 10 us | 1.822 us | 2.206 us | ss_cold | met | extracted core |
| line | at most 10 mV | 3.084 mV | 3.995 mV | ss_hot | met | extracted core |
| ripple | at most 10 mV | 3.476 mV (tt, iload 20 mA) | 5.291 mV | ss_hot, iload 20 mA | met | extracted core |
| limit_cycle | at most 1 mV | 0.08711 mV (tt, iload 100 uA) | 1.956 mV | ss_cold, iload 100 uA | missed | extracted core |
| phase_margin | at least 45 deg | 98.65 deg | no figure | no figure at ss_cold, iload 100 uA; ss_cold, iload 20 mA | missed | extracted core |
| bias_startup | at most 2 us | 1.104 us | 1.132 us | ff_cold | met | extracted core |
| model_undershoot | at most 15 % | 3.47 % | 8.63 % | ss_cold | met | model against extracted core |
| logic_bench | at most 0 | 0 | 0 | no corner | met | RTL |
| logic_reset | at most 0 | 0 | 0 | no corner | met | RTL |
| flow_slack_slow | at least 0 ns | 0.3818 ns | 0.3818 ns | no corner | met | routed logic |
| flow_slack_fast | at least 0 ns | 0.1535 ns | 0.1535 ns | no corner | met | routed logic |
| flow_violations | at most 0 | 0 | 0 | no corner | met | routed logic |
| ground_current_stretch (stretch) | at most 12 uA | 15 uA | 15 uA | tt, iload 100 uA | stretch, missed | extracted core |
| deadzone_mismatch (stretch) | at most 15 % | 51.57 % (tt, sample 9 of 10) | 51.57 % | tt, sample 9 of 10 | stretch, missed | extracted core |
| ripple_mid (own) | at most 10 mV | 3.592 mV (tt, iload 10 mA) | 5.597 mV | ss_hot, iload 10 mA | met | extracted core |
| replica_settle (own) | at most 1 LSB | 0 LSB | 0 LSB | tt | met | extracted core |
| overshoot_mid (own) | at most 200 mV | 98.39 mV (tt, ilow 1 mA) | 98.57 mV | ff_hot, ilow 1 mA | met | extracted core |
| undershoot_mid (own) | at most 300 mV | 107.9 mV (tt, ilow 1 mA) | 160.3 mV | ss_hot, ilow 1 mA | met | extracted core |
| settle_fall_mid (own) | at most 2 us | 0.4001 us (tt, ilow 5 mA) | 0.4846 us | ff_cold, ilow 1 mA | met | extracted core |
| line_ramp (own) | at most 10 mV | 59.36 mV | 71.95 mV | ff_hot | missed | extracted core |
| startup_peak (own) | at most 0.95 V | 0.903 V | 0.9073 V | ff_hot | met | extracted core |
| calibrated_code (own) | 1 to 62 | 19 | 16 | ff_hot | met | extracted core |
| calibrated_code_mismatch (own) | 1 to 62 | 7 (tt, sample 4 of 10) | 7 | tt, sample 4 of 10 | met | extracted core |
| sense_ratio (own) | 120 to 280 | 187.1 | 187.1 | tt | met | extracted core, block runs |

<!-- end of results table -->

Locked rows met: 19 of 21. Own rows met: 9 of 10. The locked rows not met are limit_cycle (a slow
cycle of 1.0 to 2.0 mV at ss_cold) and phase_margin (no operating point without the transient
fallback at ss_cold; the .ac reads 45.1 to 107.6 deg at the other corners), and the own row not
met is line_ramp. Both stretch rows are missed. The enable_time figure is VOUT's entry into the
2 % band, which comes before the calibration ends. The regulator is calibrated at READY, 3.9 to
4.0 us after EN, within the 10 us of the specification. deadzone_mismatch reads the rest current
of MN3 and MP3 at 100 uA against its tt value without mismatch (doc/design_notes.rst, Rest
current of the output devices). The rate term (doc/rate_term.rst), a 6 pF capacitor from VOUT
onto PG with boosts sized to its charge, brought the load steps, the middle loads and the
start-up in; the rows before it are in doc/design_notes.rst (Rows with the rate term).

The model matches the extracted core's light-to-heavy undershoot within 1.4 to 8.6 % at the five
corners (doc/model.rst). On long packet-burst profiles (`make bursts`, doc/bursts.rst, run on the
model before the rate term) it showed undershoots of up to 446 mV at ss_hot; those figures come
from the model and are not rows.

The drawn ring amplifier (`signoff run signoff/ringamp.toml`) ends in SIGNOFF PASS: zero DRC
errors, an LVS match of 58 devices, 18,477 um2 (the 6 pF rate capacitor takes a fifth of it),
564 fF of extracted wiring, its rest-current row (10.2 to 14.6 uA) and its planted layout fault
caught by LVS. scripts/kitrules.py finds no LU.b or wide-line spacing violation on it (worst
LU.b distance 4.9 um). Planted faults in place: the SAR strobe edge (logic), the bias power-down
polarity (circuit, aimed at enable_time and at function_tt), a load-sense copy ten times too wide
(circuit, caught by the own row sense_ratio, which the model bench measures in its block runs)
and a skipped drain via (layout).

## Set-up

The project needs `signoff`, the sign-off command of this workplace. It judges every row of
signoff/ldo.limits.toml, and its last line is the verdict. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failed item stands in signoff/pending with its reason.

The other tools are ngspice 45 with d_cosim, Verilator (through `ngspice -- vlnggen`), OpenVAF
for the Verilog-A model, Icarus Verilog 13, Yosys and OpenROAD-flow-scripts for the logic flow,
the IHP SG13G2 kit in $PDK_ROOT, and Python 3.11 with NumPy, matplotlib, gdstk and pytest, which
.ci/run installs from PyPI.

```
make          # builds the SAR co-simulation library and the model, and runs the regulation bench at tt
make model    # compiles models/ldo.va into build/models/ldo.osdi
make layout   # draws the ring amplifier into build/layout/ringamp.gds
make probes   # extracted names of the core's probed devices, build/probes/ringamp.sp
make test     # the project's own tests, then signoff run on signoff/ringamp.toml and signoff/ldo.toml
```

`make trial` writes build/trial/ldo.toml, the LDO's configuration with the ring amplifier's
schematic in place of its layout and the extraction's wiring capacitance added on every net that
the schematic shares with the drawn core (scripts/wiring.py), so a changed core can be tried with
`signoff sim build/trial/ldo.toml BENCH --corner tt` before it is drawn. `make mismatch` runs
`regulation` with 30 mismatch samples at tt and ss_hot, drawn with a seed that CI does not use,
and rewrites doc/mismatch.rst (outside CI).

`make calsweep` compares the SAR's code with a static sweep of all 64 codes on the replica at tt,
ss_cold and ff_hot, and runs the regulator with the code tied to 000000. It took about 55 minutes
for the three corners, so CI does not run it. Its run is in doc/calsweep.rst, misses too. `make crossings` runs the shortest
benches at the crossing corners of crossings/ldo_crossings.toml; its one run is in doc/crossings.rst.
`make bursts` runs the model on seeded packet-burst load profiles of 1 ms at every corner (about
7 minutes, outside CI) and rewrites doc/bursts.rst and doc/bursts.png. `make datasheet
DATASHEET_RUN="..."` rewrites the datasheet's table and curves (doc/datasheet_rows.rst,
doc/datasheet_curves.rst and the PNGs) and the results table below from build/signoff/ldo, the
output of the last `signoff run signoff/ldo.toml`.

## Run times

The CI run of commit 7057710 on 8 cores took 34 min 36 s in all (`.ci/run`, clean clone in a
folder with capitals in its path, empty HOME), of which the LDO's spec check took 1767 s and its
faults 237 s, over the 30-minute aim. A trial run of another worktree shared the machine during
its first 15 minutes. The run before the rate term took 33 min 44 s (edf6883), with 10 minutes
in the relaying ff_cold holds; the holds no longer relay, and the middle-load rows now hold 1, 2,
3, 5 and 10 mA. The model bench takes about 90 s a corner, most of it in its transistor run with
calibration. The own rows with the longest runs come first in signoff/ldo.toml, because signoff
starts runs in row order.

## Layout

The ring amplifier is drawn by layout/ringamp.py with gdstk around the kit's own PCells. The
script reads the devices, sizes and nets from the subcircuit in cells/ringamp.sp, so the layout
follows the schematic, and places them in the rows and order written down in its ROWS table:
stage 1 with its pair and mirror in common centroid with dummies, the stage-2 and stage-3 row
that drives PG, the two boosts and the rate capacitor right above it, then the near-target bias,
the load sense, the soft start and the slow capacitors. Every terminal drops to its net's track
in the channel under its row. `make layout` writes
build/layout/ringamp.gds and `make layout-png` redraws doc/ringamp_layout.png. Magic numbers
the devices of the flat extraction, so `make probes` finds the extracted names of the devices
that the benches probe (scripts/devnames.py). The replica's devices are a separate, undrawn
block, so they are not beside the ones they copy.

![ring amplifier layout](doc/ringamp_layout.png)
