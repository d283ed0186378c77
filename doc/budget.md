# swadt TX stage: simulation budget

## 1 Extracted bridge

The bridge of the reference spec has two PMOS switches of 10 stripes and two NMOS switches of 8 stripes, each stripe 400 um wide. Its extracted netlist, as `signoff` writes it with parasitics "rc", holds the following.

| Item | Count |
|---|---|
| MOS devices | 36, one a gate stripe (20 PMOS, 16 NMOS) |
| wiring resistors | 2935 (5272 on 6ce2ca7, before the ground was drawn as a tree, section 3) |
| wiring capacitors | 64 |
| wiring capacitance | 3.34 pF |

With 6 NMOS stripes the first landing had 999 wiring resistors. The two more stripes of each NMOS switch took Magic's resistance extraction past its threshold on the drain and ground nets, which now carry about 1000 to 2200 resistors each, most of them the diffusion between the contacts. The cost per cycle stayed within the plan.

The cost per simulated cycle was measured on the `bridge_open` deck that `signoff sim signoff/txstage.toml bridge_open --corner tt --at vdd=3.3 --at k=0.12` wrote, rerun alone with ngspice on one thread with KLU (`[spice] options` in `signoff/txstage.toml`): 12 cycles took 15.0 s at the bench's print step of T/1000, which is 1.25 s per 6.78 MHz cycle, and 29.3 s at T/2000, 2.44 s per cycle.

## 2 Extracted ccbridge

`ccbridge` holds the bridge and both DLL halves. Its extracted netlist, as `signoff extract signoff/txstage.toml ccbridge` wrote it for the repaired loop of `doc/controller.md` section 9 (`make ground`, 2026-12-21), holds the following.

| Item | Count |
|---|---|
| MOS devices | 136, of which 100 in the controller (53 NMOS, 47 PMOS, gate buffers included) and 36 in the bridge |
| rppd segments | 24, the serpentines of the two VCDL stages (4 resistors in the schematic); the pump bias's went with the repair |
| cap_cmim | 36, the 34 units of C_F (17 a half) and the two VCDL stage capacitors |
| wiring resistors | 3241, of them 626 on VSS (3188 and 553 with the shared pump bias and C_F of 8 squares a half; 8054 and 5908 on 6ce2ca7, before the ground was drawn as a tree, section 3) |
| wiring capacitors | 1937 |

The controller holds 100 MOS devices, the 100 of the plan. Each measurement of sections 3 to 6 names its run; those made before the controller repair had 99. The cost per cycle was measured on the `maxdelay` deck at tt, 3.3 V, k = 0.12, which `benches/study/cost_check.sh` copies from `signoff sim` and reruns with ngspice on one thread with KLU, one run at a time, in three rounds with the `bridge_open` deck of section 1 as the reference. The deck runs from `uic` with Gear integration at the bench's print step of T/200 (section 5). The table gives the transient analysis time of each round (`benches/study/cost_check.tab`, run with up to four other runs of the project on the machine).

| Deck | Seconds, rounds 1 to 3 | Seconds per cycle |
|---|---|---|
| `bridge_open` reference, 12 cycles at T/1000 | 15.6, 21.9, 15.2 | 1.3 to 1.8 |
| `maxdelay`, Gear, 6 cycles | 16.4, 21.4, 16.0 | 2.7 to 3.6 |
| `maxdelay`, Gear, 12 cycles | 48.5, 44.7, 46.8 | 3.7 to 4.0 |
| `maxdelay`, trapezoidal, 6 cycles | 12.0, 12.4, 15.4 | 2.0 to 2.6 |
| `maxdelay`, trapezoidal, 12 cycles | 39.5, 25.2, 32.4 | 2.1 to 3.3 |

The reference ran in 15.2 s to 21.9 s against 15.0 s when section 1 was written, so the machine ran at up to 1.5 times its earlier time during round 2. Gear takes 410 time points a cycle against 305 for the trapezoidal rule, and cycles 7 to 12 cost more than the first six with the same count of points. As the benches run, the extracted `ccbridge` costs 3.7 s to 4.0 s per cycle over 12 cycles, against the 3.5 s target of the plan and just under 4 s. The trapezoidal rule would cost about 2.7 s, but it stopped on a timestep too small at ff_cold 2.5 V (section 5). In runs by hand of the same decks, a trapezoidal rule with `xmu` of 0.3 ran that point but stopped the same way over 12 cycles at tt, and Gear with `maxord` of 3 took the same 4916 points, so the benches keep Gear. The rounds were run before the controller got its own ground run (design review, section 6, finding 24), which took the wiring resistors from 10061 to 8054 and those of VSS from 7886 to 5908.

Most of each solver iteration goes into the wiring resistors, not the devices. At T/1000 over 3 cycles the iteration count stayed at about 8000 for each of the following variants of the netlist, run three at a time while the machine ran slow.

| Netlist | Seconds for 3 cycles |
|---|---|
| as extracted | 51.5 |
| VSS nodes of the controller merged | 40.9 |
| VSS nodes of the bridge merged | 28.0 |
| every VSS node merged | 24.4 |
| every wiring resistor merged | 13.0 |

The VSS network of the extracted netlist kept 213 nodes, 142 of them in the bridge, joined by 7886 resistors, nearly every pair of the bridge's VSS nodes; with the controller's own ground run it kept 174 nodes on 5908 resistors. The bridge alone kept 69 VSS nodes on 2154 resistors. These measurements led to the ground of section 3.

## 3 Ground and wiring

The ground of `ccbridge` is drawn as follows since 580983c.

