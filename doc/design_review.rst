Design review
=============

Before any design work, three reviewers who had only the specification and the plan worked
concrete cases through it by calculation, and two more cases were found later by reading
the plan against the specification. Each finding below is stated as its failing case,
its severity, what the design does about it and the run of this project that covers it. A
status of "open" means the covering run exists but the figure is not met yet, and the row
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - An output shunt sized on a discharge rate 1000 times too high would burn milliamps at
       rest and dig a dip of about 250 mV after every heavy-to-light step.
     - blocker
     - No shunt. The 100 uA minimum load drains 50 pF at 2 mV/ns, so 200 mV clears in 100 ns.
     - ``load_step`` (``settle_down_us``, ``vout_min_after_fall_v``, ``cycle_light_mv``) and
       ``steady`` at 100 uA (``ignd_ua``), every corner. Open: overshoot and settling.
   * - DR2
     - A stage-3 rest current of 0.3 uA behind a large VOUT-to-gate gain puts the crossover
       far above the VOUT pole, so the loop oscillates.
     - blocker
     - Output stage deep in its dead zone at rest. Near target both output devices are further
       limited to nanoamps (MDAMP at 1/54 of the sense diode with a 150 nA cap, and the same on
       the MP3 side), so a step of the dead-zone controller moves PG by a fraction of a
       millivolt. Table of A1, A2 and gm3 at tt in the design notes.
     - ``stability`` (``pm_deg``) and ``steady`` (``cycle_mv``) at 100 uA and 20 mA, every
       corner. Open at ff_cold (5.8 deg and a 25 mV cycle at 20 mA, 22 mV at 100 uA), ff_hot
       (44 deg at 20 mA) and ss_hot (2.4 mV cycle at 20 mA).
   * - DR3
     - A starved edge at 0.6 uA needs 8 to 20 ns to turn its output device on, so the
       light-to-heavy delay reaches 11 to 23 ns and the undershoot 310 mV to over 1 V at
       ss_cold.
     - blocker
     - The starved edges are bypassed for large errors. Two offset comparators (about 25 mV
       below and 45 mV above target) drive PG, so slewing does not depend on I_DZ. MN3 turns
       on through the unstarved edge of CSI_N.
     - ``load_step`` prints ``td_ns`` beside ``undershoot_mv`` at every corner. Open: the
       undershoot is 229 to 235 mV at tt and the fast corners but 357 to 360 mV at the slow
       ones.
   * - DR4
     - With a large floor and a small sense current VDAMP hardly moves at 100 uA, so after a
       heavy-to-light step MN3 sinks about 145 uA and the output relaxes back and forth.
     - serious
     - Sense at 1:300 with a floor of about 20 nA against 330 nA of sense at 100 uA, the
       return pull-down limited to nanoamps near target, MP3 clamped near the light-load gate
       level, and the pull-down boost acting only 25 mV below target, 70 mV from the
       pull-up boost's threshold.
     - ``load_step`` (``cycle_light_mv``) and ``steady`` at 100 uA, every corner.
   * - DR5
     - Inverters starved from opposite rails make the dead zone follow VDD one for one, so
       the line figure reaches 10.4 mV at ss_hot.
     - serious
     - Both inverters starved from VSS, so both edges hang from VDD as V1 does. The stage-1
       gain is 9 at rest and 18 at most, short of the 60 asked for, because the kit's NMOS
       output resistance is low. A cascoded pair reached 68 but narrowed the dead zone and
       grew the limit cycle, so it is not taken yet.
     - ``line`` prints ``dvout_mv``, VOUT at 1.2 V on both ramps and the stage-3 currents at
       both supply ends, every corner. Open: 22 to 78 mV, 57 mV at tt. At tt VOUT at 1.2 V
       reads 901.5 mV on the rising ramp and 895.0 mV on the falling one, and MN3 and MP3
       carry 7.1 and 0.26 nA at 1.08 V but 75 and 92 nA at 1.32 V, so at the top of the
       range both output devices conduct at once.
   * - DR6
     - A high-impedance replica node read by the comparator cannot settle in one clock, so
       later decisions read the history, and code 000000 leaves the output stage without
       starving current.
     - blocker
     - Y is reset to VSS at the start of each trial and released at mid-clock, the DAC has a
       floor unit, EN low resets the code to 100000.
     - ``make calsweep`` (SAR code against a static sweep of all 64 codes, and regulation
       with the code tied to 000000), results in ``doc/calsweep.rst``. At tt the SAR code is
       within 1 LSB of the static answer with no test current (22 against 22.78) and at the
       ends, and the regulator holds at code 000000. It misses at 4.5 LSB by 1.01 LSB and at
       31.5 and 40.5 LSB by 32 and 23 LSB. Open.
   * - DR7
     - A beta multiplier on rhigh runs at 0.53 of typical at ss_cold, so every delay grows by
       half and the undershoot misses.
     - serious
     - Bias on rppd with a long degenerated device, 0.87 to 1.19 of typical over the five
       corners, stage-1 tail 4 uA.
     - ``startup`` (``t_bias_us``, and the NB diode current ``ibias_final_ua``, 0.48 uA at tt
       with a peak of 0.83 uA) and ``load_step`` at ss_cold.
   * - DR8
     - A 0.26 um² MN3 copy differs from the main device by 11 mV at one sigma, about 30 % of
       current, so the mismatch stretch row can't be met.
     - serious
     - Not done yet. The devices that set the calibrated edge are still sized for speed.
     - ``regulation`` with 10 samples. ``iq_error_pct`` is not printed yet, so the stretch
       row ``deadzone_mismatch`` is unmeasured.
   * - DR9
     - A SAR that samples on the strobe edge takes the previous comparison, and a bench with
       a zero-delay comparator would pass it.
     - minor
     - The decision is captured one edge after the strobe.
     - ``logic`` bench (comparator 5 ns late, answers 0, 1, 31, 32, 62 and 63) and the
       planted fault ``tests/faults/sar_strobe_edge.patch``.
   * - DR10
     - An ideal load sink pulls VOUT below ground while EN is low.
     - minor
     - The load is a pair of kit NMOS mirrors.
     - Every bench prints ``vout_pre_en_v``. The lowest seen at tt is -2 uV.
   * - DR11
     - A plain .op and .ac linearise a rest state that the transient never reaches.
     - minor
     - .ac with the tt code tied by kit cells.
     - ``stability``. The check against a transient small step is not built yet.
   * - DR12
     - The CI estimate left out the fault reruns, the flow, the build and the layout checks.
     - minor
     - Each bench's time and the CI wall-clock are measured and kept in the README.
     - README.
   * - DR13
     - Half an LSB seen through the inverter's output resistance can be a large share of the
       edge current at mid-scale.
     - minor
     - The DAC spans 100 to 730 nA, about what the corners need. Not yet checked against the
       corners. The static sweep at tt shows a worse case than this one: the replica's net
       current at Y swings from about +740 uA to -0.47 uA within codes 19 to 23 and is flat
       to a few pA above them, so the replica resolves its crossing only near the natural
       answer. Open.
     - ``make calsweep``.
   * - DR14
     - With one DAC current feeding both starving mirrors at a fixed ratio, the code moves
       both edges together, V1 follows them, and the rest current is left to process and
       temperature.
     - serious
     - The code now starves CSI_N alone and CSI_P has a fixed current, so the code sets the
       gap. With ``tests/cases/ringamp_gain_tb.sp`` at tt and I_DZ of 120, 320 and 720 nA the
       N edge moves from 900.8 to 891.9 mV and then below the 890 mV end of the sweep, while
       the P edge stays at 901.1 mV. The replica still checks the N edge only, so the gap is
       calibrated on one side and the rest current of MP3 is not. Still open.
     - ``regulation`` (calibrated code), ``make calsweep``, ``tests/cases/ringamp_gain_tb.sp``.
   * - DR15
     - The damping limit holds only at 100 uA. At 1 mA the pass device is still in weak
       inversion, and a pull-down sized for the undershoot budget moves PG ten times too far
       in one loop delay, so the loop rings at middle loads.
     - serious
     - The near-target pull-down and pull-up are capped at 150 nA at every load, and the
       fast paths act only 25 mV below and 45 mV above target, with 0.5 uA sinks so that
       they let go within a few ns. The pull-down boost fades at heavy load
       through a 50 ns filter on the sense copy.
     - Own rows ``overshoot_mid``, ``settle_fall_mid`` (20 mA to 1 mA and 5 mA) and
       ``ripple_mid`` (1, 2 and 5 mA holds; 2 mA is where an earlier pair of boosts rang),
       at tt.

