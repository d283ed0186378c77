# swadt TX stage: DLL controller scheme

## 1 Scheme

Each NMOS gate is driven by one half of the controller. Half 1 turns MN1 on when the clock rises, after a non-overlap delay, and turns it off when its VCDL, started by the same rising edge, runs out. Its phase detector compares the fall of the other drain TX2, delayed by a compensation delay, with the rise of the other gate NT2, and pumps the difference into its loop filter. Half 2 is the mirror image on the inverted clock. The schematic is `benches/study/ctrl/ctrl.spice`, with its sizes in `benches/study/ctrl/ctrl_params.sp`. It was run as a study on the extracted bridge of the repaired sizing, before the leaves are drawn.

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

The controller holds 97 MOS devices, all sg13_hv, including both gate buffers. Its bias resistors are rppd and its capacitors cap_cmim, so no ideal element is left. The following table lists them.

| Block | Devices | Sizes |
|---|---|---|
| clock chain | NAND2, two inverters | 2/2 um; 1/2 um at L = 2 um |
| reset inverter | inverter | 1/2 um |
| window latch | two NOR2 | 1/4 um |
| pump bias | rppd 230 um x 1 um, NMOS diode, NMOS mirror, PMOS diode | 4/2 um, 1/2 um, 2/2 um |
| duty limiter, each half | NAND3 | 8/6 um |
| gate buffer, each half | inverter on VDRV | 40/100 um |
| VCDL, each half | rppd 250 um x 1 um into a 4/2 um NMOS diode; steal NMOS 4/1 um with 100 um rppd in its source; precharge PMOS 2/0.4 um, switch NMOS 2/0.45 um, starve mirror 1/2 um; cap_cmim 10 x 10 um; inverter 1/3 um at L = 1 um, inverter 1/2 um | 9 MOS |
| phase detector, each half | sense inverter 2/0.5 um at L 0.45/4 um, gate inverter 1/2 um, NAND2 2/2 um, lock set PMOS 1 um, reset NMOS 1 um, NOR3 1/6 um | 16 MOS |
| pump, each half | UP source 2/2 um, UP switch 1/0.4 um, DN switch 1/0.45 um, DN source 1/2 um, reset NMOS 1/0.45 um; C_F cap_cmim 36.5 x 36.5 um | 5 MOS |

Widths are NMOS/PMOS. The clock chain and reset take 10 devices, the window latch 8, the pump bias 3 and each half 38.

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

The drawn controller differs from the study's in two ways that the loop showed after extraction, both recorded in the design review (section 6, findings 24 and 25). Its ground first shared about 73 ohm of via stacks with the gate buffers, so every gate edge lifted it by up to 0.35 V and the VCDL fired early. It now leaves on its own ground run. Its sense inverter's PMOS is 3 um long instead of 4 um, so that the loop places turn-on earlier in the ZVS window at low coupling.

swadt predicts the lock time from reset with the model of `swadt::loop::lock_time`. While the deadtime is oversized, the drains follow the tank current once NT1 is off, and TX2 returns high about a quarter period after the middle of NT1's on-time. UP therefore lasts at most T/4 - delay/2 - t_cp, and VCTRL climbs at I_cp times that over C_F until the timing error falls below the window, after which it follows the error with g. At tt, 3.3 V and k = 0.12 the model gives 25 cycles. The start bench on the extracted `ccbridge` reads VCTRL1 climbing 0.08 V to 0.09 V a cycle from cycle 3, with UP pulses of 12 ns to 14 ns ended by TX2's return, and an extra UP of about 2.6 ns at each clock rise while TX2 is still low. Without the lock flip-flop a DN of t_cp follows every cycle in which the drain returns before NT2 rises, and the model then never locks at tt, 3.3 V, k 0.05 and 0.12, and at ss_hot, 3.3 V, k 0.12.

Near lock the detector is not linear. UP follows the timing error, but once NT2 turns on before the drain is sensed, 'a' rises only t_cp after NT2 pulls the drain down, so DN is about t_cp however small the error. The loop then settles into a limit cycle of a few small UPs and one such DN, with VCTRL swinging by about I_cp t_cp / C_F. The DN cycle turns on while the drain is still above the sense threshold. At tt and ss_hot, 3.3 V, the swing stays inside the ZVS window and every turn-on of the last five cycles reads below -10 %. At ff_cold, where K_VCDL and I_cp are largest, and at some 2.5 V points, it does not, and those rows stand open in `signoff/pending`.
