==========================================
swadt TX stage: design review findings
==========================================

1 Findings of the plan review
=============================

The review of the plan found nine ways in which the TX stage could fail, each
with a worked case. The table below keeps each finding with the fix that the
design takes and the test or run that covers it. A row whose part is not yet
built names the later work that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 6 24 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Too little transition charge at low coupling.
     - k = 0.05, 3.3 V, no primary reactance: Z_EQ = 36.9 + j2.6 ohm, so one
       transition can draw about 26 pC against 58 pC to 70 pC needed.
     - high
     - swadt sizes the primary reactance X_D, the least that gives
       Q_max >= 2 Q_need at each of 26 couplings from k_min to k_max, at
       every corner and supply, with Q_need from the large-signal charge
       table (section 3). The reference spec gets X_D = 7.02 ohm, bound at
       k = 0.09, ff_cold, 3.3 V.
     - ``tests/link.test`` (26 pC at X_D = 0 and 211 pC at X_D = 5 ohm,
       within 5 %); ``tests/sizing.test`` (X_D is the least that meets the
       rule against a hand Q_need, and the binding corner follows two
       charge tables given in opposite orders). The .ac tank check over 26
       couplings follows with the planted faults.
   * - 2
     - A correct ZVS figure fails its limit by its sign.
     - Body-diode conduction after a long deadtime reads vds_on_pct of
       about -18, which a lone maximum refuses.
     - high
     - Every bench that prints vds_on_pct lists it in ``as_printed``. The
       open-loop benches already do.
     - The start, settle and mismatch benches of the closed loop, which
       follow.
   * - 3
     - Bench windows end inside the tank's transient.
     - From rest the two tank modes decay over about 10 cycles at k = 0.05
       and beat every 41 to 48 cycles.
     - high
     - Every bench starts from the tank's steady state with ``uic`` and the
       element ICs that swadt writes for each corner, supply and coupling.
       ``bridge_open`` does so with a 12-cycle window.
     - ``tests/preset.test`` (the preset against 100 cycles of ngspice from
       rest, within 2 % and 1 degree); the extracted check of section 6;
       the closed-loop benches, which follow.
   * - 4
     - Loop bandwidth from reset shows the tank, not the loop.
     - tt, 3.3 V, k = 0.12: the fit gives 160 kHz to 250 kHz against a
       discrete 407 kHz.
     - medium
     - f_u is taken from a small charge step with the tank in steady state.
     - The loopstep bench and the prediction check, which follow.
   * - 5
     - Halving the PMOS does not fail efficiency.
     - k = 0.05, 2.5 V, ss_hot: about 90 % clean and 85 % halved, both above
       80 %.
     - high
     - The design is not shrunk. The fault is aimed at that point and listed
       as a miss if it is not caught.
     - The planted circuit faults, which follow.
   * - 6
     - A dropped VCDL stage is not shown to fail.
     - The VCDL range is shortest at ff_cold and 3.3 V.
     - medium
     - swadt names the point where one stage fewer falls short. The
       reference spec needs one stage; with none, half 1 falls short at tt,
       2.5 V, k = 0.05.
     - ``tests/loop.test`` (the count covers a table written for the test,
       one fewer falls short at the point named, the slowest and fastest
       corners given in both orders). The planted fault of a dropped stage
       follows with the closed-loop benches.
   * - 7
     - CI does not fit its time on two cores.
     - 20 to 25 PMOS fingers of 200 um cost about 9 s per cycle.
     - high
     - At most 10 fingers per switch, each a 400 um stripe, with two
       stripes to a leaf. The reference bridge has 36 devices.
     - ``doc/budget.md``, measured on the extracted bridge and on the
       extracted ``ccbridge`` of the ``maxdelay`` decks (99 controller
       devices and 36 in the bridge, 2.1 s per cycle at the bench's print
       step of T/200).
   * - 8
     - The kit's DRC deck refuses Magic's npn13G2 and rppd.
     - The pump's bias resistor and the sensor fail DRC on the first build.
     - medium
     - npn13G2 from the kit's primitive library, EXTBlock over every rppd,
       resistors drawn with ``bar 0``.
     - DRC of ``ccbridge`` in sign-off, which holds the pump bias's rppd
       serpentine, its heads cut in squares as with ``bar 0`` and EXTBlock
       added by ``cells/draw/extblock.py`` when the layout is written. DRC of tsense follows.
   * - 9
     - Separate NMOS source pins and wide fingers break the latch-up rules.
     - A 20 um NMOS drawn by the generator failed LU.b, and a tie that cuts
       a gate splits the finger.
     - high
     - NMOS sources and bulk are on VSS. Each source stripe carries a butted
       tie along its whole length, N+ source beside a P+ tie (a P+ source
       beside an N+ n-well tie in the PMOS), so no gate is cut and every
       part of the active lies within a stripe width of a tie.
     - DRC of ``bridge`` in sign-off, with the kit's latch-up rules.