Review of the revision for the corners
--------------------------------------

The revision in ``doc/revision.rst`` was read, before it was built, by one reviewer who had
only the specification and that text. The reviewer worked each case by calculation and checked single
kit devices in ngspice. The findings below are the reviewer's failing cases; the fix column
says what the design does about each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR27
     - The stage-2 inputs at 2u/1u are in moderate inversion, so 0.25 to 1.5 uA moves their
       VSG by about 103 mV at tt, not n.Ut.ln 6. With the stage-1 gain near 34 at rest the gap
       at the replica's answer is about 3 mV of VOUT at tt and 2.6 mV at -40 C, and the top
       code gives only 4.8 mV. The loop then limit-cycles.
     - blocker
     - Built with k = 6. The cycle at 20 mA came from charge held in long limit devices
       next to PG, not from the gap, and short limit copies removed it (doc/design_notes.rst,
       Corner revision).
     - ``steady`` (``cycle_mv``) at 100 uA and 20 mA, every corner.
   * - DR28
     - With the reference filtered from 0 V at EN, every NMOS input pair is blind until the
       filtered reference passes about 0.53 V at ss_cold (0.31 to 0.43 us). When the pairs
       wake up VOUT is still near 0 V under 1 mA, so the pull-down boost trips with a 0.5 V
       error and VOUT overshoots.
     - serious
     - Open. The soft start is built, and VOUT still peaks near 1.2 V after EN at tt
       (``startup_peak`` in signoff/pending).
     - ``startup`` (``vout_peak_v``), every corner.
   * - DR29
     - A plain RC on the pull-up boost's gate drive delays its turn-on by 25 ns at tt and
       52 ns at ss_cold, while a pass device that does not move reaches 200 mV of overshoot
       10 ns into the heavy-to-light ramp.
     - serious
     - The RC hold on the boost is not built. Overshoot stays open.
     - ``load_step`` (``overshoot_mv``), every corner.
   * - DR30
     - The hold time of such an RC spreads from 51 to 178 ns over the resistor, capacitor and
       MOS corners, and counts from the release, not from the load ramp.
     - minor
     - Not built (DR29).
     - ``load_step``.
   * - DR31
     - The filtered reference reaches 1 mV of VREF after 6.8 tau: 2.04 us at typical but
       3.26 us at the slow resistor and capacitor corners, after the SAR has started.
     - minor
     - None taken. The soft start is built and the SAR timing is unchanged, because the
       replica and its comparator do not use the filtered reference (see also DR36).
     - ``startup``, ``regulation`` (calibrated code).
   * - DR32
     - The near-target shapes are compared only at tt and ff_cold, while the gap is smallest
       when cold and the loop delay longest at ss.
     - minor
     - The lead network ran at tt and ff_cold only. The chosen drive and the boost variants
       ran at ss_hot and ss_cold as well, and CI runs every corner.
     - ``steady`` at ss_cold and ss_hot.

