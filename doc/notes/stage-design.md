# drico_stage: summing preamplifier with a clamped output

## Circuit

The stage is built from sg13_hv devices only (xschem/drico_stage.sch). A summing preamplifier takes both input pairs onto two low-impedance nodes, S and SB. An NMOS gain pair on S and SB drives OUT, and a clamp holds OUT near the trip point of the combiner's squaring inverters. Every current except the clamp's is mirrored from the two Vgs/R references on nb and pb. stage-gain-limited-swing describes how this form was chosen over a rail-to-rail output, and stage-gain-diffpair and stage-gain-bazes the gain stages tried before it.

- Input pairs. M1 and M2 (NMOS, 21.4/0.5 um) sit on MTN, 30 units of MN1 (62 uA at tt). M3 and M4 (PMOS, 48/0.4 um) sit on MTP, 28 units of MP1, which carries the same current. The pairs are this large for offset.
- Current switches. MSN1 and MSN2 share the common source of the NMOS pair, and MSP1 and MSP2 that of the PMOS pair, with their drains on the pair's two mirror inputs. Once the common mode cuts a pair off, its switches take the tail and split it equally between the mirror inputs, so S and SB keep their DC current at every common mode.
- Switch levels. MZ, a narrow NMOS diode fed by MZS (2 units of MP1), sets vsn at about 1.0 V. MY, a narrow PMOS diode fed by MYS (2 units of MN1), sets vsp about 1.3 V below VDDIO. Both diodes run well above threshold, which leaves each tail some headroom once its switch has taken it over.
- Mirrors into S and SB. The NMOS pair feeds the PMOS diodes MLP1 and MLP3, whose outputs MLP2 and MLP4 source into S and SB. The PMOS pair feeds the NMOS diodes MLN1 and MLN3, whose outputs MLN2 and MLN4 sink from S and SB. All four mirrors are 1:1 on equal tails, and each signal passes through one mirror. S rises when INP is above INN.
- Loads. RS and RSB (rppd, 10 kOhm) tie S and SB to the common node x and give about ±0.2 V of differential swing at a common-mode end. MX (0.9/1.3 um), a diode at high overdrive, holds x on the 36 uA of MIB (16 units of MP1). This keeps x, and with it S and SB, high enough for the gain tail.
- Gain stage. MG1 (on S) and MG2 (on SB) are 4/0.45 um NMOS on two tails, MGT (48 units of MN1 on nb) and MGT2 (40 units on ng, the diode MGD fed by MGS, a 4-unit slave of pb), about 180 uA at tt in all. The PMOS mirror MGL1 and MGL2 is the load. OUT is the drain of MG2 and rises with S. The gain devices are kept small to load S lightly, and the tail was made larger instead (stage-output-degenerated-clamp.md). MGT2 hangs on a slave because 48 more units on nb cost 13 degrees of loop margin. The pair is NMOS because S and SB sit 1.1 to 1.7 V above VSS, where a PMOS pair would leave its tail no headroom on 2.5 V.
- Output clamp. MCP (4.5/0.4 um) and MCN (1.64/0.45 um) are an inverter in about the ratio of the squaring inverters, so it holds OUT near their trip point. Each has an rppd source resistor (RSP, RSN, 0.5/10 um, about 5.3 kOhm), so its conductance stops growing with VDDIO and OUT settles further past the trip at 3.6 V. Both drains sit on cd, which RD (rppd 0.5/6.5 um) joins to OUT. Its gate cg follows cd through RG (rppd 0.5/108 um, about 56 kOhm). The clamp keeps its current for the lag after each edge, and OUT slews through the trip on the gain current and the clamp current together. RG is as long as the 2 dB gain peak and the 20% overshoot allow (stage-output-degenerated-clamp.md).

MIB is 16 units because any difference between the two tails lands on x. With 8 units, mismatch at cmpos 0 pulled S and SB of one stage down and the duty cycle failed (stage-common-node-mismatch).

Note that the clamp sets its own current at the inverter trip and does not track the references. Before its source resistors it carried about 92 uA at tt and 27 uA at ss_hot (hand op at cmpos 0.5, stage-gain-limited-swing), which makes ss_hot the slowest corner. The figures below predate the degenerated clamp and the larger tail.

