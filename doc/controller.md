# swadt TX stage: DLL controller scheme

## 1 Scheme

Each NMOS gate is driven by one half of the controller. Half 1 turns MN1 on when the clock rises, after a non-overlap delay, and turns it off when its VCDL, started by the same rising edge, runs out. Its phase detector compares the fall of the other drain TX2, delayed by a compensation delay, with the rise of the other gate NT2, and pumps the difference into its loop filter. Half 2 is the mirror image on the inverted clock. CLK must have 50 % duty: at maximum VCDL delay the AND duty limiter keeps the NMOS gate duty below 0.5 by only 1.1 % of the period at worst (0.4887 at ff_cold, 3.3 V in the whole `signoff run` of 2026-12-23, section 9.6), so a clock with a longer high time breaks the duty row at maximum delay. The schematic is `benches/study/ctrl/ctrl.spice`, with its sizes in `benches/study/ctrl/ctrl_params.sp`. It was run as a study on the extracted bridge of the repaired sizing, before the leaves are drawn.

The signals of half 1 are given in the following table.

| Signal | Function |
|---|---|
| ckb | NAND of CLK and RSTN: the inverted clock, held high in reset |
| ckd1, ckd2 | ckb and ckd1 each through one inverter of L = 2 um: the non-overlap delays |
| xs | VCDL output: high from the clock's rise until the delay runs out, then low until the clock falls |
| NT1 | gate buffer output, NOT NAND3(CLK, ckd1, xs), on VDRV |
| a | sense inverter on TX2 with a weak long PMOS: rises a compensation delay after TX2 falls, falls at once when TX2 rises |
| w1 | window latch, set by NT1's rise and reset by NT2's rise; shared with half 2 as its complement w2 |
| UP | NAND2(a, w1), low to pump up: from a's rise to NT2's rise, never after NT2 has turned off |
| l | lock flip-flop, a dynamic node set by UP and reset while NT1 is on |
| DN | NOR3(NOT NT2, a, l): from NT2's rise to a's rise, unless UP came first in this cycle |
| VCTRL1 | loop filter C_F, discharged in reset |

UP ends on NT2's rise, through the window latch, and DN starts on the same rise, through one inverter, so the detector has no dead zone. A rising VCTRL lengthens the VCDL delay, which moves NT1's fall later and shortens the deadtime. In reset the loop filters are discharged, ckd1 is low and half 2's VCDL is held at its end, so both gates stay low. At VCTRL = 0 V the VCDL gives 27 ns to 50 ns, so each gate pulse is short and the deadtime is 26 ns to 49 ns, far oversized.

## 2 Devices

The controller holds 98 MOS devices, all sg13_hv, including both gate buffers. Its bias resistors are rppd and its capacitors cap_cmim, so no ideal element is left. The following table lists them as they stand now, after the repair of section 9, which took out the shared pump bias (an rppd of 230 um and three MOS) and gave each half's pump a mirror of its own VCDL's bias, and after the changes of section 9.6. Sections 3 to 8 describe the controller before that repair.

| Block | Devices | Sizes |
|---|---|---|
| clock chain | NAND2, two inverters | 2/2 um; 1/2 um at L = 2 um |
| reset inverter | inverter | 1/2 um |
| window latch | two NOR2 | 1/4 um |
| duty limiter, each half | NAND3 | 8/6 um |
| gate buffer, each half | inverter on VDRV | 40/100 um |
| VCDL, each half | rppd 250 um x 1 um into a 4/2 um NMOS diode; steal NMOS 4/1 um with 100 um rppd in its source; precharge PMOS 2/0.4 um, switch NMOS 2/0.45 um, starve mirror 1/2 um; cap_cmim 10 x 10 um; inverter 1/3 um at L = 1 um, inverter 1/2 um | 9 MOS |
| phase detector, each half | sense inverter 2/0.5 um at L 0.45/2 um, gate inverter 1/2 um, NAND2 2/2 um, lock set PMOS 1 um, reset NMOS 1 um, NOR3 1/6 um | 16 MOS |
| pump, each half | NMOS mirror 2/2 um and PMOS diode 2/2 um, biased from the half's own VCDL (section 9); UP source 2/2 um, UP switch 1/0.4 um, DN switch 1/0.45 um, DN source 2/2 um, reset NMOS 1/0.45 um; C_F 18 cap_cmim units of 216 fF (36.5 x 36.5 um in the study) | 7 MOS |

Widths are NMOS/PMOS. The clock chain and reset take 10 devices, the window latch 8 and each half 40.

The controller draws from VDDC, except for the two gate buffers, which draw from VDRV. The row controller_current is the VDDC current alone: the buffers' VDRV current lies outside it and is counted in the efficiency, with those of VDDP1, VDDP2 and VDDC (`benches/power.inc`).

## 3 Sizing rules

The study settles the following rules for swadt's loop and VCDL sizing. The characterised figures come from `benches/study/ctrl/vcdl.sp` and `blocks.sp`, run by `benches/study/ctrl/sweep.tcl`, and their table is `benches/study/ctrl/predict.tab`.