Review of the near-target drive and the boosts
----------------------------------------------

The chosen near-target drive, the boost changes and the calibration checks (sections
"Near-target drive", "Boosts" and "Calibration checks" of ``doc/revision.rst``) were read before
they were built by one reviewer who had only the specification and that text. The reviewer
worked by calculation and with decks of single kit devices, and ran none of the project's benches.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR33
     - After a 20 mA to 100 uA step only the 100 uA load drains VOUT, taken as 2 mV/us, so
       from the pull-up boost's +45 mV release the 1 % band is 14 to 19 us away, and row 3's
       settling can't be met by anything acting on PG. An output sink fired with the pull-up
       decision is proposed.
     - blocker (as raised)
     - No sink. The case rests on a rate 1000 times too low: 100 uA on 50 pF is 2 mV/ns, as
       DR1 found, so 45 mV drains in about 25 ns once the pass current is below the load. The
       limited pull-up holds the pass current just under the load instead of cutting it off
       (DR26). ``load_step`` reads ``settle_down_us`` = 0.60 us at tt.
     - ``load_step`` (``settle_down_us``), every corner.
   * - DR34
     - The stage-2 inputs are in moderate inversion, so a ratio of 6 moves V1 by 104 to
       118 mV, not n.Ut.ln 6, and at 1.08 V the stage-1 gain collapses near the N edge. A
       model of stage 1 gives a gap of 10 mV at tt and 17 to 19 mV at 85 C and 1.08 V, so VOUT
       can move by up to 19 mV over the supply range (row 6) or sit 16 mV above target (row 1).
     - serious
     - Not changed in this revision. The static ``line`` bench measures the settled change
       at every corner and ``regulation`` the level at 1 mA. A smaller ratio (k = 4) with a
       longer pair (2u/8u) is the proposed fix if ``line`` misses.
     - ``line`` (``dvout_mv``), ``regulation`` (``vout_1ma_v``), every corner.
   * - DR35
     - The 2u/1u pair has about 3.9 mV of offset at one sigma (kit mismatch coefficient 3.9
       mV·um), about 4 mV with the mirror, not 2 mV. With a gap of 16 mV at ss_hot a 1 sigma
       sample puts VOUT at 1 mA above 0.918 V.
     - serious
     - Not changed in this revision. ``vout_1ma_mismatch`` runs 10 samples at tt. A 2u/8u
       pair (1.4 mV) is the proposed fix if it misses.
     - ``regulation``, 10 mismatch samples (``vout_1ma_mismatch``).
   * - DR36
     - With rhigh at its slow corner (+25 %), its temperature coefficient at -40 C and
       cap_cmim +10 %, the soft-start time constant is 0.48 us, so the filtered reference is
       11 mV low when the SAR starts at 2.1 us and reaches 1 mV only at 3.3 us.
     - minor
     - None taken. The replica and its comparator do not use the filtered reference, and the
       calibrated code is printed at every corner.
     - ``regulation`` (``code``), ``startup`` (``t_enable_us``), ss_cold.
   * - DR37
     - The sense copy is linear in the load, so the 55 to 60 nA caps are reached at 0.4 to
       0.75 mA, not at a few mA. From 1 to 20 mA the limit is fixed and the ff_cold 20 mA
       hold does not test the load following.
     - minor
     - The window table is checked at 1 and 5 mA, and the mid-load holds run at every
       corner.
     - ``steady`` at 1, 2 and 5 mA (``ripple_mid``), every corner.