| Port | Direction | Function |
|---|---|---|
| INP, INN | in | Pins. OUT rises when INP is above INN |
| OUT | out | Clamped gain-stage output, drives one combiner input |
| VDDIO, VSS | inout | I/O supply and ground |
| NBIAS | out | Drain node of the NMOS reference loop, joined to NTAIL outside the cell |
| NTAIL | in | Gate of the follower MN2 in the NMOS reference loop |
| PBIAS | out | Drain node of the PMOS reference loop, joined to PTAIL outside the cell |
| PTAIL | in | Gate of the follower MP2 in the PMOS reference loop |

## Self-bias

Each pair has its own reference, set by the stage's own nodes with no outside bias. In the NMOS reference the follower MN2 puts Vgs(MN1) across RN (rppd, 84.5 kOhm). Its current returns through MP3 and MP4 to the drain of MN1 at a quarter of the value, and the loop settles where MN1 carries that current. The PMOS reference is the mirror image (MP1, MP2, RP of 96 kOhm, MN3, MN4). MN1 and MP1 are the units of the bias mirrors. RN and RP were lengthened by 2% after the figures below were run, to hold the supply current at the top of the common-mode range (supply-current-trim). nb drives MTN, MGT and MYS, and pb drives MTP, MIB, MZS and the slave MGS.

The currents follow Vth/R and do not depend on VDDIO (stage-bias-tracking). In a hand op at cmpos 0.5 the NMOS reference fell by 13% and the PMOS reference by 20% at ss_hot against tt, and every mirrored current followed its reference (stage-gain-limited-swing).

Each loop is opened between the drain node and the follower gate, because that is the only point that cuts both of its feedback paths. Opened at the mirror gate, the positive loop through MN2, MP3 and MP4 would stay closed with a gain above one. So NBIAS is the drain node of MN1 and MP4 and NTAIL is the gate of MN2, and the mirrors hang on nb and pb inside the cell. NBIAS carries the 7u x 7u NMOS gate capacitor CN that sets the dominant pole, while NTAIL is a follower gate of a few fF, so voltage injection between them gives the loop gain without a current-injection correction. PBIAS carries CP, a 6u x 6u PMOS to VDDIO (stage-loop-margin).

The preamplifier loads, the gain stage and the clamp add no feedback loop, so the break ports are those of the first cut. The loop bench opens both references of both stages at these ports. In the fine common-mode sweep (doc/sweeps/README.md) all four loops cross 0 dB at every corner and point, and the least margin is 63.2 deg, in the NMOS reference loop at ss_cold, cmpos 0.25.

## Start-up

Each reference has a start-up. A weak PMOS (0.3/10 um, MS2 or MS5) holds a sense node (ns or ps) high while the reference is off, and MS1 or MS4 then pulls the loop into conduction. Once nb or pn is up, MS3 or MS6 pulls the sense node to about 30 mV, so MS1 and MS4 are off in operation (stage-startup-leak). The pull-ups are 0.3/10 um (3 uA at 3.3 V), because with weaker ones the sense nodes nearly floated and the operating point of the stage bench failed at ss_cold (stage-op-convergence).

The startup bench (`--samples 0`) gave no bad cycle at tt, ss_cold and ss_hot at cmpos 0, 0.5 and 1 on this stage with MIB at 8 units (stage-gain-limited-swing).

## Testbench

bench/stage.sp runs two stages as in drico_core (stage A on INP, INN and stage B on INN, INP) into the real drico_combiner, with 3 fF of wire on A and B, and drico_lsdrv with an sg13g2_buf_16 and 200 fF behind it. The source is ±50 mV on each side with 200 ps 20-80% edges behind 50 Ohm and a 100 Ohm resistor across the pins, at 100 MHz. Three cycles are run with a 5 ps step, and the last two whole cycles (11 to 31 ns) are judged on stage A, which has its own VDDIO source.

The threshold for every figure is trip_v, the input level at which a second combiner with A and B tied switches its Y through VDDIO/2. It differs from VDDIO/2 by up to 0.1 V, which would move the split of a clamped OUT by tens of ps.

