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
| dzdac | cells/dzdac.sp | dead-zone current, a floor unit of 100 nA and 6 binary bits of 10 nA |
| replica | cells/replica.sp | copy of CSI_N and MN3 against the 0.5 uA target, reset at each trial |
| strongarm | cells/strongarm.sp | StrongARM comparator of Y against VREF |
| powerstage | cells/powerstage.sp | MPASS, 1.2 mm of sg13_lv PMOS |
| calctl | cells/calctl.sp | kit standard cells and the d_cosim bridges around the SAR logic |
| ldo | cells/ldo.sp | top level, with the estimated straps of the pass device |
| dzcal | rtl/dzcal.sv | EN synchroniser, wait counter, 6-bit SAR at two clocks a bit, clock gate, READY |

Every block is sized from the gm/ID and delay tables in sizing/tables, which `make tables` makes
from ngspice sweeps at tt, ss_cold and ff_hot (sizing/gmid.py). The reason for each size sits
beside the device. Until the core is drawn, every block carries junction areas and estimated
wire loads from the kit's cparasitic and Rparasitic.

The design notes (doc/design_notes.rst) keep the operating point at tt and every design failure
met so far with its cause and fix. The design review (doc/design_review.rst) lists each failing
case found in the plan, its fix and the run that covers it.

## Results

Every row of signoff/ldo.limits.toml and of the project's own rows in signoff/ldo.toml, with the
worst figure of `signoff run signoff/ldo.toml` over the row's corners. Every analog figure comes
from the schematic with estimated wire loads, as nothing is drawn yet. No figure comes from an
extracted layout or from the model. A missed row stands in signoff/pending with its reason.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| function_tt | 0.882 to 0.918 V | 0.8944 V | tt, 20 mA | schematic | met |
| function | 0.882 to 0.918 V | 1.038 V | ff_cold, 1 mA | schematic | missed |
| vout_1ma | 0.882 to 0.918 V | 1.038 V | ff_cold | schematic | missed |
| vout_1ma_mismatch | 0.882 to 0.918 V | 0.971 V | tt, sample 7 of 10 | schematic | missed |
| undershoot | at most 300 mV | 360 mV | ss_cold | schematic | missed |
| settle_rise | at most 2 us | not settled | ff_cold (2.59 us at ss_cold) | schematic | missed |
| overshoot | at most 200 mV | 375 mV | ff_hot | schematic | missed |
| settle_fall | at most 2 us | not settled | ff_cold (4.54 us at ff_hot) | schematic | missed |
| ground_current | at most 25 uA | 11.8 uA | tt, 100 uA | schematic | met |
| enable_time | at most 10 us | not settled | ff_cold (3.63 us at ss_hot) | schematic | missed |
| line | at most 10 mV | 77.9 mV | ss_hot | schematic | missed |
| ripple | at most 10 mV | 115 mV | ss_hot, 100 uA | schematic | missed |
| limit_cycle | at most 1 mV | 25.0 mV | ff_cold, 20 mA | schematic | missed |
| phase_margin | at least 45 deg | 5.8 deg | ff_cold, 20 mA | schematic | missed |
| bias_startup | at most 2 us | 0.91 us | ff_cold | schematic | met |
| model_undershoot | at most 15 % | no model yet | | model | missed |
| logic_bench | 0 failures | 0 | RTL in Icarus | RTL | met |
| logic_reset | 0 unknowns | 0 | RTL in Icarus | RTL | met |
| flow_slack_slow | at least 0 ns | 0.38 ns | slow Liberty corner | routed logic | met |
| flow_slack_fast | at least 0 ns | 0.15 ns | fast Liberty corner | routed logic | met |
| flow_violations | 0 | 0 | detailed route | routed logic | met |
| ground_current_stretch (stretch) | at most 12 uA | 11.8 uA | tt, 100 uA | schematic | met |
| deadzone_mismatch (stretch) | at most 15 % | not printed yet | | schematic | not measured |
| overshoot_mid (own) | at most 200 mV | 144 mV | tt, 20 to 1 mA | schematic | met |
| settle_fall_mid (own) | at most 2 us | 0.73 us | tt, 20 to 1 mA | schematic | met |
| ripple_mid (own) | at most 10 mV | 0.98 mV | tt, 2 mA | schematic | met |

At tt alone three rows are missed: overshoot (277 mV), line (57 mV) and vout_1ma_mismatch. The
others hold there, with an undershoot of 235 mV, settling in 0.15 and 1.13 us, enable in
0.28 us, 1.3 mV of ripple at 100 uA and 71 deg of phase margin at 20 mA. The corners that
limit-cycle (ff_cold, and ss_hot at 100 uA) are the next work, with the overshoot and the
stage-1 gain.

## Set-up

The project needs `signoff`, the sign-off command of this workplace. It judges every row of
signoff/ldo.limits.toml, and its last line is the verdict. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failed item stands in signoff/pending with its reason.

The other tools are ngspice 45 with d_cosim, Verilator (through `ngspice -- vlnggen`), Icarus
Verilog 13, Yosys and OpenROAD-flow-scripts for the logic flow, the IHP SG13G2 kit in $PDK_ROOT,
and Python 3.11 with NumPy and pytest, which .ci/run installs from PyPI.

```
make          # builds the SAR co-simulation library and runs the regulation bench at tt
make test     # the project's own tests, then signoff run signoff/ldo.toml
```

`make calsweep` compares the SAR's code with a static sweep of all 64 codes on the replica and
runs the regulator with the code tied to 000000. It takes about 13 minutes at tt, so CI does
not run it. Its last results, failures too, are in doc/calsweep.rst.

## Run times

Each bench's wall time at tt, from `signoff sim signoff/ldo.toml BENCH --corner tt` on 8 cores,
with the bench's own runs side by side (regulation has 10 mismatch samples, load_step and steady
their middle loads):

| Bench | Runs at tt | Wall time |
|---|---|---|
| regulation | 11 | 202 s |
| load_step | 3 | 76 s |
| startup | 1 | 45 s |
| line | 1 | 91 s |
| steady | 5 | 88 s |
| stability | 2 | 6 s |
| logic | 1 | under 1 s |
| flow | 1 | 39 s |

The whole `signoff run signoff/ldo.toml` took 11 min 46 s with `-j 6`. The whole CI, `.ci/run` on a
clean clone with an empty HOME on 8 cores, took 10 min 7 s, of which the spec check took 580 s.