Review of the calibration range, the placement and the middle-load rows
-----------------------------------------------------------------------

The sections "Calibration range", "Placement of the drawn core" and "Middle loads at every
corner" of ``doc/revision.rst`` were read before they were built by one reviewer who had only
the specification and that text. The reviewer worked by calculation and ran nothing. Where the
reviewer's figure is an estimate, the fix column says what the project's runs show.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR38
     - The LDO's rows are judged on the schematic with 2 fF on the boost comparator nodes,
       while the extraction gives lad, lo and lon 6 to 8 fF. About 5.6 fF more slows the
       pull-down decision by 2 to 3 ns and adds tens of mV of undershoot.
     - blocker
     - Open. The extraction's figures stand beside the schematic's in the design notes
       (undershoot 329 mV at tt against 270 mV), and the extracted core is listed in
       ``signoff/pending`` (``ringamp_extracted``). The estimate is kept as it is, because
       the rows are to move to the extraction itself.
     - ``load_step``, ``startup`` and ``regulation`` at tt on the extraction (design notes,
       Extracted core).
   * - DR39
     - The ss_cold code of 44 taken from 780 nA less the floor holds only for a 10 nA unit;
       with mismatch at ss_cold (an estimated 6 codes at one sigma) 44 plus 3 sigma reaches
       the top of the DAC. The stage-2 headroom sweep at 1.08 V was run with the old DAC
       current.
     - serious
     - No change. The code 44 at ss_cold is simulated (``regulation``), not derived, and four
       mismatch samples at ss_cold read 36 to 45 (3.9 codes at one sigma from four samples
       only), so 3.5 sigma reaches 58. The calibrated current itself does not move with the
       floor, so the headroom seen in ``line`` at 1.08 V is unchanged.
     - ``regulation`` (``calibrated_code`` at every corner, ``calibrated_code_mismatch`` over
       10 samples at tt), ``line`` at ss_cold and ss_hot.
   * - DR40
     - Each paragraph is placed in its own row with its own well order, so the replica's
       copies lie away from the devices they copy and the short limit copies sit a row away
       from their bias diodes. A gradient of 10 mV is 35 % of the dead-zone current.
     - serious
     - Open. The replica is not drawn yet and stands in ``signoff/pending`` with the
       extracted core. The limit copies (row 1) and their diodes (row 2) are in
       neighbouring rows.
     - Not covered yet.
   * - DR41
     - With NB and PB out of the net length, the bias lines can run beside lad and lo, which
       swing rail to rail; 2 fF into 100 fF kicks the tails by 24 mV for about 7 ns.
     - serious
     - No change. The extraction gives NB 1.2 fF to lon, 1.2 fF to lt and 1.2 fF to ht, as
       the first placement did, against 56 fF of NB to VSS and more than 200 fF of tail gates,
       so a rail-to-rail swing of lon moves NB by about 3 mV. Not simulated on its own.
     - ``signoff extract`` of the ring amplifier (couplings read from the netlist).
   * - DR42
     - Holds at only 1, 2 and 5 mA can miss a limit cycle at 3 or 10 mA, and there are no
       light-to-middle steps or slow ramps.
     - serious
     - Partly taken. The own rows have limits (200 mV, 2 us, 10 mV). Holds at 3 and 10 mA,
       light-to-middle steps and a slow ramp are not added, because the 5 mA hold at ff_cold
       alone takes about 10 minutes of CI. The 5 mA hold at ff_cold misses (196 mV) and is
       listed.
     - ``steady`` at 1, 2 and 5 mA and ``load_step`` with ilow = 1 and 5 mA, every corner.
   * - DR43
     - The DAC testbench takes any floor from 200 to 540 nA, so a floor of 24 or 44 units
       passes.
     - minor
     - The testbench also checks the floor against 33 to 35 LSB (``floor_units``), and its
       tests show a floor of 24 and of 44 units failing.
     - ``tests/cases/dzdac_tb.sp``, ``tests/test_block_decks.py``.

