Design notes
============

Operating point at tt
---------------------

The ring amplifier rests with V1 between its two edges, both output devices nearly off, and PG
held by the charge on the pass device's gate. The figures below are those of the first whole
circuit, before the corner revision. They come from the schematic, from
``tests/cases/ringamp_gain_tb.sp`` at tt (VOUT swept at the stage-1 input with PG held at its
100 uA level and the DAC at code 22) and from the operating point that the ``stability`` bench
prints at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - 100 uA
     - 20 mA
   * - A1, stage 1 at rest (V/V)
     - 9
     - 9
   * - A1, highest over the sweep (V/V)
     - 18
     - 18
   * - A2 at rest, CSI_N / CSI_P (V/V)
     - 1.5 / 0.5
     - 1.5 / 0.5
   * - gm of MN3 + MP3 at the .op (nS)
     - 18
     - 61
   * - Rest current of MN3 / MP3 at the .op (nA)
     - 0.42 / 0.23
     - 1.96 / 0.27
   * - Dead zone at the input of stage 1 (mV of VOUT)
     - 9.2
     - 9.2

A_V·gm3 is therefore about 0.1 uS at 100 uA, far below the 3 uS bound. The stage-1 gain is
the weak point: it is short of 60, see below.

Failures met on the way
-----------------------

Each note gives what was seen, the cause and the fix.

- **Pass device a quarter of its size.** The first netlist wrote the 1.2 mm device as
  ``w=10u ng=4 m=30``. The kit's ``w`` is the total over all fingers, so this was 300 um, and
  the gate charge of a PG ramp showed a third of the expected capacitance. The pass device is
  now one instance, ``w=1200u ng=120``.
- **Relaxation oscillation after enable.** MN3 in series with a damping device that mirrors
  the sense current at 40:1 formed a regenerative loop with the pass device: PG fell, the
  sense rose, MDAMP opened and PG collapsed to 0 V every 250 ns. The near-target ratio is now
  1/54 with a 150 nA cap, VDAMP carries 0.5 pF so that one loop delay can't run it away, and
  large errors go to separate boosts.
- **Limit cycle growing with load.** With the damping limit proportional to the load
  (3 times the sense current) the regulator held 100 uA but swung 0.3 to 1.15 V at 20 mA.
  A describing-function estimate of the dead-zone controller against the pass device and
  the output capacitor bounds the near-target current to tens of nA at 100 uA and some
  hundreds of nA at 20 mA, so the cap is now fixed at 150 nA.
- **A boost detector that never moved.** A detector on the mirror diode VD was meant to see
  VOUT falling. With a mirror load the pair forces equal currents once V1 collapses onto the
  tail node, so VD stays put for a falling VOUT. The detectors are now two comparators with
  a built-in offset on VOUT itself (first 4:1 input pairs, about 45 mV each way).
- **A detector on V1 trips on every nudge.** V1 has the stage-1 gain, so a detector on it
  fires for millivolt errors and turned the boosts into a relay with each other. The
  comparators above look at VOUT itself.
- **Comparator output stuck half way.** The low level of each comparator is the tail node,
  about 0.55 V, which left a following inverter half on and the pull-up boost conducting
  at rest (VOUT 21 mV low). A PMOS common-source stage with a 0.12 uA sink now follows each
  comparator.
- **Boost at start-up.** Before the bias runs the comparator outputs float low, which fired
  the pull-down boost and drove VOUT to VDD. The boost stage is supplied through a PMOS on
  PB, so it has no supply until the bias runs. VOUT still reaches 1.2 V for about 200 ns
  after EN at tt, because the comparator rightly sees VOUT far below target and the bias
  overshoots to 0.9 uA for a moment. This is listed as open.
- **Boost relay at heavy load.** At 20 mA the pass device's transconductance makes any
  fixed boost overshoot, and the two boosts answered each other with a 60 ns period. The
  pull-down boost now runs through a device whose gate is the sense copy VDAMPP through
  50 kOhm and 1 pF, so it fades at heavy load but keeps its strength for the first 50 ns of
  a step.
- **Boosts answering each other at middle loads.** With both comparators at about 45 mV and
  0.12 uA sinks after them, a 20 us hold at 2 mA swung 259 mV at tt (``steady`` at
  ``iload=2e-3``). Narrowing both offsets to about 25 mV, which took the tt undershoot from
  about 350 to 222 mV, moved the swing to 1 mA (285 mV) and put the 1 mA reading of
  ``regulation`` at 0.997 V. Cause: once the pull-up boost has held PG at the clamp, VOUT falls
  through target and the 150 nA near-target pull-down can't stop it; the pull-down boost then
  fires, and since its 0.12 uA sink lets go slowly it drops PG by 55 mV in 8 ns, the pass
  current rises fourfold and VOUT runs back up past the other threshold. Fix: 0.5 uA sinks
  after both comparators, and the pull-up threshold back at about 45 mV (1:4 pair) while the
  pull-down one stays at about 25 mV (2:1 pair, 1 uA tails), so 70 mV lie between them. The tt
  holds at 1, 2 and 5 mA then swing 0.11, 0.98 and 0.03 mV, and the own row ``ripple_mid``
  takes 2 mA as well.
- **Load mirror 40 % high.** A wide kit NMOS mirror in weak inversion at 100 uA gave 140 to
  170 uA because of DIBL between its 0.25 V diode and the 0.9 V output. The bench load is now
  a strong-inversion mirror for the first 100 uA and a wide one for the rest (101.5 uA and
  19.9 mA measured at tt).
- **Wire estimate refused in a cell.** ``signoff`` does not resolve the kit's ``Rparasitic``
  inside a listed cell ("the schematic of powerstage has no .subckt Rparasitic"), while
  ``cparasitic`` is accepted. The 0.5 Ohm source and drain straps of the pass device are
  therefore placed in the top level ``cells/ldo.sp``, which is not a listed cell. The wiring
  estimate is unchanged.