| Item | Rule | Reference design |
|---|---|---|
| VCDL stage count | one stage. It covers the lock delay at every corner and supply: at VCTRL = 0 V it gives 50.5 ns at ss_hot 2.5 V, below the least lock delay of about 65 ns, and at ff_cold 3.3 V it reaches 72.9 ns at 1.75 V, well below the pump's top of 2.88 V | 1 |
| VCDL stage size | the lock delay T/2 + t_no - t_swing - t_cp must fall where the stage's curve is steep enough to move and flat enough for g below 1, with VCTRL inside the pump range with margin at every corner and supply | lock at 1.02 V to 1.72 V against a pump range of 0.31 V to 0.46 V up to 2.10 V to 2.88 V |
| pump current | a 1:4 mirror of the rppd bias, so it follows the supply | 5.2 uA (ss_hot 2.5 V) to 11.5 uA (ff_cold 3.3 V) |
| C_F | C_F = K_VCDL I_cp / g, g = 2 pi / fu_ratio at tt and vdd_max, in whole cap_cmim squares | 2.0 pF, g = 0.40 |
| compensation delay | one sense inverter, weak PMOS of L = 4 um, so that turn-on falls a few ns after the drain reaches ground, inside the deadtime window of the scan | 2.45 ns (ff_cold 3.3 V) to 5.86 ns (ss_hot 2.5 V) |
| non-overlap delay | two inverters of L = 2 um, more than the skew of the two gate paths at every corner | 1.31 ns to 2.74 ns before NT1, 1.69 ns to 4.20 ns before NT2 |

The loop gain at the measured lock differs between corners, because the VCDL's slope K_VCDL and the pump current both grow at ff_cold. The following table gives it at k 0.12, with the discrete unity-gain frequency -ln(1 - g) f / (2 pi) beside the single-pole g f / (2 pi).

| Corner, supply | K_VCDL | I_cp | C_F | g | f_u single-pole | f_u discrete |
|---|---|---|---|---|---|---|
| tt, 2.5 V | 95.8 ns/V | 6.30 uA | 2.00 pF | 0.302 | 326 kHz | 388 kHz |
| tt, 3.3 V | 85.9 ns/V | 9.39 uA | 2.00 pF | 0.404 | 435 kHz | 558 kHz |
| ss_hot, 2.5 V | 65.1 ns/V | 5.23 uA | 2.20 pF | 0.155 | 167 kHz | 182 kHz |
| ss_hot, 3.3 V | 57.5 ns/V | 7.79 uA | 2.20 pF | 0.204 | 220 kHz | 246 kHz |
| ff_cold, 2.5 V | 141.3 ns/V | 7.74 uA | 1.80 pF | 0.608 | 656 kHz | 1011 kHz |
| ff_cold, 3.3 V | 108.4 ns/V | 11.51 uA | 1.80 pF | 0.694 | 749 kHz | 1278 kHz |

The reference spec's fu_ratio was 20. With C_F sized for it (2.6 pF, g = 0.31 at tt and 3.3 V), the loop of least gain at ss_hot and 2.5 V locked after 47 and 48 cycles at k 0.05 and 0.12 and later than cycle 49 at k 0.09 (`benches/study/ctrl/loop_cf26.tab`), which leaves no margin to the 50 cycles by which the start bench must see lock. The reference spec therefore takes fu_ratio = 15, which gives C_F = 2.0 pF and a least gain of 0.155.

## 4 Lock from reset

`benches/study/ctrl/loop.sp` runs the controller on the extracted bridge (`signoff extract signoff/txstage.toml bridge`) and the coupled tank from rest: RSTN low for two cycles, VCTRL at 0 V, 60 cycles. It prints the lock cycle as the architecture defines it, vds_on_pct, efficiency and controller current over the last five cycles, and VCTRL of both halves. The sweep covers tt, ss_hot and ff_cold, 2.5 V and 3.3 V, and k 0.05, 0.09 (the least Q_max / Q_need), 0.12 and 0.3. Its table is `benches/study/ctrl/loop.tab`, and its extremes are given below.

| Figure | Least | Greatest | Bound |
|---|---|---|---|
| lock cycle | 17 (ff_cold 3.3 V, k 0.3) | 39 (ss_hot 2.5 V, k 0.05 and 0.09) | at most 50 |
| vds_on_pct | -25.2 % (ff_cold 2.5 V, k 0.05) | -15.4 % (ss_hot 3.3 V, k 0.12) | at most 10 % |
| efficiency | 86.9 % (ss_hot 2.5 V, k 0.05) | 94.9 % (ff_cold 3.3 V, k 0.12) | |
| controller current | 94.3 uA (ss_hot 2.5 V) | 194.8 uA (ff_cold 3.3 V) | at most 300 uA |
| VCTRL at cycle 60 | 1.02 V (ss_hot 2.5 V, k 0.3) | 1.72 V (ff_cold 3.3 V, k 0.05) | |

Every point locks with the body diode conducting before turn-on. The first cycles switch hard, because the tank starts at rest and has no current to swing the drains. The operating point from rest failed at three points and one run stopped on a timestep too small at ff_cold and 3.3 V, until the decks gave every node 1 Tohm to ground (`.options rshunt=1e12`). With it all 24 points run, and the points that had run without it read the same figures to three digits.

## 5 Lock voltage

The timing model of `benches/study/ctrl/predict.tcl` predicts the lock voltage of half 1. TX2 falls t_swing after NT1 falls, with t_swing swadt's swing time from the charge table, and the loop locks when the sense delay t_cp later meets NT2's rise, t_no2 after the clock's fall. The VCDL then delays the clock's rise by T/2 + t_no2 - t_swing - t_cp, and its characterised curve gives VCTRL. The prediction is 17 mV to 51 mV below the measured VCTRL1 at all 24 points, and the following table shows it at k 0.12.

| Corner, supply | Lock delay | Predicted | Measured |
|---|---|---|---|
| tt, 2.5 V | 66.82 ns | 1.211 V | 1.237 V |
| tt, 3.3 V | 66.46 ns | 1.525 V | 1.552 V |
| ss_hot, 2.5 V | 66.52 ns | 0.992 V | 1.029 V |
| ss_hot, 3.3 V | 66.42 ns | 1.292 V | 1.327 V |
| ff_cold, 2.5 V | 66.79 ns | 1.351 V | 1.368 V |
| ff_cold, 3.3 V | 66.13 ns | 1.686 V | 1.707 V |