| Part | Drawn as |
|---|---|
| source strap of a power stripe | metal1, cut halfway between two contacts at the middle of every drain row between two source rows, so that each piece reaches one source row through one via stack |
| butted tie under the strap | cut at the same places, 0.4 um of source diffusion across each gap |
| drain rows | one set of metal6 rows for each switch, so that no row joins the drains of two switches |
| VSS pin of `ccbridge` | on the stack where the two ground runs of the controller meet the bridge's VSS column, so that the controller's ground joins the bridge's only at the pin |

`make ground` extracts both cells and runs `checks/ground.tcl` on each, which prints the wiring resistors and nodes of every net and the resistance from each power NMOS source to the VSS pin. The table gives the nets of ten or more resistors as built (`make ground` on 0ebc71d, 2026-12-21).

| Net | `bridge` resistors | nodes | `ccbridge` resistors | nodes |
|---|---|---|---|---|
| TX1 | 2074 | 71 | 1736 | 73 |
| VSS | 356 | 29 | 553 | 101 |
| TX2 | 287 | 35 | 309 | 36 |
| VDDC | | | 124 | 41 |
| VDDP1, VDDP2, each | 66 | 12 | 66 | 12 |
| NT1, NT2, each | 43 | 14 | 59 | 20 |
| VDRV | | | 21 | 7 |
| VCTRL1, VCTRL2 | | | 12, 11 | 10 |
| xctrl_ntb1, xctrl_ntb2 | | | 11, 10 | 8 |
| every net | 2935 | | 3188 | |

The resistance from the 12 inner NMOS stripes to the pin is 298 mohm to 300 mohm, and 367 mohm to 371 mohm from the 4 outer ones, whose source strap is half as wide, in `ccbridge`. Most of it is the 400 um of the 11.7 um metal7 column. The ground bounce of the project's finding 24 stays down: `benches/study/jitter.sh` holds both loop filters at the predicted lock voltage for 12 cycles of the `settle` decks of the sign-off run and prints the spread of NT1's and NT2's falls against the clock from the third cycle on, 0.03 ns to 0.09 ns at six points (`benches/study/jitter.tab`), where the controller's ground shared with the gate buffers had given 13 ns.

The extraction keeps every device terminal as a node of its own, and in these netlists the wiring capacitors of a net sit on at most four of its nodes (those of VSS on its pin). It reduces the rest of the wiring onto the kept nodes, and where many paths join the same kept nodes it leaves nearly every pair of them linked. Each power NMOS stripe keeps one source and one bulk node, and every stripe reaches all 25 source rows, so the 28 such nodes of the bridge are joined by 356 resistors, where 378 would join every pair. In the controller Magic draws the substrate as one node that the tie under the rail joins at every 4 um, and the well likewise on the supply rail, so VSS and VDDC keep about three resistors a node there.

What the netlist costs follows from the sparse factorization that ngspice repeats at every iteration, and so from how many nodes the nets keep and how densely the devices, the wiring capacitors and the reduced wiring join them, not from the count of resistors as such: merging the drains removes 2045 of the 3188 resistors and saves about as much as merging the 553 of VSS. A profile of a 3-cycle run of that deck (`perf record` on ngspice, by hand on 2026-12-21) had about 30 % of its samples in the one inner loop that subtracts a scaled row in the sparse factorization, and about 20 % in the PSP model. `benches/study/net_rank.sh` reruns the `settle` deck of the sign-off run at tt, 3.3 V, k 0.12 for 12 cycles with one group of nets merged at a time in a copy of the netlist text, every variant of a round at once, each pinned to a core of its own. The merged netlists are studies and are never signed off. The table gives the run made right after the 8-core `.ci/run` of 7122832, from its deck, on cores 1 to 7 with the machine otherwise idle (`benches/study/net_rank.tab`). Seconds are those of the 12 cycles, the median of three rounds.

| Merged | Wiring resistors removed | Rounds 1 to 3 | Median | Against none |
|---|---|---|---|---|
| none | 0 | 110.0, 122.7, 109.4 | 110.0 | |
| VSS | 553 | 89.3, 93.6, 88.9 | 89.3 | -19 % |
| TX1 and TX2 | 2045 | 90.3, 90.4, 94.3 | 90.4 | -18 % |
| the controller's inner nets | 166 | 97.7, 94.1, 95.0 | 95.0 | -14 % |
| NT1 and NT2 | 118 | 97.0, 109.4, 97.2 | 97.2 | -12 % |
| VDDC, VDDP1, VDDP2, VDRV | 277 | 101.1, 103.4, 100.3 | 101.1 | -8 % |
| every net | 3188 | 61.0, 57.9, 52.8 | 57.9 | -47 % |

The rounds of one variant lie within 15 % of each other, and VSS and the drains, 1 % apart, are not told apart by them. The ground and the drains cost most, the controller's inner nets and the NMOS gate nets next. Merging every net saves 47 %, so the wiring is about half of each time point's cost, as the fourth review found; with every net merged the deck still took 4.8 s per cycle, seven runs at once on this machine, and 4.2 s alone (section 6).

Three ways of drawing the ground closer to a tree were tried, each extracted with `signoff extract` and ranked the same way where it was kept long enough.