- **Bias start-up figure.** Taken on the NB voltage, the start-up time read 4.2 to 4.7 us,
  because the calibration's own loads move NB by a few millivolts. The ``startup`` bench now
  probes the NB diode's current and takes its final value just before the SAR starts
  (3.3 us), so the 10 % band is on current.

Stage-1 gain
------------

The stage-1 gain is 9 at rest, against 60 asked for. The kit's NMOS has gm/gds of 17 to 53 even
at L = 4 um, so a plain pair with a mirror load can't reach 60. A pair cascoded from VREF
(bottom 1u/2u, top 16u/0.3u) with a 4 um PMOS mirror reached 68 near V1 = 0.85 V but only 16
to 30 where the CSIs switch today. Moving the CSI edges up to V1 = 0.8 to 0.9 V gave the gain
but narrowed the dead zone to about 1 mV of VOUT, and the limit cycle at tt grew from about
1 mV to 11 mV at 100 uA and 24 mV at 20 mA. That variant is kept out until the near-target
currents are retuned for the narrower zone.

Overshoot, 20 mA to 100 uA
--------------------------

The overshoot row (200 mV) is missed at tt. With the ramp of 100 ns the pull-up boost first
lifts PG from 0.54 to 0.61 V, lets go once VOUT is back inside 45 mV while the load is still
falling, and VOUT dips to 0.84 V. PG then has to climb the rest of the way to its 100 uA level
of about 0.88 V through the clamp, whose current falls off as PG nears it, so the pass device
runs about 0.2 mA above the load for some 80 ns and VOUT peaks near 1.17 V. The attempts so
far, each a ``load_step`` run at tt on the schematic:

- a stronger pull-up boost, and a boost driving PG directly instead of through the clamp:
  neither lowered the overshoot, and the second made the light load ring (figures not kept);
- the pull-up boost fed through a copy of the load sense (PMOS mirror of VDAMPP, w=2u l=1u),
  so that it fades as the pass current falls: 293 mV;
- a wider clamp, 16, 24 and 32 um against 4 um: 205, 294 and 300 mV, with 67 mV of light-load
  cycle at 32 um. The figure does not fall steadily with the width, so 16 um was taken for a
  lucky timing and not kept.

The clamp at 4 um with the boosts of the previous section gives 277 mV at tt. A pull-up that
follows the load ramp instead of a switch with a threshold is the next step.

Corner revision
---------------

The first whole circuit met its rows at tt only. The notes below come from single bench runs on
the schematic with estimated wire loads, each named by bench, corner and load. The revised plan
is doc/revision.rst.

- **Stage 1 out of headroom at 1.08 V.** A DC sweep of the ring amplifier alone at tt and
  1.08 V gave VD = 0.59 V against a tail node of 0.52 to 0.56 V, so V1 moved only 0.11 V over
  an 80 mV sweep of VOUT and CSI_N never switched. MN3 carried no current at any VOUT, which is
  the 50 mV low reading of ``line`` at 1.08 V. Fix: mirror 8u/1u (ng=2), pair 2u/1u, stage-2
  inputs and comparator loads at the mirror's density, comparator pairs at L = 2 um. Both edges
  then switch at 1.08 V at tt, ss_cold and ff_hot.
- **Charge kicks from the middle of the stack.** With MN3 and MP3 between PG and their limit
  devices, the node between switch and limiter charged to a rail while the switch was off and
  moved PG by about 1 mV at every turn-on, which alone kept a 100 uA hold at tt cycling.
  Fix: both switches at the rails.
- **A damping diode that stopped the fade.** Shrinking the VDAMP diode to a quarter raised
  VDAMPP at heavy load, so the pull-down boost kept its full strength at 20 mA and the two
  boosts answered each other: 408 mV peak to peak at ff_cold, 20 mA (``steady``). The diode
  stays 1u/1u.
- **Charge held in long limit devices.** With 20 nA caps made by long devices (0.15u/16u and
  0.15u/8u) between the switches and PG, the 20 mA hold cycled by 8.9 mV at tt and 16.7 mV at
  ff_cold, and the 100 uA hold by 11.2 mV at ff_cold (``steady``). After MN3 opened PG kept
  falling by 0.75 mV in 200 ns while the node between the limiters rose by 90 mV, and after
  MP3 opened PG kept rising in the same way, about half of the PG swing. Fix: the limits next
  to PG are short copies (0.3u/2u) of bias diodes, and the long devices sit in the bias
  branches. The cycle then fell to 4e-5 mV at tt and 20 mA and to 0.008 mV at ff_cold and
  100 uA.
- **Pull-down boost faded during a load ramp.** In the 1 us ramp to 20 mA of ``steady`` VOUT
  fell to 0.70 V and was still 0.83 V at the start of the hold (tt), because the fading device
  under the pull-down boost was nearly off (VDAMPP 0.19 V) and only the near-target limit
  moved PG, at about 70 mV/us of VOUT. Fix: one bias unit (0.5 uA) in parallel with the fading
  device. The 20 mA hold then reads 1.8 mV peak to peak at tt and 0.17 mV at ss_hot.
- **Pull-down decision late at ss.** The undershoot read 350 mV at ss_hot and 333 mV at
  ss_cold (``load_step``, td 11.7 ns at ss_hot). A boost of twice the width alone gave 331 mV
  at ss_hot. A 2 uA comparator tail, with the doubled boost, gave 273 mV at ss_hot and 234 mV
  at ss_cold.
- **Boosts answering each other at 5 mA, ff_cold.** The 5 mA hold swung from 0.81 to 1.18 V
  with a 43 ns period (``steady``, 377 mV), and already did so before this revision (274 mV in
  ``load_step`` with ilow = 5 mA). Each boost kept driving PG for 6 to 10 ns after VOUT was
  back across its threshold, the pull-down one at about 64 uA, because its gate was emptied by
  a 0.5 uA sink. Fix: a 2 uA sink that flows only while the boost is on, with a wider PMOS to
  turn it on. The 5 mA hold then reads 0.74 mV.
