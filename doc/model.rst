Behavioural model
=================

models/ldo.va is a Verilog-A model of the whole regulator, compiled by OpenVAF (``make model``
writes build/models/ldo.osdi). It follows the blocks of the ring amplifier and the pass device,
and every parameter comes from block simulations that the ``model`` bench makes at the corner
it runs (scripts/model.py). It uses continuous-time constructs only, with first-order lags in
place of delays.

Its ports are VDD, VSS, VREF, VOUT and PG. PG is brought out so that a testbench can start the
model at rest and plot the gate. The load and VREF's 10 kOhm come from the testbench, as for
the transistors.

Equations
---------

Pass device, an EKV law with mobility reduction and output conductance, source at VDD:

.. math::

   q_f = \ln(1 + e^{(V_{SG} - V_T)/2nU_T}), \quad
   q_r = \ln(1 + e^{(V_{SG} - V_T - nV_{SD})/2nU_T})

   I_{pass} = I_S \, \frac{(q_f^2 - q_r^2)(1 + \lambda V_{SD})}{1 + 2\theta n U_T q_f}

The gate sees ``pass_cgs`` to VDD (the pass device and the core's own PG node), ``pass_cgd``
to VOUT and the core's rate capacitor ``rate_cap`` to VOUT, and VOUT sees ``cout`` and
``pass_cdb``.

Stage 1, a tanh transconductor with its tail current into its output resistance and capacitance,
V1 counted from its rest level:

.. math::

   C_1 \dot V_1 = I_{tail} \tanh\frac{V_{OUT} - V_{REF} - V_{OS}}{V_{S1}} - \frac{V_1}{R_1}

Load sense. The sense copy carries the pass current over ``sense_ratio`` plus the floor, and the
VDAMP diode follows it through ``sense_cap`` with ``sense_slope`` volts per e-fold:

.. math::

   I_{sense} = I_{pass}/N_{sense} + I_{floor}, \quad
   C_{damp} \frac{d}{dt}\left(V_{damp} + s\ln I_{sense}\right) = I_{sense}\,(1 - e^{V_{damp}/s})

where V_damp is held as its distance from the level that I_sense sets, and the diode current is
I_d = I_sense·exp(V_damp/s).

Dead zone and near-target drive. Each output device conducts outside its edge of the gap, with a
limit that follows the sense current up to its cap, and the pull-up stops at the clamp:

.. math::

   I_{down} = \frac{\sigma((E_{down} - V_1)/w)}{N_{down}/I_d + 1/I_{down,cap}}, \quad
   I_{up} = \frac{\sigma((V_1 - E_{up})/w)\,\sigma((V_{SG} - V_{clamp})/w_{clamp})}{N_{up}/I_d + 1/I_{up,cap}}

with σ the logistic function.

Boosts. Each comparator sees VOUT through a first-order lag (``boost_down_delay``,
``boost_up_delay``). The pull-down boost loses strength as PG nears VSS (``boost_down_knee``)
and fades at heavy load through a lag on the log of the sense current (``fade_delay``), as the
fade device's gate follows the sense copy through its RC:

.. math::

   I_{bd} = (1 - e^{-V_{PG}/k}) \left(I_{floor,bd} + \frac{I_{bd,max}}{1 + (I_d/I_{fade})^p}\right)
   \sigma\!\left(\frac{V_{trip,d} - \overline{V}_{OUT}}{w_d}\right), \quad
   I_{bu} = I_{bu,max}\, \sigma\!\left(\frac{\overline{V}_{OUT} - V_{trip,u}}{w_u}\right)
   \sigma((V_{SG} - V_{clamp})/w_{clamp})

where the overline marks the lagged VOUT. Every internal node holds its distance from rest, so a
run with ``uic``, VOUT at VREF and PG at its light-load level starts settled. The model's dead
zone gives PG no DC path, so it has no operating point of its own, which is also true of the
transistors.

Parameters and their runs
-------------------------

The bench first runs the whole regulator on transistors (``step.sp``: calibration, then 100 uA to
20 mA in 100 ns at 10 us, as in ``load_step``) and reads the calibrated code from it. The block
runs then use that code, tied with kit tie cells, and the core simulated as the other rows
simulate it (the ring amplifier from its extraction). PG and VOUT are held by sources in the
block runs. The light and heavy gate levels are the PG voltages at which the pass device carries
100 uA and 20 mA with VOUT at 0.9 V.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Run
     - How
   * - pass_is, pass_vt, pass_n, pass_theta, pass_lambda
     - pass_dc.sp: MPASS with its straps, PG swept at VOUT of 0.9, 0.75 and 0.6 V
     - least squares in log current from 10 uA to 40 mA
   * - pass_cgd, pass_cdb
     - pass_ac.sp: 1 MHz drive on VOUT at the light gate level
     - PG current, and VOUT current less the PG share
   * - rate_cap
     - amp_ac.sp: 100 MHz drive on VOUT with PG held at the light gate level, where stage 1
       no longer answers
     - PG current of the core
   * - pass_cgs
     - pass_ac.sp and amp_ac.sp: 1 MHz drive on PG at the light gate level
     - gate admittance of the pass device and of the core, less pass_cgd and rate_cap
   * - cout
     - cout.sp: the output capacitor at 1 MHz
     - admittance
   * - itail
     - amp_dc.sp: VOUT sweep at the light gate level
     - stage-1 tail current at VOUT = VREF, summed over its drawn pieces
   * - vs1, vos1, r1
     - amp_dc.sp: same sweep
     - tanh fit of V1 within 150 mV of VREF; r1 is its swing over itail
   * - c1
     - amp_down.sp: VOUT on the load edge's parabola
     - lag of V1 behind its static curve at 50 mV below VREF
   * - edge_down, edge_up, edge_width
     - amp_dc.sp: VOUT sweeps at the light and heavy gate levels
     - VOUT at half the near-target plateau, taken through stage 1's fit
   * - down_ratio, down_cap, up_ratio, up_cap
     - amp_dc.sp: the same sweeps and the PG sweep
     - plateaus at both gate levels against the sense-diode current there
   * - sense_ratio
     - amp_dc.sp: PG sweep with VOUT at VREF, and pass_dc.sp
     - pass current over the sense device's current at the 1 mA gate level
   * - sense_floor, sense_slope
     - amp_dc.sp: PG sweep
     - floor device current at the light level; VDAMP against the log of the diode current
   * - sense_cap
     - amp_fade.sp: PG back from the heavy to the light level
     - VDAMP's settling time times the light sense current over sense_slope
   * - boost_down_trip, boost_down_width
     - amp_dc.sp: VOUT sweep at the light gate level
     - 25, 50 and 75 % points of the pull-down boost
   * - boost_up_trip, boost_up_width, boost_up_current
     - amp_dc.sp: VOUT sweep at the heavy gate level
     - the same for the pull-up boost, and its current above 1.05 V
   * - clamp_vsg, clamp_width
     - amp_dc.sp: PG sweep with VOUT at 1.1 V
     - 25, 50 and 75 % points of the pull-up boost against PG
   * - boost_down_delay
     - amp_down.sp: VOUT = VREF - (dI/dt)/(2 cout)·t² at the light gate level
     - lag that crosses the trip when the block's pull-down reaches half its full current
   * - boost_up_delay
     - amp_up.sp: the rising parabola at the heavy gate level
     - the same for the pull-up boost
   * - boost_down_knee
     - amp_fade.sp: PG stepped from the light to the heavy level with VOUT at 0.6 V
     - boost 3 ns after the step over its value before it
   * - boost_down_current, boost_down_floor, fade_current, fade_power
     - amp_dc.sp: PG sweep with VOUT at 0.6 V
     - the static boost over the knee, fitted against the sense-diode current
   * - fade_delay
     - amp_fade.sp: same step
     - time to the boost's halfway point, as a lag on the log of the sense current

The parabola of the timing runs is the one that the load edge draws on VOUT before the pass
current moves, 0.2 mA/ns over twice cout, about 2 mV/ns², so the comparators are timed on the
overdrive that they meet in a step.

The bench then runs the model with the same load sink and load edge (``model.sp``) and prints
the model's undershoot beside the transistors' and their difference as
``undershoot_error_pct``. It also prints ``sense_ratio``, which the own row sense_ratio holds
between 120 and 280. The widths give 300, but the sense copy's drain sits at VDAMP rather than
at VOUT, and its larger VSD brings the ratio to 174 to 192 at the 1 mA gate level.

Agreement
---------

``signoff sim signoff/ldo.toml model`` at each corner on the tree of the commit that added
this table, with the ring amplifier from its extraction. The CI run's figures are in the
datasheet (model_undershoot).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Transistors (mV)
     - Model (mV)
     - Error (%)
     - Sense ratio
   * - tt
     - 19
     - 175.1
     - 181.2
     - 3.47
     - 187
   * - ss_cold
     - 35
     - 207.8
     - 189.9
     - 8.63
     - 176
   * - ss_hot
     - 24
     - 205.8
     - 202.9
     - 1.38
     - 192
   * - ff_cold
     - 18
     - 149.0
     - 159.4
     - 6.98
     - 174
   * - ff_hot
     - 16
     - 194.2
     - 202.4
     - 4.21
     - 190

Limits of the model
-------------------

- The comparators are lags fitted at one overdrive, with one time constant as they decide and
  another as they let go. They do not model the comparators' offset drift with supply or their
  hysteresis.
- After a large disturbance at light load the model can fall into a relay between its two
  boosts. From every node at 0 V it settles at tt but relays at ff_cold (0.84 to 1.12 V at
  100 uA), where the extracted core relays at 1 mA.
- The gate capacitances are taken at the light-load gate level, which is where PG is during the
  first 15 ns of the light-to-heavy edge that decides the undershoot.
- The model carries no calibration, start-up or soft start. It starts at rest with the code that
  calibration found in the transistor run, so the calibration sweep (``make calsweep``) still
  runs on transistors.

The planted fault tests/faults/sense_ratio.patch draws the sense copy as four 10 um fingers. At
tt it reads a sense ratio of 25 and fails the sense_ratio row, and it moves the model's
undershoot from 344 to 347 mV and the transistors' from 330 to 355 mV (``signoff sim`` of the
model bench on a patched copy with its layout drawn again). At ss_cold the same patch stops the
bench, because the boost, faded by ten times the sense current, carries 0.85 uA at the light gate
level and the bench refuses to fit a boost that does not act (the faults check of the CI run of
1005efd, when the row still ran at every corner). The row is therefore held at tt, and the model
bench prints the ratio at every corner.
