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
       charge tables given in opposite orders); the tank check
       ``checks/tank.tcl`` in ``make test``, an ngspice .ac of the bench
       tank at the 26 couplings (least Q_max / Q_need 2.002 at k = 0.09,
       ff_cold, 3.3 V, Im(Z_EQ) at least 9.0 ohm), with ``tests/tank.test``
       (the .ac against eq. (2) at k = 0.3 and X_D = 0, and its Q_max
       against 26 pC and 211 pC).
   * - 2
     - A correct ZVS figure fails its limit by its sign.
     - Body-diode conduction after a long deadtime reads vds_on_pct of
       about -18, which a lone maximum refuses.
     - high
     - Every bench that prints vds_on_pct lists it in ``as_printed``:
       ``bridge_open``, ``start`` and ``settle``, which also lists
       shoot_pct; ``loopstep`` lists fu_khz.
     - ``tests/bench.test`` (the measure of ``benches/turn_on.inc`` reads a
       negative drain as negative, takes the larger leg in both orders and
       samples each drain on its own gate); the zvs and zvs_reset rows of
       the sign-off run, which read -11 % to -16 % where the loop holds
       ZVS (section 8).
   * - 3
     - Bench windows end inside the tank's transient.
     - From rest the two tank modes decay over about 10 cycles at k = 0.05
       and beat every 41 to 48 cycles.
     - high
     - Every bench but ``start`` begins at the tank's steady state with
       ``uic`` and the element ICs that swadt writes for each corner, supply
       and coupling; VCTRL is preset through its port by a bench switch for
       one cycle. ``start`` runs 60 cycles from rest and prints lock_cycles
       only if lock comes at least 10 cycles before the window ends.
     - ``tests/preset.test`` (the preset against 100 cycles of ngspice from
       rest, within 2 % and 1 degree); the extracted check of section 7;
       ``tests/bench.test`` (the lock measure at 9 and 10 cycles before the
       end); the settle rows of the sign-off run.
   * - 4
     - Loop bandwidth from reset shows the tank, not the loop.
     - tt, 3.3 V, k = 0.12: the fit gives 160 kHz to 250 kHz against a
       discrete 407 kHz.
     - medium
     - f_u is taken by ``loopstep``: the tank preset, VCTRL held at swadt's
       predicted tt lock voltage for one cycle, then 60 mV taken off
       VCTRL1's C_F at cycle 6.2, and 1 - g read as the ratio of the next
       two per-cycle changes of VCTRL1 (section 8). The prediction check
       ``checks/prediction.tcl`` compares it and the lock time with swadt's
       discrete f_u and lock-time model.
     - ``tests/loop.test`` (g = 0.314 gives 407 kHz, the lock-time model
       against a hand iteration); ``tests/bench.test`` (``fu.inc`` against
       geometric VCTRL steps of ratio 0.6 and 0.8); ``tests/prediction.test``
       (29 % and 31 % off, both orders, missing and garbled inputs); the
       loop_bandwidth row and the prediction check after the sign-off run.
   * - 5
     - Halving the PMOS does not fail efficiency.
     - k = 0.05, 2.5 V, ss_hot: about 90 % clean and 85 % halved, both above
       80 %.
     - high
     - The design is not shrunk. The fault ``pmos_halved`` plants exactly
       half of the sized fingers, 5 of 10, and the tiler closes the odd
       count with a one-stripe leaf (section 13, finding 40). It is aimed
       at that point through the project row ``efficiency_ss_hot``, where
       swadt predicts 90.6 % clean and 84.8 % faulted from conduction
       alone, and a second entry with the same patch, ``pmos_halved_zvs``,
       is aimed at the zvs_2v5 point of least lock slack through the row
       ``zvs_2v5_ss_hot``. The planted fault reads 79.32 % and 28.3 %
       there, so both entries are caught.
     - ``tests/faults.test`` (the prediction against a hand case, the
       lock slack against a hand case); the faults check of the sign-off
       run (section 13).
   * - 6
     - A dropped VCDL stage is not shown to fail.
     - The VCDL range is shortest at ff_cold and 3.3 V.
     - medium
     - swadt names the point where one stage fewer falls short. The
       reference spec needs one stage; with none left, half 1's gate falls
       with the clock and its deadtime is the non-overlap delay alone.
       swadt predicts the drain left at turn-on at every zvs_2v5 point and
       aims ``vcdl_stage_dropped`` where it is highest, ff_cold, 2.5 V,
       k = 0.3 (69.5 % against 0 % clean), through the project row
       ``zvs_2v5_ff_cold``.
     - ``tests/loop.test`` (the count covers a table written for the test,
       one fewer falls short at the point named, the slowest and fastest
       corners given in both orders); ``tests/faults.test``; the faults
       check of the sign-off run (section 8).
   * - 7
     - CI does not fit its time on two cores.
     - 20 to 25 PMOS fingers of 200 um cost about 9 s per cycle.
     - high
     - At most 10 fingers per switch, each a 400 um stripe, with two
       stripes to a leaf. The reference bridge has 36 devices.
     - ``doc/budget.md``, measured on the extracted bridge and on the
       extracted ``ccbridge`` of the ``maxdelay`` decks (99 controller
       devices and 36 in the bridge, 3.7 s to 4.0 s per cycle over 12
       cycles with Gear at the benches' print step of T/200), and the wall
       time of the whole sign-off run (section 5 there).
   * - 8
     - The kit's DRC deck refuses Magic's npn13G2 and rppd.
     - The pump's bias resistor and the sensor fail DRC on the first build.
     - medium
     - npn13G2 from the kit's primitive library, EXTBlock over every rppd,
       resistors drawn with ``bar 0``.
     - DRC of ``ccbridge`` in sign-off, which holds the rppd serpentines of
       both VCDLs, their heads cut in squares as with ``bar 0`` and EXTBlock
       added by ``cells/draw/extblock.py`` when the layout is written (the
       pump bias's serpentine went with the repair of section 12). DRC of
       tsense follows.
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
       trial read 74 %. On the extracted ``ccbridge`` the zvs_2v5 row reads
       -10.9 % and 1.9 % at ss_hot, 2.5 V, k 0.05 and 0.12 (section 8); what
       still fails there and at ff_cold is the limit cycle of finding 25,
       not a dead zone.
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
       instead of 27 and 24. The planted fault ``lock_flipflop`` is aimed
       by swadt's own timing model (``doc/controller.md`` section 8) at
       zvs_reset at tt, 3.3 V, k 0.12 through the project row
       ``zvs_reset_tt``; its outcome is in section 8.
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
       ss_hot 2.5 V of the sign-off run (section 8): ``settle`` holds ZVS
       at k 0.05, 0.12 and 0.3 there, and ``start`` at k 0.05 (the stretch
       row lock_2v5) turns on at 7.5 % over its last cycles but sees no
       lock 10 cycles before its window ends.
   * - 23
     - The benches' print step capped ngspice's internal step.
     - ``bridge_open`` uses T/1000, the coarsest step of the comparison in
       ``doc/budget.md`` whose figures stay within 0.1 point (efficiency,
       shoot-through) and 1 point (vds_on_pct) of T/2000 at every point.
       ``maxdelay``, ``start``, ``settle`` and ``loopstep`` use T/200 with
       Gear integration.
     - ``benches/study/step_check.sh``, ``benches/study/maxdelay_step.sh``
       and ``benches/study/loop_step.sh`` with their tables in
       ``doc/budget.md`` section 4.
   * - 24
     - The drawn controller shared its ground with the gate buffers. Each
       NMOS gate edge lifted the controller's VSS by up to 0.35 V through
       about 73 ohm of single-cut via stacks and a 0.6 um metal5 run, the
       VCDL fired early, and at a fixed VCTRL of 1.45 V to 1.6 V NT1's fall
       moved by up to 13 ns from one cycle to the next. The settle bench
       read 96 % at tt, 3.3 V, k = 0.12.
     - The VSS rail is cut at the supply gap, the controller's rail leaves
       on its own metal2 strap and ground run, and both ground runs are
       3 um wide with via arrays. The shared resistance from the buffers to
       the controller's VCDL fell to 11.5 ohm and the bounce to 0.12 V; at
       fixed VCTRL NT1's fall repeats within 0.1 ns and moves 55 ns/V to
       68 ns/V against 76 ns/V characterised.
     - DRC and LVS of ``ccbridge`` in sign-off; the settle rows of the
       sign-off run (section 8).
   * - 25
     - The sense inverter's slow rise let the loop lock past the ZVS window
       at low coupling and 2.5 V. With a 4 um PMOS the compensation delay
       was 4.3 ns at tt, 2.5 V, and at k = 0.05 the drain had started to
       return when NT2 turned on. The detector then gives a DN of the whole
       compensation delay whenever the drain is late, against UPs that
       follow the error, so the loop dithers with a partly hard turn-on
       every third or fourth cycle.
     - The sense PMOS is 2 um long, 1.3 ns to 2.9 ns over the corners
       (``char/logic.tab``), and the VCDL table steps 0.01 V, which shows
       its range covering the longer lock delay at ss_hot 2.5 V. The
       dither itself stays: its size is I_cp t_cp K_VCDL / C_F, largest at
       ff_cold.
     - The zvs, zvs_2v5, zvs_2v5_k07 and zvs_reset rows of the sign-off
       run (``doc/controller.md`` section 9.6).
   * - 47
     - At ss_hot, 2.5 V, k 0.07 half 1 settled at 10.5 %, its target past
       the ring-back of TX2.
     - Sense PMOS 2 um (row 25), DN source 2/2 um, C_F 18 squares.
     - Row ``zvs_2v5_k07``; ``doc/controller.md`` section 9.6.
   * - 48
     - With 1.5 nH bond wires on VDDP1, VDDP2 and VSS and no decoupling,
       the ZVS row fails at tt, 3.3 V, k 0.05 (issue 41).
     - Stated in the README.
     - No project run.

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

8 Closed loop after extraction
==============================

The sign-off run of 2026-12-20 (``signoff run signoff/txstage.toml``) ran
the closed-loop benches on the extracted ``ccbridge`` at every corner. Lock
counts the cycles from the release of RSTN in the 60-cycle ``start`` run,
and an empty entry of the column is a point where ``start`` does not run;
``none`` is no lock seen 10 cycles before the window ends. zvs_reset is the
drain at turn-on of ``start``'s last five cycles. zvs is ``settle``'s,
the rows zvs and zvs_2v5 at k 0.05, 0.12 and 0.3 and the project rows
zvs_least and zvs_2v5_least at k 0.09. Efficiency, shoot-through and
controller current come from ``settle``.

.. list-table::
   :header-rows: 1
   :widths: 22 10 14 14 14 14 12

   * - Point
     - Lock
     - zvs_reset
     - zvs
     - Efficiency
     - Shoot-through
     - Controller
   * - tt, 2.5 V, k 0.05
     - 34
     -
     - -18.3 %
     - 89.8 %
     - -0.011 %
     - 110 uA
   * - tt, 2.5 V, k 0.09
     -
     -
     - -9.3 %
     -
     -
     -
   * - tt, 2.5 V, k 0.12
     -
     -
     - -17.0 %
     - 93.9 %
     - -0.025 %
     - 111 uA
   * - tt, 2.5 V, k 0.3
     -
     -
     - -19.6 %
     - 92.9 %
     - -0.082 %
     - 111 uA
   * - tt, 3.3 V, k 0.05
     - 43
     - -15.9 %
     - -15.8 %
     - 91.0 %
     - -0.010 %
     - 173 uA
   * - tt, 3.3 V, k 0.09
     -
     -
     - 5.6 %
     -
     -
     -
   * - tt, 3.3 V, k 0.12
     - 24
     - -14.8 %
     - -14.4 %
     - 94.3 %
     - -0.019 %
     - 174 uA
   * - tt, 3.3 V, k 0.3
     - 18
     - -15.7 %
     - -15.8 %
     - 92.8 %
     - -0.064 %
     - 174 uA
   * - ss_hot, 2.5 V, k 0.05
     - none
     -
     - -10.9 %
     - 87.0 %
     - -0.007 %
     - 99 uA
   * - ss_hot, 2.5 V, k 0.09
     -
     -
     - 15.4 %
     -
     -
     -
   * - ss_hot, 2.5 V, k 0.12
     -
     -
     - 1.9 %
     - 92.8 %
     - -0.012 %
     - 99 uA
   * - ss_hot, 2.5 V, k 0.3
     -
     -
     - -16.9 %
     - 92.6 %
     - -0.073 %
     - 99 uA
   * - ss_hot, 3.3 V, k 0.05
     - 36
     - -13.2 %
     - -14.3 %
     - 88.2 %
     - -0.004 %
     - 153 uA
   * - ss_hot, 3.3 V, k 0.09
     -
     -
     - -10.3 %
     -
     -
     -
   * - ss_hot, 3.3 V, k 0.12
     - 32
     - -11.5 %
     - -11.2 %
     - 93.2 %
     - -0.017 %
     - 154 uA
   * - ss_hot, 3.3 V, k 0.3
     - 22
     - -14.0 %
     - -13.9 %
     - 92.6 %
     - -0.058 %
     - 154 uA
   * - ff_cold, 2.5 V, k 0.05
     - none
     -
     - 78.1 %
     - 91.3 %
     - 0.006 %
     - 127 uA
   * - ff_cold, 2.5 V, k 0.09
     -
     -
     - 51.3 %
     -
     -
     -
   * - ff_cold, 2.5 V, k 0.12
     -
     -
     - 36.3 %
     - 94.5 %
     - -0.007 %
     - 127 uA
   * - ff_cold, 2.5 V, k 0.3
     -
     -
     - -10.9 %
     - 92.9 %
     - -0.080 %
     - 127 uA
   * - ff_cold, 3.3 V, k 0.05
     - none
     - 98.0 %
     - 96.0 %
     - 92.2 %
     - 0.013 %
     - 201 uA
   * - ff_cold, 3.3 V, k 0.09
     -
     -
     - 77.8 %
     -
     -
     -
   * - ff_cold, 3.3 V, k 0.12
     - none
     - 61.4 %
     - 58.5 %
     - 94.8 %
     - 0.005 %
     - 201 uA
   * - ff_cold, 3.3 V, k 0.3
     - 15
     - 5.8 %
     - 0.9 %
     - 92.7 %
     - -0.053 %
     - 202 uA

Efficiency, shoot-through and controller current meet their limits at every
point, with the least efficiency 87.0 % at ss_hot, 2.5 V, k 0.05 and the
largest controller current 202 uA at ff_cold, 3.3 V. ZVS holds at tt at
both supplies, at ss_hot everywhere but 2.5 V, k 0.09, and at ff_cold at
k 0.3. It fails at ff_cold at k 0.05 to 0.12 and at ss_hot, 2.5 V, k 0.09,
where the limit cycle of finding 25 turns on at up to 98 % in one cycle of
every few. These rows stand in
``signoff/pending`` with their figures. ``loopstep`` reads f_u = 1881 kHz
at tt, 3.3 V, k 0.12, so g is about 0.8 near lock against the 0.41 of the
sizing, and ``start`` locks there after 24 cycles against 25 predicted.

The planted faults gave the following. ``pump_output_open``
fails LVS and ``vcdl_spacing`` fails DRC. ``vcdl_stage_dropped`` reads
99.7 % at ff_cold, 2.5 V, k 0.3 against -10.9 % clean and is caught.
``pmos_halved`` reads 81.8 % against 87.0 % clean, above the 80 % limit,
and is listed as a miss. ``lock_flipflop`` reads -14.5 % at tt, 3.3 V, k 0.12
against -14.8 % clean and is a miss: the loop locks after 49 cycles against
24, later than the start bench can print, but turns on softly once locked.
swadt's timing model had predicted no lock there, so it overrates the DN
that the missing flip-flop lets through.

9 Findings of the third review
==============================

The third review found the whole sign-off too slow for two cores (findings
27 and 31), a settle preset that could hide an unreachable lock voltage
(finding 28), a settle window too short for the loop of least gain
(finding 29) and a five-cycle read that could miss a slow dither (finding
32). The ground of ``ccbridge`` was redrawn as a tree, the benches were
changed as below, and the rows below record what covers each finding and
what is still open. The cost figures are in ``doc/budget.md`` sections 3, 5
and 6, and the findings of the fourth review in section 11.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - No.
     - Finding
     - Fix
     - Covered by
   * - 27
     - The whole sign-off did not fit its time once the mismatch bench and
       the sensor are added, and not at all on two cores: 277 core-minutes,
       with the closed-loop benches at 11 s to 12 s per cycle.
     - The ground is drawn so that the extractor reduces it to fewer nodes:
       each source strap and its tie are cut between two source rows, so
       every piece reaches the top metal through one via stack, each switch
       has drain rows of its own, and ``ccbridge`` labels VSS on the stack
       where the two ground runs of the controller meet the bridge's
       column, so the controller's ground joins the bridge's only at the
       pin. VSS keeps 553 wiring resistors on 101 nodes against 5908 on
       174, the whole cell 3188 against 8054. The closed-loop benches run
       at the default charge tolerance but ``start`` at ff_cold (section
       11, finding 34), and the tests and the tank check run beside the
       sign-off run.
     - ``make ground`` and ``checks/ground.tcl`` with ``tests/ground.test``;
       the runs of ``doc/budget.md`` sections 3 and 6: ``.ci/run`` of
       0ebc71d took 44.5 minutes on 8 cores against 50.4 minutes for
       580983c. The time targets are not met and stand as ``miss:`` rows.
   * - 28
     - A preset can hide a lock voltage that the pump cannot reach.
     - ``settle`` holds both loop filters for one cycle at swadt's
       predicted lock voltage of its own corner, supply and coupling, as
       ``loopstep`` does. swadt refuses a sizing whose predicted lock lies
       outside the pump's characterised range or closer than 0.25 V to
       either end of it, so the preset always lies inside the range less
       its margin, and the sizing report prints both margins at every
       point. The stretch row lock_2v5 still starts from reset.
     - ``benches/settle.sp``; ``tests/loop.test`` (a lock 0.24 V from
       either end of the pump range is refused); the sizing report
       ``build/sizing/tx100mw.md``.
   * - 29
     - Twelve cycles do not settle a loop of low gain.
     - The window of ``settle`` is 40 cycles, set by the settle-window
       study at the point of least loop gain (ss_hot, 2.5 V).
     - ``benches/study/settle_window.sh`` and its table
       ``benches/study/settle_window.tab``; section 10.
   * - 31
     - The 2-core budget had no slack.
     - The closed-loop benches are measured alone at the point where each
       took longest in the sign-off run, against the goal of 5 s per cycle
       that the fourth review set in place of 2.5 s (section 11, finding
       35).
     - ``benches/study/cost_loop.sh`` with ``benches/study/cost_loop.tab``
       and ``doc/budget.md`` section 6, with the whole ``.ci/run`` on 8 and
       on 2 cores. Neither is met; both stand as ``miss:`` rows.
   * - 32
     - A five-cycle read can miss the hard turn-on of a slower dither.
     - vds_on_pct is the largest over the last eight cycles in every bench
       that prints it, ``bridge_open`` included.
     - ``tests/bench.test`` (a hard turn-on in the eighth last cycle and in
       the last one is read, the ninth last is not, and a leg that misses
       any of the eight prints nothing). The loop study of every turn-on
       of a 40-cycle run at the corner of greatest gain belongs to the
       controller repair and is not done here.

10 Settle window and the closed loop on the tree ground
========================================================

``settle`` now starts at swadt's predicted lock voltage. The prediction lies
17 mV to 51 mV below the lock that the loop finds (``doc/controller.md``
section 5), so every run starts with the deadtime a little too long. By
the detector's scheme (``doc/controller.md`` section 1), a drain that rings
back before the other gate turns on makes the sensed edge fall again and
ends UP early, so the loop climbs by short UPs only. No waveform was read
to confirm this. ``benches/study/settle_window.sh`` ran the ``settle`` decks
of ``signoff sim`` for 40 cycles at the default charge tolerance, before the
benches took 1e-15 C, and printed for every shorter window the figures that
a run of that length would print (``benches/study/settle_window.tab``). The
following table gives vds_on_pct at some of the windows.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Point
     - 12
     - 20
     - 28
     - 34
     - 38
     - 40
   * - ss_hot, 2.5 V, k 0.05
     - 64.3 %
     - 65.9 %
     - 56.7 %
     - 24.9 %
     - 6.4 %
     - 1.9 %
   * - ss_hot, 2.5 V, k 0.09
     - 98.0 %
     - 84.6 %
     - 58.7 %
     - 48.4 %
     - 48.4 %
     - 47.4 %
   * - ss_hot, 2.5 V, k 0.12
     - 75.4 %
     - 42.9 %
     - 10.5 %
     - -4.4 %
     - -4.2 %
     - -4.2 %
   * - ss_hot, 2.5 V, k 0.3
     - -11.6 %
     - -16.3 %
     - -16.6 %
     - -16.6 %
     - -16.6 %
     - -16.6 %
   * - tt, 3.3 V, k 0.12
     - 12.0 %
     - -12.7 %
     - -14.4 %
     - -14.4 %
     - -14.4 %
     - -14.4 %
   * - ff_cold, 3.3 V, k 0.3
     - -12.0 %
     - 6.0 %
     - 6.5 %
     - 5.5 %
     - 5.5 %
     - 5.2 %

At ss_hot and 2.5 V, the corner of least loop gain, the drain is still
falling at k 0.05 after 40 cycles, and the loop has not reached ZVS at
k 0.09 at all. The window of ``settle`` is therefore 40 cycles, the longest
of the study, and not the plan's 12. Efficiency stays within 0.1 point of
the 40-cycle figure from cycle 21 on at every point of the study but
ff_cold, 3.3 V, k 0.3, where the loop is in its limit cycle (from cycle 27).
A shorter window needs a loop whose least gain is larger and a prediction
of the lock voltage nearer the loop's own, which the controller repair must
give.

The sign-off run inside ``.ci/run`` on a clean clone of 0ebc71d
(2026-12-21, 8 cores, the default charge tolerance but ``start`` at ff_cold)
gave the following, beside ``settle``'s drain at turn-on in the run of
580983c at a charge tolerance of 1e-15 C at every point. Lock is counted
from the release of RSTN in the 60-cycle ``start`` run, and ``none`` is no
lock seen 10 cycles before its window ends. zvs_reset and zvs are the drain
at turn-on over the last eight cycles of ``start`` and ``settle``; at 2.5 V
``start`` runs only at k 0.05, for the stretch row lock_2v5. Efficiency is
``settle``'s.

.. list-table::
   :header-rows: 1
   :widths: 26 10 14 14 16 14

   * - Point
     - Lock
     - zvs_reset
     - zvs
     - zvs
     - Efficiency
   * - tt, 2.5 V, k 0.05
     - 34
     - -18.8 %
     - -18.8 %
     - -19.2 %
     - 89.7 %
   * - tt, 2.5 V, k 0.09
     -
     -
     - -16.2 %
     - -16.4 %
     -
   * - tt, 2.5 V, k 0.12
     -
     -
     - -17.2 %
     - -17.5 %
     - 93.9 %
   * - tt, 2.5 V, k 0.3
     -
     -
     - -19.0 %
     - -19.4 %
     - 92.9 %
   * - tt, 3.3 V, k 0.05
     - 28
     - -15.7 %
     - -15.6 %
     - -16.0 %
     - 90.8 %
   * - tt, 3.3 V, k 0.09
     -
     -
     - -14.4 %
     - -14.5 %
     -
   * - tt, 3.3 V, k 0.12
     - 24
     - -14.3 %
     - -14.4 %
     - -14.6 %
     - 94.3 %
   * - tt, 3.3 V, k 0.3
     - 18
     - -15.3 %
     - -15.3 %
     - -15.5 %
     - 92.8 %
   * - ss_hot, 2.5 V, k 0.05
     - none
     - 19.8 %
     - 2.6 %
     - -2.2 %
     - 86.9 %
   * - ss_hot, 2.5 V, k 0.09
     -
     -
     - 47.7 %
     - 44.3 %
     -
   * - ss_hot, 2.5 V, k 0.12
     -
     -
     - -5.2 %
     - -5.5 %
     - 92.7 %
   * - ss_hot, 2.5 V, k 0.3
     -
     -
     - -16.6 %
     - -17.0 %
     - 92.5 %
   * - ss_hot, 3.3 V, k 0.05
     - 36
     - -12.9 %
     - -12.2 %
     - -12.6 %
     - 88.3 %
   * - ss_hot, 3.3 V, k 0.09
     -
     -
     - -10.1 %
     - -10.3 %
     -
   * - ss_hot, 3.3 V, k 0.12
     - 32
     - -11.0 %
     - -11.1 %
     - -11.3 %
     - 93.2 %
   * - ss_hot, 3.3 V, k 0.3
     - 22
     - -13.6 %
     - -13.5 %
     - -13.7 %
     - 92.5 %
   * - ff_cold, 2.5 V, k 0.05
     - none
     - 98.4 %
     - 98.9 %
     - 99.3 %
     - 91.2 %
   * - ff_cold, 2.5 V, k 0.09
     -
     -
     - 97.6 %
     - 58.2 %
     -
   * - ff_cold, 2.5 V, k 0.12
     -
     -
     - 74.6 %
     - 66.4 %
     - 94.5 %
   * - ff_cold, 2.5 V, k 0.3
     -
     -
     - -13.7 %
     - -19.6 %
     - 92.9 %
   * - ff_cold, 3.3 V, k 0.05
     - none
     - 95.4 %
     - 96.4 %
     - 96.3 %
     - 92.0 %
   * - ff_cold, 3.3 V, k 0.09
     -
     -
     - 82.6 %
     - 80.9 %
     -
   * - ff_cold, 3.3 V, k 0.12
     - none
     - 59.7 %
     - 59.1 %
     - 59.5 %
     - 94.8 %
   * - ff_cold, 3.3 V, k 0.3
     - 15
     - 5.3 %
     - 7.2 %
     - 4.9 %
     - 92.7 %

Every row that held on 580983c still holds: efficiency lies between 86.9 %
(ss_hot, 2.5 V, k 0.05) and 94.8 %, shoot-through below 0.03 %, the
controller draws 99 uA to 202 uA and the duty at the maximum delay is 0.471
to 0.488. Where the loop settles, at tt, at ss_hot 3.3 V and at ss_hot
2.5 V, k 0.12 and 0.3, the drain moved by 0.1 to 0.4 point. Lock came in the
same cycle at tt and ss_hot 3.3 V, one cycle earlier at ff_cold, 3.3 V,
k 0.3, and three cycles earlier at tt, 2.5 V, k 0.05 (34 against 37). Where the
loop is in the limit cycle of finding 25 or still settling after 40 cycles,
the figures moved by more: ff_cold, 3.3 V, k 0.3 from 4.9 % to 7.2 %, and
ss_hot, 2.5 V, k 0.05 from -2.2 % to 2.6 %, both still inside the limit,
and ff_cold, 2.5 V, k 0.12 from 66.4 % to 74.6 % and ss_hot, 2.5 V, k 0.09
from 44.3 % to 47.7 %, both failing before and after. ``loopstep`` reads
f_u = 1864 kHz at tt, 3.3 V, k 0.12 against 1711 kHz.

The planted faults gave the following. ``pump_output_open`` fails LVS and
``vcdl_spacing`` fails DRC, as before. ``vcdl_stage_dropped`` reads 99.7 % at
ff_cold, 2.5 V, k 0.3 against -13.7 % clean. ``lock_flipflop`` reads 13.2 %
at zvs_reset_tt against -14.3 % clean, a margin of 3.2 points where 580983c
had 0.7. ``pmos_halved`` reads 81.7 % against 86.9 % clean and stays a
listed miss.

The 8-core and 2-core ``.ci/run`` of 7122832 (2026-12-21, clean clones
with an empty HOME, after the machine had restarted on a slower host) ran
the same benches on the same layout but ``start`` at ff_cold, 2.5 V at the
default charge tolerance. Where the loop settles, their figures lie within
0.55 point of vds_on_pct and 0.05 point of efficiency of the table above,
and lock came in the same cycle but at tt, 2.5 V, k 0.05 (37 in both
against 34) and ff_cold, 3.3 V, k 0.3 (16 against 15). Where the loop is in
the limit cycle or still settling, the drain moved by up to 22 points:
``start`` at ss_hot, 2.5 V, k 0.05 read 42.0 % and 42.2 % against 19.8 %,
``settle`` at ff_cold, 2.5 V, k 0.3 -18.5 % and -16.6 % against -13.7 %,
and ``start`` at ff_cold, 3.3 V, k 0.05 97.7 % and 95.7 % against 95.4 %.
No row changed its verdict. ``loopstep`` read f_u = 1608 kHz and
1739 kHz against 1864 kHz, and ``lock_flipflop`` was caught at 13.4 % and
12.6 %. The two runs of 7122832 differ because Magic named the wiring
nodes in another order in each extraction (the same resistor and capacitor
values and the same counts on every net, other terminals on each name),
and ngspice orders its matrix by the netlist. In the 2-core run ``start``
at ff_cold, 2.5 V, k 0.05 stopped at 1.89 us on a timestep too small, so
that point keeps 1e-15 C again (``doc/budget.md`` section 5). Two runs of
one netlist gave the same figures to the last digit (``settle`` at tt,
3.3 V, k 0.12 for 12 cycles, the drain drawing of ``doc/budget.md``
section 3), so figures in the limit cycle and in an unsettled window
follow the extraction's node order, and only the settled points compare.
The 8-core ``.ci/run`` of 273cf59, with that point back at 1e-15 C, ended
green with SIGNOFF OPEN, no row changed its verdict, ``loopstep`` read
f_u = 1734 kHz and ``lock_flipflop`` was caught at 12.5 %.

11 Findings of the fourth review
================================

The fourth review timed the whole run past CI's 60 minutes with other work
beside it, ranked the nets of the extracted ``ccbridge`` by what merging
each saved, and blamed one controller ground node for the tight charge
tolerance. The rows below record what was done about each finding and the
run that covers it. The figures are in ``doc/budget.md`` sections 3, 5 and
6.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - No.
     - Finding
     - Fix
     - Covered by
   * - 33
     - The wiring is about half of each time point's cost, and the ground
       costs most.
     - The cost is the sparse factorization that ngspice repeats at every
       iteration: how many nodes the nets keep (every device terminal and
       the nodes of each net's wiring capacitors) and how densely the
       devices, the capacitors and the reduced wiring join them, not the
       count of resistors. Two ground drawings closer to a tree were tried
       and not kept: the controller's ties on lines of their own (VSS 522
       resistors on 100 nodes against 553, VDDC 92 against 124, but every
       ``uic`` run at 3.3 V stopped, since the well lagged the supply step
       behind one join 400 um away) and the VSS rows of the two NMOS apart
       (1279 on 124). The bridge's part of VSS is a mesh by need: every
       stripe reaches all 25 source rows. The drains are drawn alike but
       do not extract alike; three drawings put the high count on either
       side, so it comes from how the extraction reduces a mesh, not from
       a difference between the halves. The one drawing that kept them
       within 1.3 % cost 15 % more per cycle of ``settle`` and was not
       kept. The ground keeps 5.5 resistors a node against the 2 asked,
       and TX1 and TX2 are not within 10 %.
     - ``make ground`` with ``checks/ground.tcl`` (resistors and nodes of
       every net of both cells) and ``tests/ground.test`` (the counts and
       ratios of a hand netlist, a resistor across two nets refused);
       ``benches/study/net_rank.sh`` and ``benches/study/merge_nets.tcl``
       with ``benches/study/net_rank.tab``, three rounds on the kept
       layout; the attempts of ``doc/budget.md`` section 3. Open as
       ``miss:ground_tree``, ``miss:drains_alike`` and
       ``miss:cost_per_cycle``.
   * - 34
     - One controller ground node stops the solver at the default
       tolerance.
     - The node is not the cause. It is the first node of the extracted
       netlist, and ngspice names the first node of its list that fails
       the convergence test: with its device written last in the netlist
       text the same stop named the new first node, with the device's
       drain and source exchanged it named the other terminal, and with
       the device replaced by a resistor it still named the node. Every
       point of every closed-loop bench runs at the default tolerance but
       ``start`` at ff_cold, where the run from reset stopped at 3.3 V,
       k 0.05 and 0.3, and in one of two runs at 2.5 V, k 0.05, and keeps
       1e-15 C.
     - The 8-core ``.ci/run`` of 0ebc71d, where every other point ran to
       its end at the default tolerance, and the 2-core one of 7122832
       (section 10); the three attempts of
       ``doc/budget.md`` section 5 (the inverter's leaf mirrored, the ties
       on lines of their own, twelve solver settings), open as
       ``miss:start_ff_cold_tolerance``; ``benches/study/solver_check.sh``
       with ``benches/study/solver_check.tab``: at tt, 3.3 V, k 0.12 the
       benches lie within 0.005 point of efficiency and 0.48 point of
       vds_on_pct of a fine run, while at ss_hot, 2.5 V, k 0.05, not
       settled after 40 cycles, ``settle`` reads 2.6 % against 23.9 %.
   * - 35
     - The cost per cycle has a floor above the plan's ceiling.
     - The goal is 5 s per cycle, measured alone at the costliest point.
       With every wiring node merged the ``settle`` deck at tt costs
       4.8 s per cycle in the ranking of ``benches/study/net_rank.tab``
       (seven runs at once) and 4.2 s alone, so the floor leaves little
       room under the goal.
     - ``benches/study/cost_loop.sh`` with ``benches/study/cost_loop.tab``.
       The goal is not met and stands as ``miss:cost_per_cycle``.
   * - 38
     - The budget counted a cost per cycle that no run had reached.
     - ``doc/budget.md`` section 6 counts the run as measured: the
       closed-loop runs of 0ebc71d took 230 core-minutes eight at a time,
       those of 7122832 267 on the slower host after a restart.
     - The 8-core ``.ci/run`` of 0ebc71d and the 8-core and 2-core
       ``.ci/run`` of 7122832 in ``doc/budget.md``
       section 6.
   * - 39
     - On two cores the run passes the machine's own limit.
     - Measured, not met: the levers left are drains that keep fewer nodes,
       the trapezoidal rule once the controller repair has settled the
       loop at ff_cold, and the shorter windows of that repair.
     - The 2-core ``.ci/run`` of 7122832; ``miss:ci_time_2_cores``.

12 Controller repair, part 1
============================

The controller repair took over findings 26, 30 and 32 of the third review
and the mechanism at ss_hot, 2.5 V of the note after finding 39. Its study
and figures are in ``doc/controller.md`` section 9. Unless a row names
another run, the figures come from a whole ``signoff run`` of the working
tree on 2026-12-21 with the layout of 0ad607e; the ``.ci/run`` of 0ad607e
(``doc/budget.md`` section 6) read the same rows within 0.2 point.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - No.
     - Finding
     - Fix
     - Covered by
   * - 26
     - The loop gain at ff_cold exceeds 1, and one DN steps past the soft
       side of the lock point.
     - ``benches/study/mechanism.sh`` on the decks of b61fd36 confirmed
       the period-three limit cycle at ff_cold, 3.3 V, k 0.05: an UP of
       2.2 ns shortened the deadtime by 3.3 ns, and the DN of 3.7 ns to
       4.1 ns that followed turned on at 85 % to 97 %. Each half's pump
       now mirrors its own VCDL's starving current I_T, 2 I_T for UP and
       (then) 1.25 I_T for DN, so K_VCDL I_up spreads 1.21 to 1 over the lock
       points with the measured detector gain against 3.5 to 1 before.
       swadt reads G_PD of UP and DN at every corner and supply from
       ``benches/study/gpd.tab`` and sizes C_F, 17 squares, so that the
       loop gain of UP lies within 0.25 to 0.5 at every lock point
       (predicted 0.389 to 0.470); f_u reads 576 kHz against 592 kHz
       predicted. Every point of ``settle`` and ``start`` turns on soft:
       ff_cold, 3.3 V, k 0.05 reads -18.6 % (``settle``) and locks from
       reset after 30 cycles at -18.9 %. The loop gain of DN is not held
       in the band (predicted 0.232 to 0.459), since the detector's DN
       gain spreads 3.4 to 1.
     - ``benches/study/gpd.sh`` with ``gpd_runs.tab`` and ``gpd.tab``
       (G_PD and loop gains at every corner and supply);
       ``tests/loop.test`` (the band, both limits and both orders, the
       pump and detector gain tables, a hand case of the whole sizing);
       the zvs, zvs_2v5, zvs_least, zvs_2v5_least, zvs_reset and lock
       rows, which left ``signoff/pending``. Open as
       ``miss:loop_gain_dn_band``.
   * - 30
     - loopstep at other corners would start from the tt lock voltage.
     - The gain study runs a ``loopstep`` deck at every corner and supply,
       each from its own corner's predicted lock voltage and coupling,
       with the step moved to cycle 13; VCTRL1 moved by at most 2.8 mV in
       the cycle before the step, against a step of 18 mV to 27 mV.
     - ``benches/study/gpd.sh`` and ``benches/study/gpd_runs.tab``.
   * - 32
     - A five-cycle read can miss the hard turn-on of a slower dither.
     - ``settle`` reads the largest drain of the last 8 cycles (section 10).
       The mechanism study shows every turn-on of a 40-cycle ``settle``
       from cycle 10 at the points of greatest and least predicted loop
       gain of UP (ss_hot, 3.3 V, k 0.05 and ff_cold, 2.5 V, k 0.3) and
       at the two points that failed before: all soft at the first three
       (-10.6 % to -22.0 %), and at ss_hot, 2.5 V, k 0.09 half 1 creeping
       from 49.7 % at cycle 10 to 4.9 % to 5.2 % from cycle 33.
     - ``benches/study/mechanism.tab`` (the repaired loop) and
       ``benches/study/mechanism_b61fd36.tab`` (before).
   * - note after 39
     - At ss_hot, 2.5 V, k 0.09 one DN of a whole compensation delay
       undoes three UPs and holds the deadtime too long.
     - The mechanism table of b61fd36 confirmed it (three UPs of 2.1 ns to
       3.7 ns, one DN of 9.5 ns, TX2 at 44 % to 60 % at every turn-on).
       With the weaker DN the point reads 5.2 % and settles: the DNs of
       9.7 ns and 7.6 ns of cycles 12 and 16 are the last ones of that
       length, after which UPs of 0.3 ns to 2.2 ns move the deadtime
       from 10.7 ns to 9.0 ns by cycle 33. Near the late edge the drain
       rings back before NT2 rises and cuts UP short, so the loop creeps
       there, and half 1 locks 1.4 ns later than half 2 at the same
       point. A ``settle`` of 20 cycles, which reads cycles 13 to 20,
       would read this point at 48 %, which the window of part 2 must
       answer.
     - ``settle`` at ss_hot, 2.5 V, k 0.09 (zvs_2v5_least);
       ``benches/study/mechanism.tab``.

The planted faults: ``pump_output_open`` fails LVS and ``vcdl_spacing``
fails DRC, as before. ``pmos_halved`` reads 81.7 % against 87.0 % clean
and stays a listed miss. ``lock_flipflop`` is no longer caught: with the
weaker DN the start from reset still locks, after 45 cycles against 30,
and zvs_reset_tt reads -13.8 % against -15.3 % clean (``miss:fault_lock_flipflop``;
its aim is part 2's). ``vcdl_stage_dropped`` now keeps the stage drawn
and takes it out of NT1's path, since the stage also biases its half's
pump; removing it had left a layout whose loop filters overlap, which
could not be extracted. A ``signoff sim settle`` of the patched tree read
99.6 % at ff_cold, 2.5 V, k 0.3 against -20.9 % clean.

13 Findings of the fifth review
===============================

The fifth review ran a clean clone of 59edfb0 and found the planted PMOS
fault weaker than the one named, the loop filter's array at every solver
stop, and a budget in seconds that did not carry from one host to another.
The rows below record what was done about each finding and the run that
covers it. Unless a row names another run, the figures come from the
8-core ``.ci/run`` of d3904fd on a clean clone with an empty HOME
(2026-12-22, ``doc/budget.md`` section 8), which ended green with SIGNOFF
OPEN.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - No.
     - Finding
     - Fix
     - Covered by
   * - 40
     - The PMOS fault plants a weaker fault than the one named.
     - The tiler closes an odd finger count with a one-stripe leaf (half
       source with its butted tie, gate and drain), at the outer end of a
       PMOS array and the inner end of an NMOS array, and widens a supply
       column to at least 2.2 um where a switch is narrow. The layout of
       even counts is unchanged: the written Magic views of the reference
       spec and of the 50 mW spec equal those of 59edfb0, and a per-layer
       XOR of both cells finds no difference. ``pmos_halved`` plants
       exactly half of the sized fingers, 5 of 10, and a second entry,
       ``pmos_halved_zvs``, plants the same patch against the project row
       ``zvs_2v5_ss_hot``. swadt aims it at the zvs_2v5 point where the
       faulted design's lock slack, t_late - t_swing - t_cp from its
       window model, is least: ss_hot, 2.5 V, k 0.05, where the slack
       falls from 0.0 ns to -0.2 ns. The stand-in runs of the review were
       known when that measure was chosen. The model ranks points and
       gives no drain voltage. The planted fault reads 79.32 % efficiency
       and 31.87 % vds_on_pct there against 87.00 % and -5.79 % clean, so
       both entries are caught, and the efficiency entry's miss row went.
       The three runs of that point are the 6-of-10 patch of the review
       (81.70 %, 10.195 %), its stand-in with 5 of 10 devices removed
       (80.18 %, 16.2 %) and the exact half (79.32 %, 31.87 %).
     - ``tests/build.test`` (an odd PMOS count built and extracted, five
       stripes a side; a garbled and a missing count refused);
       ``tests/faults.test`` (exact halves of even and odd counts, the
       lock slack against a hand case, the least slack picked in both
       orders); both fault entries in the sign-off run; DRC and LVS of
       both cells of the odd build, clean (``signoff run --only drc,lvs``
       on a patched copy, 2026-12-22).
   * - 41
     - A budget in seconds does not carry across hosts.
     - ``doc/budget.md`` section 8 counts each whole run in reference
       cycles: its CPU time over the per-cycle time of the reference deck,
       the 40-cycle ``settle`` of 59edfb0 at tt, 3.3 V, k 0.12, timed on
       the same host. The rows ``miss:ci_time_8_cores``,
       ``miss:ci_time_2_cores`` and ``miss:cost_per_cycle`` are stated in
       these terms against the slowest host seen, taken at 8.3 s a
       reference cycle.
     - ``doc/budget.md`` section 8, the 8-core and 2-core ``.ci/run`` of
       d3904fd with the reference deck timed before and after each.
   * - 42
     - The loop filter's array is where the solver stops.
     - Each half's filter is one line of units whose Metal5 bottom plates
       extract as one node, which meets VSS at one place beside its VCDL
       (one VSS node an array against four, 15.8 ohm and 18.6 ohm from the
       pin against 54.3 ohm), and whose top plates reach the VCTRL port
       through 3.4 ohm to 4.6 ohm against 30 ohm. The top plates extract
       as 17 nodes 11.7 mohm apart, because Magic merges terminals only
       along the direction in which it computes a tile's current. Every
       clean ``settle`` point at ff_cold runs at the default tolerance on
       three extractions, within 0.3 point of vds_on_pct of the old
       drawing. ``start`` at ff_cold, 3.3 V still stops at k 0.12 or
       k 0.3 on each extraction, and so did two other drawings. The stops
       name the netlist's first node, a cap_cmim terminal, and the saved
       waveforms show a drain swinging 0.36 V to 0.48 V below ground with
       both NMOS off before lock, so the stop lies in the power stage, not
       in the filter. ``settle``'s own clause of 1e-15 C had never taken
       effect, because its ``reset`` reloads the default options; the
       faulted run of ``vcdl_stage_dropped`` stopped at 4.21 us at the
       default on the new drawing and runs at 1e-15 C set after the reset
       (99.644 %), which ``settle`` now does at ff_cold. A stop of
       ``start`` at tt in the first nanosecond, seen on one extraction in
       eight, came from the window latch, balanced at mid-supply at the
       operating point; ``start`` now holds it (``benches/latch.inc``,
       ``doc/budget.md`` section 5).
     - ``benches/study/cold_tolerance.sh`` with
       ``benches/study/cold_tolerance.tab``; ``make ground``, which prints
       every port of each cell (``tests/ground.test``); ``doc/budget.md``
       section 5 with the three drawings tried; the ``start`` and
       ``settle`` rows of the sign-off run; ``tests/bench.test`` for the
       latch hold. Open as ``miss:start_ff_cold_tolerance``.
   * - 43
     - A reference deck timed beside the work reads low.
     - The reference deck is timed in CPU seconds on one core of the
       otherwise idle host just before and just after each whole run, and
       the mean is used with the drift recorded.
     - ``doc/budget.md`` section 8.
   * - 44
     - The PMOS-fault figures come from a stand-in, and the efficiency
       margin is within the bench's error.
     - The planted fault's own run decides both entries: 79.32 % in a
       ``signoff sim`` of the patched tree before the filter redraw, 79.33 %
       after it, and 79.324 % in the fault stage of the sign-off run, so
       0.68 point below the limit on three extractions. The runs were
       repeated after the ``settle`` tolerance changed at ff_cold, which
       does not touch that point.
     - Both fault entries in the sign-off run.
   * - 45
     - The finished-stage budget was under-counted.
     - The run of d3904fd, before the mismatch bench and the sensor, is
       counted in ``doc/budget.md`` section 8 with the reference cycles of
       each bench and the finished stage estimated from them. The 2-core
       limit on the slowest host is not met.
     - ``doc/budget.md`` section 8; ``miss:ci_time_2_cores``.
   * - 46
     - An uncaught fault on a met row blocks a release.
     - With exactly half the PMOS the efficiency entry is caught by its
       own run, so it no longer stands as a miss on a met row. Since the
       sense delay was shortened (row 47) ``lock_flipflop`` is caught and
       the entry that stands uncaught is ``pmos_halved_zvs``, whose patch
       the efficiency entry catches.
     - The faults check of the sign-off run; ``signoff/pending``.