- **Rival shapes of the near-target drive.** Three shapes were run side by side at tt and
  ff_cold (``steady`` and ``load_step``), all from the same revised stage 1:

  - A plain 1 pF capacitor from VOUT to V1 raised the tt 20 mA cycle from 8.9 to 23.5 mV,
    because the stage-1 current must charge it too, so V1 sees a lag from a gain of 9 down to
    1, not a lead. A lead network at the stage-1 gate (375 kOhm with 0.4 to 1.07 pF across it,
    125 kOhm to VREFS, a quarter of the error at DC) brought the tt 20 mA cycle to 0.79 mV
    with stage 1 at L = 3 um, but the ff_cold 20 mA cycle stayed at 11.4 to 12.9 mV for zeros
    from 0.4 to 1.6 us, the DC accuracy fell (0.871 and 0.873 V at 1 mA in two mismatch
    samples of ``regulation``), and on the heavy-to-light return the rate term turned MN3 on
    while VOUT came down, so ``settle_down_us`` grew to 4.2 us at ff_cold.
  - Diodes that stop VGP and VGN a diode step from their rails shortened the turn-off of the
    output stage (73 to 89 ns before, at tt and 20 mA) and took the 20 mA cycle from 8.9 to
    2.3 mV at tt and from 16.7 to 10.6 mV at ff_cold, with the pull-up limit moved straight
    onto PG. Caps cut to 12 nA left ff_cold at 10.5 mV.
  - Moving MN3 next to PG with its limiters below it removed the cycle at every hold that was
    run (0.0002 mV at tt and 20 mA, 0.0001 mV at ff_cold and 20 mA), as did the short limit
    copies of the load-following bias. Both cure the same cause, charge held between the
    switch and PG.

  The load-following bias with short copies next to PG is kept, because it also takes the
  light-load cycle after a heavy-to-light step from 10.7 to 0.5 mV at tt and fixes the pull-up
  side as well.
- **Undershoot and the boost relay pull against each other.** The faster release of the
  pull-down boost (2 uA sink) slows its turn-on, and the ss_hot undershoot rose from 273 to
  302 mV. Recorded attempts at ss_hot (``load_step``), each with the ff_cold 5 mA hold:

  - turn-on PMOS 1.5 um, 1 uA pull-up comparator tail: 302 mV, but the 5 mA hold swung by
    326 mV again;
  - pull-down release sink at 1 uA with a 3 um turn-on PMOS: 282 to 288 mV, and the 5 mA
    ``load_step`` hold swung by 433 mV;
  - sink at 4 uA: 385 mV;
  - turn-on PMOS 6 um: 327 mV (the wider device loads the comparator output);
  - pull-down comparator tail at 3 uA: 288 mV, but the 5 mA hold swung by 373 mV.

  The 2 uA sink, the 3 um turn-on PMOS and 2 uA tails hold the 5 mA hold at 0.77 mV and
  leave the ss_hot undershoot at 306.5 mV.
- **Boosts answering each other at 1 mA with estimated wire loads.** With the 24 um clamp and
  the 1.2 um pull-down boost, the schematic with its estimated wire loads read 0.8965 V at
  1 mA at tt in ``regulation``, but ``startup`` at 1 mA ended at 0.850 V at tt and 1.117 V at
  ff_cold, and ``regulation`` read 1.072 V at 1 mA at ff_cold. Either a pull-down boost of 0.6 um or a
  clamp of 8 um cured tt, and with the 0.6 um boost a clamp of 12 um or a pull-up boost of
  0.3 um cured ff_cold (``startup``: 1.88 us at tt, 1.41 us at ff_cold). The built circuit
  has the 0.6 um pull-down boost, the 24 um clamp and the 0.3 um pull-up boost. Its ss_hot
  undershoot is 335 mV, in signoff/pending.
- **PG short of its light-load level at ss_hot.** After the heavy-to-light step at ss_hot PG
  stopped at 0.73 V, where the clamp diode (4 um) lets no more current through, so the pass
  device still carried more than the load and VOUT sat at 0.93 V for 3.7 us
  (``settle_down_us``, with the 2 uA pull-up comparator tail). A clamp of 8 um gave 3.1 us,
  16 um 2.3 us and 24 um 1.8 us. The 24 um clamp also took the tt overshoot from 279 to 182 mV
  and the ff_cold one to 160 mV.

Near-target window
------------------

The near-target current must stay under an upper bound, so that the PG step it makes in one
loop delay, seen at VOUT through the pass device, stays inside the gap, and above a lower bound,
so that PG follows the 24 mV/us supply ramp of ``line_ramp``. We take

- upper bound: gap · C_PG / (t_loop · gm/gds), with C_PG the gate capacitance of MPASS plus its
  gate-drain overlap times (1 + gm/gds) where the output pole is faster than t_loop (VOUT then
  follows PG), and without that Miller part at 100 uA;
- lower bound: (gate-drain overlap + intrinsic gate-drain + 0.1 pF of wiring) · 24 mV/us, the
  charge that moves while VSG and VOUT stay put.

``sizing/window.py`` takes gm, gds and the capacitances of MPASS from a .dc sweep of its gate at
each corner with VOUT held at 0.9 V (kit models only), the gap as measured at tt scaled with
absolute temperature, and the loop delay, and writes sizing/tables/window.txt. The table below
is its output for a 5.2 mV gap (the DC sweep of the revised ring amplifier at tt) and a 120 ns
loop delay (measured at tt and 20 mA on the first revision: about 38 ns from VGP leaving its rail to MP3 at half current, and 73 to 89 ns to turn it off again, about 120 ns in all, taken at every corner). Figures are nA, lower to upper bound.

