# swadt TX stage: simulation budget

## 1 Extracted bridge

The bridge of the reference spec has two PMOS switches of 10 stripes and two NMOS switches of 8 stripes, each stripe 400 um wide. Its extracted netlist, as `signoff` writes it with parasitics "rc", holds the following.

| Item | Count |
|---|---|
| MOS devices | 36, one a gate stripe (20 PMOS, 16 NMOS) |
| wiring resistors | 5272 |
| wiring capacitors | 64 |
| wiring capacitance | 3.37 pF |

With 6 NMOS stripes the first landing had 999 wiring resistors. The two more stripes of each NMOS switch took Magic's resistance extraction past its threshold on the drain and ground nets, which now carry about 1000 to 2200 resistors each, most of them the diffusion between the contacts. The cost per cycle stayed within the plan.

The cost per simulated cycle was measured on the `bridge_open` deck that `signoff sim signoff/txstage.toml bridge_open --corner tt --at vdd=3.3 --at k=0.12` wrote, rerun alone with ngspice on one thread with KLU (`[spice] options` in `signoff/txstage.toml`): 12 cycles took 15.0 s at the bench's print step of T/1000, which is 1.25 s per 6.78 MHz cycle, and 29.3 s at T/2000, 2.44 s per cycle.

## 2 Extracted ccbridge

`ccbridge` holds the bridge and both DLL halves. Its extracted netlist, as `signoff sim signoff/txstage.toml maxdelay` writes it, holds the following.

| Item | Count |
|---|---|
| MOS devices | 135, of which 99 in the controller (53 NMOS, 46 PMOS, gate buffers included) and 36 in the bridge |
| rppd segments | 29, the serpentines of the pump bias and of the two VCDL stages (5 resistors in the schematic) |
| cap_cmim | 18, the 16 units of C_F and the two VCDL stage capacitors |
| wiring resistors | 10061, of them 7886 on VSS |
| wiring capacitors | 1918 |

The controller holds 99 MOS devices against the 100 of the plan. The cost per cycle was measured on the `maxdelay` deck at tt, 3.3 V, k = 0.12, which `benches/study/maxdelay_step.sh` copies from `signoff sim` and reruns with ngspice on one thread with KLU. Each deck runs 6 cycles from `uic`, so the figure includes the first step. Run alone, three times in a row, the runs took the following.

| Print step | Seconds for 6 cycles | Seconds per cycle |
|---|---|---|
| T/200 (as the bench runs) | 11.6, 12.3, 13.7 | 2.05 |
| T/400 | 18.4, 19.9, 20.3 | 3.3 |
| T/1000 | 34.7, 36.5, 37.5 | 6.1 |

At the bench's step the extracted `ccbridge` costs 2.05 s per cycle, inside the 3.5 s target of the plan. On this machine the same deck at T/1000 also took 104 s in an earlier run with one other deck beside it, three times the figure above, so each time in this document is good to within that spread.

Most of each solver iteration goes into the wiring resistors, not the devices. At T/1000 over 3 cycles the iteration count stayed at about 8000 for each of the following variants of the netlist, run three at a time in that slow period.

| Netlist | Seconds for 3 cycles |
|---|---|
| as extracted | 51.5 |
| VSS nodes of the controller merged | 40.9 |
| VSS nodes of the bridge merged | 28.0 |
| every VSS node merged | 24.4 |
| every wiring resistor merged | 13.0 |

The VSS network of the extracted netlist keeps 213 nodes, 142 of them in the bridge, joined by 7886 resistors, nearly every pair of the bridge's VSS nodes. The bridge alone keeps 69 VSS nodes on 2154 resistors. A layout that joins the controller's ground to the bridge's with fewer retained nodes is the first lever if the closed-loop benches need a finer step. Fewer devices would gain little, since the devices alone cost about a quarter of each iteration.

## 3 What set the bridge's cost

Three choices of the layout brought the cost under the 4 s per cycle of the plan. They were each measured on the full bridge of the first landing.

| Layout | Extraction | Wiring resistors | Wiring capacitance |
|---|---|---|---|
| straps stacked from Metal1 to Metal5 along every stripe | 598 s | 1135 | 12.1 pF |
| Metal1 straps, stacked vias only under the top metal rows, contacts along the whole stripe | 984 s | 3884 | 3.5 pF |
| the same with one contact every 1 um | 87 s | 6694 | 3.07 pF |
| the same with one contact every 4 um (as built) | 26 s to 30 s | 999 | 3.07 pF |

The stacked straps coupled each drain to its neighbouring sources in five metals, which added about 5.8 pF to each drain node against about 9.7 pF of device capacitance. With contacts every 1 um, Magic's resistance extraction built a mesh of 5905 resistors in the substrate of the NMOS arrays. Three cycles on that netlist took 44 s, against 12.5 s with the substrate mesh removed by hand, so the mesh alone tripled the cost. One contact every 4 um adds well under 0.1 ohm to a switch of about 1 ohm.

