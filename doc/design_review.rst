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
       Q_max >= 2 Q_need at k = 0.05 at every corner and supply. The
       reference spec gets X_D = 2.98 ohm, bound by ff_cold at 3.3 V.
     - ``tests/link.test`` (26 pC at X_D = 0 and 211 pC at X_D = 5 ohm,
       within 5 %); ``tests/sizing.test`` (X_D is the least that meets the
       rule, and the bounding corner follows two tables given in opposite
       orders). The .ac tank check over 26 couplings follows with the
       planted faults. See section 2 for what the rule leaves out.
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
     - The closed-loop benches start from the tank's steady state with
       ``uic``. The open-loop benches of the bridge run 60 cycles from rest
       and measure the last 5.
     - The tank state of the closed-loop work, which follows.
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
     - swadt names the point where one stage fewer falls short.
     - The VCDL sizing and the planted faults, which follow.
   * - 7
     - CI does not fit its time on two cores.
     - 20 to 25 PMOS fingers of 200 um cost about 9 s per cycle.
     - high
     - At most 10 fingers per switch, each a 400 um stripe, with two
       stripes to a leaf. The reference bridge has 32 devices.
     - ``doc/budget.md``, measured on the extracted bridge.
   * - 8
     - The kit's DRC deck refuses Magic's npn13G2 and rppd.
     - The pump's bias resistor and the sensor fail DRC on the first build.
     - medium
     - npn13G2 from the kit's primitive library, EXTBlock over every rppd,
       resistors drawn with ``bar 0``.
     - DRC of the pump leaf and of tsense, which follow.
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

3 Findings of the bridge work
=============================

The charge rule of finding 1 counts Q_need = (2 VDD - abs(Vtp)) C_P from
small-signal capacitances. With the sized X_D of 2.98 ohm the schematic bridge
at tt, 3.3 V and k = 0.12 never reaches full ZVS at any fixed deadtime from
5 ns to 12 ns: the drain is at 14.6 % of VDD at best when the NMOS turns on
(``benches/study/dead_scan.sp``, 60 cycles). The two drains swing one after
the other, and the first overshoots the supply through the PMOS body diode.
A variant of the scan with C1 set by hand for X_D = 5 ohm (not committed)
reached 4.4 %, and one for X_D = 8 ohm had the body diode conducting before
turn-on. The extracted bridge behaves better: at
k = 0.12 and 3.3 V the ``bridge_open`` runs read -6.6 %, -5.6 % and -5.1 % at
tt, ss_hot and ff_cold, so the body diode conducts before turn-on. The
schematic shortfall stands as the row ``miss:zvs_charge_rule`` until the
closed loop measures ZVS at k = 0.05.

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