.. list-table::
   :header-rows: 1

   * - Corner
     - 100 uA
     - 1 mA
     - 5 mA
     - 20 mA
   * - tt
     - 14 to 2.2
     - 15 to 24
     - 17 to 26
     - 19 to 30
   * - ss_cold
     - 14 to 1.8
     - 16 to 19
     - 18 to 22
     - 20 to 36
   * - ss_hot
     - 14 to 3.1
     - 15 to 29
     - 17 to 35
     - 20 to 64
   * - ff_cold
     - 14 to 1.7
     - 16 to 19
     - 18 to 20
     - 19 to 21
   * - ff_hot
     - 13 to 2.5
     - 15 to 27
     - 17 to 29
     - 18 to 32

At 100 uA the window is empty, and at 1 to 20 mA it is narrow at ff_cold. The drive that was
built sits above these upper bounds: its limits carry 8 to 17 nA at 100 uA and a cap of 55 to
65 nA from about 1 mA up (tt and ff_cold), and yet ``steady`` holds without a cycle at 100 uA,
5 mA and 20 mA there. The delay taken for the table is therefore too long for the built circuit.
Most of the 120 ns came from charge held in the long limit devices of the first revision, which
kept moving PG after the switch had opened, and the short limit copies next to PG remove it. We
keep the table as the bound for that first revision, and the mid-load holds of ``ripple_mid``
check the built drive at every corner. The lower bound only serves ``line_ramp``, an own row.

Extracted core
--------------

The ring amplifier is drawn by ``layout/ringamp.py`` and passes DRC, LVS and extraction
(``signoff run signoff/ringamp.toml``). The figures in this section were taken while the LDO's
rows still simulated the schematic with an estimate of 2 to 4 fF on eleven nodes. Every row now
simulates the extraction (see Rows on the extracted core), and the estimate is gone.

The first placement split the pull-down comparator over two rows, its PMOS half at the end of
one and its NMOS half in the next, so lad, lo and lon climbed between rows on Metal4. The
second placement kept each paragraph of the schematic in one row, gave the pull-down drive
(xmlsc, xmlrest and the fade network) a paragraph of its own, tried both well orders for each
paragraph, and left the bias lines NB and PB out of the net length it shortened, because
their length costs no speed. The rows are now written down in the ROWS table of
layout/ringamp.py, and no placement is searched. Extracted wiring on a few nodes, in fF
(``signoff extract`` of each placement, summed over every capacitance the node has):

.. list-table::
   :header-rows: 1

   * - Placement
     - V1
     - lad
     - lo
     - lon
     - lt
     - had
     - hi
     - hin
     - pc
   * - first
     - 23.8
     - 16.1
     - 12.6
     - 11.6
     - 4.3
     - 8.4
     - 4.0
     - 7.2
     - 10.4
   * - second
     - 24.1
     - 7.5
     - 6.1
     - 7.6
     - 7.0
     - 7.5
     - 6.2
     - 5.4
     - 15.0

The wire estimate that the rows used before gave these nodes 2 to 4 fF.

To find which wiring matters, ``load_step`` at tt (100 uA to 20 mA and back) was rerun on the
first placement's extraction with one group of its capacitances taken out at a time:

.. list-table::
   :header-rows: 1

   * - Netlist
     - Undershoot (mV)
     - Overshoot (mV)
   * - extraction, first placement
     - 382
     - 292
   * - without V1's couplings to other signals
     - 381
     - 292
   * - without every capacitance of stage 3 and the near-target bias
     - 368
     - 292
   * - without every capacitance of the boost comparators
     - 241
     - 261
   * - without any wiring
     - 237
     - 258
   * - extraction, second placement
     - 329
     - 291
   * - schematic, no wire loads
     - 254
     - 240
   * - schematic with estimated wire loads
     - 270
     - 196

The undershoot follows the wiring of the boost comparators. The overshoot does not follow the
wiring at all: the extracted devices alone give 258 mV, the bare schematic 240 mV and the
schematic with 2 to 4 fF on eleven nodes 196 mV, so the heavy-to-light return has no margin of
its own (see the next section). Doubling both comparator tails on the extraction gave 341 mV,
and doubling the release sink of the pull-down boost as well gave 411 mV, because the boost then
lets go sooner.

On the extraction of the second placement, at tt: ``regulation`` reads 0.8962 V at 1 mA (code
42), ``startup`` enters the band 1.92 us after EN but peaks at 1.180 V, and ``load_step`` with
ilow = 1 mA overshoots by 228 mV (134 mV on the schematic, own row 200 mV). The first
placement's extraction peaked at 0.901 V in ``startup`` at tt, so the start-up peak is as
sensitive to the boost wiring as the undershoot.

Heavy-to-light return
---------------------

At tt on the schematic with estimated wire loads the pull-up boost turns on 40 ns into the
100 ns ramp from 20 mA, lets go 16 ns later while VOUT dips back under its threshold, turns on
again 30 ns after that and then holds. PG reaches its 100 uA level (0.87 V) only at the peak of
VOUT, 130 ns after the ramp began, and the pull-up current through the clamp has fallen from
14 uA to 2 uA by then because pc nears VDD. Attempts recorded for ``overshoot`` (``load_step``,
schematic with estimated wire loads):

- hysteresis on the pull-up comparator, a copy of xmha switched in by hi (release near
  VREF + 23 mV with a 1 um copy, near VREF with 3 um): 207 and 218 mV at tt, against 196 mV;
- pull-up boost xmhup at 0.6 um: 183 mV at tt and 256 mV at ff_hot (259 mV at 0.3 um);
- xmhup at 1.2 um: 215 mV at tt and 186 mV at ff_hot.

The figure does not move steadily with the strength of the boost, because the chatter in the
first 50 ns of the ramp decides it. None of these is built.

Middle loads at the corners
---------------------------

The own rows ``overshoot_mid``, ``settle_fall_mid`` and ``ripple_mid`` now run at every corner
(``load_step`` with ilow = 1 and 5 mA, ``steady`` at 1, 2 and 5 mA, schematic with estimated
wire loads):

