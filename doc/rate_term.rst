Rate term revision
==================

The drawn core of the second circuit acts only on VOUT's level, so the loop is two integrators
with no zero and the load steps are left to two threshold comparators that decide late (DR60 to
DR65). This revision adds a rate term straight onto PG, gives the level path the strength of the
charge budget, and moves the dead zone's lower edge to the stage-1 mirror (DR71). The blocks,
ports, calibration sequence and rows are unchanged.

Three shapes were tried side by side on the schematic with the extraction's wiring on the nets
shared with the drawn core (``make trial``): a MIM capacitor from VOUT onto PG with the boosts
resized, the rate into the boost comparators' inputs, and the rate into stage 2 with lifted
stage-3 limits and no boosts. Their figures are in doc/design_notes.rst (Rate term shapes). The
first met the load steps at tt and ss_hot with margin and kept the limit cycle under 1 mV, so it
is the one built.

Rate capacitor
--------------

A kit MIM capacitor C_F of 6 pF (63.2 um square) joins VOUT and PG, its top plate on PG and its
bottom plate on VOUT. With the pass device's Cgd it makes MPASS partly diode-connected at high
frequency: a fall of VOUT pulls PG down by C_F/(C_F + C_PG) of the fall at once and turns the
pass current up within the first nanoseconds of a load edge. VOUT's integrator becomes a pole at
about that share of gm_pass/C_out, and the main loop crosses over as one integrator. C_F needs
no bias, has no DC path into PG and no pole of its own.

C_F adds its own Miller load to PG. To move PG between load levels (about 0.34 V) with VOUT
held, the level path must now carry C_F's charge as well as the gate's, about 3.5 pC per edge
in place of 1.5.

Level path
----------

The two boost comparators stay, with their offsets, and their output devices are sized to the
charge budget:

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - Now
     - Reason
   * - xmldown (pull-down boost)
     - 0.6u/0.26u
     - 0.8u/0.13u
     - 56 uA at ss_hot to 280 uA at ff_cold with xmlsc
   * - xmlsc (fade)
     - 0.6u/0.26u
     - 2u/0.13u
     - keeps the boost's strength into a step
   * - xmlrest (heavy-load rest of the boost)
     - 1u/4u, 0.5 uA
     - 8u/1u ng=2, 16 uA
     - PG keeps up with the ramp at heavy load
   * - xmlin, xmlip (comparator's second stage)
     - 2 uA, 3u/0.13u
     - 4 uA, 1.5u/0.13u
     - the boost lets go within about 2 ns
   * - xmha:xmhb (pull-up offset)
     - 1:4
     - 1:2
     - the pull-up fires earlier on the heavy-to-light edge
   * - xmhin, xmhup (pull-up drive)
     - 0.5 uA, 0.3u/0.26u
     - 1.5 uA, 1.5u/0.13u
     - PG rises from the first few ns of the falling load
   * - xm3c (PG clamp)
     - 24u/0.13u
     - 96u/0.13u ng=24
     - 1:12.5 of MPASS, so the pull-up keeps its strength near light load
   * - xmplim, xmdamp (near-target limits)
     - 0.3u/2u
     - 4.8u/2u ng=2 (16 copies)
     - the near-target drive moves PG against C_F's Miller load

Start-up
--------

At ff_hot the soft-started reference runs ahead of VOUT 0.11 us after EN, while the boost
comparators' input pairs sit at a common mode of 0.35 V and decide slowly. The pull-down boost
fires at its light-load strength (about 310 uA), lets go some 30 ns after VOUT has passed the
reference, and through C_F leaves 3.6 mA of excess pass current, so VOUT peaks at 1.31 V. An NMOS
(xmlsoft, 8u/0.13u) at the foot of the boost's current path, under xmlsc and xmlrest with its
source on VSS, takes its gate from the soft-started reference VREFS. The boost's strength then
follows the soft start from the NMOS threshold: about 15 uA at 0.35 V and the full current from
about 0.5 V at ff_hot. Once the reference has settled the device drops about 20 mV at 280 uA.

Dead-zone level
---------------

The stage-2 input devices xm2pp and xm2np and their replica copies (xmrd, and xmcp at six
times) go from 2u/1u to 4u/0.5u. Their W/L of 8 places the dead zone's lower edge, where the
loop rests, at the mirror's diode level instead of some 70 mV below it, so stage 1 needs no
systematic input error to hold V1 there, and the pair keeps more drain headroom at 1.08 V.
VOUT at 1 mA moves from 0.8887 to 0.9028 V at ss_hot and from 0.8962 to 0.9013 V at tt
(doc/design_notes.rst, DC level at ss_hot).

Expected figures
----------------

On the schematic with the extraction's wiring (``make trial``), before the layout:

.. list-table::
   :header-rows: 1

   * - Step
     - tt
     - ss_hot
   * - 100 uA to 20 mA, undershoot
     - 185 mV
     - 207 mV
   * - 20 mA to 100 uA, overshoot
     - 158 mV
     - 134 mV
   * - Settling, both edges
     - 0.3 to 0.6 us
     - 0.1 to 0.8 us
   * - Peak to peak after the return to 100 uA
     - 0.2 mV
     - 0.3 mV

The .ac of the stability bench at tt gives 101 deg at 100 uA and 111 deg at 20 mA. The small
step of 10 uV does not move VOUT there, because it stays inside the dead zone; the .ac is the
figure (architecture, Benches and rows).

Cases to watch
--------------

- The near-target drive must let PG follow a 24 mV/us supply ramp while VOUT stays, which now
  charges C_F as well as Cgd: about 6 pF × 24 mV/us = 144 nA more.
- C_F couples VOUT's rise at start-up onto PG, which turns the pass device down while the
  soft-started pairs wake.
- xmlsoft takes its gate from the soft-start node and must not weaken the boost at 1.08 V once
  the reference has settled.
- The stronger level path must still not relay at middle loads (1 to 10 mA) at ff_cold.
