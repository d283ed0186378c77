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
| wiring resistors | 8054, of them 5908 on VSS (10061 and 7886 before the controller's own ground run) |
| wiring capacitors | 1918 |

The controller holds 99 MOS devices against the 100 of the plan. The cost per cycle was measured on the `maxdelay` deck at tt, 3.3 V, k = 0.12, which `benches/study/cost_check.sh` copies from `signoff sim` and reruns with ngspice on one thread with KLU, one run at a time, in three rounds with the `bridge_open` deck of section 1 as the reference. The deck runs from `uic` with Gear integration at the bench's print step of T/200 (section 4). The table gives the transient analysis time of each round (`benches/study/cost_check.tab`, run with up to four other runs of the project on the machine).

| Deck | Seconds, rounds 1 to 3 | Seconds per cycle |
|---|---|---|
| `bridge_open` reference, 12 cycles at T/1000 | 15.6, 21.9, 15.2 | 1.3 to 1.8 |
| `maxdelay`, Gear, 6 cycles | 16.4, 21.4, 16.0 | 2.7 to 3.6 |
| `maxdelay`, Gear, 12 cycles | 48.5, 44.7, 46.8 | 3.7 to 4.0 |
| `maxdelay`, trapezoidal, 6 cycles | 12.0, 12.4, 15.4 | 2.0 to 2.6 |
| `maxdelay`, trapezoidal, 12 cycles | 39.5, 25.2, 32.4 | 2.1 to 3.3 |

The reference ran in 15.2 s to 21.9 s against 15.0 s when section 1 was written, so the machine ran at up to 1.5 times its earlier time during round 2. Gear takes 410 time points a cycle against 305 for the trapezoidal rule, and cycles 7 to 12 cost more than the first six with the same count of points. As the benches run, the extracted `ccbridge` costs 3.7 s to 4.0 s per cycle over 12 cycles, against the 3.5 s target of the plan and just under 4 s. The trapezoidal rule would cost about 2.7 s, but it stopped on a timestep too small at ff_cold 2.5 V (section 4). In runs by hand of the same decks, a trapezoidal rule with `xmu` of 0.3 ran that point but stopped the same way over 12 cycles at tt, and Gear with `maxord` of 3 took the same 4916 points, so the benches keep Gear at its defaults. The rounds were run before the controller got its own ground run (design review, section 6, finding 24), which took the wiring resistors from 10061 to 8054 and those of VSS from 7886 to 5908.

Most of each solver iteration goes into the wiring resistors, not the devices. At T/1000 over 3 cycles the iteration count stayed at about 8000 for each of the following variants of the netlist, run three at a time while the machine ran slow.

| Netlist | Seconds for 3 cycles |
|---|---|
| as extracted | 51.5 |
| VSS nodes of the controller merged | 40.9 |
| VSS nodes of the bridge merged | 28.0 |
| every VSS node merged | 24.4 |
| every wiring resistor merged | 13.0 |

The VSS network of the extracted netlist kept 213 nodes, 142 of them in the bridge, joined by 7886 resistors, nearly every pair of the bridge's VSS nodes; with the controller's own ground run it keeps 174 nodes on 5908 resistors. The bridge alone keeps 69 VSS nodes on 2154 resistors. A layout that joins the controller's ground to the bridge's with fewer retained nodes is the first lever if the closed-loop benches need a finer step. Fewer devices would gain little, since the devices alone cost about a quarter of each iteration.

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

The `maxdelay` bench reads only the gate edges, so it was checked on its own (`benches/study/maxdelay_step.sh`, table in `benches/study/maxdelay_step.tab`). With the trapezoidal rule the run at ff_cold, 2.5 V stopped on a timestep too small at a node of the extracted VSS network, so the bench and the closed-loop benches integrate with Gear. With Gear, at tt 3.3 V, ss_hot 2.5 V and ff_cold 2.5 V and 3.3 V, k = 0.12, the duty at T/200 lies within 0.00006 of T/2000 (0.48272 against 0.48276 at tt, 0.46743 against 0.46744 at ss_hot 2.5 V, 0.48041 against 0.48035 and 0.48606 against 0.48603 at ff_cold), against a margin of at least 0.014 to the limit of 0.5. It runs at T/200.

The closed-loop benches run at T/200 with Gear as well. `benches/study/loop_step.sh` compared them once at tt, 3.3 V, k = 0.12 with T/2000 (T/1000 for the 60-cycle `start`), with the following result.

| Bench | Figure | T/200 | Fine step |
|---|---|---|---|
| settle | vds_on_pct | -14.43 % | -14.40 % |
| settle | efficiency_pct | 94.326 % | 94.331 % |
| settle | shoot_pct | -0.0193 % | -0.0194 % |
| settle | controller_ua | 173.53 uA | 173.43 uA |
| loopstep | fu_khz | 1898 kHz | 1991 kHz |
| start | lock_cycles, vds_on_pct | 24, -14.77 % | 24, -14.75 % |

Every figure of `settle` stays within 0.1 point of T/2000, and `start` locks in the same cycle at T/1000 with its drain 0.02 point apart. f_u moves by 5 %, within the 30 % of the prediction check, because the loop near lock dithers (design review, section 6, finding 25) and the two changes that give 1 - g are read in a limit cycle that the step size shifts.

## 5 Runs in CI

`bridge_open` runs at 18 points: tt, ss_hot and ff_cold, 2.5 V and 3.3 V, and k 0.05, 0.09 (the least Q_max / Q_need) and 0.12, each 12 cycles from the tank preset. At 1.25 s per cycle alone that is 4.5 core-minutes. `maxdelay` runs at 6 points of 6 cycles.

The closed-loop benches share their runs between rows: `start` runs 12 points of 60 cycles (lock and zvs_reset at 3.3 V and three couplings, lock_2v5 at 2.5 V and k 0.05), `settle` 24 points of 20 cycles (both supplies at k 0.05, 0.09, 0.12 and 0.3) and `loopstep` one point of 16 cycles. The planted faults add one rebuild, extraction and run each. The whole run of `signoff run signoff/txstage.toml` on 8 cores took the following on 2026-12-20, once with the six runs of `benches/study/loop_step.sh` beside it for 50 of its minutes, and once alone inside `.ci/run` on a clean clone.

| Part | Beside the study | In `.ci/run` |
|---|---|---|
| DRC, LVS and extraction of both cells | about 1 minute | 40 s |
| spec rows, every bench and point | 45 minutes | 40 minutes |
| faults, five entries | 15 minutes | 14.5 minutes |
| whole run | 59 minutes | |
| `.ci/run`, with the build, the tests and the tank check | | 55 minutes |

`.ci/run` ends 5 minutes inside its 60-minute limit, so the budget has no room left for the mismatch bench (30 runs of 12 cycles) or the thermal sensor. The 60-cycle `start` runs set the spec stage: 12 of them on 8 cores make two waves, and in the run beside the study the first eight took 16 to 17 minutes. The levers, in order, are the closed-loop benches' charge tolerance (below), the controller's share of the VSS network (section 2), and a coarser step for `start` once a step check shows that lock and vds_on_pct hold.

The closed-loop runs cost more per cycle than the `maxdelay` deck of section 2, because of their charge tolerance of 1e-16 C (`benches/closed_loop.inc`). Without it `settle` stopped on a timestep too small at ff_cold, 3.3 V, k 0.3, and with it a 5-cycle run of that deck took about a third longer than one with 1 Gohm of shunt in place of the tighter tolerance.

## 6 Studies outside CI

| Study | Runs | Cycles a run | Wall time on 8 cores |
|---|---|---|---|
| deadtime scan (`benches/study/dead_scan.tcl`), 12 points | 348 | 12 | 28 minutes, 6 of them for three `signoff sim` extractions |
| preset against runs from rest (`benches/study/preset_check.sh`), 6 points | 6 | 100 | about 8 minutes |
| print step check, one pass of 5 steps | 60 | 12 | about 15 minutes |
| maxdelay print step (`benches/study/maxdelay_step.sh`), 4 points | 16 | 6 | about 12 minutes, 8 of them for four `signoff sim` extractions |
| cost per cycle (`benches/study/cost_check.sh`), 3 rounds | 15 | 6 to 12 | about 10 minutes, one run at a time |
| closed-loop print step (`benches/study/loop_step.sh`), 3 benches at one point | 6 | 16 to 60 | about 50 minutes, beside a whole sign-off run |
