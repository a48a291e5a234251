Ring amplifier revision for the corners
=======================================

The first whole circuit regulates at tt and fails at the corners. This revision changes the
ring amplifier, the replica and the start-up path. The plan of record (blocks, ports, rows and
budgets) is unchanged, and every figure below comes from the schematic.

Stage-1 headroom at 1.08 V
--------------------------

At 1.08 V the stage-1 pair has almost no drain-source voltage. A DC sweep of the ring
amplifier alone (PG held, VOUT swept at the stage-1 gate) at tt, 1.08 V gives VD = 0.59 V
against a tail node of 0.52 to 0.56 V, so V1 moves only from 0.55 to 0.66 V over a 80 mV sweep
of VOUT and CSI_N never switches. MN3 then carries no current at any VOUT, which is the 50 mV
low reading of the line bench at 1.08 V. The boost comparators have the same load density and
lose their pull-up decision at ss_hot in the same way.

- Mirror: xm1c and xm1d go from 4u/2u to 8u/1u (W/L 8 at 2 uA), so VD rises by about
  n.Ut.ln 4 (about 50 mV).
- Pair: xm1a and xm1b go from 4u/1u to 2u/1u, so the tail node falls by about 25 mV. The pair
  area (2 um² a device) keeps the input offset near 2 mV at one sigma.
- Stage-2 inputs (xm2pp, xm2np) follow the mirror's density: 2u/1u.
- Boost comparators: loads 2u/1u, input pairs at L = 2 um with the 2:1 and 1:4 ratios kept.

With these sizes the same DC sweep switches both edges at 1.08 V at tt, ss_cold and ff_hot,
and the rest current of MN3 and MP3 at tt is 0.18 nA at 1.08 V and 0.22 nA at 1.32 V with the
DAC current held. We take this as the fix for rest current against supply: the growth with
VDD seen before came from the collapsed stage 1 at the low end, not from the gate drives.

Gap and calibration
-------------------

The gap is set by two currents through equal PMOS devices whose gate is V1: CSI_P switches
where its input carries I_SP and CSI_N where its input carries 4·I_DZ. In V1 the gap is
n.Ut.ln(4·I_DZ/I_SP), and in VOUT that divided by A1 (about 9). With the new stage 1 a gap of
about 8 mV of VOUT at tt needs a ratio of about 6.

- I_SP goes from 0.5 to 0.25 uA.
- The replica's V1 comes from a diode copy of the CSI_P input fed by a copy of its starving
  current, so it sits on the P edge. The CSI_N copy has an input device k times wider than the
  main one, so the comparison decides whether the N edge lies n.Ut.ln k below the P edge. The
  MN3 copy against I_T and the trial reset stay as they are.
- k = 6 puts the answer near 4·I_DZ = 1.5 uA at tt, code 30 or so of the 100 to 730 nA DAC.

Start-up
--------

VOUT must stay below 0.95 V after EN at every corner. Stage 1 and both boost comparators take
their reference from VREF through a kit RC of about 0.3 us (rhigh and cap_cmim), discharged by
an NMOS while EN is low. VOUT then follows a reference that approaches 0.9 V exponentially, so
the excess pass current at the pull-down boost's trip is a few uA instead of milliamps. The
reference is within 1 mV of VREF after 2.1 us, before the SAR starts.

Near-target drive
-----------------

With the new stage 1 and fixed 20 nA caps made by long devices next to PG, the loop
limit-cycled at 20 mA (8.9 mV at tt, 16.7 mV at ff_cold, ``steady``). Three shapes were tried
side by side at tt and ff_cold on ``steady`` and ``load_step``: a limit that follows the load
sense, a lead network on the stage-1 input, and a shorter loop delay (diodes on the inverter
outputs). The load-following limit is taken, because it alone held the ff_cold 20 mA hold
under 1 mV. The other two are kept in the design notes with their figures.

- Each limit next to PG is a short device (0.3u/2u) that mirrors a bias diode, so no long
  channel holds charge that keeps moving PG after its switch opens. The long devices sit in the
  bias branch instead.
- The bias current of each limit is the smaller of a copy of the load sense (1/100 of the sense
  current by W/L, about 8 to 14 nA at 100 uA and tt) and a cap of about 55 to 60 nA from PB or
  NB, which it reaches at a few mA of load.
- The pull-down limit's bias follows VDAMPP and the pull-up limit's follows VDAMP, so both fall
  with the load, and the pull-up, like MDAMP, is weak at light load.
- MP3 and MN3 stay at the rails, and the pull-up still ends at the clamp diode.

The window table in the design notes gives the bounds this bias must keep.

Boosts
------

The pull-down boost fades at heavy load through VDAMPP, and during the 1 us load ramp of
``steady`` it faded before PG had reached its 20 mA level, so the hold began 200 mV low and
only the near-target limit brought it back. One bias unit (0.5 uA) in parallel with the fading
device now keeps PG following a ramp.

At ss the pull-down comparator decides too late for the undershoot row (350 mV at ss_hot and
333 mV at ss_cold, ``load_step``). Its tail goes from 1 to 2 uA. Boost devices of twice the
width helped the undershoot but made the two boosts answer each other at 1 mA with the wide
clamp below, so they stay at 0.6 um. At ff_cold and 5 mA the two boosts answer each other with a 43 ns period and
VOUT swings from 0.81 to 1.18 V (``steady``), because each boost keeps driving PG for 6 to
10 ns after VOUT is back across its threshold. The sink that turns the pull-down boost off
goes from 0.5 to 2 uA, which flows only while the boost is on, its turn-on PMOS from 0.5 to
3 um, and the pull-up comparator's tail from 1 to 2 uA. The two tails add 2 uA of ground
current. The faster release costs undershoot at ss_hot (335 mV), which stays open.

