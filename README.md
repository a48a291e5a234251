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

Every row of signoff/ldo.limits.toml and of the project's own rows in signoff/ldo.toml, with the
worst figure over the row's corners from the CI run of commit 6987b03 (`.ci/run` on a clean clone
with an empty HOME). Every analog figure comes from the extracted core: the ring amplifier is
simulated from Magic's extraction of its layout, and the other blocks from their schematics with
estimated wire loads. No figure comes from the model. A missed row stands in signoff/pending
with its reason. Rows that the schematic with its wire estimate met in the CI run of 0c1dda6
and the extraction misses are marked "missed (extracted)"; doc/design_notes.rst (Rows on the
extracted core) gives both figures.

<!-- results table: written by scripts/datasheet.py -->
| Row | Limit | Worst | Where | Bench | Source | Status |
|---|---|---|---|---|---|---|
| function_tt | 0.882 to 0.918 V | 0.8962 V | tt, 1 mA | regulation | extracted core | met |
| function | 0.882 to 0.918 V | 1.039 V | ff_cold, 1 mA | regulation | extracted core | missed (extracted) |
| vout_1ma | 0.882 to 0.918 V | 1.039 V | ff_cold | regulation | extracted core | missed (extracted) |
| vout_1ma_mismatch | 0.882 to 0.918 V | 0.8913 V | tt, sample 6 of 10 | regulation | extracted core | met |
| undershoot | at most 300 mV | 385 mV | ss_hot | load_step | extracted core | missed |
| settle_rise | at most 2 us | 1.10 us | ss_cold | load_step | extracted core | met |
| overshoot | at most 200 mV | 386 mV | ff_hot | load_step | extracted core | missed |
| settle_fall | at most 2 us | 2.13 us | ss_hot | load_step | extracted core | missed |
| ground_current | at most 25 uA | 14.6 uA | tt, 100 uA | steady | extracted core | met |
| enable_time | at most 10 us | no entry into the band | ff_cold (2.84 us at ss_cold) | startup | extracted core | missed (extracted) |
| line | at most 10 mV | 10.47 mV | ss_hot | line | extracted core | missed (extracted) |
| ripple | at most 10 mV | 8.46 mV | ff_cold, 100 uA | steady | extracted core | met |
| limit_cycle | at most 1 mV | 8.45 mV | ff_cold, 100 uA | steady | extracted core | missed (extracted) |
| phase_margin | at least 45 deg | no figure | ss_cold, ff_cold, tt 20 mA (16.3 deg at tt 100 uA) | stability | extracted core | missed |
| bias_startup | at most 2 us | not settled | ff_cold (1.53 us at ss_cold) | startup | extracted core | missed (extracted) |
| model_undershoot | at most 15 % | no model yet |  | model (not built) | model | missed |
| logic_bench | 0 failures | 0 | RTL in Icarus | logic | RTL | met |
| logic_reset | 0 unknowns | 0 | RTL in Icarus | logic | RTL | met |
| flow_slack_slow | at least 0 ns | 0.38 ns | slow Liberty corner | flow | routed logic | met |
| flow_slack_fast | at least 0 ns | 0.15 ns | fast Liberty corner | flow | routed logic | met |
| flow_violations | 0 | 0 | detailed route | flow | routed logic | met |
| ground_current_stretch (stretch) | at most 12 uA | 14.6 uA | tt, 100 uA | steady | extracted core | missed |
| deadzone_mismatch (stretch) | at most 15 % | 827 % | tt, sample 1 of 10 | regulation | extracted core | missed |
| ripple_mid (own) | at most 10 mV | 441 mV | ff_cold, 2 mA | steady | extracted core | missed |
| overshoot_mid (own) | at most 200 mV | 365 mV | ff_cold, 20 to 1 mA | load_step | extracted core | missed (extracted) |
| settle_fall_mid (own) | at most 2 us | not settled | ff_cold, both returns (3.60 us at ss_hot) | load_step | extracted core | missed |
| line_ramp (own) | at most 10 mV | 52.1 mV | ff_hot | line_ramp | extracted core | missed |
| startup_peak (own) | at most 0.95 V | 1.317 V | ff_hot | startup | extracted core | missed |
| calibrated_code (own) | 1 to 62 | 16 to 44 | ff_hot and ss_cold | regulation | extracted core | met |
| calibrated_code_mismatch (own) | 1 to 62 | 14 to 24 | tt, 10 samples | regulation | extracted core | met |
| replica_settle (own) | at most 1 LSB | 1 LSB | ss_cold and ff_cold | replica_settle | extracted core | met |
<!-- end of results table -->

Locked rows met: 10 of 21. Own rows met: 3 of 8. The rows not met are function, vout_1ma,
undershoot, overshoot, settle_fall, enable_time, line, limit_cycle, phase_margin, bias_startup
and model_undershoot, and the own rows ripple_mid, overshoot_mid, settle_fall_mid, line_ramp and
startup_peak. Most of the new misses come from the two boosts answering each other at ff_cold
and 1 mA (86 ns period), which the schematic with its estimate showed only at 5 mA.
deadzone_mismatch reads the rest current of MN3 and MP3 at 100 uA against its tt value
without mismatch (doc/design_notes.rst, Rest current of the output devices).

The drawn ring amplifier (`signoff run signoff/ringamp.toml`) ends in SIGNOFF PASS: zero DRC
errors, an LVS match of 56 devices, 11,734 um2, 391 fF of extracted wiring, its rest-current
row (8.4 to 11.7 uA) and its planted layout fault caught by LVS. scripts/kitrules.py finds no
LU.b or wide-line spacing violation on it (worst LU.b distance 4.9 um). Planted faults in place:
the SAR strobe edge (logic), the bias power-down polarity (circuit) and a skipped drain via
(layout). The bias fault is aimed at enable_time, which misses at ff_cold without it, and at
function_tt, which catches it.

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

The CI run of commit 6987b03 on 8 cores took 26 min 21 s in all (`.ci/run`, clean clone in a folder
with capitals in its path, empty HOME), of which the LDO's spec check took 1351 s, its faults 173 s,
the ring amplifier's configuration about 20 s and the tests about 35 s. The spec check took 1322 s
in the CI run of 0c1dda6 on the schematic with its wire estimate; no run was shortened for the
extraction. The longest single runs are the ff_cold holds of `steady` at 5, 2 and 1 mA (about 325,
253 and 236 s), where the boosts answer each other, then `replica_settle` at ff_cold (about 203 s),
read from the timestamps of the run folders of that CI run.

## Layout

The ring amplifier is drawn by layout/ringamp.py with gdstk around the kit's own PCells. The
script reads the devices, sizes and nets from the subcircuit in cells/ringamp.sp, so the layout
follows the schematic, and places the stage-1 pair and mirror in common centroid with dummies.
Every terminal drops to its net's track in the channel under its row. `make layout` writes
build/layout/ringamp.gds and `make layout-png` redraws doc/ringamp_layout.png. Magic numbers
the devices of the flat extraction, so `make probes` finds the extracted names of the devices
that the benches probe (scripts/devnames.py). The replica's devices are a separate, undrawn
block, so they are not beside the ones they copy.

![ring amplifier layout](doc/ringamp_layout.png)