.. list-table::
   :header-rows: 1

   * - Corner
     - Overshoot to 1 / 5 mA (mV)
     - Settling to 1 / 5 mA (us)
     - Hold at 1 / 2 / 5 mA (mV pp)
   * - tt
     - 134 / 122
     - 0.38 / 0.46
     - met in CI
   * - ss_cold
     - 122 / 76
     - 0.66 / 0.68
     - 3.6 / 3.6 / 3.1
   * - ss_hot
     - 181 / 149
     - 1.73 / 3.46
     - 0.17 / 0.46 / 0.44
   * - ff_cold
     - 116 / 105
     - 0.25 / 0.40
     - 1.7 / 1.8 / 196
   * - ff_hot
     - 171 / 155
     - 0.21 / 0.33
     - 0.58 / 0.17 / 0.03

Two cases miss:

- **Return to 5 mA at ss_hot.** After the step from 20 mA VOUT sits at 0.94 V, just under the
  pull-up boost's threshold, and PG climbs only through the pull-up limit at its 56 nA cap,
  so VOUT needs 3.46 us to come within 1 %.
- **5 mA hold at ff_cold.** The two boosts answer each other with a 33 ns period and VOUT runs
  from 0.827 to 1.022 V while PG moves only from 0.815 to 0.848 V. At 5 mA and ff_cold 8 mV of
  PG moves the pass current by about 1.5 mA, and each boost keeps driving for a few ns after
  VOUT is back across its threshold, so one boost's overshoot crosses the other's threshold.

Two shapes were tried side by side against the 5 mA hold at ff_cold (``steady`` and the
light-to-heavy ``load_step`` from 100 uA, schematic with estimated wire loads):

.. list-table::
   :header-rows: 1

   * - Shape
     - 5 mA hold, ff_cold (mV pp)
     - Step at tt, under / over (mV)
     - Step at ff_cold, under / over (mV)
   * - before
     - 196
     - 270 / 196
     - 238 / 171
   * - hold-off both ways, 80 ns
     - 204
     - not run
     - not run
   * - hold-off both ways, 0.3 us
     - 0.71
     - 281 / 253
     - not run
   * - hold-off of the pull-up boost only, 0.3 us
     - 0.60
     - 272 / 201
     - 241 / 136
   * - pull-down fade drawing a quarter of the sense
     - 0.77
     - 273 / 195
     - 258 / 175

The hold-off of 80 ns only slowed the relay to a 170 ns period, because the near-target drive
moves VOUT by about 0.1 mV/ns. The 0.3 us hold-off held VOUT above 0.95 V for 316 ns after the
light-to-heavy step at ff_cold (41 ns before) and lengthened ``settle_up_us`` from 0.29 to
0.38 us at tt. The fade (xmlfade drawing a quarter of the sense current from the filtered node
through the 50 kOhm resistor, so that xmlsc turns off from about 3 mA up) costs 19 mV of
undershoot at ss_hot (334 to 353 mV), and its review (DR45) pointed at steps that start from a
middle load. ``load_step`` with ilow = 1 mA then read 415 mV of undershoot at tt (152 mV
before) and 473 mV at ss_hot (370 mV before), and 265 mV at tt from 5 mA (217 mV before). No
shape was built, and the 5 mA hold at ff_cold stays listed. Both shapes trade the relay at
5 mA against the drive that a step from 5 mA needs, so the boosts' release delay is what must
shrink.

Rows on the extracted core
--------------------------

The ring amplifier now has its layout key in ``signoff/ldo.toml``, so every row of the LDO
simulates Magic's extraction of the drawn core, while the other blocks stay schematic with
their estimated wiring. No circuit was changed for this. Worst figures over the corners, from
the CI run of 0c1dda6 (schematic with the wire estimate) and from ``signoff run
signoff/ldo.toml`` on the extracted core:

.. list-table::
   :header-rows: 1

   * - Row
     - Schematic with estimate
     - Extracted core
   * - function, vout_1ma
     - 0.886 V, ss_hot
     - 1.039 V, ff_cold 1 mA
   * - undershoot
     - 334 mV, ss_hot
     - 385 mV, ss_hot
   * - overshoot
     - 259 mV, ff_hot
     - 386 mV, ff_hot
   * - settle_fall
     - 2.46 us, ss_hot
     - 2.13 us, ss_hot
   * - enable_time
     - 2.81 us, ss_cold
     - no value at ff_cold
   * - bias_startup
     - 1.40 us, ss_cold
     - no value at ff_cold
   * - line
     - 8.76 mV, ss_hot
     - 10.47 mV, ss_hot
   * - limit_cycle
     - 0.87 mV, ff_cold 20 mA
     - 8.45 mV, ff_cold 100 uA
   * - ripple_mid
     - 196 mV, ff_cold 5 mA
     - 441 mV, ff_cold 2 mA
   * - overshoot_mid
     - 181 mV, ss_hot
     - 365 mV, ff_cold 1 mA

Most of the new misses come from one case. At ff_cold and 1 mA the two boosts answer each
other with an 86 ns period: VOUT runs from 0.833 to 1.262 V while PG moves only from 0.840 to
0.931 V (the ``regulation`` deck of that run rerun from its folder with PG and the boost
drives saved). On the schematic with the estimate the same relay appeared only at 5 mA. It
holds VOUT at 0.975 V at the end of ``startup``, so ``enable_time`` finds no entry into the
band, and it moves the NB diode current between 0.39 and 0.48 uA, so ``bias_startup`` finds no
settled value. It is the failing case of DR60, and the rate term of the next revision is its
fix. The planted bias fault was aimed at ``enable_time``, which now misses without it, so the
same patch is also judged by ``function_tt`` at tt.

Device currents of the drawn core
---------------------------------

Magic numbers the devices of the flat extraction (MN3's switch xm3n is X3, MP3's xm3p is
X16), so a bench cannot probe them by their schematic names. ``make probes`` runs ``signoff
extract`` on the drawn core and ``scripts/devnames.py``, which finds each probed device by its
nets, model, length and width and writes ``build/probes/ringamp.sp``. The ``line`` and
``regulation`` decks include it and probe ``{$dev_xm3n}`` and ``{$dev_xm3p}``. A device drawn
in several pieces is refused for the include, so only single devices can be probed this way, and
a run with ``--schematic`` finds no such device. The ``model`` bench asks devnames for every piece
of a device (the stage-1 tail is drawn as eight) and sums their currents.