2 Cases of the second review
============================

A second review of the plan raised three cases. Each was tried with the
shortest run that could show it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - No.
     - Case
     - Outcome
     - Kept as
   * - 1
     - The poly resistance of 400 um gates delays the PMOS, and extraction
       lumps each stripe into one device.
     - Did not hold for these fingers. Each stripe is contacted at both
       ends. A bridge with every stripe cut into eight segments of salicided
       poly (``benches/study/gate_ladder.sp``, 40 cycles, 8.25 ns deadtime)
       was run beside the lumped one. At tt and 3.3 V it reads 94.8 % and
       97.0 % efficiency at k = 0.05 and 0.12, against 94.3 % and 96.0 %
       lumped. At ss_hot and 2.5 V it reads 91.4 % and 95.5 %, against
       90.9 % and 94.7 %. Shoot-through stays below 0.06 % in all eight runs,
       and the drain is lower at NMOS turn-on with the ladder in every run.
     - The study deck. No row was added, since the case did not hold.
   * - 2
     - The TSD flag stops nothing: ccbridge has only RSTN, active low.
     - Not built yet. txstage must drive the ccbridge reset from RSTN AND
       NOT TSD, and with TSD raised both NMOS gates must stay low.
     - The binding row ``tsd_shutdown`` and its pending row.
   * - 3
     - The trip temperature is never simulated with mismatch.
     - Not built yet. A 4 mV offset in the PTAT mirror moves the trip by
       about 10 C.
     - The stretch rows ``tsd_trip_mismatch`` and
       ``tsd_hysteresis_mismatch``, 30 samples at both supplies, and their
       pending rows.

3 Transition charge and the deadtime scan
=========================================

The charge rule of finding 1 first took Q_need = (2 VDD - abs(Vtp)) C_P
from small-signal capacitances. With the X_D of 2.98 ohm that it gave, the
extracted bridge never reached full ZVS at k = 0.05 (finding 11). The reason
is the gate resistance of the 400 um stripes. The kit's PSP models put
rshg = 20 ohm/sq (NMOS) and 40 ohm/sq (PMOS) behind each stripe contacted at
both ends, about 1.5 kohm and 3.3 kohm, so a stripe's own gate takes 1.2 ns
(NMOS) and 2.3 ns (PMOS) to follow its terminal. The turning-off NMOS and the
cross-coupled PMOS, whose gate is the other drain, go on conducting for that
long, and the tank current is spent on them before the drains move.

``char/qtrans.sp`` therefore measures the charge of one whole transition on a
bridge core of the drawn stripes: a constant tank current, MN2's gate falling
with the bench edge, and the charge until the other drain crosses 0 V. It is
run at every corner and supply for PMOS shares of 0.2, 0.5 and 0.8 and
currents of 0.5 uA to 16 uA per um of switch width (``char/qtrans.tab``). At
tt and 3.3 V the charge rises from 9.3 fC/um at 0.5 uA/um to 67.6 fC/um at
16 uA/um (share 0.5), so most of it is time, about 3.5 ns at the currents of
the design. swadt takes Q_need at the mean current of the transition window,
I_tr = I_pk sin^2(phi) / phi. At the reference widths and 20 mA the table gives
125.7 pC against 126.0 pC from a transient of the drawn widths
(``tests/charge.test``).