| Drawing | VSS resistors and nodes, `ccbridge` | Outcome |
|---|---|---|
| the tree ground above, 580983c | 553 on 101 | kept; the ranking of the fourth review (VSS -25 %, the controller's inner nets -12 %, the supplies -6 %, the drains -5 %, every net -49 %) and the one above |
| the controller's substrate and well ties on metal1 lines of their own outside the row, each joined to its rail at one place | 522 on 100; VDDC 92 on 41 against 124 | every `uic` run at 3.3 V (`settle`, `maxdelay`) stopped at its first step: the well, joined to VDDC at one end through 400 um of metal1, lagged the supply step, and the same netlist ran once the well was joined to VDDC by 0.1 ohm in its text. A well tied at one place 400 um away is also a poor tie against latch-up, so the drawing was not kept |
| the VSS source rows of MN1 and MN2 apart, each joined to the column over its own half | 1279 on 124; the bridge alone 378 on 28, every pair joined | worse, not kept |

The bridge's part of VSS is a mesh by need. A tree would have each stripe's source reach the ground at one place, so the stripe's current would run along up to 200 um of its 1.4 um metal1 strap, against at most 8 um to the nearest of the 25 source rows today. The rows stay, and the 28 source and bulk nodes keep nearly every pair joined. The ground keeps 5.5 resistors a node against the two that the sign-off budget issue asked for.

The two halves of the bridge are drawn as mirror images, yet their drains do not extract alike. Three drawings of the drain rows gave the following, each extracted with `signoff extract`. Two extractions of one drawing gave the same counts, though Magic named the nodes in another order each time (section 6).

| Drain rows | `bridge` TX1, TX2 | `ccbridge` TX1, TX2 |
|---|---|---|
| one set for each switch, the column over the nearer half of each (580983c, kept) | 2074, 287 | 1736, 309 |
| the same, the column joined only over the last 3 um of each row | 1625, 1635 | 1762, 1740 |
| one set across both switches of a drain | 1875, 1047 | 490, 1088 |

The high count falls on either side from one drawing to the next, so it comes from how the extraction reduces a mesh, which a mirrored drawing does not steer, and not from a difference between the halves.

The second drawing keeps the halves within 1.3 % of each other in both cells, but not as a tree: it keeps 3502 drain resistors in `ccbridge` against 2045, and its drain nodes 69 and 73 against 73 and 36. It was drawn again on 2026-12-21 (the via6 of each drain row cut to the 3 um at the row's end, in a copy of 7122832), extracted with `make ground`, which gave the counts of the table, and its `ccbridge` put in place of the extracted one in the `settle` decks of the 8-core run of 7122832, each run pinned to a core of its own beside the 2-core `.ci/run`:

| `settle` deck | Kept drawing | Drains alike |
|---|---|---|
| tt, 3.3 V, k 0.12, 12 cycles, two rounds | 109.4 s, 118.0 s | 129.9 s, 130.8 s |
| tt, 3.3 V, k 0.12, 40 cycles: vds_on_pct, efficiency | -14.36 %, 94.28 % | -14.37 %, 94.25 % |
| ss_hot, 3.3 V, k 0.12, 40 cycles: vds_on_pct, efficiency | -11.01 %, 93.17 % | -10.96 %, 93.14 % |
| ss_hot, 2.5 V, k 0.05, 40 cycles: vds_on_pct, efficiency | 1.7 %, 86.95 % | 16.0 %, 86.91 % |

The kept drawing's figures are those of the 8-core run. The drawing that extracts alike costs 15 % more per cycle, against the sign-off budget issue's aim of a cheaper cycle, and loses 0.03 point of efficiency. At ss_hot, 2.5 V, k 0.05, where the loop has not settled after 40 cycles and a fine run of the kept drawing read 23.9 % (section 5), it reads past the limit of 10 %. It is not kept, and `miss:drains_alike` stays. Merging both drains saved 18 % in the ranking above, next to VSS, so the drains' wiring is worth drawing with fewer kept nodes rather than alike.

## 4 What set the bridge's cost

Three choices of the layout brought the cost under the 4 s per cycle of the plan. They were each measured on the full bridge of the first landing.

| Layout | Extraction | Wiring resistors | Wiring capacitance |
|---|---|---|---|
| straps stacked from Metal1 to Metal5 along every stripe | 598 s | 1135 | 12.1 pF |
| Metal1 straps, stacked vias only under the top metal rows, contacts along the whole stripe | 984 s | 3884 | 3.5 pF |
| the same with one contact every 1 um | 87 s | 6694 | 3.07 pF |
| the same with one contact every 4 um (as built) | 26 s to 30 s | 999 | 3.07 pF |

The stacked straps coupled each drain to its neighbouring sources in five metals, which added about 5.8 pF to each drain node against about 9.7 pF of device capacitance. With contacts every 1 um, Magic's resistance extraction built a mesh of 5905 resistors in the substrate of the NMOS arrays. Three cycles on that netlist took 44 s, against 12.5 s with the substrate mesh removed by hand, so the mesh alone tripled the cost. One contact every 4 um adds well under 0.1 ohm to a switch of about 1 ohm.

## 5 Print step and tolerance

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

### Charge tolerance

The closed-loop benches run at ngspice's default charge tolerance of 1e-14 C, but `start` at ff_cold, which keeps 1e-15 C. At the default tolerance `start` stopped on a timestep too small at ff_cold, 3.3 V, k 0.05 (2.20 us) and k 0.3 (0.71 us) in a whole sign-off run of 2026-12-21 on this layout, and every other point of every closed-loop bench ran to its end in that run.

ngspice named the node `xdut.vss__label6xt33` in each such stop, the VSS terminal of the long NMOS of the clock's first delay inverter, which the fourth review took for the cause (finding 34). It is not. That terminal is the first node of the extracted netlist, and ngspice names the first node of its list that fails the convergence test. The following runs were made by hand on 2026-12-21 on copies of the sign-off decks: `start` at ff_cold, 3.3 V, k 0.3 for 20 cycles from reset, and `maxdelay` at tt, 3.3 V on the netlist of the ties' drawing of section 3, which stops at its first step. With that device written last in the netlist text, the `maxdelay` stop named the first terminal of the new first device. With the device's drain and source written the other way round, both decks named the other terminal. With the device replaced by a resistor (`maxdelay`), or its terminal joined to the pin by 0.5 ohm alone (`start`), they still named the node.

Three attempts were made to run `start` at ff_cold at the default tolerance.

| Attempt | Outcome |
|---|---|
| the ground of that inverter drawn another way: its leaf mirrored, so that the extraction writes the device's terminals the other way round | k 0.05 ran 20 cycles, k 0.3 stopped at 0.56 us |
| the controller's substrate and well ties on lines of their own (section 3) | k 0.05 ran, k 0.3 stopped at 1.90 us, and every `uic` run at 3.3 V stopped at its first step |
| solver settings in the deck text, on the sign-off netlist or on one with that terminal's wiring cut to a single resistor: itl4 of 30 and 100, gmin of 1e-10, trtol of 3, maxord of 1, abstol of 1e-11, vntol of 1e-5, reltol of 7e-4 and 5e-4, chgtol of 5e-15 and 3e-15 | reltol of 5e-4 ran k 0.3 at 1.53 times the cost of `start` at tt, and maxord of 1 at about 3 times; every other setting stopped between 0.56 us and 2.5 us |

So the stop is a convergence failure of the whole circuit at the cold corner, which neither the ground's drawing nor the name that ngspice gives decides. Joining the controller's well or its substrate node to its pin by 0.1 ohm in the netlist text, which ran the `uic` runs of section 3, did not run it either (stops at 0.71 us and 1.52 us). `start` at ff_cold therefore keeps 1e-15 C at both supplies. At 2.5 V, k 0.05 it ran at the default tolerance by hand and in the 8-core run of 7122832, which tried it there, but it stopped at 1.89 us in the 2-core run of the same commit, whose extraction named the wiring nodes in another order (section 6). The tight tolerance costs 1.38 times the default over the first 20 cycles of `start` at tt (272.3 s against 196.8 s, each alone on one core, runs by hand of the sign-off deck on 2026-12-21).

### Loop filter on one ground point

Every stop seen after the controller repair named a node of the C_F array, and the fifth review took the array for the cause (design review, finding 42): its unit plates were joined by milliohm resistors, reached VCTRL1 through 47 ohm to 114 ohm, and had their bottom plates on four pieces of the VSS wiring. Since c912ed4 each half's filter is one line of units under the controller row. Its Metal5 bottom plates drop through a Via4 array at the line's last unit to a Metal4 strap, which meets the VSS rail at one place 4 um from its VCDL's control pin, and its TopMetal1 top plates drop onto a Metal5 island from which a 2 um Metal4 riser runs to the VCTRL track beside the port. `signoff extract` of both drawings gives the following (the counts do not depend on the node order).

| Item | Before (59edfb0) | One line a half (c912ed4) |
|---|---|---|
| VCTRL1, VCTRL2 wiring resistors and nodes | 11 on 10 each | 24 on 22, 23 on 22 |
| top-plate nodes of an array | 5, joined by 2.7 mohm to 5.6 mohm | 17, a chain of 11.7 mohm links |
| VCTRL port to the top plates | 30.2 ohm, 30.6 ohm | 4.4 ohm to 4.6 ohm, 3.4 ohm to 3.5 ohm |
| bottom-plate nodes of an array | 17, in 12 pieces | 1 |
| VSS nodes that the bottom plates meet | 4 an array, through 29 resistors | 1 an array, through one of 3.71 ohm and 2.08 ohm |
| VSS pin to the bottom plates | 54.3 ohm to 54.8 ohm | 18.6 ohm, 15.8 ohm |
| VSS wiring resistors and nodes | 626 on 126 | 529 on 86 |

The top plates do not extract as one node. Magic's resistance extraction merges the device terminals of a tile only where they line up across the direction in which it computes the tile's current, which the Metal5 line gives and the TopMetal1 sheet does not without a sheet about 211 um wider than the line.

`benches/study/cold_tolerance.sh` reruns the ff_cold points of `settle` and `start` from one `signoff sim` of each with every charge tolerance option taken out, each run pinned to a core of its own, and names the extraction by a hash of its netlist (`benches/study/cold_tolerance.tab`). The same points were run by hand on two more extractions of the new drawing and on the old drawing at both tolerances (2026-12-22, five runs at once on this host). Every `settle` point ran to its end at the default tolerance on every extraction, within 0.3 point of vds_on_pct and 0.01 point of efficiency of the old drawing (for example -22.61 % against -22.38 % and 91.353 % against 91.35 % at 2.5 V, k 0.05). `start` at 2.5 V, k 0.05 and at 3.3 V, k 0.05 ran on all three extractions, but each extraction stopped at one or two of the 3.3 V points k 0.12 and k 0.3 (k 0.12 at 1.293 us and 4.129 us, k 0.3 at 0.706 us and 0.558 us), as the old drawing did at k 0.05 and k 0.3. At 1e-15 C every `start` point ran on the new drawing, locking after 21 to 31 cycles at -16.8 % to -22.9 %, at about 1.4 times the CPU time of the default (245 s against 168 s to 178 s).

The node that each stop names is the first terminal of the first device line of the extracted netlist, a cap_cmim unit in both drawings, as with the ground node above. The stopped decks were run again with every node saved: in three of the four stops TX1 falls through ground to -0.36 V to -0.48 V while NT1 sits near -0.1 V, a drain swinging below ground with both NMOS off before lock, and the fourth stops at NT2's falling edge. So the stop lies in the power stage's transition during the start from reset, not in the filter. Two more drawings of the filter were tried, each extracted twice; neither ran every `start` point.

| Attempt | Extraction | `start` at the default tolerance |
|---|---|---|
| one line a half, bottom plates one node on one VSS point (c912ed4, kept) | as in the table above | stops at 3.3 V, k 0.12 or k 0.3 on each of three extractions |
| the same with the plates' terminals swapped, VCTRL on the Metal5 plates and VSS on TopMetal1 | one VCTRL node an array, 8 resistors on 8 and 7 nodes | stopped at 2.5 V, k 0.05 (3.399 us), 3.3 V, k 0.12 (1.145 us) and k 0.3 (0.706 us and 0.853 us); every `settle` point ran |
| the kept line with a 2 um Metal4 strap over the whole VCTRL track, a Via3 at every pin | VCTRL pin to the pump and VCDL nodes at most 41.8 ohm against 61.9 ohm | stopped at 3.3 V, k 0.12 (3.980 us and 0.850 us) and k 0.3 (0.706 us twice) |

On study netlists of the kept drawing, `start` at 3.3 V, k 0.12 ran with the VCTRL nets merged, with each array's top plates joined into one node, and with every net merged, and stopped with VSS or the controller's inner nets merged; at k 0.3 only the netlist with every net merged ran. `start` at ff_cold therefore keeps 1e-15 C at both supplies.

`settle` had carried the same clause since 948ba6a, but it never took effect: the deck sets `ptemp` with `alterparam` and then calls `reset`, which reloads the circuit with the default options. On the old drawing the decks with and without the clause gave the same figures to ten digits, and with the option moved after `reset` they changed (2.5 V, k 0.05: -22.67 % against -22.38 %, 127 s against 90 s). Every `settle` run since 948ba6a, the faulted run of `vcdl_stage_dropped` in the `.ci/run` of 948ba6a among them, therefore ran at the default tolerance. The clause was taken out in 1de242b. The faulted run of `vcdl_stage_dropped`, which turns on hard in every cycle, then stopped at 4.21 us at ff_cold, 2.5 V, k 0.3 at the default tolerance on the new drawing (`signoff sim` of the patched tree, 2026-12-22), and the same deck with 1e-15 C set after the `reset` ran and read 99.64 % (117 s of CPU). `settle` therefore sets 1e-15 C at ff_cold after its `reset`, so that the option takes effect, and every `settle` run at ff_cold costs about 1.4 times the default.

### Window latch at the operating point

The window latch of the controller has no reset. With both gates low in reset, the operating point of `start` finds its two NOR outputs balanced at 1.61 V (3.3 V supply), and the latch resolves in the first nanosecond after the first clock edge. On one extraction in eight of b4902fc that resolution stopped `start` at tt, 3.3 V, k 0.05 and k 0.12 on a timestep too small at 0.609 ns, the stop of the 2-core `.ci/run` of b4902fc, and on 2 of 272 study netlists with their lines shuffled. Since the latch's first state does not matter to the loop, `start` holds it at the operating point in the state that NT1's first rise sets (`benches/latch.inc`), and stops if the hold did not take. With the hold none of the 48 runs of 20 cycles (eight extractions, six points) and none of the 272 shuffled netlists stopped, at the cost of the bench without it, and at tt, 3.3 V, k 0.12 `start` locked in the same cycle (31) with vds_on_pct -15.27 % against -15.36 %. The hold does not run `start` at ff_cold at the default tolerance: 6 of 8 extractions stopped there with or without it, after the release of the reset. These runs were made by hand on copies of the sign-off decks on 2026-12-22.

### Fine runs

`benches/study/solver_check.sh` ran the decks of the sign-off run of 0ebc71d as signed off, as a fine run (T/2000, T/1000 for `start`, and a charge tolerance of 1e-16 C), with trtol of 20 and with the trapezoidal rule, at five points (`benches/study/solver_check.tab`). At the settled point, tt, 3.3 V, k 0.12, `settle` lies within 0.005 point of efficiency, 0.001 point of shoot-through and 0.36 point of vds_on_pct of the fine run, and `start` locks in the same cycle with its drain 0.48 point apart, inside the bounds of 0.1 and 1 point. `loopstep` reads f_u 6 % above the fine run. Where the loop has not settled, the drain moves further. At ss_hot, 2.5 V, k 0.05, where it still falls after 40 cycles (design review, section 10), `settle` reads 2.6 % against 23.9 % in the fine run, so the zvs_2v5 row holds there at the bench's setting only. At ff_cold, 3.3 V, k 0.3, in the limit cycle, it reads 7.2 % against 4.6 %. Efficiency stays within 0.06 point of the fine run at every point. trtol of 20 stopped on a timestep too small at three of the five points, and the trapezoidal rule at two, where it also moved f_u by 35 % at tt, so neither is taken.

## 6 Runs in CI

`bridge_open` runs at 18 points of 12 cycles from the tank preset and `maxdelay` at 6 points of 6 cycles. The closed-loop benches share their runs between rows: `start` runs 12 points of 60 cycles from reset (lock and zvs_reset at 3.3 V and three couplings, lock_2v5 at 2.5 V and k 0.05), `settle` 24 points of 40 cycles (both supplies at k 0.05, 0.09, 0.12 and 0.3) and `loopstep` one point of 16 cycles. `settle` starts at the predicted lock voltage and needs 40 cycles at the corner of least loop gain (design review, section 10). The planted faults add one rebuild, extraction and run each, and run after the spec rows. `make test` runs the tests and the tank check beside `signoff run`.

`.ci/run` ran on clean clones with an empty HOME on 2026-12-21: of 0ebc71d on the machine's 8 cores, and of 7122832, which ran `start` at ff_cold, 2.5 V at the default tolerance as well (since set back to 1e-15 C, section 5), on the 8 cores and then pinned to two of them (`taskset -c 0,1` with `JOBS=2`), the second with studies on the other six cores during its first half hour (`cost_loop.sh`, the drain drawing of section 3 and the merged netlist of section 3 alone, one run a core). Each ended green with SIGNOFF OPEN. A 2-core run of 0ebc71d was also made, but its log was lost when the machine restarted before it was read, and it is not counted. The 8-core run of 580983c, at a charge tolerance of 1e-15 C at every point, is given beside them.

| Part, as `signoff` reports it | 580983c, 8 cores | 0ebc71d, 8 cores | 7122832, 8 cores | 7122832, 2 cores |
|---|---|---|---|---|
| DRC, LVS and extraction of both cells | 39 s, 12 s and 32 s | 61 s, 14 s and 43 s | 77 s, 18 s and 51 s | 194 s, 30 s and 148 s |
| spec rows, every bench and point | 37.5 minutes | 34.1 minutes | 40.5 minutes | 132.8 minutes |
| faults, five entries | 11.5 minutes | 10.2 minutes | 13.2 minutes | 11.7 minutes |
| whole `.ci/run`, with the build, the tests and the tank check | 50.4 minutes | 44.5 minutes, 267 core-minutes | 53.9 minutes, 294 core-minutes | 144.7 minutes, 282 core-minutes |

The runs of 7122832 were made after the machine had restarted, on a host whose processor reads 2.0 GHz, and every part of its 8-core run took longer than the same part of 0ebc71d, the DRC of the unchanged layout 1.26 times, so times compare within a column and not across the restart. Where the loop dithers the figures moved as well, and they moved between the two runs of 7122832 on the same host: `loopstep` at tt, 3.3 V, k 0.12 read f_u = 1864 kHz on 0ebc71d, and 1608 kHz and 1739 kHz in the two runs of 7122832. Magic names the wiring nodes of a net in another order from one extraction to the next. The netlists of the two runs of 7122832 hold the same resistor and capacitor values and the same counts on every net, but 3180 of their 5326 lines differ, with other device terminals on each node name. ngspice orders its matrix by the netlist, so where the loop has not settled the run follows that order, and `start` at ff_cold, 2.5 V, k 0.05 ran at the default tolerance in one run and stopped in the other. Two runs of one netlist gave the same figures to the last digit (section 3). The settled points of the three runs agree within 0.55 point of vds_on_pct and 0.05 point of efficiency, and no row changed its verdict. The design review, section 10, compares every point.

In the 8-core run of 7122832 the runs of the spec stage took 285 minutes of wall time together, eight at a time: the 12 `start` runs 137 minutes (9.2 to 16.3 minutes each, the three longest those at ff_cold, 3.3 V and 1e-15 C), the 24 `settle` runs 130 minutes (4.5 to 6.1 minutes each), and `bridge_open`, `maxdelay` and `loopstep` 18 minutes. In the run of 0ebc71d the same runs took 245 minutes (`start` 117, `settle` 113). The default tolerance at ff_cold, 2.5 V took that `start` run from 11 minutes on 0ebc71d to 10.1 minutes on the slower host, but the lock_2v5 runs start last and still end the spec stage. The fault stage is the chain of `lock_flipflop`: its rebuild and extraction, then a 60-cycle `start` at tt.

`.ci/run` of 273cf59, which sets `start` at ff_cold, 2.5 V back to 1e-15 C, ran once more on a clean clone with an empty HOME on the 8 cores of the slower host on 2026-12-21. It ended green with SIGNOFF OPEN in 50.3 minutes and 289 core-minutes (DRC, LVS and extraction 82 s, 18 s and 61 s, spec rows 38.5 minutes, faults 11.5 minutes). That `start` run took 13.0 minutes against 10.1 minutes at the default tolerance in the run of 7122832, and read 98.4 %. `loopstep` read f_u = 1734 kHz, and `lock_flipflop` was caught at 12.5 %.

The `.ci/run` of c0d68e1, which differs from 0ad607e in its documents only, ran the spec stage alike (36.2 minutes, no row changed its verdict), but the faulted run of `vcdl_stage_dropped`, which turns on hard in every cycle at ff_cold, 2.5 V, k 0.3, stopped at 5.24 us on a timestep too small at a wiring node of VCTRL1 at the default charge tolerance, so the fault check failed and the run ended red (SIGNOFF FAIL). The extraction named the nodes in another order than in the run of 0ad607e, which had run the same deck. 948ba6a then gave `settle` at ff_cold the clause of 1e-15 C that `start` has, but that clause never took effect (section 5).

`.ci/run` of 0ad607e, the controller repair's part 1 (`doc/controller.md` section 9: each pump mirrors its VCDL, C_F of 17 squares a half against 8, the loop settled at every point), ran on a clean clone with an empty HOME on the 8 cores of the same host on 2026-12-21, with nothing else running. It ended green with SIGNOFF OPEN in 45.7 minutes and 285 core-minutes, the CPU time of the whole machine over the run from `/proc/stat` (DRC, LVS and extraction 74 s, 19 s and 51 s, spec rows 36.7 minutes, faults 8.8 minutes, 397 tests). `settle` still runs 40 cycles and `start` 60, and `start` at ff_cold keeps 1e-15 C. `loopstep` read f_u = 573 kHz against 592 kHz predicted. No 2-core run of it was made.

The 8-core run misses the 35 minutes that the sign-off budget issue set, by 9.5 minutes on 0ebc71d and by 18.9 and 15.3 minutes for 7122832 and 273cf59 on the slower host, and the 2-core run took 144.7 minutes, past CI's hard limit of 120 minutes by 24.7 and the specification's 60 by 84.7. Both misses stand as `miss:` rows in `signoff/pending`. Two cores ran each closed-loop run about as fast as one core alone (`start` at ff_cold, 3.3 V, k 0.05 in 858 s against 887 s alone in `cost_loop.sh` below), so the 2-core run is the sum of its runs split in two, with the fault stage after it.

`benches/study/cost_loop.sh` takes the deck of each closed-loop bench at the point where it took longest in the 8-core run and runs it again alone, pinned to one core, against the goal of 5 s per simulated cycle of architecture sections 5.3 and 7 (`benches/study/cost_loop.tab`, which holds the run on 7122832; its version in 7122832 holds the one on 0ebc71d). Each ran on core 2 beside a 2-core `.ci/run` of the same commit.

| Bench | Costliest point, 0ebc71d | Seconds a cycle, earlier host | Costliest point, 7122832 | Seconds a cycle, slower host |
|---|---|---|---|---|
| `start`, 60 cycles | ff_cold, 3.3 V, k 0.05, at 1e-15 C | 11.3 (678.4 s, 52214 time points) | the same | 14.8 (886.6 s, 51888 time points) |
| `settle`, 40 cycles | ff_cold, 3.3 V, k 0.05 | 7.7 (307.9 s, 19578) | tt, 3.3 V, k 0.05 | 8.3 (333.5 s, 18999) |
| `loopstep`, 16 cycles | tt, 3.3 V, k 0.12 | 7.6 (121.1 s, 7744) | the same | 8.4 (134.4 s, 7769) |

Each rerun printed the figures of its sign-off run. None of the three reaches 5 s per cycle on either host, and `start` at ff_cold, which keeps the tight tolerance, takes 870 time points a cycle against 475 to 490 for `settle`. The slower host took 1.31 times as long for the same `start` deck and 1.11 times for `loopstep`. The goal stands as `miss:cost_per_cycle`.

The following attempts were made to bring the time down. Each is recorded in the section named.

| Attempt | Outcome |
|---|---|
| the ground drawn as a tree, 580983c (section 3) | per cycle about 1.6 times cheaper at the same solver setting |
| trtol raised from 7 to 20 (section 5) | stopped on a timestep too small at three of five points |
| the trapezoidal rule (section 5) | 30 % cheaper for `settle` at tt, but stopped at two of five points and moved f_u by 35 %; a lever once the controller repair has settled the loop |
| the default charge tolerance (section 5) | `settle` 20 % cheaper in the whole run; `start` at ff_cold still needs 1e-15 C |
| the controller's ties on lines of their own (section 3) | VSS 522 and VDDC 92 resistors against 553 and 124, but `uic` runs at 3.3 V stopped; not kept |
| the drains drawn to extract alike (section 3) | one of three drawings keeps them within 1.3 %, but costs 15 % more per cycle; not kept |
| the tests and the tank check beside `signoff run` | the 2 minutes of the tests off the run's length |

What is left is the count of kept nodes that the devices and the wiring capacitors join, which section 3 ranks, and the windows. With every wiring node merged the `settle` deck at tt still cost 4.8 s per cycle in the ranking of section 3 (57.9 s for 12 cycles, seven runs at once on the slower host) and 4.2 s alone (50.7 s, pinned to a core of its own beside the 2-core `.ci/run`, against 103.9 s for the netlist as extracted), the floor that the devices set, which leaves little room under the goal of 5 s. The levers left are drains drawn to keep fewer nodes (merged, they saved 18 % in that ranking), the trapezoidal rule once the loop has settled, and the windows of the controller repair: a 20-cycle `settle` and a 40-cycle `start` take about 95 of the 230 core-minutes of closed-loop runs of 0ebc71d away, and about 110 of the 267 of 7122832.

## 7 Studies outside CI

| Study | Runs | Cycles a run | Wall time on 8 cores |
|---|---|---|---|
| deadtime scan (`benches/study/dead_scan.tcl`), 12 points | 348 | 12 | 28 minutes, 6 of them for three `signoff sim` extractions |
| preset against runs from rest (`benches/study/preset_check.sh`), 6 points | 6 | 100 | about 8 minutes |
| print step check, one pass of 5 steps | 60 | 12 | about 15 minutes |
| maxdelay print step (`benches/study/maxdelay_step.sh`), 4 points | 16 | 6 | about 12 minutes, 8 of them for four `signoff sim` extractions |
| cost per cycle (`benches/study/cost_check.sh`), 3 rounds | 15 | 6 to 12 | about 10 minutes, one run at a time |
| closed-loop print step (`benches/study/loop_step.sh`), 3 benches at one point | 6 | 16 to 60 | about 50 minutes, beside a whole sign-off run |
| cost per cycle alone (`benches/study/cost_loop.sh`), the costliest point of 3 benches | 3 | 16 to 60 | about 18 minutes on one core, 23 on the slower host |
| ranking of the nets (`benches/study/net_rank.sh`), 7 variants, 3 rounds | 21 | 12 | about 6 minutes on 7 cores, after the 8-core `.ci/run` of 7122832 |
| solver settings and fine runs (`benches/study/solver_check.sh`), 5 points | 20 | 16 to 60 | about 30 minutes on 5 cores, beside the 2-core `.ci/run` of 0ebc71d |
| gate jitter at a held VCTRL (`benches/study/jitter.sh`), 6 points | 6 | 12 | about 5 minutes on 5 cores |
| the drains drawn alike against the kept drawing (section 3), by hand | 7 | 12 and 40 | about 10 minutes on 5 cores, with a build and `make ground`, beside the 2-core `.ci/run` |

## 8 Whole runs in reference cycles

The budget is counted in reference cycles (architecture section 7): the CPU time of the work over the per-cycle CPU time of the reference deck, the 40-cycle `settle` of 59edfb0 at tt, 3.3 V, k 0.12, run alone on one core of the same host. The deck is the one that the workplace's `reference-deck` tool builds once on a host from a checkout of 59edfb0 and times pinned to core 0. It was timed on the otherwise idle host just before and just after each whole run, and the mean of the two is used. The CPU time of a whole run is the busy time of all cores from `/proc/stat` between its start and its end, on a host that ran nothing else, and `/usr/bin/time` on `.ci/run` gave the same within 0.3 %. The reference deck printed -15.287 % and 94.362 % in every timing, the figures of its sign-off run.

The table gives the whole `.ci/run` of 605e8c5 on clean clones with an empty HOME on 2026-12-23, on the 8 cores of the host and pinned to two of them (`taskset -c 0,1` with `JOBS=2`), beside that of d3904fd of 2026-12-22 on the host of the previous session. Every run ended green with exit 0 and SIGNOFF OPEN. 605e8c5 carries the controller with the 2 um sense PMOS and the DN of 2 I_T (`doc/controller.md` section 9.6) and the row zvs_2v5_k07.

| Run | 605e8c5, 8 cores | 605e8c5, 2 cores | d3904fd, 8 cores | d3904fd, 2 cores |
|---|---|---|---|---|
| reference deck before and after, CPU for 40 cycles | 105.2 s, 98.4 s | 98.6 s, 93.8 s | 89.1 s, 91.2 s | 91.2 s, 89.4 s |
| drift over the run | -6.5 % | -4.9 % | +2.4 % | -2.0 % |
| seconds per reference cycle, mean | 2.545 | 2.405 | 2.254 | 2.258 |
| DRC, LVS and extraction of both cells | 20 s, 7 s and 22 s | 29 s, 10 s and 47 s | 18 s, 5 s and 17 s | 48 s, 8 s and 38 s |
| spec rows, every bench and point | 15.4 minutes | 53.4 minutes | 12.2 minutes | 43.9 minutes |
| faults, six entries | 3.8 minutes | 5.9 minutes | 3.6 minutes | 5.2 minutes |
| whole `.ci/run` | 19.3 minutes | 59.4 minutes | 15.9 minutes | 49.2 minutes |
| CPU | 112.5 core-minutes | 115.0 core-minutes | 96.5 core-minutes | 96.0 core-minutes |
| reference cycles | 2,653 | 2,870 | 2,570 | 2,551 |

The reference deck drifted by 5 % to 7 % over each run of 605e8c5, against 2 % for d3904fd, so the two counts of 605e8c5 differ by 8 % where those of d3904fd agreed within 1 %. The row zvs_2v5_k07 adds about 250 reference cycles, three runs of 60 cycles at T/600, and the faults stage now runs `start` for the lock flip-flop at ss_hot.

The reference cycles of each bench come from the 8-core run of 605e8c5, as the sum over its runs of the time from the deck's writing to its log's last line, eight runs at a time. Runs of one deck started eight at a time cost about 13 % more each than one alone (architecture section 7), which this count keeps.

| Bench | Runs | Cycles a run | Seconds | Reference cycles | Per simulated cycle |
|---|---|---|---|---|---|
| `start` | 12 | 60 | 2539 | 998 | 1.39 |
| `settle`, ff_cold at 1e-15 C | 8 | 40 | 1081 | 425 | 1.33 |
| `settle`, tt and ss_hot | 16 | 40 | 1434 | 563 | 0.88 |
| `settle` of zvs_2v5_k07, T/600 | 3 | 60 | 639 | 251 | 1.39 |
| `bridge_open` | 18 | 12 | 212 | 83 | 0.38 |
| `maxdelay` | 6 | 6 | 75 | 29 | 0.81 |
| `loopstep` | 1 | 16 | 40 | 16 | 1.00 |
| build, tests, tank check, DRC, LVS, extraction, faults and prediction | | | | 288 | |

### Against the limits

The slowest host seen ran the same 40-cycle `settle` deck at about 8.3 s a cycle (architecture section 7, measured beside other work there, so the figure leans slow), so a reference cycle is taken at 8.3 s there, 3.26 and 3.45 times this host's in the two runs of 605e8c5.

| Limit | This host, 605e8c5 | Slowest host seen, scaled | Outcome |
|---|---|---|---|
| the specification's 60 minutes on 8 cores | 19.3 minutes | about 63 minutes | missed by about 3 minutes |
| the machine's 120 minutes on 2 cores | 59.4 minutes | about 205 minutes | missed by about 85 minutes |

The DRC scaled 2.96 times between the hosts of the fifth review and the slowest one while the reference deck scaled about 2.6 times, so the parts of the run that are not simulation scale somewhat worse than the count, and the scaled figures are estimates with an error of a few percent either way. Both rows stay in `signoff/pending`.

The 2-core limit on the slowest host allows about 1,600 reference cycles (architecture section 7), about 1,050 to 1,270 fewer than the runs of 605e8c5. The finished stage adds the mismatch bench, 30 `settle` runs at the tt reference point, about 1,200 reference cycles at today's window of 40 cycles and 600 at 20, and the sensor and `txstage`, about 100. With the windows of the controller repair's part 2, a 40-cycle `start` (about 330 fewer) and a 20-cycle `settle` (about 500 fewer), it is still about 900 past the 2-core limit.

### Cost per simulated cycle

`benches/study/cost_loop.sh` ran the costliest deck of each closed-loop bench of the 8-core run again alone on core 0 of the idle host, with the reference deck timed just before and after (`benches/study/cost_loop.tab`). The goal of 5 s per simulated cycle of architecture section 5.3 was set in seconds on one host. Held on the slowest host seen, it is 0.60 reference cycles per simulated cycle.

| Bench | Costliest point | Seconds a cycle | Reference cycles a cycle |
|---|---|---|---|
| `start`, 60 cycles | ff_cold, 3.3 V, k 0.05, at 1e-15 C | 4.08 (244.7 s, 53602 time points) | 1.81 |
| `settle`, 40 cycles | ff_cold, 3.3 V, k 0.09, at 1e-15 C | 3.34 (133.5 s, 29925 time points) | 1.48 |
| `loopstep`, 16 cycles | tt, 3.3 V, k 0.12 | 2.30 (36.8 s, 7605 time points) | 1.02 |

The reference deck itself, a `settle` at tt, costs 1.0 by its definition, and the tight tolerance at ff_cold takes `settle` to about 1.5. No bench is near 0.60, and with every wiring node merged `settle` at tt still cost about half of what it costs as extracted (section 3), so the goal stands as `miss:cost_per_cycle`.