Rest current of the output devices
----------------------------------

``regulation`` prints ``iq_rest_na``, the sum of the MN3 and MP3 currents over the 100 uA
hold, and ``iq_error_pct``, its distance from 0.0856 nA, the same sum at tt without mismatch
(``signoff sim signoff/ldo.toml regulation --corner tt`` on the extracted core: MN3 0.061 nA,
MP3 0.025 nA). The stretch row ``deadzone_mismatch`` reads it over the 10 samples at tt: 3.4 to
827 %, missed. At 100 uA MP3 carries about 25 pA, its level when off, and MN3 carries what
balances it and the leakage into PG (0.0065 to 0.76 nA over the samples), so the rest current
follows the calibrated N edge exponentially. The devices that set that edge are still sized for
speed, not for matching (DR8); which mismatch contributes most was not run. The figure at the other
corners is printed against the same tt value and is not a row.

Behavioural model
-----------------

The model and the runs that give its parameters are described in doc/model.rst. Each note gives
what was seen while fitting it, the cause and the fix. The figures come from ``signoff sim
signoff/ldo.toml model`` and from the bench's decks run again in their folders.

- **Near-target plateau taken from the boost's tail.** At ff_hot the model rested at 0.997 V and
  its undershoot read 50 % above the transistors'. The plateau of the near-target drive was the
  peak of the pull current above the boost trip, which the boost's tail still lifted to 40 nA
  against a plateau of 21 nA, so the dead-zone edge and its width came out wrong. The plateau is
  now the upper quartile of the span between the trip and VREF (4.2 % at ff_hot).
- **Boost that faded too slowly.** A lag on the sense current itself needed 330 ns to match the
  boost's fade, which the transistors complete in about 50 ns, and its linear law could not
  reach the 0.5 uA floor at ff_cold (the fit failed there). The fade is now a power law of the
  sense current with a floor, and the lag acts on the log of that current, as the fade gate
  follows the sense copy's VSG through its RC (37 ns at tt).
- **Relay of the model at light load.** With one lag for both directions, a comparator let go as
  slowly as it decided (40 ns at tt), and from every node at 0 V the model relayed between 0.82
  and 1.19 V at tt and 100 uA, which the transistors never do there. Each comparator now has a
  release time fitted on the return of VOUT (3 to 6 ns for the pull-down boost over the corners), and the same
  start settles at tt. At ff_cold the model still relays from that start (0.84 to 1.12 V), as the
  extracted core relays at ff_cold at 1 mA.
- **Sense ratio hidden at heavy load.** The first bench read the sense ratio at the 20 mA gate
  level, and the planted slip, then a single sense finger of 40 um, still read 307 at tt. At
  that level its drain, the VDAMP diode, rose to 1.06 V, so the copy was out of saturation, and
  the single 40 um finger carried less than the 4 um device at the same gate voltage (0.59
  against 6.9 uA at PG = 0.76 V). The ratio is now read at the 1 mA gate level, and the slip is
  drawn as four fingers of 10 um, the pass device's own finger.
- **Planted slip that stopped the bench.** With the sense_ratio row at every corner, the patched
  copy stopped the model bench at ss_cold: ten times the sense current fades the pull-down boost
  to 0.85 uA at the light gate level, and the bench refuses to fit a boost that does not act, so
  the fault check counted no catch (faults check of the CI run of 1005efd). The row is now held
  at tt, where the bench reads 25 with the slip, and the bench still prints the ratio at every
  corner.

DC level at ss_hot
------------------

At ss_hot VOUT rested 11 to 12 mV low at every load (0.8899 V at 100 uA, 0.8887 V at 1 mA and
0.8878 V at 20 mA, ``regulation`` on the extracted core of 738fc66), against 3.6 to 3.8 mV at
tt. The deck run again with the stage-1 and stage-2 nodes saved shows the cause:

.. list-table::
   :header-rows: 1

   * - Corner, 1 mA
     - VD
     - V1
     - VD - V1
     - VOUT error
     - Gain VD - V1 over the error
   * - tt
     - 0.799 V
     - 0.730 V
     - 69 mV
     - -3.8 mV
     - 18
   * - ss_hot
     - 0.663 V
     - 0.585 V
     - 77 mV
     - -11.3 mV
     - 6.8

The loop rests with V1 at the dead zone's lower (N) edge, and that edge lay some 70 mV below
the mirror's diode VD, because the stage-2 input devices (xm2pp and xm2np, W/L 2) ran at half
the mirror's current density for CSI_P and the N edge lies n·Ut·ln 6 below the P edge. Stage 1
then needs an input error of (VD - V1)/A1 to hold V1 there. At 1.08 V and 85 C the pair's
drain sat only 0.1 V above its tail, so A1 fell to about 7 and the error tripled.

We widened the stage-2 input devices and their replica copies (xmrd and the six-fold xmcp) so
that the N edge moves up to VD at the same gate area. Runs of ``regulation`` on the schematic
with the extraction's wiring (``make trial``), VOUT at 1 mA:

.. list-table::
   :header-rows: 1

   * - Stage-2 input, W/L
     - tt
     - ss_hot
     - Codes (tt, ss_hot)
   * - 2u/1u (as drawn, extracted core)
     - 0.8962 V
     - 0.8887 V
     - 18, 24
   * - 6u/0.4u
     - 0.9029 V
     - 0.9031 V
     - 15, 24
   * - 4u/0.5u (kept)
     - 0.9013 V
     - 0.9028 V
     - 19, 24

With W/L 8 the rest point lies within 3 mV of 0.9 V at both corners at 1 mA (0.9005 to 0.9048 V
over the three loads), V1 sits higher, and the pair keeps more drain headroom at 1.08 V. The
spread over 30 mismatch samples is in doc/mismatch.rst (``make mismatch``).

