lyssa-ring datasheet
====================

lyssa-ring is a capless low-dropout regulator on IHP SG13G2. It gives 0.9 V from a 1.08 to
1.32 V rail at loads from 100 uA to 20 mA, with 50 pF on chip and no external capacitor.

The error amplifier is a three-stage ring amplifier. Stage 1 is an NMOS pair with a mirror load,
which compares VOUT with VREF. Stage 2 is a pair of current-starved inverters (CSI_P and CSI_N)
whose switching points lie a small gap apart. Stage 3 is MP3 and MN3, which move the gate of the
pass device (PG) up and down. While VOUT lies within the gap, both output devices are nearly off
and PG is held by the charge on the gate of the pass device, so the amplifier rests in its dead
zone. The pass device is 1.2 mm of sg13_lv PMOS at L = 0.13 um.

A 6 pF MIM capacitor from VOUT onto PG is the loop's rate term. It moves PG with VOUT from the
first nanosecond of a load edge, so the pass device answers at once, and it gives the two
integrators of the loop (PG's gate and VOUT's 50 pF) the zero that lets it cross over as one.
Large errors are handled apart from the dead zone. Two small comparators with built-in offsets
watch VOUT: about 25 mV below VREF a boost pulls PG down hard, and about as far above VREF
another pulls PG up to a clamp near its light-load level. They carry the charge that PG and the
rate capacitor need between load levels. A copy of the pass current (1:300) sets the near-target
drive limits and fades the pull-down boost at heavy load. Stage 1 and both comparators see VREF
through 200 kOhm and 1.5 pF, which soft-starts the output after EN, and the pull-down boost's
strength follows that soft start.

The gap is set by the dead-zone current from a 6-bit DAC (a floor of 340 nA and 10 nA steps). A
start-up calibration finds its code. A replica of the CSI_P input, the CSI_N stage and MN3
pulls its node Y down when the MN3 copy sinks more than 0.5 uA, a StrongARM comparator compares
Y with VREF, and a 6-bit SAR in SystemVerilog (rtl/dzcal.sv) keeps or drops each trial bit. The replica and the comparator are powered only
during calibration.

The blocks are:

.. list-table::
   :header-rows: 1

   * - Block
     - Netlist
     - Contents
   * - bias
     - cells/bias.sp
     - self-biased reference on rppd, 0.5 uA a branch, start-up kick and power-down on EN
   * - ringamp
     - cells/ringamp.sp
     - the three stages, clamp, rate capacitor, boosts, load sense and soft start (drawn, build/layout/ringamp.gds)
   * - dzdac
     - cells/dzdac.sp
     - dead-zone current, 340 nA plus 6 binary bits of 10 nA
   * - replica
     - cells/replica.sp
     - copy of the CSI_P input, CSI_N and MN3 against 0.5 uA, reset at each trial
   * - strongarm
     - cells/strongarm.sp
     - StrongARM comparator of the replica node against VREF
   * - powerstage
     - cells/powerstage.sp
     - MPASS, w = 1200 um in 120 fingers
   * - calctl
     - cells/calctl.sp, rtl/dzcal.sv
     - kit standard cells and d_cosim bridges around the SAR

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 1.08 to 1.32 V, also the source of the pass device
   * - VSS
     - ground
     - ground of the core, the logic and the load
   * - EN
     - input
     - enable, active high and asynchronous. Low powers down the bias, holds PG at VDD and resets the calibration.
       EN must be held low until VDD is within 1.08 to 1.32 V, as it is the calibration logic's only reset (Start-up)
   * - CLK
     - input
     - calibration clock, 8 MHz. It is gated off inside the logic once READY is asserted
   * - VREF
     - input
     - 0.9 V reference, loaded by gates and the soft-start RC only
   * - VOUT
     - output
     - regulated 0.9 V, with 50 pF on chip
   * - READY
     - output
     - asserted when the calibration is done and the DAC code is held, driven by a sg13g2_buf_1

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply VDD
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Load current
     - 100 uA to 20 mA
   * - Output capacitance
     - 50 pF on chip (cap_cmim, 182.6 um square)
   * - VREF
     - 0.9 V from the testbench through 10 kOhm
   * - CLK
     - 8 MHz, 50 % duty, from the testbench through 1 kOhm
   * - EN
     - from the testbench through 1 kOhm

Every analog row is judged at five corners: tt (1.2 V, 27 C), ss_cold and ss_hot (1.08 V, -40
and 85 C, wcs resistors, capacitors and HBTs) and ff_cold and ff_hot (1.32 V, -40 and 85 C,
bcs). The testbenches load VOUT with two kit NMOS mirrors (benches/fixture.sp).

Results
-------

The table below is written by ``scripts/datasheet.py`` from the output folder of
``signoff run signoff/ldo.toml``, and its first line names the run. Typical is the figure at tt
(the worst one where tt has several), and worst is the figure farthest beyond its limit, or
nearest to it, over all corners, loads and samples of the row. Every analog row comes from the
extracted core: the ring amplifier is simulated from Magic's extraction of its layout, and the
other blocks from their schematics with estimated wire loads. Rows of the ``logic`` bench come
from the RTL in Icarus, and rows of the ``flow`` bench from the routed logic. A row that missed
stands in signoff/pending with its reason.

.. include:: datasheet_rows.rst