The clamp diode that the pull-up boost drives through goes from 4 to 24 um, and the boost
device from 0.6 to 0.3 um, so that the wider clamp does not make it stronger at 1 mA. With 4 um PG stopped at 0.73 V after a heavy-to-light step at ss_hot, where the pass
device still carried more than the load, and the wider clamp lets PG reach its light-load level
within the ramp. An RC hold on the boost's gate was rejected because it delays the turn-on as
well.

Calibration checks
------------------

- The regulation bench prints the calibrated code, and two own rows hold it between 1 and 62 at
  every corner and over the 10 mismatch samples.
- A replica bench (``replica_settle``) finds, by bisection on the settled side of Y one
  microsecond after the trial reset is released, the two codes between which the decision
  turns, and then checks the codes one and two LSB outside that pair at 62.5 ns after release,
  when the strobe comes. Its figure is the largest distance from the pair of a code decided
  wrong there, and its own row allows 1 LSB at every corner.

Calibration range
-----------------

The DAC has a floor and 6 binary bits of 10 nA each, and the replica aims CSI_N's starving
current at 4·I_DZ. With a floor of 100 nA the answer lay at code 40 to 48 at four corners and
above the top of the DAC at ss_cold (code 63), where a probe run put it near 780 nA. The floor
goes from 10 to 34 units (340 nA at tt), so the answer moves 24 codes down at every corner and
lands near code 44 at ss_cold and 16 to 24 elsewhere, with 14 to 24 over the 10 mismatch
samples at tt. The unit, the bits, the replica and the ring amplifier are unchanged, so the
gap that calibration finds does not move.

- The tied code 000000 now gives 340 nA instead of 100 nA, so the check that ldo_core
  regulates with the code tied is rerun by ``make calsweep``.
- The DAC's own testbench checks the floor against 200 to 540 nA.

Placement of the drawn core
---------------------------

The extracted boost comparators carried 3 to 8 times the 2 fF of the wire estimate, because
the first placement split the pull-down comparator over two rows. The layout script keeps each
paragraph of the schematic in one row, gives the pull-down drive a paragraph of its own, tries
both well orders for each paragraph and leaves the bias lines NB and PB out of the length it
shortens. This halves the wiring on lad, lo and lon (7.5, 6.1 and 7.6 fF). The LDO's rows
still simulate the schematic with estimated wire loads, since on the extraction the load
steps and the start-up peak at tt miss.

Middle loads at every corner
----------------------------

The own rows for returns to 1 and 5 mA and for holds at 1, 2 and 5 mA run at every corner.

Pull-down boost that fades with the load
----------------------------------------

At ff_cold and 5 mA the two boosts answer each other with a 33 ns period, and VOUT runs from
0.83 to 1.02 V (``steady``, 196 mV peak to peak). There the pass device's transconductance is
so high that 8 mV of PG moves the pass current by about 1.5 mA, and each boost keeps driving for
a few ns after VOUT is back across its threshold, so one boost's excess crosses the other's
threshold. The pull-down boost already fades through xmlsc, whose gate follows VDAMPP through a
50 ns filter (50 kOhm and 1 pF), but at 5 mA it still carried about 18 uA.

- A copy of the sense diode at about a quarter (xmlfade, 1u/4u, gate VDAMP) draws its current
  from the filtered node through the 50 kOhm resistor, so the drop grows with the load and
  turns xmlsc off. The stack current at ff_cold falls from 111, 71, 50, 36 and 18 uA at
  100 uA, 1, 2, 3 and 5 mA to 109, 54, 25, 10 and 0.4 uA. The 0.5 uA floor (xmlrest) stays.
- The pull-up boost is unchanged, because the heavy-to-light overshoot needs it strong while
  the load is still near 20 mA.
- A hold-off that keeps the pull-up boost off for about 0.3 us after the pull-down boost lets
  go was tried side by side. It cured the 5 mA hold as well (0.60 mV) but held VOUT above
  0.95 V for 316 ns after the light-to-heavy step at ff_cold (41 ns before), lengthened the
  rise settling and took the tt overshoot to 200.7 mV, so it was not chosen.

Runs of the proposed shape (schematic with estimated wire loads): ``steady`` at ff_cold reads
0.77 mV at 5 mA, 1.41 mV at 2 mA, 0.29 mV at 100 uA and 0.93 mV at 20 mA; ``load_step`` from
100 uA reads 272.5 and 195.2 mV at tt, 258.2 and 174.5 mV at ff_cold, and 352.9 and 191.8 mV
at ss_hot, where the undershoot was 334 mV before.

The review (DR44 to DR48) found that a step from a middle load to 20 mA loses its pull-down
drive, and ``load_step`` with ilow = 1 mA confirmed it: 415 mV of undershoot at tt against
152 mV, and 473 mV at ss_hot against 370 mV. The fade is therefore not built, and the 5 mA hold
at ff_cold stays listed. A shorter release of both boosts, which the hold at 5 mA and the step
from 5 mA both need, is the next step.
