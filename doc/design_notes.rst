Design notes
============

Operating point at tt
---------------------

The ring amplifier rests with V1 between its two edges, both output devices nearly off, and PG
held by the charge on the pass device's gate. The figures below come from the schematic, from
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
