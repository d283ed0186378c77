# swadt

swadt sizes and lays out the power stage of a 6.78 MHz wireless-power transmitter on IHP SG13G2. From a spec file it sizes a cross-connected class-D bridge on a coupled tank, writes its schematic netlist and bench parameters, and tiles hand-drawn Magic leaf cells into the layout. The sizing runs in `tclsh`, the tiling in Magic's Tcl, and every figure comes from ngspice control scripts judged by the `signoff` command.

The bridge follows "A Reconfigurable Cross-Connected Wireless-Power Transceiver for Bidirectional Device-to-Device Wireless Charging" (sections II-B and III). This release holds the bridge. The DLL deadtime controller, the closed-loop benches and the thermal sensor follow, and every item not yet built is a row of `signoff/pending`.

## Set-up

Two commands build and check the design from the default spec `specs/tx100mw.spec`:

    make          # sizes the spec, draws the leaves, tiles the bridge, writes its netlist
    make test     # tests, then signoff run signoff/txstage.toml

`make SPEC=specs/other.spec` sizes another spec. Every built file follows the spec of the last build, so switching SPEC, or coming back to one, rebuilds what depends on it. `make test JOBS=2` passes `-j 2` to `signoff run`, for a machine with fewer cores to share. `make char` reruns the characterisation of the sg13_hv switches (`char/mos_hv.tab`) and of the bridge's large-signal transition charge (`char/qtrans.tab`), whose tables are committed in `char/`.

`swadt size` prints a summary and writes a sizing report, `build/sizing/NAME.md`, with the finger counts and on-resistances, the tank and load, the predicted power at each coupling and supply, and Q_max / Q_need. The report flags a switch that sits on its finger budget.

## Results to expect

The last line of `make test` is the verdict of `signoff`. Until every row of the specification is built and met, it reads `SIGNOFF OPEN`: every failing item stands in `signoff/pending`, which CI prints after it. Only `SIGNOFF PASS` is signed off. Each run leaves its report in `build/signoff/txstage/report.json` and its table in `spec/table.md`.

The layout is written to `build/gds/bridge.gds`. It opens in KLayout with the kit's technology and layer colours, read-only:

    klayout -ne -nn $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyt \
        -l $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp build/gds/bridge.gds

The Magic views of the leaves and the bridge are in `build/layout/mag/`.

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
| `cells/` | leaf schematics and the Magic Tcl that draws the leaves (`cells/draw/`) |
| `char/` | characterisation decks, their runner and the committed result tables |
| `benches/` | ngspice decks run by `signoff`; `benches/study/` holds the studies of the design review: schematic decks run by `benches/study/run.sh DECK CORNER VDD`, and scripts that rerun the extracted decks of `signoff sim` (deadtime scan, print step, preset check) with their tables |
| `signoff/` | `txstage.toml`, the locked limits and `pending` |
| `tests/` | tcltest suites, `tests/cases/` for own inputs |
| `doc/` | design review table and simulation budget |

Nothing under `build/` is committed.