With charge_margin = 2 the rule gives X_D = 7.02 ohm and R_RECT,nom =
95.45 ohm. The least ratio falls at k = 0.09, ff_cold, 3.3 V, not at k_min.
The scan (``benches/study/dead_scan.tcl``, table in
``benches/study/dead_scan.tab``) ran the extracted bridge of ``signoff sim``
from the tank preset, 12 cycles a run, on a 1 ns grid from 3 ns to 15 ns and
then four bisection steps on each edge of the window and on the least value.
It gave the following at k_min and at the coupling of the least ratio.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 16 16 18

   * - Point
     - Best vds_on
     - At
     - Window within 10 %
     - Predicted deadtime
     - Efficiency at best
   * - tt, 2.5 V, k 0.05
     - -33.3 %
     - 3.86 ns
     - 3.50 to 9.56 ns
     - 6.73 ns
     - 90.2 %
   * - tt, 3.3 V, k 0.05
     - -26.1 %
     - 4.44 ns
     - 4.12 to 10.12 ns
     - 7.45 ns
     - 91.4 %
   * - tt, 2.5 V, k 0.09
     - -27.3 %
     - 4.89 ns
     - 4.19 to 10.25 ns
     - 7.11 ns
     - 93.6 %
   * - tt, 3.3 V, k 0.09
     - -22.9 %
     - 5.44 ns
     - 4.81 to 10.69 ns
     - 7.86 ns
     - 94.3 %
   * - ss_hot, 2.5 V, k 0.05
     - -27.0 %
     - 3.86 ns
     - 3.44 to 9.38 ns
     - 6.55 ns
     - 87.5 %
   * - ss_hot, 3.3 V, k 0.05
     - -21.2 %
     - 4.30 ns
     - 4.00 to 9.94 ns
     - 7.22 ns
     - 88.8 %
   * - ss_hot, 2.5 V, k 0.09
     - -24.3 %
     - 4.86 ns
     - 4.12 to 10.12 ns
     - 7.03 ns
     - 91.9 %
   * - ss_hot, 3.3 V, k 0.09
     - -19.1 %
     - 5.30 ns
     - 4.75 to 10.56 ns
     - 7.72 ns
     - 92.7 %
   * - ff_cold, 2.5 V, k 0.05
     - -36.4 %
     - 4.11 ns
     - 3.75 to 9.81 ns
     - 7.03 ns
     - 91.9 %
   * - ff_cold, 3.3 V, k 0.05
     - -28.8 %
     - 4.74 ns
     - 4.44 to 10.44 ns
     - 7.79 ns
     - 92.8 %
   * - ff_cold, 2.5 V, k 0.09
     - -27.3 %
     - 5.00 ns
     - 4.38 to 10.44 ns
     - 7.36 ns
     - 94.6 %
   * - ff_cold, 3.3 V, k 0.09
     - -22.3 %
     - 5.67 ns
     - 5.12 to 10.94 ns
     - 8.17 ns
     - 95.1 %

Every point reaches ground before turn-on, with the body diode conducting,
and the window is 5.8 ns to 6.1 ns wide everywhere. The DLL must hold the
deadtime between about 5.1 ns and 9.4 ns to stay inside all twelve windows.
swadt's predicted deadtime, the middle of its estimated window, lies inside
every measured window, 2.3 ns to 2.9 ns after the measured best. The margin
of 2 was kept, because the windows are wide at every point and efficiency
stays within the limit at the worst point. ``miss:zvs_charge_rule`` has
left the pending list.

4 Second measures of the open-loop figures
==========================================

Each figure of the open-loop benches was compared once with a second measure
on the schematic bridge (``benches/study/measure_check.sp``, tt, 3.3 V,
k = 0.12, 40 cycles), at the bench deadtime and at 1 ns, where the legs
conduct together.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 36

   * - Figure
     - 8.25 ns
     - 1 ns
     - Second measure
   * - shoot_pct
     - 0.003 %
     - 48.5 %
     - 1.5 % and 50.2 % from ammeters in the NMOS sources plus the tank
       current; the 1.5 % is drain capacitance current at turn-off
   * - efficiency_pct
     - 95.99 %
     - 49.75 %
     - 96.03 % and 49.86 % from the power burnt in r1, r2 and R_RECT
   * - vds_on_pct
     - 16.6 %
     - 99.5 %
     - at 1 ns the drain must still be at VDD; a measure on the wrong leg
       would read near 0 %