Review of the load-following fade of the pull-down boost
--------------------------------------------------------

The section "Pull-down boost that fades with the load" of ``doc/revision.rst`` was read before
it was built by one reviewer who had only the specification and that text. The reviewer
worked by calculation and ran nothing. Its second finding was confirmed by a run, and the change was
not built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR44
     - The fade current discharges the filtered node directly, so the boost turns off partway
       through a 100 ns edge to 20 mA; at ss_hot the undershoot reads 352.9 mV against
       334 mV before.
     - blocker
     - Not built. A slow path of about 1 us for the fade was proposed; it would keep the
       boost through the edge but not help a step from a standing middle load (DR45).
     - ``load_step`` at ss_hot (proposed shape, run on a trial branch).
   * - DR45
     - From a standing 1 to 5 mA the faded boost leaves about 1 uA of pull-down drive, so a
       step to 20 mA undershoots more than the step from 100 uA.
     - serious
     - Confirmed, not built. ``load_step`` with ilow = 1 mA read 415 mV at tt (152 mV before)
       and 473 mV at ss_hot (370 mV before), and 265 mV at tt with ilow = 5 mA (217 mV
       before). Shortening the release of both boosts is the next step. Steps from a middle
       load print ``undershoot_mv`` but have no row of their own yet.
     - ``load_step`` with ilow = 1 and 5 mA, tt and ss_hot.
   * - DR46
     - The 1 us ramp to 20 mA in ``steady`` at ss_cold and ss_hot has only about 0.56 uA of
       pull-down drive above 3 to 5 mA, the case the 0.5 uA floor was added for.
     - serious
     - Not built, so not run on the proposed shape.
     - ``steady`` at 20 mA, ss_cold and ss_hot.
   * - DR47
     - The fade current is drawn from VDAMPP, which also biases the pull-down near-target
       limit, raising its light-load bias by up to a quarter and the ground current by 0.2 to
       0.35 uA.
     - minor
     - Not built.
     - ``steady`` at 100 uA.
   * - DR48
     - The onset of the fade rests on the absolute value of rhigh and on xmlsc's threshold,
       so it moves by 20 to 30 % with the resistor corner at ss_cold.
     - minor
     - Not built.
     - Stack current against load at every corner and crossing.

Review after the corners and the first drawn core
-------------------------------------------------