## 6 Lock flip-flop

`benches/study/ctrl/nolock.sh` ties the lock node low, so DN runs after every missed edge, and starts the loop from reset. Without it the loop did not lock within 60 cycles at ss_hot (2.5 V and 3.3 V) and at tt 2.5 V, at k 0.05 and 0.12, and locked after 48 and 41 cycles at tt 3.3 V, k 0.05 and 0.12, against 27 and 24 with it (`benches/study/ctrl/loop_nolock.tab`). At ss_hot and 3.3 V, k 0.12, VCTRL1 reached 1.107 V by cycle 60 against a lock at 1.327 V, and the NMOS turned on at 101 % to 118 % of VDD throughout. The timing model explains this, though no waveform was read to confirm it. While the deadtime is oversized, the tank current reverses, TX2 rises again and a falls. At NT2's rise MN2 pulls TX2 down, and DN then runs until a rises a compensation delay later, 4.1 ns at ss_hot and 3.3 V. That DN offsets most of the UP that the first fall gave, so VCTRL creeps instead of slewing. The study therefore pointed at zvs_reset at ss_hot and 3.3 V. This does not show a runaway: the loop without the flip-flop still drifts the right way, and a longer window may see it lock. The planted fault is aimed by swadt's own timing model instead (section 8).

## 7 Simulation cost

One run at tt, 3.3 V and k 0.12, alone on the machine, took 249 s for 60 cycles with a print step of T/1000, 4.15 s per cycle, and 203 s with T/400, 3.38 s per cycle. Both include the start-up and the per-cycle measures of the control section. At T/400 the lock cycle and efficiency were the same and vds_on_pct 0.5 point higher (-18.50 % against -19.02 %). The schematic controller with the extracted bridge has 133 MOS devices. The 3.5 s budget of the plan is met at T/400 and missed by 0.65 s at T/1000. The drawn controller adds its own wiring to this.

## 8 The drawn controller in the loop

The drawn controller differs from the study's in two ways that the loop showed after extraction, both recorded in the design review (section 6, findings 24 and 25). Its ground first shared about 73 ohm of via stacks with the gate buffers, so every gate edge lifted it by up to 0.35 V and the VCDL fired early. It now leaves on its own ground run. Its sense inverter's PMOS is 2 um long instead of 4 um, so that the loop places turn-on earlier in the ZVS window at low coupling (section 9.6).

swadt predicts the lock time from reset with the model of `swadt::loop::lock_time`. While the deadtime is oversized, the drains follow the tank current once NT1 is off, and TX2 returns high about a quarter period after the middle of NT1's on-time. UP therefore lasts at most T/4 - delay/2 - t_cp, and VCTRL climbs at I_cp times that over C_F until the timing error falls below the window, after which it follows the error with g. At tt, 3.3 V and k = 0.12 the model gives 25 cycles. The start bench on the extracted `ccbridge` reads VCTRL1 climbing 0.08 V to 0.09 V a cycle from cycle 3, with UP pulses of 12 ns to 14 ns ended by TX2's return, and an extra UP of about 2.6 ns at each clock rise while TX2 is still low. Without the lock flip-flop a DN of t_cp follows every cycle in which the drain returns before NT2 rises, and the model then never locks at tt, 3.3 V, k 0.05 and 0.12, and at ss_hot, 3.3 V, k 0.12.

Near lock the detector is not linear. UP follows the timing error, but once NT2 turns on before the drain is sensed, 'a' rises only t_cp after NT2 pulls the drain down, so DN is about t_cp however small the error. The loop then settles into a limit cycle of a few small UPs and one such DN, with VCTRL swinging by about I_cp t_cp / C_F. The DN cycle turns on while the drain is still above the sense threshold. At tt and ss_hot, 3.3 V, the swing stays inside the ZVS window and every turn-on of the last five cycles reads below -10 %. At ff_cold, where K_VCDL and I_cp are largest, and at some 2.5 V points, it does not, and those rows stand open in `signoff/pending`.

## 9 Repair of the loop gain and the DN

### 9.1 The mechanism before the repair

`benches/study/mechanism.sh 40` reran the `settle` decks of the 8-core `.ci/run` of b61fd36 (2026-12-21, a clean clone) at ff_cold, 3.3 V, k 0.05 and at ss_hot, 2.5 V, k 0.09 with the detector's UP and DN nodes saved, and `mechanism.inc` read each cycle: VCTRL at 0.1 period, the deadtime from one gate's fall to the other's rise through a quarter of the supply, the UP and DN widths within the half's period, and the drain at the turn-on that ends the deadtime. Half 1 runs from the clock's rise (NT1 falls, NT2 rises on TX2), half 2 half a period later (NT2 falls, NT1 rises on TX1). The whole run is `benches/study/mechanism_b61fd36.tab`; cycles 20 to 39 follow.

ff_cold, 3.3 V, k 0.05:

