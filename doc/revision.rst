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

With the new stage 1 the loop limit-cycles at tt (18 mV at 100 uA and 20 mA, a period of about
600 ns) because the gap at the calibrated code is about 3 mV of VOUT. Three shapes are tried
side by side at tt and ff_cold on the steady and load_step benches, and the best one is taken:

- a near-target limit that follows the load sense (MDAMP and the pull-up limit driven from
  VDAMP, with the fixed 150 nA caps removed);
- a lead term on the error: a small capacitor from VOUT to the stage-2 input node, so that the
  output stage acts on the error plus its rate;
- a shorter loop delay: stage-2 and stage-3 nodes made smaller, and the MN3 stack shortened to
  two devices so that it keeps its current down to PG = 0.4 V.

Boosts
------

The pull-up boost lets go once VOUT is back within 45 mV while the load is still falling. Its
gate drive is held for about 100 ns after the comparator lets go by an RC on the comparator
output (kit rhigh and cap_cmim), so PG keeps rising over the 100 ns ramp of the load.