These cases were found by reading the CI run of the second circuit (24 min 41 s on a clean
clone) and its load-step waveforms, and by running ``load_step`` from the extraction at tt and
ss_hot. Only DR63 is fixed by this revision; the others wait for the rate term, and the column
on the right gives the run that shows each one today, on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR60
     - The loop acts only on VOUT's level, so PG and VOUT form two integrators with no zero
       between them. The .ac gave 4.9 deg at ff_cold and 100 uA and 6.0 deg at tt and 20 mA,
       the boosts relayed at 5 mA and ff_cold (196 mV, 33 ns) and limit_cycle read 0.87 mV
       against 1 mV at ff_cold and 20 mA.
     - blocker
     - Fixed by the rate term (doc/rate_term.rst): a 6 pF MIM capacitor from VOUT onto PG.
       On the extracted core the .ac reads 98.7 to 107.6 deg wherever an operating point
       converges, except 45.0 deg at ss_hot and 20 mA, no middle load relays (at most 4.5 mV
       peak to peak from 1 to 20 mA), and limit_cycle reads 1.91 mV at ss_cold and 100 uA, a
       slow cycle through the larger near-target limits that stays listed.
     - ``stability`` and ``steady`` (``ripple_mid`` at 1, 2 and 5 mA, ``limit_cycle``) at
       every corner; ``regulation`` at ff_cold.
   * - DR61
     - VOUT's lowest point comes 13 to 18 ns into the 100 ns edge, so the first 15 ns decide
       rows 2 and 3. The boost comparators spend them crossing their offset and deciding, and
       their drawn wiring adds 2 to 3 ns: 329 mV at tt and 385 mV at ss_hot on the extraction.
     - blocker
     - Fixed. C_F moves PG with VOUT from the first nanosecond and the boosts carry the level
       (doc/rate_term.rst), drawn right above the stage-3 row.
     - ``load_step`` at every corner: undershoot 149 to 206 mV (ss_hot worst) on the extracted
       core of eb51ee1; from 100 uA t0 is 4.5 to 6.0 ns and k 1.37 to 1.56 at tt, ss_hot and
       both ff corners, and 1.3 ns with k 1.01 at ss_cold, where the pass current follows at
       the load's slope through VOUT's fall.
   * - DR62
     - The heavy-to-light pull-up was budgeted as 15 uA over the whole 100 ns ramp, while a
       pass current that does not follow the falling load loses 10 pC (200 mV) 10 ns into the
       edge. The built boost of about 14 uA gives 259 mV at ff_hot on the schematic and 291 mV
       at tt on the extraction.
     - serious
     - Fixed by a stronger pull-up (xmhup 1.5u/0.13u, pair 1:2) and C_F. The pass current
       follows the falling load at its own slope through VOUT's rise (k near 1.0 with t0 under
       1 ns), so the heavy-to-light budget of t0 and k does not describe this edge.
     - ``load_step`` and ``overshoot_mid`` at every corner: 75 to 178 mV (ff_hot worst) on the
       extracted core of eb51ee1, settling within 0.56 us; 19 to 96 mV on the returns to 1 and
       5 mA.
   * - DR63
     - The regulator's rows simulated the ring amplifier's schematic with a wire estimate
       while the block was drawn, and the extraction misses more.
     - serious
     - Fixed. ``ringamp`` has its layout key in ``signoff/ldo.toml`` with ``cells/ringamp.sp``
       as its schematic; the estimate (``cells/ringamp.wires``) and ``make wired`` are gone.
       Every row that misses on the extraction stands in ``signoff/pending`` with its extracted
       figure.
     - ``signoff run signoff/ldo.toml``.
   * - DR64
     - At each wake-up VOUT peaks at 1.19 V at tt, 1.07 V at ss_hot and 1.32 V at both ff
       corners, because the level path keeps pulling PG down while the soft-started pairs
       wake.
     - serious
     - Fixed. C_F opposes VOUT's rise, and the pull-down boost's strength follows the soft start
       through xmlsoft (DR73), so it cannot drive PG far while the comparators decide slowly at
       a low common mode. VOUT peaks at 0.900 to 0.907 V over the corners (1.311 V at ff_hot
       without xmlsoft).
     - ``startup`` (``startup_peak``) at every corner on the extracted core.
   * - DR65
     - The stability bench's small step and its .ac disagreed (66.7 against 6.0 deg at tt and
       20 mA), and no operating point converged without the transient fallback at ss_cold and
       at ff_cold and 20 mA.
     - minor
     - Open in part. The .ac at a converged calibrated rest state is the figure, and the
       small step now only checks it: with C_F in the loop a 10 uV step stays inside the dead
       zone and does not move VOUT, so the bench prints pm_deg and reports that the step gave
       no figure. No operating point converges without the transient fallback at ss_cold and at
       ff_cold and 20 mA.
     - ``stability`` at every corner on the extracted core of eb51ee1; the step agrees with the
       .ac only at ss_hot and 20 mA (68.5 against 45.0 deg).
   * - DR66
     - A current-mode rate path (VOUT's capacitor into a class-AB common-gate input, mirrored
       onto PG) at about 1 uA of bias is not low-impedance. Its input node moves no further
       than VOUT (50 mV at 5 ns), so PG gets about 1.6 uA instead of 80 uA, and the path
       reaches C·dV/dt only 10 ns into the edge with VOUT 208 mV down. Its mirror poles add
       about 4 ns each.
     - blocker
     - Not built. The rate enters through voltage nodes or straight onto PG, and no
       current-mode shape was among the three tried.
     - The shapes' trial on ``load_step`` (design notes, Rate term shapes).
   * - DR67
     - The loop gain of a current-mode rate path leaves out its input conductance. Its
       bandwidth is at most 7.4e6 rad/s at 1 uA, ten times below the crossover it was meant to
       fix, so the phase margin stays near 5 to 12 deg at tt and 100 uA, and 45 deg would need
       about 10.5 uA a side and 36 uA of ground current.
     - blocker
     - Not built. The small-signal zero comes from a capacitor, which needs no bias and has no
       pole of its own.
     - ``stability`` (.ac) at every corner.
   * - DR68
     - Mirrored rate outputs resting at 0.36 uA each with W·L of 1 um² leave 66 to 90 nA of
       DC on PG at one sigma, against near-target limits of 8 and 14 nA at 100 uA, so VOUT
       drifts to a boost threshold.
     - serious
     - Not built. No shape tried has a DC path from the rate term into PG.
     - ``regulation`` with 10 mismatch samples (``vout_1ma_mismatch``); ``steady`` at 100 uA.
   * - DR69
     - A capacitor moves no net charge. PG must travel about 0.34 V on some 4.4 pF (1.5 pC)
       between load levels, and a rate path alone would leave VOUT 375 mV low at ss_hot and
       settle through the 61 nA near-target cap in about 25 us.
     - serious
     - Every shape tried pairs its rate term with a level path (the boosts, or stage-3 limits
       lifted while the error is large) sized to 150 to 300 uA on PG.
     - ``load_step`` at ss_hot (``undershoot_mv``, ``settle_up_us``).
   * - DR70
     - "Start to follow within 8 ns" leaves no margin. With t0 the start and k the pass
       current's slope over the load's, the lost charge is 0.1·t0²·k/(k-1) pC, so t0 = 8 ns and
       k = 2 lose 12.8 pC (256 mV), and k near 1 never closes the deficit.
     - serious
     - ``load_step`` prints t0 and k of both edges from the pass device's and the sink's drain
       currents (``t0_up_ns``, ``k_up``, ``t0_down_ns``, ``k_down``, ``measure.py response``).
       The budget is t0 at most 6 ns with k at least 1.5 (undershoot) and 1.8 (overshoot).
     - ``load_step`` at every corner. The drawn core before the rate term, at tt from 100 uA:
       t0 10.4 ns and k 2.6 on the light-to-heavy edge, 1.5 ns and 1.01 on the reverse one,
       where the pass current follows the falling load only through its own drain voltage
       while PG lags (``signoff sim`` of ``load_step`` at tt on 1c796f2).
   * - DR71
     - At ss_hot VOUT rests 13 mV low at 1 mA (0.887 V), so mismatch has 5 mV of room. Of 30
       samples drawn with seeds that CI does not use, 3 read below 0.882 V (lowest 0.881 V); at
       tt all 30 hold (0.892 to 0.907 V). The locked mismatch row runs at tt only.
     - serious
     - Fixed. The loop rests on the dead zone's lower edge, which lay some 70 mV below the
       mirror's diode; the stage-2 inputs at W/L 8 move it there (design notes, DC level at
       ss_hot). VOUT at 1 mA reads 0.9019 V at ss_hot and 0.8999 to 0.9033 V at every corner.
     - ``make mismatch``: ``regulation`` with 30 samples at tt and ss_hot, outside CI
       (doc/mismatch.rst): 0.8942 to 0.9104 V at tt and 0.8943 to 0.9109 V at ss_hot, none
       outside the row.

