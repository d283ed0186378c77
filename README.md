# swadt

swadt sizes and lays out the power stage of a 6.78 MHz wireless-power transmitter on IHP SG13G2. From a spec file it sizes a cross-connected class-D bridge on a coupled tank, writes its schematic netlist and bench parameters, and tiles hand-drawn Magic leaf cells into the layout. The sizing runs in `tclsh`, the tiling in Magic's Tcl, and every figure comes from ngspice control scripts judged by the `signoff` command.

The bridge follows "A Reconfigurable Cross-Connected Wireless-Power Transceiver for Bidirectional Device-to-Device Wireless Charging" (sections II-B and III). This release holds the bridge and the central block `ccbridge`, which adds the two DLL halves that set the NMOS deadtime, with the closed-loop benches that start, settle and step the loop on the coupled tank after extraction. The thermal sensor follows, and every item not yet built or not yet met is a row of `signoff/pending`.

## Set-up

Two commands build and check the design from the default spec `specs/tx100mw.spec`:

    make          # sizes the spec, draws the leaves, tiles bridge and ccbridge, writes their netlists
    make test     # tests and the tank check beside signoff run signoff/txstage.toml, then the prediction check

`make SPEC=specs/other.spec` sizes another spec. Every built file follows the spec of the last build, so switching SPEC, or coming back to one, rebuilds what depends on it. `make test JOBS=2` passes `-j 2` to `signoff run`, for a machine with fewer cores to share. `make char` reruns the characterisation of the sg13_hv switches (`char/mos_hv.tab`), of the bridge's large-signal transition charge (`char/qtrans.tab`), of the controller's VCDL stage (`char/vcdl.tab`), of its pump's currents against the VCDL's control voltage, which the pump follows (`char/pump.tab`), and of its pump range and logic delays (`char/logic.tab`), whose tables are committed in `char/`. The detector gains at every corner and supply, which the loop sizing also reads, come from a study on the extracted loop (`benches/study/gpd.sh`, table `benches/study/gpd.tab`). `tclsh char/run.tcl NAME` reruns one of them.

`swadt size` prints a summary and writes a sizing report, `build/sizing/NAME.md`, with the finger counts and on-resistances, the tank and load, the predicted power at each coupling and supply, Q_max / Q_need, and the loop: C_F, sized so that the loop gain of UP lies within 0.25 to 0.5 at every lock point, the loop gains of UP and DN at every corner and supply, the VCDL stage count, the predicted lock voltage of each half against the pump's range, and the predicted figure of each planted circuit fault, clean and faulted, at the point where it is aimed. The report flags a switch that sits on its finger budget and a loop gain of DN outside that band.

The load is a battery behind the rectifier, as in section IV of "A Reconfigurable Cross-Connected Wireless-Power Transceiver for Bidirectional Device-to-Device Wireless Charging", so R_RECT follows the coupling: R_RECT = R_RECT,nom k / k_nom, with R_RECT,nom from the sizing report. The bench tank (`benches/tank.inc`) and every row of the specification use that load. With R_RECT fixed at R_RECT,nom the ZVS, shoot-through and efficiency rows fail at high coupling.

The built rows are met with VDDP1, VDDP2 and VSS held at the pins of `ccbridge`. Every bench drives these supplies, VDRV and VDDC from ideal sources, and the die holds no decoupling of its own. With bond wires of 1.5 nH on VDDP1, VDDP2 and VSS and no decoupling, the ZVS row fails at tt, 3.3 V and k = 0.05 (a run reported in issue 41, which no bench of the project repeats).

## Results to expect

The verdict of `signoff` is the last line of its run in `make test`. Until every row of the specification is built and met, it reads `SIGNOFF OPEN`: every failing item stands in `signoff/pending`, which CI prints after it. Only `SIGNOFF PASS` is signed off. Each run leaves its report in `build/signoff/txstage/report.json` and its table in `spec/table.md`. A whole `.ci/run` of 605e8c5 took 19.3 minutes on 8 cores and 59.4 minutes pinned to two, 2,653 and 2,870 reference cycles of the budget's reference deck (`doc/budget.md` section 8). After it, `checks/prediction.tcl` compares swadt's predicted lock time and loop bandwidth at tt, 3.3 V and k = 0.12 with the run's figures and passes within 30 %. While it fails, `make test` goes on only if its row `swadt:check:prediction` stands in `signoff/pending`.

The layouts are written to `build/gds/bridge.gds` and `build/gds/ccbridge.gds`. Each opens in KLayout with the kit's technology and layer colours, read-only:

    klayout -ne -nn $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyt \
        -l $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp build/gds/ccbridge.gds

The Magic views of the leaves, the controller (`ctrl`), the bridge and `ccbridge` are in `build/layout/mag/`.

## Tools

The project needs the following tools on the machine. `.ci/run` checks for each and installs what Debian packages.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and every figure of the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`. |
| Magic | leaf drawing and tiling, with the kit's `ihp-sg13g2.magicrc` |
| ngspice | characterisation and benches, with the kit's PSP models |
| KLayout | the kit's DRC deck, run by `signoff` |
| tclsh 8.6 with tcltest | swadt and its tests |

`PDK_ROOT` must name the folder that holds `ihp-sg13g2`.

## Repository

The files are arranged as follows.

| Path | Content |
|---|---|
| `swadt/` | the tool: spec reader, link model, sizing, netlist writer and Magic tiling |
| `specs/` | spec files, one `key value` a line in SI units |
| `cells/` | leaf schematics (the power stripes, the controller's gates, VCDL stage, pump, C_F unit and gate buffer, and `ctrl.spice`, the controller as leaf instances), and the Magic Tcl and KLayout Python that draw them (`cells/draw/`) |
| `char/` | characterisation decks, their runner and the committed result tables |
| `benches/` | ngspice decks run by `signoff` (`bridge_open`, `maxdelay`, and the closed-loop `start`, `settle` and `loopstep` with their measure includes); `benches/study/` holds the studies of the design review: schematic decks run by `benches/study/run.sh DECK CORNER VDD`, and scripts that rerun the extracted decks of `signoff sim` or of the last sign-off run (deadtime scan, print steps of the open and closed loop, preset check, cost per cycle, solver settings, ground jitter, the ranking of the nets by what merging each saves, the loop's cycles at chosen points, the loop and detector gains at every corner and supply, and the ff_cold points at the default charge tolerance) with their tables |
| `checks/` | the project's own checks: the tank check (an ngspice .ac of the bench tank at 26 couplings, Im(Z_EQ) > 0 and Q_max / Q_need of at least the charge margin), the prediction check, and the ground measure (`make ground`: the wiring resistors and nodes of every net of the extracted `bridge` and `ccbridge`, and the resistance from each power NMOS source to the VSS pin) |
| `signoff/` | `txstage.toml`, the locked limits and `pending` |
| `tests/` | tcltest suites, `tests/cases/` for own inputs, `tests/faults/` for the patches of the planted faults |
| `doc/` | design review table, controller study and simulation budget |

Nothing under `build/` is committed.