Rate term shapes
----------------

Three shapes of the rate term were tried side by side, each on the ring amplifier's schematic
with the extraction's wiring capacitance on the nets it shares with the drawn core of 738fc66
(``make trial``), each by ``signoff sim`` of one bench at a time. The baseline, today's core on
that schematic, gave 341 mV undershoot and 290 mV overshoot at tt with settling of 0.33 and
1.95 us, and 15.6 deg from the .ac at tt and 100 uA.

Capacitor from VOUT onto PG (chosen)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A kit MIM capacitor from VOUT onto PG with the boosts resized. C_F was first chosen from the
.ac of the stability decks, which it changes exactly because it adds no DC path:

.. list-table::
   :header-rows: 1

   * - C_F (pF)
     - 0.25
     - 0.5
     - 1
     - 2
     - 3
     - 4
     - 5
   * - Margin at 20 mA, tt (deg)
     - -26
     - -15
     - 13
     - 62
     - 109, three crossings
     - 111
     - 109
   * - Margin at 100 uA, tt (deg)
     - 46
     - 72
     - 133
     - 109
     - 
     - 101
     - 99

4 pF is the smallest value with one crossover at 20 mA; 6 pF was taken later to soften each
boost burst on VOUT. Attempts, undershoot and overshoot from 100 uA in mV with the settling
times up and down in us:

- 4 pF with stronger boosts: tt 176 and 156 (3.04 and 2.76 us, VOUT started 15 mV low and the
  boost drove it to 1.115 V after the undershoot), ss_hot 186 and 202.
- Near-target limits 8 times larger, clamp 48u, xmlin 8 uA, xmhin 1.5 uA: tt 196 and 180 (0.79
  and 2.02 us), ss_hot 260 and 167.
- xmplim 16 times, xmlin 4 uA, xmlrest 16 uA: tt 186 and 180 (0.24 and 1.15 us), ss_hot 212 and
  168.
- Clamp 96u, pull-up pair 1:3: tt 185 and 188.
- Pull-up pair 1:2: tt 185 and 158, ss_hot 214 and 131.
- A pull-up fed through a PMOS gated by VDAMP: tt overshoot 248 mV, dropped.
- C_F of 6 pF: tt 178 and 159, ss_hot 207 and 137.
- xmdamp 16 times as xmplim: tt 178 and 161 (0.30 and 0.42 us), ss_hot 207 and 134 (0.83 and
  0.37 us). This is the circuit built, with the stage-2 inputs of the DC-level note.

Final matrix of this shape on the trial schematic: undershoot 151 to 207 mV and overshoot 134 to
182 mV from 100 uA over tt, ss_hot, ff_hot and ff_cold, at most 157 mV and 100 mV from 1 mA,
settling within 0.83 us; steady at 5 and 20 mA at most 3.7 mV peak to peak with no relay at
ff_cold; 14.8 uA of ground current at 100 uA and tt; .ac margins of 98.5 to 107.3 deg at tt and
ff_cold. The start-up peak at ff_hot stayed at 1.311 V: the soft-started reference runs ahead of
VOUT 0.11 us after EN, the pull-down boost fires with about 310 uA at its light-load strength and
holds some 30 ns past the crossing, and through C_F that leaves 3.6 mA of excess pass current.

Rate into the boost comparators
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan's form, a small capacitor from VOUT into the comparators' first-stage outputs (lo and
hi), made things worse: at the start of an edge 20 to 30 fF carry tens to hundreds of nA against
a rest imbalance of 0.67 uA on lo and about 1.2 uA on hi, and the extra load on nodes that must
swing 0.4 V delays the decision. With 20 fF on lo and hi and today's boosts, td grew from 12.6 to
15.0 ns, the undershoot at tt from 341 to 381 mV, and the boosts relayed at 1 mA (315 mV), each
boost's own VOUT slope kicking the other comparator. The kick was therefore moved onto the gates
of the boost drivers' sinks (50 fF from VOUT with 150 kOhm from NB, and a PMOS release on hin),
where a rising VOUT lets the pull-down go and fires the pull-up sooner. Attempts, undershoot and
overshoot from 100 uA in mV:

- Boosts to the charge budget, no kick: tt 595 and 233 (first dip 276 mV, then a relay), ss_hot
  393 and 191.
- Plus 30 fF from VOUT onto lo and hi: tt 663 and 289, ss_hot 375 and 190.
- Today's boosts plus 20 fF on lo and hi: tt 381 and 278, ss_hot 433 and 193.
- Sinks on the kick node at 500 kOhm: tt 487 and 252 (1 mA relay), ss_hot 338 and 187.
- Kick node at 50 kOhm, boosts 1.2u and 1u, hin 2 uA: tt 313 and 224, ss_hot 355 and 175.
- Pull-up release on hin: tt 306 and 198, ss_hot 351 and 186.
- Both kicks at 150 kOhm: tt 306 and 145, middle loads stable, ss_hot 347 and 182.
- Pull-down tail 4 uA: tt 261 and 145, ss_hot 304 and 182.
- xmlen 8u: tt 251 and 144, ss_hot 294 and 182 (the circuit of the matrix).
- Pull-up tail 4 uA: tt 248 and 177, ss_hot 294 and 193 with a 101 mV cycle at 5 mA, dropped.