| Cycle | VCTRL1 V | Deadtime 1 ns | UP 1 ns | DN 1 ns | TX2 % | VCTRL2 V | Deadtime 2 ns | UP 2 ns | DN 2 ns | TX1 % |
|---|---|---|---|---|---|---|---|---|---|---|
| 20 | 1.665 | 7.73 | 1.78 | 0.00 | -15.3 | 1.692 | 4.31 | 0.00 | 4.04 | 97.1 |
| 21 | 1.678 | 8.05 | 2.27 | 0.00 | -15.4 | 1.663 | 7.08 | 1.37 | 0.00 | -16.4 |
| 22 | 1.694 | 4.65 | 0.00 | 4.02 | 90.1 | 1.677 | 7.26 | 1.54 | 0.00 | -16.3 |
| 23 | 1.666 | 7.65 | 1.81 | 0.00 | -15.6 | 1.692 | 4.30 | 0.00 | 4.07 | 96.8 |
| 24 | 1.679 | 7.97 | 2.17 | 0.00 | -15.5 | 1.664 | 7.04 | 1.36 | 0.00 | -16.5 |
| 25 | 1.694 | 4.64 | 0.00 | 4.01 | 87.4 | 1.677 | 7.24 | 1.54 | 0.00 | -16.4 |
| 26 | 1.666 | 7.60 | 1.70 | 0.00 | -15.7 | 1.693 | 4.31 | 0.00 | 4.04 | 96.2 |
| 27 | 1.679 | 7.96 | 2.25 | 0.00 | -15.6 | 1.664 | 7.00 | 1.28 | 0.00 | -16.7 |
| 28 | 1.695 | 4.63 | 0.00 | 3.72 | 86.0 | 1.677 | 7.23 | 1.53 | 0.00 | -16.5 |
| 29 | 1.666 | 7.62 | 1.81 | 0.00 | -15.8 | 1.693 | 4.26 | 0.00 | 4.00 | 96.6 |
| 30 | 1.679 | 7.96 | 2.26 | 0.00 | -15.7 | 1.664 | 6.98 | 1.27 | 0.00 | -16.8 |
| 31 | 1.695 | 4.60 | 0.00 | 3.72 | 88.0 | 1.678 | 7.23 | 1.53 | 0.00 | -16.5 |
| 32 | 1.667 | 7.56 | 1.70 | 0.00 | -15.9 | 1.693 | 4.29 | 0.00 | 3.82 | 96.0 |
| 33 | 1.679 | 7.92 | 2.21 | 0.00 | -15.8 | 1.665 | 6.97 | 1.27 | 0.00 | -16.8 |
| 34 | 1.695 | 4.62 | 0.00 | 3.75 | 85.2 | 1.678 | 7.21 | 1.54 | 0.00 | -16.6 |
| 35 | 1.666 | 7.57 | 1.71 | 0.00 | -15.9 | 1.693 | 4.27 | 0.00 | 4.05 | 96.3 |
| 36 | 1.679 | 7.98 | 2.27 | 0.00 | -15.7 | 1.664 | 6.98 | 1.28 | 0.00 | -16.8 |
| 37 | 1.695 | 4.59 | 0.00 | 4.03 | 88.3 | 1.678 | 7.22 | 1.53 | 0.00 | -16.6 |
| 38 | 1.667 | 7.56 | 1.71 | 0.00 | -15.9 | 1.693 | 4.27 | 0.00 | 4.02 | 96.2 |
| 39 | 1.679 | 7.92 | 2.17 | 0.00 | -15.8 | 1.665 | 6.98 | 1.29 | 0.00 | -16.8 |

ss_hot, 2.5 V, k 0.09:

| Cycle | VCTRL1 V | Deadtime 1 ns | UP 1 ns | DN 1 ns | TX2 % | VCTRL2 V | Deadtime 2 ns | UP 2 ns | DN 2 ns | TX1 % |
|---|---|---|---|---|---|---|---|---|---|---|
| 20 | 0.9792 | 10.49 | 1.29 | 0.00 | 54.8 | 0.9518 | 8.78 | 1.44 | 0.00 | -14.1 |
| 21 | 0.9838 | 9.83 | 0.00 | 9.96 | 59.7 | 0.9585 | 8.65 | 1.54 | 0.00 | -14.6 |
| 22 | 0.9566 | 11.60 | 3.65 | 0.00 | 51.2 | 0.9647 | 7.34 | 0.00 | 2.12 | -15.1 |
| 23 | 0.9669 | 11.79 | 3.85 | 0.00 | 48.5 | 0.9573 | 7.59 | 0.00 | 1.11 | -14.7 |
| 24 | 0.9779 | 11.06 | 2.83 | 0.00 | 46.7 | 0.9524 | 8.37 | 1.14 | 0.00 | -14.6 |
| 25 | 0.9861 | 10.07 | 0.16 | 9.35 | 45.4 | 0.9576 | 8.63 | 1.43 | 0.00 | -14.6 |
| 26 | 0.9618 | 11.31 | 2.99 | 0.00 | 49.1 | 0.9635 | 7.60 | 0.00 | 1.09 | -14.7 |
| 27 | 0.9711 | 11.48 | 3.06 | 0.00 | 49.1 | 0.9588 | 7.73 | 0.00 | 0.56 | -14.7 |
| 28 | 0.9811 | 10.80 | 2.32 | 0.00 | 46.1 | 0.9559 | 8.38 | 1.12 | 0.00 | -14.6 |
| 29 | 0.9883 | 9.92 | 0.00 | 9.49 | 45.9 | 0.961 | 8.50 | 1.31 | 0.00 | -14.8 |
| 30 | 0.9618 | 11.44 | 3.40 | 0.00 | 47.9 | 0.9666 | 7.36 | 0.00 | 2.12 | -15.2 |
| 31 | 0.9715 | 11.54 | 3.69 | 0.00 | 47.0 | 0.9595 | 7.63 | 0.00 | 1.08 | -14.8 |
| 32 | 0.9818 | 10.80 | 2.18 | 0.00 | 44.8 | 0.9552 | 8.42 | 1.08 | 0.00 | -14.6 |
| 33 | 0.9891 | 9.82 | 0.00 | 9.54 | 45.0 | 0.9605 | 8.54 | 1.28 | 0.00 | -14.8 |
| 34 | 0.9626 | 11.35 | 3.10 | 0.00 | 47.1 | 0.9662 | 7.43 | 0.00 | 2.17 | -15.0 |
| 35 | 0.9722 | 11.47 | 3.19 | 0.00 | 46.9 | 0.9598 | 7.68 | 0.00 | 0.90 | -14.9 |
| 36 | 0.9823 | 10.74 | 2.15 | 0.00 | 44.3 | 0.9563 | 8.38 | 1.11 | 0.00 | -14.7 |
| 37 | 0.9894 | 9.85 | 0.00 | 9.50 | 45.3 | 0.9615 | 8.48 | 1.34 | 0.00 | -14.9 |
| 38 | 0.9629 | 11.40 | 3.41 | 0.00 | 46.8 | 0.967 | 7.34 | 0.00 | 2.45 | -15.2 |
| 39 | 0.9726 | 11.47 | 3.23 | 0.00 | 46.5 | 0.9599 | 7.66 | 0.00 | 1.11 | -14.8 |