| Figure | Meaning |
|---|---|
| delay_ns | Worse edge of the two cycles, pin differential zero crossing to A crossing trip_v |
| tplh_ns, tphl_ns | Rise and fall delay, each the mean of the two cycles |
| split_ps | abs(tplh_ns - tphl_ns) |
| swing_high_mv, swing_low_mv | Highest and lowest A over the two cycles, past trip_v |
| trip_v | Combiner trip in V |
| s_level_mv, sb_level_mv | Mean of S and SB of stage A over the two cycles |
| s_sb_offset_mv | s_level_mv - sb_level_mv |
| s_swing_high_mv, s_swing_low_mv | Peak of S - SB each way |
| s_delay_ns | Worse edge of the second cycle, pin crossing to the S and SB crossing |
| supply_ua | VDDIO current of stage A, mean over the two cycles |
| offset_mv | Pin-referred trip of stage A, mean of a dc sweep up and one down, which cancels the latch hysteresis |

The offset sweep stalled where A crosses the trip at ss_cold with the default iteration limit, so the deck sets itl2 to 500.

## Results

Figures from the whole schematic run `signoff run signoff/drico_schematic.toml -j 4` at commit 5ab1834, which runs the stage bench at every corner and cmpos 0, 0.5 and 1. The S level is s_level_mv, S - SB is s_sb_offset_mv, and the S swing is s_swing_high_mv (s_swing_low_mv is within 6 mV of it everywhere).

| Corner | cmpos | delay_ns | tpLH / tpHL (ns) | split_ps | swing past trip, high / low (mV) | trip_v | S level (mV) | S - SB (mV) | S swing (mV) | s_delay_ns | supply_ua |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.339 | 0.339 / 0.334 | 4.8 | 622 / 596 | 1.655 | 1321 | 0.06 | 193 | 0.315 | 439 |
| tt | 0.5 | 0.342 | 0.342 / 0.328 | 13.9 | 1044 / 943 | 1.655 | 1479 | 0.82 | 400 | 0.309 | 453 |
| tt | 1 | 0.338 | 0.338 / 0.332 | 6.0 | 677 / 633 | 1.655 | 1620 | 0.30 | 215 | 0.327 | 466 |
| ss_cold | 0 | 0.382 | 0.382 / 0.377 | 5.5 | 848 / 784 | 1.199 | 1247 | 0.09 | 205 | 0.326 | 348 |
| ss_cold | 0.5 | 0.402 | 0.402 / 0.386 | 16.3 | 1107 / 899 | 1.199 | 1361 | 0.14 | 367 | 0.330 | 366 |
| ss_cold | 1 | 0.388 | 0.388 / 0.380 | 8.6 | 894 / 720 | 1.199 | 1470 | 0.34 | 223 | 0.340 | 375 |
| ss_hot | 0 | 0.492 | 0.492 / 0.475 | 17.1 | 558 / 544 | 1.274 | 1481 | 0.03 | 158 | 0.393 | 319 |
| ss_hot | 0.5 | 0.486 | 0.486 / 0.467 | 18.9 | 853 / 686 | 1.274 | 1590 | 0.15 | 275 | 0.386 | 329 |
| ss_hot | 1 | 0.488 | 0.488 / 0.468 | 19.4 | 549 / 485 | 1.274 | 1689 | 0.10 | 158 | 0.392 | 334 |
| ff_hot | 0 | 0.362 | 0.362 / 0.344 | 17.6 | 391 / 391 | 1.868 | 1412 | 0.04 | 156 | 0.332 | 461 |
| ff_hot | 0.5 | 0.345 | 0.345 / 0.327 | 17.8 | 762 / 723 | 1.868 | 1581 | 0.45 | 325 | 0.320 | 473 |
| ff_hot | 1 | 0.352 | 0.352 / 0.335 | 16.6 | 436 / 426 | 1.868 | 1729 | 0.20 | 173 | 0.332 | 485 |
| fs_cold | 0 | 0.349 | 0.349 / 0.344 | 5.1 | 777 / 696 | 1.151 | 1144 | 0.09 | 201 | 0.306 | 375 |
| fs_cold | 0.5 | 0.368 | 0.368 / 0.351 | 17.4 | 1080 / 820 | 1.151 | 1255 | 0.39 | 373 | 0.309 | 390 |
| fs_cold | 1 | 0.357 | 0.357 / 0.350 | 6.3 | 758 / 621 | 1.151 | 1359 | 0.03 | 195 | 0.322 | 400 |

Every point meets the stage budgets. The slowest edge is 0.492 ns (ss_hot, cmpos 0), the largest split 19.4 ps (ss_hot, cmpos 1) and the smallest swing 391 mV (ff_hot, cmpos 0). Rise is slower than fall at every point.