5 Trial of a DLL controller
===========================

Before the controller leaves are drawn, a first cut of the two DLL halves was
tried on the schematic bridge and the tank (``benches/study/dll_loop.sp``,
tt, 3.3 V, k = 0.12, 60 cycles from reset with VCTRL at 0 V). Its bias
resistors and C_F are ideal, and it holds 102 MOS devices in the two halves
and 7 shared, against the budget of 100. Each half gates its clock, a delayed clock
and the inverted output of one current-starved VCDL stage into a NAND4 with
RSTN, drives its NMOS gate through one 100 um / 250 um inverter, and compares
the other leg's drain, delayed by one long-channel inverter, with the other
half's delayed clock. The runs, each with one value changed from the one
before, taught the following.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Variant
     - Outcome
   * - steal device 0.3 um / 8 um, C_F = 1 pF, 4 um clock delay
     - VCTRL stops at the pump's ceiling of 2.55 V after 20 cycles. The
       non-overlap delay of 7.4 ns is far too long.
   * - clock delay of 1 um inverters (2.6 ns)
     - VCTRL again at 2.53 V. The drain bottoms out at 0.47 V and turns back,
       the same shortfall as section 3, so the loop keeps pumping up and
       reads 18.6 % at turn-on. With C1 set for X_D = 5 ohm it reads 7.8 %
       (efficiency 93.4 %), still at the ceiling. On the extracted bridge it
       reads -4.8 % (efficiency 93.2 %, controller current 114 uA), also at
       the ceiling.
   * - steal device 1 um / 4 um
     - The VCDL now reaches half a period. Once a half is duty-limited, its
       late transition falls inside the other half's window, and the detector
       pumps up on every cycle: 99 % at turn-on and 44 % efficiency.
   * - UP also gated by the own gate being low
     - No run-away, VCTRL settles near 1.3 V, but the gate path (NAND4 and
       the large inverter) takes 2.4 ns against a non-overlap of 2.5 ns. The
       halves alternate between UP and DN cycles near the duty limit and
       switch hard (efficiency 56 %). A loop gain above 1 at the steep end of
       the VCDL is the likely cause; the VCDL slope was not measured.
   * - C_F = 10 pF and 2 um clock delay
     - Too slow: VCTRL reaches 0.71 V after 60 cycles, the VCDL gives about
       20 ns at that point, and the bridge rings several times a half
       period.
   * - stage capacitor 4 um / 8 um, steal device 0.5 um / 8 um, C_F = 2 pF,
       stronger NAND4 (as committed)
     - The stage alone (``benches/study/vcdl_sweep.sp`` with these values)
       gives 36 ns at 0 V, 50 ns at 1.5 V and 71 ns at 1.8 V. The loop locks:
       VCTRL settles at 1.74 V by cycle 40 on the schematic bridge, which
       reads 23 % at turn-on (12 % with C1 set for X_D = 5 ohm), 94.1 %
       efficiency and 120 uA in the controller. With the extracted netlist of
       the last sign-off run included in place of the schematic, it settles at
       1.75 V and reads -2.5 %, 93.9 % and 119 uA. The same at ss_hot and
       2.5 V settles at 1.67 V but turns on at 56 % of VDD (93.1 %, 65 uA),
       so the lock point is not yet ZVS over corners. At ff_cold and 3.3 V
       ngspice found no starting point (timestep too small at the clock
       inverter), with KLU and without.

The controller work must therefore give the non-overlap delay a margin over
the gate path delay at every corner, keep the VCDL gain at the lock point low
enough for g below 1 with a pump that still slews from reset within about 40
cycles, start the VCDL range close to the lock point, and place the lock
point at ZVS at ss_hot and 2.5 V as well. None of these runs is a sign-off
figure.

6 Findings of later work
========================