Review of the rate term
-----------------------

The rate-term revision (doc/rate_term.rst) was read by one reviewer who had no part in choosing
the shape and had only the specification, the plan of record and that revision, working by
calculation. Its findings follow, each with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR72
     - With C_F in place one boost burst moves VOUT by I_b·(t_release + τ_local)/C_eff, where
       C_eff is C_F plus the gate's share (6.1 to 7.7 pF). At ff_cold the pull-down boost
       carries about 280 uA, so a burst moves VOUT some 140 mV at 5 mA and 95 mV at 20 mA,
       more than the 70 mV between the two trips, and the boosts relay. At ss_hot the same
       burst moves only 28 mV, so trials at tt and ss_hot cannot show it.
     - blocker
     - Checked by runs, not changed: at ff_cold on the extracted core ``steady`` reads 1.2 to
       2.1 mV peak to peak at 1, 2, 5 and 20 mA with no relay, and ``load_step`` 149 and 144 mV
       from 100 uA. C_F damps each burst more than the estimate assumed.
     - ``steady`` (``ripple_mid``, ``limit_cycle``) and ``load_step`` at ff_cold.
   * - DR73
     - At start-up VOUT slews at I_b/C_F (9 to 47 mV/ns) while the pull-down boost is on, so
       the excess pass current at the trip is 0.5 to 2.3 mA instead of about 100 uA, and VOUT
       can pass 0.95 V at ff_cold; the soft-start RC also starts at EN rather than at PG's
       release.
     - blocker
     - Fixed by an NMOS (xmlsoft) at the foot of the boost's current path, gated by the
       soft-started reference, so the boost grows with the soft start (doc/rate_term.rst,
       Start-up). VOUT peaks at 0.900 to 0.907 V on the extracted core, against 1.311 V at ff_hot
       before it.
     - ``startup`` (``startup_peak``) at every corner.
   * - DR74
     - The near-target window changes with C_F. The no-cycle bound at 100 uA rises to about
       0.9 uA, the tracking bound at 10 mA to about 173 nA (C_F charged at 24 mV/us), and a
       limit scaled by 16 from the old 30 to 140 nA gives 0.5 to 2.2 uA, which can limit-cycle
       at 100 uA and can fall short at 1.08 V, 10 mA and ss_hot.
     - serious
     - The limits follow the load sense as before, 16 times larger. At ss_cold they cycle
       slowly (1.9 mV at 100 uA), and the 24 mV/us ramp is not followed (line_ramp 11.6 to
       71.9 mV); both are listed. A window table with C_F at every corner was not made.
     - ``steady`` at 100 uA and 20 mA (``limit_cycle``), ``line_ramp`` at every corner.
   * - DR75
     - Crossing the dead zone now needs 9 mV × 7.2 pF of PG charge, fourteen times more than
       before, so at a rest imbalance of 1 nA VOUT takes some 65 us to leave the edge where a
       ramp left it, and the static line readings on the way up and down can differ by most of
       the 10 mV row.
     - serious
     - No bleed added. The static line bench reads 0.08 to 3.95 mV over the corners on the
       extracted core, within the 10 mV row.
     - ``line`` at every corner.
   * - DR76
     - The faster comparator stages add about 3 uA of rest current (17.6 uA at 100 uA and tt),
       so the 12 uA stretch row is lost; a standing xmlrest current would take it past 25 uA.
     - serious
     - xmlrest is in series with xmldown and conducts only while the pull-down boost is fired.
       Ground current at 100 uA reads 14.7 uA at tt (13.8 to 18.8 uA over the corners).
     - ``steady`` at 100 uA (``ground_current``) at every corner.
   * - DR77
     - The stage-2 inputs and their replica copies are still 2 um² a device against the plan's
       15 um², so main against replica differ by about 2.8 mV at one sigma, about 11 % on the
       gap current, which is beyond the 15 % stretch row at three sigma.
     - minor
     - Not changed in this revision; the binding rows move about 1.3 mV at VOUT.
     - ``regulation`` with mismatch (``deadzone_mismatch``, ``vout_1ma_mismatch``) and
       ``make mismatch``.