- The S crossing comes 0.31 to 0.39 ns after the pins, so the preamplifier takes most of the delay and the gain stage and clamp add 0.01 to 0.10 ns.
- S and SB stay within 0.82 mV of each other. Their level moves by 0.21 to 0.32 V between cmpos 0 and 1 at one corner, because MTN leaves saturation when its switches take over at cmpos 0 and the difference between the tails lands on MX. Over all points S lies between 1.14 and 1.73 V.
- The systematic offset (offset_mv) lies between -0.68 and 2.42 mV.
- At tt, cmpos 0.5 (1.65 V common mode) the stage takes 453 uA, 3 uA above its 0.45 mA share. The clamp takes about 92 uA of that (hand op above).

### Under mismatch

The same run gives the offset and the duty cycle of the whole receiver on the schematic with 30 mismatch samples at tt: the ramp bench for the offset (row offset_schematic), and the clk bench at 100 MHz for the duty cycle (duty_mismatch_schematic) and the spread of the A and B crossing against the pin crossing (merge_skew).

| cmpos | offset sigma (mV) | duty cycle over the samples (%) | merge_skew sigma (ps) |
|---|---|---|---|
| 0 | 6.83 | 49.29 to 50.97 | 36.9 |
| 0.5 | 3.88 | 49.17 to 50.96 | 28.3 |
| 1 | 7.87 | 48.75 to 51.65 | 48.1 |

All three rows are met. The offset sigma is above the 5 mV target at both common-mode ends, where one pair and its mirrors carry the whole signal.

## Crossings

The stage bench was run once at the crossings of bench/crossings.toml, at commit 02e9ec4 (RN and RP trimmed to 163 and 183.5 um) with rshunt=1e12 added to the [spice] options of bench/crossings.toml, as in the sign-off configurations, with

```
signoff sim bench/crossings.toml stage combiner -j 3
```

on the schematic. Without rshunt the combiner bench could not find its operating point at sf_cold, cmpos 0.5, and ss_bcs_cold, cmpos 0 (combiner-design). The threshold is trip_v, the squaring trip of a combiner copy, and the S crossing is the time from the pin crossing to the S and SB crossing.