The findings below came from the first landed bridge and the studies after
the plan review. Each row names the test or run that now covers it. The
note on ff_cold, where the trial controller found no starting point, is
covered by the scheme sweep: every ff_cold point of
``benches/study/ctrl/loop.tab`` starts and locks. Three operating points
from rest and one run at ff_cold and 3.3 V failed until the decks gave
every node 1 Tohm to ground (``.options rshunt=1e12``), which the
closed-loop benches must keep.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - No.
     - Finding
     - Fix
     - Covered by
   * - 10
     - The output power missed its target: 79.4 mW into R_RECT for 100 mW.
     - R_RECT,nom is solved on the link model for the target power into
       R_RECT at k_nom, vdd_max and tt, with one PMOS and one NMOS
       on-resistance in series, together with X_D until both settle. The
       reference spec gets 100.0 mW into R_RECT and 118.9 mW out of the
       bridge.
     - ``tests/link.test`` (the power at the solution within 1 % for three
       switch resistances, and within 2 % of an ngspice .ac of the bench
       tank driven by 4 VDD / pi through 1.8 ohm); ``bridge_open`` prints
       p_load_mw, 98.2 mW at tt, 3.3 V, k 0.12 against the predicted
       100.0 mW (``signoff sim``, 1.8 % low).
   * - 11
     - The small-signal charge rule left no full ZVS at low coupling.
     - Q_need from the large-signal table ``char/qtrans.tab`` and X_D sized
       on it (section 3).
     - The deadtime scan of section 3: at most 5 % at all twelve points;
       ``bridge_open`` stretch rows at k 0.05, 0.09 and 0.12.
   * - 12
     - The trial detector had a dead zone: UP ended at the delayed clock
       and DN began at the other gate's rise, 5 ns apart.
     - UP is gated by a window latch that the other gate's rise resets,
       and DN starts on that same rise through one inverter, so UP ends
       exactly where DN begins, and UP stays blocked after that gate turns
       off (``doc/controller.md`` section 1).
     - The scheme sweep of ``doc/controller.md`` section 4: at ss_hot and
       2.5 V every coupling turns on at -17.8 % to -19.7 %, where the
       trial read 74 %. The closed-loop zvs rows, which follow.
   * - 13
     - A second spec was judged with the first spec's design: after
       ``make SPEC=A``, ``make SPEC=B`` reported nothing to do.
     - A stamp of the spec's path and text hash, rewritten only when either
       changes, is a prerequisite of everything built, so switching SPEC or
       coming back to one rebuilds the sizing, the bench parameters, the
       netlists and the layout.
     - ``tests/build.test`` (the reference spec, a 50 mW spec and the
       reference spec again, built in turn in a copy of the project, with
       the NMOS count read back from the netlist and the bench parameters
       and the spec name from the parameters; an unchanged spec rebuilds
       nothing; a missing spec fails).
   * - 14
     - X_D was sized at k_min, which is not the coupling of the least
       ratio.
     - X_D is sized on the least ratio over 26 couplings at every corner
       and supply, and swadt prints where it falls (k = 0.09, ff_cold,
       3.3 V). The project rows ``zvs_least`` and ``zvs_2v5_least`` repeat
       zvs and zvs_2v5 at k = 0.09 and stay pending until the controller
       exists.
     - ``tests/sizing.test`` (the 26 couplings, the least entry from
       unequal ratios in both orders, the binding corner from two charge
       tables in opposite orders); the scan of section 3.
   * - 15
     - The link model left out the switch resistance.
     - One PMOS and one NMOS on-resistance in series with the primary: tt
       for the power solve, each corner and supply for the charge rule and
       the preset.
     - ``tests/link.test`` (power balance with the switch loss, phase of
       Z_EQ + r_sw); ``tests/sizing.test`` (X_D against a hand ratio with
       the switches); ``tests/preset.test``.
   * - 16
     - Open-loop runs were read inside the start-up transient.
     - ``bridge_open`` starts from the tank preset of its corner, supply
       and coupling with ``uic`` and reads cycles 8 to 12.
     - ``tests/preset.test`` (the preset against cycle 100 of an
       ideal-switch run from rest, within 2 % and 1 degree, and the
       selection in ngspice); the extracted comparison of section 7.
   * - 17
     - The scan and the new runs were outside the budget.
     - The scan is a study outside CI, started from the preset and searched
       by bisection. ``bridge_open`` in CI runs 18 points of 12 cycles.
     - ``doc/budget.md``.
   * - 18
     - Removing the lock flip-flop may no longer fail zvs_reset.
     - Worked through on the scheme with the flip-flop removed from reset
       (``benches/study/ctrl/nolock.sh``). By the timing model, the DN of
       a missed edge lasts the compensation delay, 2.5 ns to 5.9 ns here,
       longer than the 1 ns to 1.5 ns of the review's estimate, and it
       offsets the UP of the first fall, so VCTRL creeps while the NMOS
       switches hard.
     - ``benches/study/ctrl/loop_nolock.tab``: no lock within 60 cycles
       and turn-on at 101 % to 124 % at ss_hot (both supplies) and tt
       2.5 V; at tt 3.3 V lock after 48 and 41 cycles at k 0.05 and 0.12
       instead of 27 and 24. The fault entry is aimed at zvs_reset at ss_hot and 3.3 V when
       the start bench exists.
   * - 19
     - The trial loop's lock voltage left the pump's range at 2.5 V.
     - A VCDL whose starving current follows the supply through an rppd
       bias, with a degenerated steal device, and a pump of a 1:4 mirror.
       The lock voltage lies at 1.02 V to 1.72 V against a pump range that
       starts at 0.31 V to 0.46 V and ends at 2.10 V to 2.88 V, at every
       corner, supply and coupling, and a timing model predicts it within
       51 mV (``doc/controller.md`` sections 3 and 5).
     - ``benches/study/ctrl/loop.tab`` (24 points) and
       ``benches/study/ctrl/predict.tab``; the start and settle rows at
       ss_hot 2.5 V, which follow.
   * - 23
     - The benches' print step capped ngspice's internal step.
     - ``bridge_open`` uses T/1000, the coarsest step of the comparison in
       ``doc/budget.md`` whose figures stay within 0.1 point (efficiency,
       shoot-through) and 1 point (vds_on_pct) of T/2000 at every point.
     - ``benches/study/step_check.sh`` and its table in ``doc/budget.md``.