At ff_cold both halves repeat a cycle of three, one cycle apart: two UPs of 1.3 ns to 2.3 ns, then a DN of 3.7 ns to 4.1 ns, about twice the characterised t_cp of 1.88 ns, in a cycle whose deadtime has fallen to 4.3 ns to 4.7 ns and whose turn-on finds the drain at 85 % to 97 % of the supply. An UP of about 2.2 ns raises VCTRL1 by 16 mV and shortens the next deadtime by 3.3 ns, about 210 ns/V, twice the 100 ns/V that the VCDL table gives there, and the DN that follows lengthens it by 3.0 ns. This is the overshoot and the DN of a whole compensation delay that section 4.2 of the plan and finding 26 of the review describe.

At ss_hot, 2.5 V, half 1 repeats a cycle of four from cycle 26: three UPs of 2.1 ns to 3.7 ns and one DN of 9.5 ns, more than twice t_cp of 4.35 ns there (cycles 21 to 25 hold the same pattern with DNs of 9.3 ns and 10.0 ns). Its deadtime stays between 9.8 ns and 11.8 ns and every turn-on finds TX2 at 44 % to 60 %, while half 2 turns on soft in every cycle (-14.1 % to -15.2 %). One DN undoes the three UPs, as the note after finding 39 of the review describes. The table shows no mechanism other than these two.

### 9.2 Which repair

The spread of K_VCDL I_cp over the corners came from the pump's fixed bias: at the predicted lock of half 1 at k 0.12 it ran from 335 ns uA/V at ss_hot, 2.5 V to 1161 ns uA/V at ff_cold, 3.3 V, 3.5 to 1 (the VCDL and logic tables of b61fd36). A current-starved stage's delay goes as one over its starving current I_T, so K_VCDL I_T is about the delay times dI_T/dVCTRL, and the delay at lock is about the same at every corner. A pump that mirrors I_T therefore takes out the spread of the current at lock and leaves that of the steal device's slope: K_VCDL I_T ran from 231 to 432 ns uA/V, 1.9 to 1 (a DC run of the VCDL's bias at every corner and supply, not kept). Widening the steal device from 4 um to 32 um moved the spread of dI_T/dVCTRL, at the same I_T, only from 1.90 to 1.84 to 1 (the same DC runs), since the slope is set mostly by the steal resistor and the diode's share against the load resistor. So each half's pump now mirrors its own VCDL's diode (`cells/pump.spice`): an NMOS mirror and a PMOS diode feed the UP source, the DN source takes the diode's gate directly, and the shared rppd bias went. At VCTRL = 0 V, in reset, I_T is 1.4 to 2.5 times its value at lock, so the pump is strongest while the deadtime is far too long.

The DN strength and C_F were settled by `signoff sim settle` on the working tree, 40 cycles from the predicted lock voltage (2026-12-21):

| Trial | ff_cold, 3.3 V, k 0.05 | ff_cold, k 0.12, 2.5 / 3.3 V | ff_cold, 2.5 V, k 0.05 | ss_hot, 2.5 V, k 0.05 | ss_hot, 2.5 V, k 0.09 | tt, 3.3 V, k 0.12 |
|---|---|---|---|---|---|---|
| before, fixed bias, C_F of 8 squares (sign-off run of b61fd36) | 96.3 % | 66.8 % / 60.9 % | 98.9 % | 4.0 % | 47.1 % | -14.3 % |
| UP 2 I_T, DN I_T, C_F of 16 squares | -18.5 % | -20.2 % / -16.8 % | -22.7 % | -6.3 % | 5.0 % | -15.5 % |
| UP 2 I_T, DN 2 I_T, C_F of 16 squares | -17.0 % | | | -4.0 % | 17.0 % | -15.0 % |

The ff_cold points turn on soft with either DN. At ss_hot, 2.5 V, k 0.09 the DN decides. `benches/study/mechanism.sh` on both trials' decks showed half 1 there settling slowly: with the DN of I_T the drain at turn-on fell from 27 % at cycle 18 to between 4.6 % and 5.0 % from cycle 29 on, at a deadtime of 8.96 ns with UPs of 0.3 ns to 0.5 ns and DNs of at most 0.7 ns, while with the DN of 2 I_T it stood at 8.2 % at cycle 39 after DNs of 3 ns to 9 ns. Half 2 at the same point settled at -16.4 % and 7.58 ns: half 1 locks 1.4 ns later than half 2 there, so its turn-on sits near the late edge of the window. A DN weaker than UP was therefore kept, at 1.25 I_T from the loop gains of section 9.3, until the shorter sense delay of section 9.6.