| Crossing (VDDIO / VDD) | cmpos | delay_ns | tpLH / tpHL (ns) | split_ps | swing past trip (mV) | trip_v | S crossing (ns) | supply_ua |
|---|---|---|---|---|---|---|---|---|
| sf_cold (sf, −40 °C, 2.5 / 1.08 V) | 0 | 0.367 | 0.367 / 0.358 | 8.8 | +711 / −687 | 1.244 | 0.314 | 381 |
| sf_cold (sf, −40 °C, 2.5 / 1.08 V) | 0.5 | 0.377 | 0.377 / 0.356 | 20.7 | +1021 / −867 | 1.244 | 0.306 | 397 |
| sf_cold (sf, −40 °C, 2.5 / 1.08 V) | 1 | 0.366 | 0.366 / 0.354 | 12.3 | +789 / −678 | 1.244 | 0.322 | 410 |
| sf_cold_core_high (sf, −40 °C, 2.5 / 1.32 V) | 0 | 0.367 | 0.367 / 0.358 | 8.8 | +711 / −687 | 1.244 | 0.314 | 381 |
| sf_cold_core_high (sf, −40 °C, 2.5 / 1.32 V) | 0.5 | 0.377 | 0.377 / 0.356 | 20.7 | +1021 / −867 | 1.244 | 0.306 | 397 |
| sf_cold_core_high (sf, −40 °C, 2.5 / 1.32 V) | 1 | 0.366 | 0.366 / 0.354 | 12.3 | +788 / −678 | 1.244 | 0.322 | 410 |
| fs_cold_io_high (fs, −40 °C, 3.6 / 1.08 V) | 0 | 0.312 | 0.312 / 0.303 | 9.7 | +688 / −634 | 1.725 | 0.283 | 520 |
| fs_cold_io_high (fs, −40 °C, 3.6 / 1.08 V) | 0.5 | 0.333 | 0.333 / 0.308 | 24.7 | +1032 / −928 | 1.725 | 0.279 | 537 |
| fs_cold_io_high (fs, −40 °C, 3.6 / 1.08 V) | 1 | 0.325 | 0.325 / 0.313 | 12.1 | +750 / −677 | 1.725 | 0.307 | 557 |
| ff_hot_low (ff, 105 °C, 2.5 / 1.08 V) | 0 | 0.460 | 0.460 / 0.446 | 14.3 | +400 / −392 | 1.279 | 0.386 | 330 |
| ff_hot_low (ff, 105 °C, 2.5 / 1.08 V) | 0.5 | 0.442 | 0.442 / 0.421 | 21.5 | +723 / −605 | 1.279 | 0.370 | 339 |
| ff_hot_low (ff, 105 °C, 2.5 / 1.08 V) | 1 | 0.448 | 0.448 / 0.432 | 15.9 | +428 / −392 | 1.279 | 0.382 | 345 |
| ss_bcs_cold (ss, bcs, −40 °C, 2.5 / 1.08 V) | 0 | 0.356 | 0.356 / 0.345 | 11.0 | +760 / −716 | 1.199 | 0.289 | 425 |
| ss_bcs_cold (ss, bcs, −40 °C, 2.5 / 1.08 V) | 0.5 | 0.369 | 0.369 / 0.353 | 16.0 | +1031 / −827 | 1.199 | 0.298 | 443 |
| ss_bcs_cold (ss, bcs, −40 °C, 2.5 / 1.08 V) | 1 | 0.360 | 0.360 / 0.347 | 13.2 | +755 / −635 | 1.199 | 0.298 | 455 |
| ss_bcs_hot (ss, bcs, 105 °C, 2.5 / 1.08 V) | 0 | 0.451 | 0.451 / 0.427 | 23.8 | +479 / −474 | 1.274 | 0.345 | 392 |
| ss_bcs_hot (ss, bcs, 105 °C, 2.5 / 1.08 V) | 0.5 | 0.444 | 0.444 / 0.421 | 23.3 | +706 / −582 | 1.274 | 0.343 | 401 |
| ss_bcs_hot (ss, bcs, 105 °C, 2.5 / 1.08 V) | 1 | 0.448 | 0.448 / 0.419 | 28.3 | +414 / −381 | 1.274 | 0.342 | 409 |
| ff_wcs_cold (ff, wcs, −40 °C, 3.6 / 1.32 V) | 0 | 0.335 | 0.335 / 0.319 | 15.6 | +621 / −585 | 1.801 | 0.306 | 501 |
| ff_wcs_cold (ff, wcs, −40 °C, 3.6 / 1.32 V) | 0.5 | 0.346 | 0.346 / 0.319 | 27.2 | +896 / −831 | 1.801 | 0.296 | 517 |
| ff_wcs_cold (ff, wcs, −40 °C, 3.6 / 1.32 V) | 1 | 0.343 | 0.343 / 0.323 | 19.7 | +702 / −642 | 1.801 | 0.325 | 535 |
| ff_wcs_hot (ff, wcs, 105 °C, 3.6 / 1.32 V) | 0 | 0.429 | 0.429 / 0.406 | 22.9 | +356 / −357 | 1.868 | 0.382 | 413 |
| ff_wcs_hot (ff, wcs, 105 °C, 3.6 / 1.32 V) | 0.5 | 0.415 | 0.415 / 0.387 | 27.5 | +690 / −656 | 1.868 | 0.368 | 423 |
| ff_wcs_hot (ff, wcs, 105 °C, 3.6 / 1.32 V) | 1 | 0.418 | 0.418 / 0.395 | 22.8 | +406 / −398 | 1.868 | 0.383 | 433 |

The budgets are 0.5 ns of delay (stage_delay), 100 ps of split (stage_split) and 300 mV of swing past the threshold each way (stage_swing_high, stage_swing_low). Every point meets all three. The slowest edge is 0.460 ns (ff_hot_low, cmpos 0), the largest split 28.3 ps (ss_bcs_hot, cmpos 1) and the smallest swing 356 mV (ff_wcs_hot, cmpos 0). Against the run at 6ebc00c, before the trim and without rshunt, the delays are 1 to 3 ps longer. Rise is slower than fall at every point.

- The three points at VDDIO 3.6 V and −40 °C that rang through the trip before RD (fs_cold_io_high at cmpos 0 and 0.5, ff_wcs_cold at cmpos 0.5) now give plain edge times, and the combiner bench counts exactly four Y crossings there (stage-ringing).
- The S crossing comes 0.28 to 0.39 ns after the pins, so the preamplifier still takes most of the delay.
- sf_cold_core_high gives the same figures as sf_cold, because the stage sits on VDDIO alone.
