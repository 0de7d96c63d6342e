# Stage with a clamped output

The stage in spice/drico_stage.spice keeps the summing preamplifier of the plan (both pairs, their current switches, one mirror each into S and SB, RS loads to a common node) and drives OUT from an NMOS pair with a PMOS mirror load on 100 uA taken from nb. OUT no longer swings from rail to rail. A diode-connected hv inverter in the ratio of the combiner's squaring inverters holds it at their trip point, and its gate follows OUT through an 80k rppd, so the clamp keeps its current for about 100 ps after each edge. OUT then slews through the trip on the gain current and the held clamp current together and settles 0.4 to 1.1 V past the trip.

It meets the stage budgets at every corner and common mode. The whole receiver still takes 1.26 ns at ss_hot, because the combiner and the level shifter take 0.78 ns behind the stage there.

## Bench

bench/stage.sp now prints the level and the differential swing of S and SB on stage A (s_level_mv, sb_level_mv, s_sb_offset_mv, s_swing_high_mv, s_swing_low_mv), the time from the pin crossing to the S and SB crossing (s_delay_ns), and trip_v. The threshold for delay, split, swing and offset is trip_v, the level at which a copy of the combiner with A and B tied switches, in place of VDDIO/2. With a clamped OUT the 0.05 to 0.1 V between the two moves the split by tens of ps. The offset sweep stalled where A crosses the trip at ss_cold, so the bench gives it 500 iterations a point (itl2).

## Attempts

Figures marked hand come from plain ngspice runs of the stage bench circuit with several variants in one deck. There the level shifter is replaced by 8 fF on Y and YB, and Y is the pin crossing to YB at VDDIO/2. All others come from `signoff sim signoff/drico.toml stage --corner C --at cmpos=X`. The first candidate, with a rail-to-rail OUT, gave 1.00 / 1.10 ns (tpLH / tpHL) and an S crossing 0.41 ns after the pins at ss_hot, cmpos 0.

### 1. Clamp on OUT with the plain gain stage

A diode-connected inverter (0.5/1.5 um, ratio of the squaring inverters) went on OUT, with and without an rppd in series, and the gain pair was widened so that it switches more of its tail.

| Variant, ss_hot, cmpos 0, hand | tpLH / tpHL (ps) | S crossing (ps) | Y (ps) | swing past trip (mV) |
|---|---|---|---|---|
| first candidate, no clamp | 1009 / 1097 | 415 | 1307 | +1113 / -833 |
| clamp 0.5/1.5 um | 620 / 631 | 408 | 974 | +337 / -299 |
| clamp 1/3 um with 1.5k in series | 589 / 584 | 406 | 978 | +237 / -227 |
| clamp 0.5/1.5 um, gain pair 10 um | 762 / 767 | 522 | 1095 | +468 / -413 |
| clamp 0.5/1.5 um, gain pair 16 um | 892 / 893 | 625 | 1228 | +535 / -468 |
| the same with 6 fF MIM from OUT to S against Miller | 864 / 864 | 562 | 1165 | +550 / -474 |

The clamp removes most of the slewing. With +-0.18 V on S and SB a 4 um gain pair switches only about a third of its 100 uA, so OUT reaches only 0.3 V past the trip, and less at ff_hot (+219 / -157 mV, hand). A wider gain pair switches more, but its gate capacitance on S delays the S crossing by up to 0.2 ns, and neutralizing its Miller capacitance recovers only 60 ps of that. The design keeps the clamp and the 4 um gain pair.

### 2. More signal current and less capacitance in the preamplifier

An AC run at ss_hot, cmpos 0 (hand) puts the mirror node near 1.1 GHz, with about 40 ps more from the right-half-plane zero of the pair's Cgd, and S near 0.55 GHz. From the operating-point capacitances, the pair's own drain and overlap capacitance is about half of the mirror node, and the Miller capacitance of the mirror outputs about a third of S.

| Change, ss_hot, hand | S crossing cmpos 0 / 1 (ps) | S swing (mV) | Kept |
|---|---|---|---|
| none (clamp 0.5/1.5 um) | 408 / 451 | 178 / 212 | |
| PMOS mirror 4/5 um instead of 8/10 um | not run / 400 | not run / 191 | yes |
| PMOS switch 6 um, NMOS switch 4 um | 389 / 442 | 177 / 211 | PMOS switch only, at 10 um |
| both rows above | 366 / 388 | 178 / 190 | |
| NMOS mirror 8 um | 447 / not run | 181 / not run | no |
| NMOS mirror 3 um, from both rows above | 359 / 381 | 176 / 191 | no, small gain |
| pairs 32 and 16 um, from both rows above | 334 / 363 | 154 / 175 | no, offset |
| mirror ratio 1.5 and 2, RS scaled to the same swing, from both rows above | 359 and 361 / 387 and 396 | 178 / 191 | no |
| tails and mirrors 1.5 times, RS 0.7 times, from both rows above | 313 / 335 | 165 / 181 | no, +60 uA |
| output cascodes on NBIAS and PBIAS, 0.4/1.2 um clamp and 48-unit gain tail | 413 / 510 | 167 / 143 | no |