### 9.3 Detector gain and loop gain at every corner and supply

`benches/study/gpd.sh` builds a `loopstep` deck for each corner and supply at k 0.12 from the corner header of that point's `settle` deck and the body of the `loopstep` deck, moves the charge step to cycle 13, after the loop has settled from its own corner's predicted lock voltage, and steps VCTRL1 by 30 mV down, which the detector answers with UP, and up, which it answers with DN. The loop gain is the first correction over the step, and G_PD is that gain over K_VCDL I / C_F with the slope of `char/vcdl.tab` and the current of `char/pump.tab` at the mean VCTRL1 of the correction. The run on the decks that `signoff sim` wrote for the working tree with the pump of UP 2 I_T and DN I_T and C_F of 14 squares (2026-12-21, `benches/study/gpd_runs.tab`) gave:

| Corner, supply | VCTRL1 | drift before the step | g of UP | G_PD of UP | g of DN | G_PD of DN | DN after the step | ripple of VCTRL1, times K_VCDL |
|---|---|---|---|---|---|---|---|---|
| tt, 2.5 V | 1.190 V | 1.0 mV | 0.466 | 2.52 | 0.341 | 3.24 | 7.05 ns | 21 mV, 1.7 ns |
| tt, 3.3 V | 1.488 V | 2.8 mV | 0.477 | 2.32 | 0.317 | 2.80 | 4.68 ns | 48 mV, 3.2 ns |
| ss_hot, 2.5 V | 0.965 V | 1.7 mV | 0.469 | 3.50 | 0.424 | 5.88 | 6.23 ns | 18 mV, 1.0 ns |
| ss_hot, 3.3 V | 1.245 V | 0.7 mV | 0.513 | 3.21 | 0.296 | 3.53 | 3.74 ns | 36 mV, 1.7 ns |
| ff_cold, 2.5 V | 1.334 V | 1.3 mV | 0.449 | 1.97 | 0.273 | 1.95 | 6.41 ns | 25 mV, 2.8 ns |
| ff_cold, 3.3 V | 1.654 V | -1.7 mV | 0.462 | 1.91 | 0.240 | 1.71 | 4.13 ns | 62 mV, 5.4 ns |

With 14 squares the loop gain of UP lay between 0.449 and 0.513 at every corner and supply, a spread of 1.14 to 1: the detector gain itself follows the corners the other way, 3.2 to 3.5 at ss_hot, where K_VCDL I_up is least, against 1.9 to 2.0 at ff_cold. Its factor of about 2 at tt is the one that section 4.2 of the plan takes from `loopstep`. The DN of the step up lasted 3.7 ns to 7.1 ns against an error of 1.5 ns to 2.6 ns of deadtime, so DN does not follow the error: it is the jump of a compensation delay and the drain's pull-down that section 4.2 names, and its gain spread 1.8 to 1, from 0.240 at ff_cold, 3.3 V to 0.424 at ss_hot, 2.5 V. The ripple is the span of VCTRL1 over the first 0.45 period of the three cycles before the step, read against the bench's ground, so it holds the ground's bounce as well; times K_VCDL it reaches 5.4 ns at ff_cold, 3.3 V.

swadt read both gains from `benches/study/gpd.tab`, which `gpd.tcl` wrote from the logs of that run with the pump table of that design, after which the DN source was widened (below); section 9.6 gives the table it reads now. Its sizing took G_PD K_VCDL I_up at every one of the 48 lock points (both halves, four couplings, every corner and supply) at the lock voltage it predicted, with the slope and current of the tables there. Those products spread 1.21 to 1, so C_F placed the loop gain of UP inside 0.25 to 0.5 everywhere: from the 17 squares that fu_ratio = 15 gave at tt, 3.3 V, the band kept 17, for a predicted 0.389 to 0.470. The DN's gain spread too widely for one C_F to hold both, since its G_PD ranged 3.4 to 1: with DN of I_T the products of DN and UP together spread 2.5 to 1, and with DN of 1.25 I_T 2.13 to 1. DN of 1.25 I_T put it at a predicted 0.232 to 0.459, and a DN stronger still would have lifted the ss_hot point where the DN then decided (section 9.2). The same rule sized `tests/cases/spec_50mw.spec` with 23 squares, for a loop gain of UP of 0.254 to 0.349 and of DN of 0.163 to 0.336.

### 9.4 The repaired loop in sign-off

The whole `signoff run` of the working tree on 2026-12-21, with the layout of 0ad607e, read the following for the closed-loop rows, each the worst of the last 8 cycles. The `.ci/run` of 0ad607e (`doc/budget.md` section 6) read every drain row within 0.2 point of these, efficiency within 0.01 point, f_u = 573 kHz and the same lock cycles.

| Row | Points | Least | Greatest | Limit |
|---|---|---|---|---|
| zvs (`settle`, 3.3 V, k 0.05, 0.12, 0.3) | 9 | -18.6 % (ff_cold, k 0.05) | -11.6 % (ss_hot, k 0.12) | at most 10 % |
| zvs_2v5 (`settle`, 2.5 V) | 9 | -22.5 % (ff_cold, k 0.05) | -5.9 % (ss_hot, k 0.05) | at most 10 % |
| zvs_least (`settle`, 3.3 V, k 0.09) | 3 | -16.8 % (ff_cold) | -10.7 % (ss_hot) | at most 10 % |
| zvs_2v5_least (`settle`, 2.5 V, k 0.09) | 3 | -20.4 % (ff_cold) | 5.2 % (ss_hot) | at most 10 % |
| zvs_reset (`start`, 3.3 V) | 9 | -18.9 % (ff_cold, k 0.05) | -11.6 % (ss_hot, k 0.05) | at most 10 % |
| lock (`start`, 3.3 V) | 9 | 21 cycles (ff_cold, k 0.3) | 42 cycles (ss_hot, k 0.05) | |

