# swadt TX stage: simulation budget

## 1 Extracted bridge

The bridge of the reference spec has two PMOS switches of 10 stripes and two NMOS switches of 6 stripes, each stripe 400 um wide. Its extracted netlist, as `signoff` writes it with parasitics "rc", holds the following.

| Item | Count |
|---|---|
| MOS devices | 32, one a gate stripe (20 PMOS, 12 NMOS) |
| wiring resistors | 999 |
| wiring capacitors | 64 |
| wiring capacitance | 3.07 pF |

The cost per simulated cycle was measured on the `bridge_open` deck that `signoff sim signoff/txstage.toml bridge_open --corner tt --at vdd=3.3 --at k=0.12` wrote, rerun alone with ngspice on one thread: 40 cycles took 112 s of wall time, which is 2.8 s per 6.78 MHz cycle. Four schematic studies ran on other cores at the same time. The run uses KLU (`[spice] options` in `signoff/txstage.toml`). Three cycles of the same deck took 11.6 s with ngspice's default solver and 6.3 s with KLU, with efficiency equal to four digits.

## 2 What set the cost

Three choices of the layout brought the cost under the 4 s per cycle of the plan. They were each measured on the full bridge.

| Layout | Extraction | Wiring resistors | Wiring capacitance |
|---|---|---|---|
| straps stacked from Metal1 to Metal5 along every stripe | 598 s | 1135 | 12.1 pF |
| Metal1 straps, stacked vias only under the top metal rows, contacts along the whole stripe | 984 s | 3884 | 3.5 pF |
| the same with one contact every 1 um | 87 s | 6694 | 3.07 pF |
| the same with one contact every 4 um (as built) | 26 s to 30 s | 999 | 3.07 pF |

The stacked straps coupled each drain to its neighbouring sources in five metals, which added about 5.8 pF to each drain node against about 9.7 pF of device capacitance. With contacts every 1 um, Magic's resistance extraction built a mesh of 5905 resistors in the substrate of the NMOS arrays. Three cycles on that netlist took 44 s, against 12.5 s with the substrate mesh removed by hand, so the mesh alone tripled the cost. One contact every 4 um adds well under 0.1 ohm to a switch of about 1 ohm.

## 3 Whole sign-off run

A whole `signoff run signoff/txstage.toml` on this machine (8 cores) took about 4 minutes: DRC 22 s, LVS 9 s, extraction 30 s, and 138 s for the three `bridge_open` runs at tt, ss_hot and ff_cold in parallel. On 2 cores the bench runs would take about twice as long.