A mirror ratio above one moves the output gate and its Miller capacitance onto the diode node, which loses what it gains on S. The cascodes add a node, and at cmpos 1 S rises to 1.96 V where the PMOS cascode leaves saturation. The 4 um NMOS switch lets MTN leave saturation at cmpos 0 (44 uA at ss_hot, against 49 uA with the 10 um switch and 59 uA in saturation), which moves S, so the switches keep their widths apart from MSP. The tails were also made equal (MTP 28 units) with 1:1 mirrors and MIB halved, which brings the stage current at tt, cmpos 0.5 from 484 to 429 uA.

### 3. Faster output for the same gain current

| Variant, hand | ss_hot cmpos 0 tpLH / tpHL (ps) | ff_hot cmpos 0 swing (mV) | Kept |
|---|---|---|---|
| split output, PMOS sources from a replica, 8k rppd loads to a replica inverter | 535 / 597 | | no |
| clamp 0.4/1.2 um, no gate resistor | 612 / 613 | +260 / -202 | |
| the same, gate through 20k | 576 / 577 | +261 / -203 | |
| the same, gate through 50k | 542 / 545 | +387 / -310 | |
| clamp 0.6/1.8 um, gate through 80k | 468 / 476 | +514 / -438 | yes |
| clamp 0.3/0.9 um, gate through 80k and 150k | 626 and 706 at cmpos 1 | +666 / -608 | no |
| clamp 1/3 um, 6k and 10k rppd at both sources, gate through 80k | 613 and 684 | +578 / -633 | no |
| mirror ratio 1.5 and 2 at full RS, for more gain-pair input | 667 and 727 | +345 / -284 | no |

The split output puts only half of the tail on OUT, so it needs twice the current for the same edge. A gate resistor on the clamp helps because the clamp still sinks or sources the whole gain current when the gain stage turns over, so OUT moves on twice that current. A weaker or degenerated clamp costs less current at tt but lets OUT settle further from the trip, and it is slower. The 0.6/1.8 um clamp left OUT 30 to 50 mV above the trip and gave a 47 ps split at ff_hot (`signoff sim ... stage --corner ff_hot --at cmpos=0`). An NMOS of 0.66 um centres it, and the split is 19 ps at most.

## Results

Figures from `signoff sim signoff/drico.toml stage --corner C --at cmpos=X`, schematic. S level is the mean of S over two cycles, S swing the peak of S - SB each way.

| Corner | cmpos | delay_ns | tpLH / tpHL (ns) | split_ps | swing past trip (mV) | trip_v | S level (mV) | abs(S - SB) mean (mV) | S swing (mV) | supply_ua |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.340 | 0.340 / 0.334 | 5.7 | +609 / -582 | 1.655 | 1186 | 0.1 | +190 / -190 | 418 |
| tt | 0.5 | 0.342 | 0.342 / 0.328 | 14.1 | +1045 / -945 | 1.655 | 1443 | 1.3 | +401 / -393 | 434 |
| tt | 1 | 0.338 | 0.338 / 0.332 | 5.5 | +678 / -629 | 1.655 | 1662 | 0.4 | +215 / -211 | 448 |
| ss_cold | 0 | 0.383 | 0.383 / 0.377 | 5.8 | +839 / -785 | 1.199 | 1154 | 0.2 | +204 / -204 | 330 |
| ss_cold | 0.5 | 0.402 | 0.402 / 0.385 | 16.2 | +1110 / -919 | 1.199 | 1338 | 0.3 | +368 / -366 | 349 |
| ss_cold | 1 | 0.388 | 0.388 / 0.380 | 8.3 | +895 / -706 | 1.199 | 1506 | 0.4 | +222 / -218 | 359 |
| ss_hot | 0 | 0.493 | 0.493 / 0.475 | 17.4 | +556 / -552 | 1.274 | 1394 | 0.1 | +157 / -157 | 304 |
| ss_hot | 0.5 | 0.486 | 0.486 / 0.467 | 19.0 | +855 / -700 | 1.274 | 1569 | 0.2 | +276 / -274 | 315 |
| ss_hot | 1 | 0.488 | 0.488 / 0.469 | 19.4 | +544 / -474 | 1.274 | 1719 | 0.1 | +157 / -156 | 320 |
| ff_hot | 0 | 0.363 | 0.363 / 0.344 | 19.0 | +384 / -384 | 1.868 | 1298 | 0.0 | +155 / -155 | 442 |
| ff_hot | 0.5 | 0.345 | 0.345 / 0.327 | 17.9 | +763 / -722 | 1.868 | 1571 | 0.6 | +325 / -321 | 456 |
| ff_hot | 1 | 0.351 | 0.351 / 0.336 | 15.7 | +437 / -424 | 1.868 | 1800 | 0.3 | +173 / -172 | 468 |
| fs_cold | 0 | 0.350 | 0.350 / 0.345 | 5.3 | +762 / -690 | 1.151 | 1024 | 0.2 | +198 / -198 | 353 |
| fs_cold | 0.5 | 0.368 | 0.368 / 0.351 | 17.1 | +1082 / -848 | 1.151 | 1208 | 0.6 | +374 / -367 | 371 |
| fs_cold | 1 | 0.356 | 0.356 / 0.350 | 6.0 | +760 / -618 | 1.151 | 1370 | 0.0 | +195 / -193 | 382 |