Efficiency lies between 87.0 % (ss_hot, 2.5 V, k 0.05) and 94.9 %, shoot-through between -0.087 % and -0.002 %, and the controller draws 86.9 uA to 165.5 uA, against 99 uA to 202 uA with the shared bias. `start` at 2.5 V, k 0.05 (the stretch row lock_2v5) gave no lock at two of its three corners within 60 cycles; the slew from reset is part 2's.

`benches/study/mechanism.sh 40` on the `settle` decks of that run (`benches/study/mechanism.tab`) shows every turn-on from cycle 10 at the points of greatest and least predicted loop gain of UP, ss_hot, 3.3 V, k 0.05 (0.470) and ff_cold, 2.5 V, k 0.3 (0.389), and at the two points of section 9.1:

| Point | Drain of half 1 | Drain of half 2 | Largest UP | Largest DN | Deadtime of half 1 |
|---|---|---|---|---|---|
| ss_hot, 3.3 V, k 0.05 | -13.0 % to -10.6 % | -16.0 % to -14.9 % | 0.29 ns | 0.33 ns | 7.37 ns to 7.67 ns |
| ff_cold, 2.5 V, k 0.3 | -21.6 % to -20.6 % | -22.0 % to -21.0 % | 0.50 ns | 0.49 ns | 7.55 ns to 7.86 ns |
| ff_cold, 3.3 V, k 0.05 | -20.4 % to -17.6 % | -21.8 % to -18.3 % | 0.43 ns | 0.95 ns | 5.98 ns to 6.58 ns |
| ss_hot, 2.5 V, k 0.09 | 49.7 % down to 4.9 % | -16.5 % to -13.6 % | 2.19 ns | 9.67 ns | 10.69 ns down to 8.97 ns |

The drain at turn-on of `mechanism.inc` agrees with the bench's own measure: the worst of cycles 33 to 39 of these four reruns lies within 0.03 point of the sign-off run's vds_on_pct at each point (-18.57 % against -18.57 %, 5.16 % against 5.19 %, whose last read cycle, 40, `mechanism.inc` does not print, -12.85 % against -12.84 %, and -20.90 % against -20.90 %). The limit cycles of section 9.1 are gone: at ff_cold, 3.3 V the DNs are at most 0.95 ns and every turn-on is soft. At ss_hot, 2.5 V, k 0.09 half 1 starts from the preset with its deadtime 1.7 ns too long, takes DNs of 9.7 ns and 7.6 ns at cycles 12 and 16, and then creeps: the drain rings back before NT2 rises and cuts UP short, so UPs of 0.3 ns to 2.2 ns move the deadtime by at most 0.4 ns a cycle, and the drain at turn-on falls below 10 % at cycle 27 and settles at 4.9 % to 5.2 % from cycle 33. The bench reads 5.2 % over its last 8 cycles; a 20-cycle `settle` would read 48 % there.

The second spec, `tests/cases/spec_50mw.spec` (50 mW, fu_ratio 20, 4 NMOS fingers), was sized by the same rule (C_F of 23 squares, loop gain of UP 0.254 to 0.349), laid out, checked clean in DRC and LVS, and run through `signoff sim settle` for 40 cycles on the working tree (2026-12-21): -15.8 % at tt, 3.3 V, k 0.12 and -19.9 % at ff_cold, 3.3 V, k 0.05, its k_nom and k_min. Its first layout failed LVS: with two leaves a switch, the metal7 columns of TX1 and TX2 ended at the NMOS's middle less half their gap, short of its drain rows, so no via6 joined them. The tiler now lets a drain column reach at least 2.2 um over its NMOS's drain rows, which leaves the reference layout as it was.

### 9.5 DN step, ripple and early margin at every corner and supply

`benches/study/gpd.sh 0.09 gpd_check` reran the gain study on the repaired loop (C_F of 17 squares, DN of 1.25 I_T), on decks that `signoff sim` wrote for the working tree at k 0.09, the coupling of the least Q_max / Q_need, where the deadtime scan of the extracted bridge gives its ZVS window (`benches/study/dead_scan.tab`: the deadtime span with the drain at 10 % or less at bench gate drive). Its runs are `benches/study/gpd_check_runs.tab`. The early margin is the settled deadtime of half 1 in the cycle before the step less the window's early edge; the deadtime of the loop runs between the gates' edges through a quarter of the supply, and the scan's between the bench's drives, so the two compare to a fraction of a ns. The DN step is the first correction after the step up, in deadtime: its VCTRL1 change times K_VCDL.

| Corner, supply | Drift before the step | g of UP | g of DN | Deadtime of half 1 | Drain | Window | Early margin | DN width | DN step | Ripple times K_VCDL |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 2.5 V | 2.4 mV | 0.373 | 0.375 | 9.05 ns | -11.9 % | 4.19 to 10.25 ns | 4.86 ns | 7.36 ns | 0.75 ns | 1.9 ns |
| tt, 3.3 V | 1.9 mV | 0.373 | 0.350 | 8.57 ns | -13.0 % | 4.81 to 10.69 ns | 3.76 ns | 5.24 ns | 0.58 ns | 3.2 ns |
| ss_hot, 2.5 V | -10.2 mV | 0.427 | 0.712 | 11.28 ns | 51.8 % | 4.12 to 10.12 ns | 7.16 ns | 9.71 ns | 0.62 ns | 1.3 ns |
| ss_hot, 3.3 V | 1.5 mV | 0.405 | 0.475 | 9.56 ns | -3.5 % | 4.75 to 10.56 ns | 4.81 ns | 6.38 ns | 0.50 ns | 1.8 ns |
| ff_cold, 2.5 V | 3.9 mV | 0.309 | 0.279 | 9.14 ns | -16.9 % | 4.38 to 10.44 ns | 4.76 ns | 6.67 ns | 0.98 ns | 3.3 ns |
| ff_cold, 3.3 V | -1.9 mV | 0.383 | 0.237 | 9.00 ns | -13.8 % | 5.12 to 10.94 ns | 3.88 ns | 4.18 ns | 0.61 ns | 5.3 ns |