## 4 Print step

In ngspice the print step of `.tran` also caps the internal step. `benches/study/step_check.sh` reruns the `bridge_open` decks of `signoff sim` at several print steps, on 8 cores at once, and compares them with T/2000. It was run twice, on the sizing before and after the transition-charge repair. The table gives the largest difference from T/2000 over the twelve points (tt, ss_hot, ff_cold; 2.5 V and 3.3 V; k 0.05 and 0.12) and the mean time of a 12-cycle run with 8 runs sharing the cores.

| Print step | Sizing | Efficiency | Shoot-through | vds_on_pct | Run time |
|---|---|---|---|---|---|
| T/2000 | X_D 2.45 ohm | | | | 51 s |
| T/1000 | X_D 2.45 ohm | 0.003 point | 0.001 point | 0.17 point | 29 s |
| T/500 | X_D 2.45 ohm | 0.007 point | 0.001 point | 1.05 point | 17 s |
| T/400 | X_D 2.45 ohm | 0.013 point | 0.001 point | 1.28 point | 15 s |
| T/250 | X_D 2.45 ohm | 0.009 point | 0.001 point | 1.69 point | 12 s |
| T/2000 | X_D 7.02 ohm | | | | 40 s |
| T/1000 | X_D 7.02 ohm | 0.004 point | 0.001 point | 0.02 point | 24 s |
| T/500 | X_D 7.02 ohm | 0.007 point | 0.001 point | 0.03 point | 14 s |
| T/400 | X_D 7.02 ohm | 0.008 point | 0.001 point | 0.04 point | 12 s |
| T/250 | X_D 7.02 ohm | 0.019 point | 0.001 point | 0.06 point | 10 s |
| T/200 | X_D 7.02 ohm | 0.032 point | 0.001 point | 0.07 point | 9 s |

The runs behind the table are in `benches/study/step_check.tab`. On the sizing before the repair, whose drains were not at ground at k 0.05, vds_on_pct moved by more than 1 point at T/500 and coarser. On the repaired sizing every step down to T/200 stays within the bounds. The bench uses T/1000, the coarsest step that stays within 0.1 point of efficiency and shoot-through and 1 point of vds_on_pct on both, because a faulted or mistuned bridge that switches hard must still be read right.

The `maxdelay` bench reads only the gate edges, so it was checked on its own (`benches/study/maxdelay_step.sh`, table in `benches/study/maxdelay_step.tab`). At tt 3.3 V, ss_hot 2.5 V and ff_cold 3.3 V, k = 0.12, its duty at T/200 lies within 0.0004 of T/2000 (0.48261 against 0.48282 at tt, 0.46707 against 0.46745 at ss_hot, 0.48574 against 0.48610 at ff_cold), against a margin of at least 0.014 to the limit of 0.5 at these points. It runs at T/200.

## 5 Runs in CI

`bridge_open` runs at 18 points: tt, ss_hot and ff_cold, 2.5 V and 3.3 V, and k 0.05, 0.09 (the least Q_max / Q_need) and 0.12, each 12 cycles from the tank preset. At 1.25 s per cycle alone that is 4.5 core-minutes.

`maxdelay` runs at 6 points, each 6 cycles: 36 cycles at 2.05 s, about 1.2 core-minutes beside one extraction of `ccbridge`.

The table of the plan's section 7 is recomputed below from the measured 2.05 s per cycle, in place of the 4 s that it assumed. It holds only if the closed-loop benches also run at T/200, which each must show with its own step check, and at T/400 (3.3 s per cycle) the closed-loop rows come to about 80 core-minutes.

| Work | Runs | Cycles | Core-minutes |
|---|---|---|---|
| start (lock, zvs_reset, lock_2v5) | 12 | 60 | 25 |
| settle (zvs, zvs_2v5, shoot_through, efficiency, controller_current) | 18 | 20 | 12 |
| mismatch | 30 | 12 | 12 |
| loopstep and maxdelay | 7 | | 2 |
| bridge_open (18 points) | 18 | 12 | 5 |
| DRC, LVS and extraction | | | 10 |
| faults, one point each, with rebuild and extraction | 6 | | 20 |
| total | | | about 86 |

On 8 cores this is about 11 minutes, and on 2 cores about 43 minutes.

## 6 Studies outside CI

| Study | Runs | Cycles a run | Wall time on 8 cores |
|---|---|---|---|
| deadtime scan (`benches/study/dead_scan.tcl`), 12 points | 348 | 12 | 28 minutes, 6 of them for three `signoff sim` extractions |
| preset against runs from rest (`benches/study/preset_check.sh`), 6 points | 6 | 100 | about 8 minutes |
| print step check, one pass of 5 steps | 60 | 12 | about 15 minutes |
| maxdelay print step (`benches/study/maxdelay_step.sh`), 3 points | 12 | 6 | about 9 minutes, 6 of them for three `signoff sim` extractions |