The S crossing comes 0.31 to 0.39 ns after the pins, so the preamplifier still takes most of the delay. The systematic offset on this bench is within 2.7 mV.

### Currents

Branch currents from the operating point at cmpos 0.5 (hand), idle pins.

| Branch | tt (uA) | ss_hot (uA) | ss_hot / tt |
|---|---|---|---|
| NMOS reference MN1 | 2.3 | 2.0 | 0.87 |
| PMOS reference MP1 | 2.3 | 1.8 | 0.80 |
| MTN | 61.8 | 52.3 | 0.85 |
| MTP | 62.1 | 48.4 | 0.78 |
| MIB | 18.7 | 14.2 | 0.76 |
| MGT | 94.3 | 84.8 | 0.90 |
| clamp (MCN) | 91.6 | 27.3 | 0.30 |
| whole stage | 430 | 308 | 0.72 |

Every referenced current follows its reference, and the PMOS reference itself falls by 20% at ss_hot. The clamp current is set by the inverter at its trip and falls to 0.3 of tt, which is why ss_hot is the slowest corner. It is also 92 uA of the 434 uA at tt, which keeps the stage above the 0.4 mA aim.

### Receiver

| Bench, command | Corner | cmpos | Figure |
|---|---|---|---|
| clk, `--at fclk_mhz=100 --at termination=1 --at coupling=0 --samples 0` | ss_hot | 0 / 1 | delay 1.257 / 1.261 ns, duty 50.03 / 50.03%, merge 483 / 477 ps, 0 bad cycles, 0.678 / 0.712 mA |
| clk, the same | ss_cold | 0 / 1 | delay 0.978 / 0.974 ns, duty 50.05 / 50.05%, merge 379 / 384 ps, 0 bad cycles, 0.718 / 0.771 mA |
| loop, `--samples 0` | tt, ss_cold, ss_hot | 0, 0.5, 1 | margin 72.3 deg at worst (tt, cmpos 1), 4 crossing loops everywhere |
| startup, `--samples 0` | tt, ss_cold, ss_hot | 0, 0.5, 1 | 0 bad cycles |
| ramp, `--samples 30` | tt | 0 / 0.5 / 1 | offset sigma 7.20 / 3.11 / 6.61 mV, hysteresis 11.0 / 5.8 / 9.4 mV mean |

No self-bias loop was added, so the ports and the loop bench are unchanged.

## Open items

- The receiver takes 1.26 ns at ss_hot against 1.1 ns. The A/B crossing comes 0.48 ns after the pins, and the combiner and level shifter take the remaining 0.78 ns. The squaring inverters see OUT only 0.5 V past their trip, so the combiner is slower than with a rail-to-rail stage, and the clamped OUT also leaves the weak latch with nothing to regenerate.
- The offset sigma is 7.2 mV at cmpos 0 and 6.6 mV at cmpos 1, inside the 8 mV limit and above the 5 mV target. The first stage gave 4.7 and 3.7 mV. The smaller PMOS mirror, which also carries the idle switch current at cmpos 0, is the likely cause, and it was not checked separately.
- S moves by 0.33 V (ss_hot) to 0.48 V (tt) between cmpos 0 and 1, because MTN leaves saturation when its switch takes over at cmpos 0 and the imbalance between the mirrors lands on MX. S and SB stay within 1.3 mV of each other.
- The clamp current falls to 0.3 of tt at ss_hot, against the 10% rule for the stage's currents.
- Not run: clk with 30 samples at tt (duty and A/B split under mismatch), clk at tt, ff_hot and fs_cold, the crossings outside the corners, and the handover points of the fine sweep.

These have since been run. The sweep and handover figures are in doc/sweeps/README.md, the crossings in the Crossings section of stage-design.md, and the mismatch runs in stage-common-node-mismatch.md.