Ground current
--------------

The ``steady`` bench prints the ground current (``ignd_ua``) as the supply current less the
load current, averaged over the last 2 us of a 20 us hold after calibration. At 100 uA and tt
it was 15.0 uA in the CI run of commit 7057710, against the limit of 25 uA and the stretch
goal of 12 uA.

We split it by block below. Only the ring amplifier's share comes from a simulation, and the
others are the design currents in cells/, so the split is an estimate.

.. list-table::
   :header-rows: 1

   * - Block
     - Current
     - From
   * - ring amplifier at rest
     - 9.75 uA
     - ``ringamp_rest`` at tt, extracted layout, ``signoff run signoff/ringamp.toml`` on commit 7b3632c (PG held at VDD, bias and DAC on their own supply, code 100000)
   * - bias
     - 1.0 uA
     - design, two branches of 0.5 uA
   * - DAC reference
     - 0.57 uA
     - design, 0.27 uA into the NMOS mirror and 0.3 uA into the unit diodes
   * - dead-zone current
     - 0.52 uA
     - design, 340 nA plus 18 LSB of 10 nA (code 18 at tt in a ``signoff sim`` of ``regulation`` on commit 7b3632c)
   * - load sense
     - 0.67 uA
     - design, 1:300 of the 100 uA pass current and its copy
   * - replica, comparator, logic
     - leakage
     - powered down or static after READY

The split is of the drawn core before the rate term, whose ground current was 14.6 uA (CI run of
commit 5fc5582), and its parts add up to about 12.5 uA. The ring amplifier's figure is taken with
PG at VDD, where the load sense is off and the boost comparators sit in another state than in
regulation. With the rate term the ``ringamp_rest`` row reads 10.2 to 14.6 uA over the corners;
the split was not made again.

Start-up
--------

The start-up runs from EN alone and needs the clock only until READY.

#. EN must be held low until VDD is within 1.08 to 1.32 V. The calibration logic has no power-on
   reset and is cleared only by EN low. With EN high while VDD ramps it can keep its power-up
   state, so READY may never be asserted, with the replica and the comparator left powered, or
   the code may be wrong. EN then rises. The bias leaves power-down, and its start-up path
   injects a few uA into PB until the reference runs. The soft-start node VREFS, emptied while
   EN was low, charges towards VREF with a time constant of 0.3 us, and VOUT rises with it. The
   pull-down boost's current path is opened by VREFS itself, so the boost grows with the soft
   start and can't drive VOUT past the reference while its comparator still decides slowly at a
   low common mode.
#. The SAR's EN synchroniser takes three rising edges of CLK to release its reset.
#. The SAR waits 17 clock edges (WAIT_CLOCKS = 16, counted from zero), about 2.1 us at 8 MHz, so
   that the bias and the ring amplifier settle before the first trial. CAL is high from the
   release of reset, which powers the replica and the comparator.
#. The SAR then tries each of the six bits from the MSB, two clocks a bit. The trial reset of
   the replica is released at the falling edge before the strobe edge, the comparator
   evaluates while CLK is high (62.5 ns), and the decision is taken into the code at the next
   rising edge, so the comparator has a whole clock to resolve.
#. At the last decision the SAR enters DONE and asserts READY. CAL falls, the replica and the
   comparator are powered down, and the clock gate stops the logic's clock.

READY is therefore asserted at the 32nd rising edge of CLK that sees EN high, 31 to 32 clock
periods (3.9 to 4.0 us) after the EN edge depending on which clock edge first sees EN. In
``signoff sim`` runs at tt on commit 7b3632c READY rose 4.00 us after EN in ``startup`` and
3.88 us after it in ``regulation``. The ``enable_time`` figure is VOUT's entry into the 2 % band
(0.882 to 0.918 V at 1 mA), which comes before the calibration ends. The regulator is
calibrated at READY, 3.9 to 4.0 us after EN, within the 10 us of the specification.

Curves
------

The curves are drawn by ``scripts/datasheet.py`` from the data files of the same run as the
table, and each caption names it. The ``line`` bench writes no data file, so its curve shows the
settled VOUT that the bench measures at the end of each supply hold.

.. include:: datasheet_curves.rst

.. figure:: ringamp_layout.png
   :width: 640px

   Layout of the ring amplifier, drawn by layout/ringamp.py and rendered by ``make layout-png``
   from build/layout/ringamp.gds.

Model
-----

models/ldo.va is a Verilog-A model of the regulator, compiled by OpenVAF. It describes stage 1
as a tanh transconductor, stages 2 and 3 as a dead zone with near-target limits that follow the
load sense, the two boosts as lagged comparators whose pull-down fades with load, the rate
capacitor, and the pass device as an EKV law with its gate and drain capacitances. The ``model`` bench simulates the
blocks at each corner with the code that calibration found there, takes every parameter from
those runs, and compares the model's undershoot on the 100 uA to 20 mA step with the
transistors'. The model_undershoot row in the table above gives the result, and doc/model.rst
gives the equations, the run behind each parameter and its limits. The model has no calibration
and no start-up of its own.

``make bursts`` runs the model on long random packet-burst load profiles at every corner, outside
CI. doc/bursts.rst records the worst undershoot, overshoot and time out of band of each profile.
Those figures come from the model, not from transistors.