With the loop settled, the loop gain of UP lies between 0.309 and 0.405 at five corners and supplies, against the 0.389 to 0.470 that swadt predicts over the lock points, and that of DN between 0.237 and 0.475. At ss_hot, 2.5 V the loop had not settled before the step: VCTRL1 still moved 10.2 mV in the cycle before it, the deadtime stood at 11.3 ns with the drain at 51.8 %, as in the slow creep of section 9.4, so that row's gains are not a loop gain. Each DN step is 0.5 ns to 1.0 ns of deadtime against an early margin of 3.8 ns to 4.9 ns, well inside it, though the DN after a step of 20 mV to 27 mV lasts 4.2 ns to 7.4 ns and does not follow the error. The settled deadtime lies 1.0 ns to 2.1 ns from the window's late edge, nearer that edge than the early one. The ripple of VCTRL1, read against the bench's ground, times K_VCDL, is 1.3 ns to 5.3 ns, more than the DN step; it holds the ground's bounce at the gate edges, which the VCDL's steal device, tied to the same ground, does not see whole, and no run here separated the two.

### 9.6 Sense delay and DN at low coupling

At ss_hot and 2.5 V the drain rings back from the body diode soonest between k_min and the coupling of the least Q_max / Q_need. With the 3 um sense PMOS the loop's target, t_cp after TX2's fall, lay past that ring-back for half 1 there: `settle` at k 0.07, 60 cycles at T/600, read 10.53 %, with half 1 settled at a deadtime of 8.60 ns against 7.27 ns for half 2 (`signoff sim` of the working tree on b4902fc, 2026-12-22). The sense PMOS is now 2 um long, which gives t_cp of 1.32 ns (ff_cold, 3.3 V) to 2.88 ns (ss_hot, 2.5 V) in `char/logic.tab`, against 1.88 ns to 4.35 ns. The DN that follows a missed edge lasts about t_cp, so the shorter delay weakens DN by about the same share, and the DN source is 2/2 um: DN sinks 2 I_T, as UP sources. The longer lock delay that the shorter t_cp asks for lies within half a period of the VCDL at every point, and `char/vcdl.tab` steps 0.01 V so that the sizing sees it; at 0.05 V steps its last row lay up to 3.5 ns below half a period.

`benches/study/gpd.sh` on `signoff sim` decks of the changed controller with C_F of 17 squares (2026-12-23, `benches/study/gpd_runs.tab`) gave the gains below, and `benches/study/gpd.tab` holds its G_PD. From these swadt sizes C_F at 18 squares and predicts a loop gain of UP of 0.349 to 0.423 and of DN of 0.244 to 0.357 over every lock point.

| Corner, supply | g of UP | G_PD of UP | g of DN | G_PD of DN | DN after the step |
|---|---|---|---|---|---|
| tt, 2.5 V | 0.360 | 2.30 | 0.363 | 2.18 | 4.89 ns |
| tt, 3.3 V | 0.410 | 2.39 | 0.344 | 1.94 | 3.41 ns |
| ss_hot, 2.5 V | 0.373 | 3.21 | 0.357 | 2.91 | 4.06 ns |
| ss_hot, 3.3 V | 0.375 | 2.76 | 0.348 | 2.47 | 2.81 ns |
| ff_cold, 2.5 V | 0.398 | 2.11 | 0.289 | 1.41 | 4.43 ns |
| ff_cold, 3.3 V | 0.414 | 2.06 | 0.260 | 1.25 | 2.69 ns |

The whole `signoff run` of the working tree with C_F of 18 squares (2026-12-23) met every binding row that is built. The drain at turn-on read at worst -14.31 % (zvs, ss_hot, k 0.12), -16.54 % (zvs_2v5, ss_hot, k 0.12), -15.98 % (zvs_2v5_least), -16.43 % (zvs_2v5_k07, ss_hot) and -13.91 % (zvs_reset, ss_hot, k 0.12). The loop locked from reset after 22 to 39 cycles at 3.3 V and 31 to 48 cycles at 2.5 V, k 0.05 (lock_2v5), efficiency lay between 87.01 % and 94.92 %, and the controller drew at most 163.4 uA. In the same run the lock flip-flop fault, which swadt now aims at ss_hot, 3.3 V, k 0.12, was caught there: with both flip-flops set the loop did not lock within 60 cycles and turned on at 117.6 %. The halved PMOS was caught by efficiency (79.36 %) but not at zvs_2v5_ss_hot, which read -17.96 % against -18.91 % clean. `signoff sim settle` of 605e8c5 at 2.5 V and k 0.06, 0.08, 0.1, 0.15, 0.2 and 0.25 at every corner, and at ss_hot, 3.3 V and k 0.06 to 0.08, each for 40 cycles at T/200 and for 60 cycles at T/600 (2026-12-23), read the drain at turn-on between -26.1 % and -14.4 %, at worst -15.97 % at ss_hot, 2.5 V, k 0.08 and -14.45 % at ss_hot, 3.3 V, k 0.08, and efficiency of at least 88.67 %.