7 Tank preset against long extracted runs
=========================================

The preset was checked once against the extracted bridge run from rest
(``benches/study/preset_check.sh``, which takes the ``bridge_open`` decks of
``signoff sim``, drops ``uic`` and runs 100 cycles). The table compares the
fundamental of the tank current over cycle 100 with the preset's, at k_min
with the predicted deadtime. The preset's phase refers to the clock edge.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Point
     - Preset
     - Cycle 100
     - Amplitude off
     - Phase off
   * - tt, 2.5 V
     - 99.77 mA, 68.10 deg
     - 97.77 mA, 69.25 deg
     - +2.04 %
     - -1.15 deg
   * - tt, 3.3 V
     - 133.14 mA, 66.80 deg
     - 130.56 mA, 67.64 deg
     - +1.97 %
     - -0.84 deg
   * - ss_hot, 2.5 V
     - 97.06 mA, 68.71 deg
     - 94.95 mA, 69.85 deg
     - +2.22 %
     - -1.15 deg
   * - ss_hot, 3.3 V
     - 129.73 mA, 67.46 deg
     - 127.12 mA, 68.32 deg
     - +2.05 %
     - -0.86 deg
   * - ff_cold, 2.5 V
     - 101.41 mA, 67.42 deg
     - 99.48 mA, 68.51 deg
     - +1.95 %
     - -1.08 deg
   * - ff_cold, 3.3 V
     - 134.99 mA, 66.08 deg
     - 132.45 mA, 66.84 deg
     - +1.91 %
     - -0.76 deg

At tt and 3.3 V the preset meets 2 % and 1 degree. At tt and 2.5 V it is
2.04 % and 1.15 degrees off, and the worst residual is ss_hot at 2.5 V,
2.22 % and 1.15 degrees. The ideal-switch model leaves out the body-diode
conduction and the extracted wiring, so the real tank runs about 2 % lower.
The shortfall stands as ``miss:preset_extracted``. Against its own
ideal-switch bridge in ngspice the preset agrees within 0.1 % and 0.01
degrees (``tests/preset.test``), so the offset is the model's and not the
harmonic sum's. The bench reads cycles 8 to 12, by when the slower tank mode
has decayed about twofold at k_min.