Final matrix (61 devices): undershoot 244 to 294 mV and overshoot 142 to 182 mV from 100 uA, but
t0 of 8.6 to 10.8 ns at every corner, because the pull-down comparator's lo must fall about 0.4 V
on some 13 fF with 1 to 2 uA and lon rises only about 13 ns into the edge at tt; the boosts relay
at 5 mA at both ff corners (370 to 390 mV, a 24 ns period at ff_cold); limit cycles of 1.9 and
2.7 mV at 20 mA at tt and ff_cold (today's core on the same schematic gives 1.94 mV at tt); .ac
margins of 37 deg at tt and 100 uA and negative at 20 mA and at ff_cold, since nothing of this
shape acts at rest; a start-up peak of 1.267 V at ff_hot; 17.5 uA of ground current.

Rate into stage 2, no boosts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The boosts were removed (21 devices) and replaced by two rate kicks, small MIM capacitors
(0.45 and 0.6 pF) from VOUT into biased gates whose inverters drive the stage-3 gates and lift
the near-target limits beside xmdamp and xmplim, with level lifts from V1 (24 devices, 59 in
the core). Attempts at tt, undershoot and overshoot from 100 uA in mV:

- Kicks with a push on VGN, PMOS lifts and 200 fF from VOUT onto V1: 312 and 220, VOUT sat at
  1.20 V at light load because the kick node floated while EN was low.
- Kick node held low while EN is low: 310 and 259, the kick fired as the bias started.
- Kick gate held at VDD while EN is low, pull-down level lift from VD: 118 and 250, VOUT stayed
  190 mV high for microseconds after the fall.
- Pull-up level lift as a bypass of xmplim: 138 and 127, a 9 mV limit cycle at 20 mA.
- V1 capacitor removed, VGN push gated by V1: 146 and 255, a 290 to 360 mV relaxation at light
  load after the fall.
- Faster pull-down kick (150 fF), stronger level bypass: 277 and 259, VOUT fell to 0.39 V.
- Kick back to 450 fF, graded pull-up level: 170 and 204; ss_hot 481 and 173.
- NMOS lift on the kick node: 136 and 183; ss_hot 167 and 164.
- Pull-up push joining VGP to VGN: 119 and 160; ss_hot 149 and 162 (the circuit of the matrix).

Final matrix: undershoot 118 to 148 mV from 100 uA, overshoot 160 to 207 mV (ff_hot over the
row), no settling figure at ff_cold and after the fall at ff_hot, where the two level lifts relay
with 43 mV and a 420 ns period; steady cycles of 1.3 and 2.2 mV at tt and 15 to 17 mV at
ff_cold, 80 mV peak to peak at ss_hot and 20 mA, where a 1 us load ramp is too slow for the kick
and too fast for the level lift; 18.9 uA of ground current; .ac margins of 30.5 deg at tt and
100 uA and negative at 20 mA and at ff_cold, because the kicks are off at rest and give the loop
no zero. The kicks start late (t0 8.3 to 9.7 ns) but then move fast (k 6 to 12).

Choice
~~~~~~

The capacitor from VOUT onto PG is the only shape that met the load steps at every corner of
the trial with settling under 1 us, no relay at the middle loads and a margin of about 100 deg
from the .ac, and it adds one device to the core. The rate into the comparators cannot shorten
the comparators' own decision, and the rate into stage 2 gives the loop no zero at rest. Both
would need C_F as well.

Rows with the rate term
-----------------------

Worst figures over the corners on the extracted core, from ``signoff run signoff/ldo.toml`` on
eb51ee1 (before xmlsoft) and ``signoff sim`` of ``startup`` and ``load_step`` at ss_hot after
it, against the drawn core before the rate term (CI run of 5fc5582):

.. list-table::
   :header-rows: 1

   * - Row
     - Before
     - With the rate term
   * - function, vout_1ma
     - 1.039 V, ff_cold 1 mA
     - 0.8998 to 0.9033 V at every corner and load
   * - undershoot
     - 385 mV, ss_hot
     - 206 mV, ss_hot
   * - overshoot
     - 386 mV, ff_hot
     - 178 mV, ff_hot
   * - settle_rise, settle_fall
     - 2.13 us, ss_hot
     - 1.03 us (rise) and 0.55 us (fall)
   * - undershoot_mid, overshoot_mid
     - 379 and 365 mV
     - 158 and 96 mV
   * - ripple_mid (1 to 10 mA)
     - 441 mV, ff_cold 2 mA
     - 5.7 mV, ss_hot 10 mA
   * - limit_cycle
     - 8.45 mV, ff_cold 100 uA
     - 1.91 mV, ss_cold 100 uA
   * - line
     - 10.47 mV, ss_hot
     - 3.95 mV, ss_hot
   * - line_ramp
     - 52.1 mV, ff_hot
     - 71.9 mV, ff_hot
   * - startup_peak
     - 1.317 V, ff_hot
     - 0.907 V, ff_hot (1.311 V before xmlsoft)
   * - phase_margin
     - 16.3 deg at tt and 100 uA, no figure at five points
     - 45.0 deg at ss_hot and 20 mA, no operating point at ss_cold and at ff_cold and 20 mA
   * - ground_current
     - 14.6 uA
     - 14.7 uA at tt

Three rows stay open. At ss_cold the loop cycles slowly with 1.2 to 1.9 mV at every load: the
near-target limits, 16 times larger so that they move PG against C_F's Miller load, now overstep
the dead zone there (DR74). Following the 24 mV/us supply ramp charges C_F as well as Cgd, about
173 nA at 10 mA, and the limit path does not follow it at any corner (line_ramp 11.6 to 71.9 mV).
The stability bench still finds no operating point without the transient fallback at ss_cold and
at ff_cold and 20 mA, where PG rests on nanoamp devices in the dead zone and Newton, gmin and
source stepping fail from the start-up state (the op deck of ss_cold and 100 uA run again with
itl1 of 1000 and 200 gmin and source steps fails the same way). Where it converges, the .ac reads
98.7 to 107.6 deg, and 45.0 deg at ss_hot and 20 mA, where the 10 uV step gives 68.5 deg. At every
other point the step stays inside the dead zone and does not move VOUT, so it gives no figure:
the .ac linearises the near-target devices at their rest current, while a step smaller than the
gap referred to VOUT never reaches them.

The model follows with one more parameter, rate_cap, read from the core's PG current with VOUT
driven at 100 MHz (6.0 pF at tt). The model's undershoot lies within 1.4 to 8.6 % of the
extracted core's at every corner, 8.6 % at ss_cold the worst (``signoff sim`` of ``model``).
