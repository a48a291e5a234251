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

Every block is sized from the gm/ID and delay tables in sizing/tables, which `make tables` makes
from ngspice sweeps at tt, ss_cold and ff_hot (sizing/gmid.py). The reason for each size sits
beside the device. Every block carries junction areas and estimated wire loads from the kit's
cparasitic and Rparasitic. The drawn ring amplifier keeps its estimate apart, in cells/ringamp.wires,
because LVS would take those capacitors for ideal elements.

The design notes (doc/design_notes.rst) keep the operating point at tt and every design failure
met so far with its cause and fix. The design review (doc/design_review.rst) lists each failing
case found in the plan, its fix and the run that covers it.

## Results

Every row of signoff/ldo.limits.toml and of the project's own rows in signoff/ldo.toml, with the
worst figure over the row's corners from the CI run of commit 0c1dda6 (`.ci/run` on a clean clone
with an empty HOME). Every analog figure comes from the schematic: the ring amplifier is drawn
and passes DRC, LVS and extraction, but the LDO's rows simulate its schematic with estimated wire
loads (build/cells/ringamp.sp, made by `make wired`), because on the extraction the load steps
and the start-up peak miss at tt (doc/design_notes.rst, Extracted core). No figure comes from the model. A missed
row stands in signoff/pending with its reason.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| function_tt | 0.882 to 0.918 V | 0.8955 V | tt, 20 mA | schematic | met |
| function | 0.882 to 0.918 V | 0.8861 V | ss_hot | schematic | met |
| vout_1ma | 0.882 to 0.918 V | 0.8871 V | ss_hot | schematic | met |
| vout_1ma_mismatch | 0.882 to 0.918 V | 0.9078 V | tt, sample 8 of 10 | schematic | met |
| undershoot | at most 300 mV | 334 mV | ss_hot | schematic | missed |
| settle_rise | at most 2 us | 1.14 us | ss_cold | schematic | met |
| overshoot | at most 200 mV | 259 mV | ff_hot | schematic | missed |
| settle_fall | at most 2 us | 2.46 us | ss_hot | schematic | missed |
| ground_current | at most 25 uA | 14.6 uA | tt, 100 uA | schematic | met |
| enable_time | at most 10 us | 2.81 us | ss_cold | schematic | met |
| line | at most 10 mV | 8.76 mV | ss_hot | schematic | met |
| ripple | at most 10 mV | 2.14 mV | tt, 20 mA | schematic | met |
| limit_cycle | at most 1 mV | 0.87 mV | ff_cold, 20 mA | schematic | met |
| phase_margin | at least 45 deg | no operating point | ss_cold, ff_cold 20 mA (4.8 deg at ff_cold 100 uA) | schematic | missed |
| bias_startup | at most 2 us | 1.40 us | ss_cold | schematic | met |
| model_undershoot | at most 15 % | no model yet | | model | missed |
| logic_bench | 0 failures | 0 | RTL in Icarus | RTL | met |
| logic_reset | 0 unknowns | 0 | RTL in Icarus | RTL | met |
| flow_slack_slow | at least 0 ns | 0.38 ns | slow Liberty corner | routed logic | met |
| flow_slack_fast | at least 0 ns | 0.15 ns | fast Liberty corner | routed logic | met |
| flow_violations | 0 | 0 | detailed route | routed logic | met |
| ground_current_stretch (stretch) | at most 12 uA | 14.6 uA | tt, 100 uA | schematic | missed |
| deadzone_mismatch (stretch) | at most 15 % | not printed yet | | schematic | not measured |
| overshoot_mid (own) | at most 200 mV | 181 mV | ss_hot, 20 to 1 mA | schematic | met |
| settle_fall_mid (own) | at most 2 us | 3.46 us | ss_hot, 20 to 5 mA (0.46 us at tt) | schematic | missed |
| ripple_mid (own) | at most 10 mV | 196 mV | ff_cold, 5 mA (5.16 mV at tt) | schematic | missed |
| line_ramp (own) | at most 10 mV | 50.9 mV | ff_hot | schematic | missed |
| startup_peak (own) | at most 0.95 V | 1.317 V | ff_cold | schematic | missed |
| calibrated_code (own) | 1 to 62 | 16 to 44 | ff_hot and ss_cold | schematic | met |
| calibrated_code_mismatch (own) | 1 to 62 | 14 to 24 | tt, 10 samples | schematic | met |
| replica_settle (own) | at most 1 LSB | 0 LSB | every corner | schematic | met |

Locked rows met: 15 of 21. Own rows met: 4 of 8. The drawn ring amplifier (`signoff run
signoff/ringamp.toml`) ends in SIGNOFF PASS: zero DRC errors, an LVS match of 56 devices,
11,734 um2, 391 fF of extracted wiring, its rest-current row (8.4 to 11.7 uA) and its planted
layout fault caught by LVS. scripts/kitrules.py
finds no LU.b or wide-line spacing violation on it (worst LU.b distance 4.9 um). Planted faults in
place: the SAR strobe edge (logic), the bias power-down polarity (circuit) and a skipped drain via
(layout).

## Set-up

The project needs `signoff`, the sign-off command of this workplace. It judges every row of
signoff/ldo.limits.toml, and its last line is the verdict. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failed item stands in signoff/pending with its reason.

The other tools are ngspice 45 with d_cosim, Verilator (through `ngspice -- vlnggen`), Icarus
Verilog 13, Yosys and OpenROAD-flow-scripts for the logic flow, the IHP SG13G2 kit in $PDK_ROOT,
and Python 3.11 with NumPy and pytest, which .ci/run installs from PyPI.

```
make          # builds the SAR co-simulation library and runs the regulation bench at tt
make layout   # draws the ring amplifier into build/layout/ringamp.gds
make test     # the project's own tests, then signoff run on signoff/ringamp.toml and signoff/ldo.toml
```

`make calsweep` compares the SAR's code with a static sweep of all 64 codes on the replica at tt,
ss_cold and ff_hot, and runs the regulator with the code tied to 000000. It took about 55 minutes
for the three corners, so CI does not run it. Its run is in doc/calsweep.rst, misses too. `make crossings` runs the shortest
benches at the crossing corners of crossings/ldo_crossings.toml; its one run is in doc/crossings.rst.

## Run times

The CI run of commit 0c1dda6 on 8 cores took 26 min 0 s in all (`.ci/run`, clean clone in a
folder with capitals in its path, empty HOME), of which the LDO's spec check took 1322 s, its
faults 166 s, the ring amplifier's configuration about 20 s and the tests 48 s. The longest
single run is the 5 mA hold at ff_cold in `steady` (about 10 minutes), where the boosts answer
each other. Per-bench times were not measured otherwise.

## Layout

The ring amplifier is drawn by layout/ringamp.py with gdstk around the kit's own PCells. The
script reads the devices, sizes and nets from the subcircuit in cells/ringamp.sp, so the layout
follows the schematic, and places the stage-1 pair and mirror in common centroid with dummies.
Every terminal drops to its net's track in the channel under its row. `make layout` writes
build/layout/ringamp.gds and `make layout-png` redraws doc/ringamp_layout.png. The replica's
devices are a separate, undrawn block, so they are not beside the ones they copy.

![ring amplifier layout](doc/ringamp_layout.png)