Checked by the reviewer and found to hold: the local loop through C_F and the pass device has
one pole at α·gm/C_out and a right-half-plane zero gm/C_F some 15 times higher at every load, so
it cannot ring on its own; the main loop's crossover at rest lies some 60 times below that pole,
in line with the 101 and 111 deg of the .ac at tt; C_F is 6.0 pF with its bottom plate on VOUT;
the charge per load edge is about 3.5 pC; C_F moves PG within about a nanosecond of an edge; the
calibration code for a given gap does not move with the stage-2 resize; the soft start and the
SAR finish within the enable time.

Review of the start-up change
-----------------------------

The start-up section of the rate-term revision (xmlsoft) was read by a second reviewer with only
the specification, the plan of record and doc/rate_term.rst, working by calculation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR78
     - The gate acts only in a narrow band above the NMOS threshold, where the NMOS-input
       comparators are also slow: at ff_hot xmlsoft passes about 15 uA at VREFS = 0.35 V,
       90 uA at 0.42 V and the full 300 uA from about 0.5 V, so VOUT can still be carried 75 to
       450 mV past the trip while the comparator lets go.
     - serious
     - Kept, because the runs show the peak held: 0.900 to 0.907 V over the corners on the
       extracted core (0.907 V at ff_hot). The plan's text, which gave full strength near 0.9 V,
       was corrected. A limit mirrored from the bias and released by logic was not built.
     - ``startup`` (``startup_peak``) at every corner.
   * - DR79
     - The soft start runs from EN while PG is released once the bias has settled, so at a slow
       bias start VREFS is already near 0.9 V and xmlsoft fully on when VOUT begins to rise; a
       short EN-low pulse that does not empty the soft-start capacitor does the same.
     - serious
     - Not built. ``startup`` at ss_cold (bias start 1.10 us) peaks at 0.901 V. No bench pulses
       EN low for 50 ns, so the second case is not covered.
     - ``startup`` at every corner; the EN pulse is not run.
   * - DR80
     - Placed above xmlsc or with its drain on PG, the device would be a follower that cuts off
       at light-load PG levels and kills the boost at the start of every step.
     - serious
     - xmlsoft sits at the foot with its source on VSS; the plan now says so.
     - ``load_step`` at every corner.
   * - DR81
     - At the foot, a 4u/0.13u device drops up to 45 mV at 280 uA, which can cost the ss_hot
       boost some 15 % of its current and push the undershoot toward 240 to 250 mV.
     - minor
     - Widened to 8u/0.13u. ``load_step`` at ss_hot reads 205.8 mV with it, against 205.6 mV
       without.
     - ``load_step`` at ss_hot.

Checked by the reviewer and found to hold: the gate load on VREFS (about 10 fF on 1.5 pF),
kickback onto VREFS, the stack's headroom at the lowest PG level at ss_hot, a 20 mA load at EN
(about 5.5 us to enable), the line ramp (the gate is referred to VREF) and calibration (the
replica and comparator do not use xmlsoft).

Power-up sequence
-----------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR82
     - EN high while VDD ramps: no power-on reset, so READY may never rise (replica left
       powered) or the code may be wrong.
     - serious
     - Datasheet: EN low until VDD is in range.
     - None; the reset test starts with EN low.
