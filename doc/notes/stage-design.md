# drico_stage: summing preamplifier with a clamped output

## Circuit

The stage is built from sg13_hv devices only (xschem/drico_stage.sch). A summing preamplifier takes both input pairs onto two low-impedance nodes, S and SB. An NMOS gain pair on S and SB drives OUT, and a clamp holds OUT near the trip point of the combiner's squaring inverters. Every current except the clamp's is mirrored from the two Vgs/R references on nb and pb. stage-gain-limited-swing describes how this form was chosen over a rail-to-rail output, and stage-gain-diffpair and stage-gain-bazes the gain stages tried before it.

- Input pairs. M1 and M2 (NMOS, 21.4/0.5 um) sit on MTN, 30 units of MN1 (62 uA at tt). M3 and M4 (PMOS, 48/0.4 um) sit on MTP, 28 units of MP1, which carries the same current. The pairs are this large for offset.
- Current switches. MSN1 and MSN2 share the common source of the NMOS pair, and MSP1 and MSP2 that of the PMOS pair, with their drains on the pair's two mirror inputs. Once the common mode cuts a pair off, its switches take the tail and split it equally between the mirror inputs, so S and SB keep their DC current at every common mode.
- Switch levels. MZ, a narrow NMOS diode fed by MZS (2 units of MP1), sets vsn at about 1.0 V. MY, a narrow PMOS diode fed by MYS (2 units of MN1), sets vsp about 1.3 V below VDDIO. Both diodes run well above threshold, which leaves each tail some headroom once its switch has taken it over.
- Mirrors into S and SB. The NMOS pair feeds the PMOS diodes MLP1 and MLP3, whose outputs MLP2 and MLP4 source into S and SB. The PMOS pair feeds the NMOS diodes MLN1 and MLN3, whose outputs MLN2 and MLN4 sink from S and SB. All four mirrors are 1:1 on equal tails, and each signal passes through one mirror. S rises when INP is above INN.
- Loads. RS and RSB (rppd, 10 kOhm) tie S and SB to the common node x and give about ±0.2 V of differential swing at a common-mode end. MX (0.9/1.3 um), a diode at high overdrive, holds x on the 36 uA of MIB (16 units of MP1). This keeps x, and with it S and SB, high enough for the gain tail.
- Gain stage. MG1 (on S) and MG2 (on SB) are 4/0.45 um NMOS on MGT, 48 units of MN1 (100 uA), with the PMOS mirror MGL1 and MGL2 as load. OUT is the drain of MG2 and rises with S. The gain devices are kept small to load S lightly. The pair is NMOS because S and SB sit 1.1 to 1.7 V above VSS, where a PMOS pair would leave its tail no headroom on 2.5 V.
- Output clamp. MCP (1.8/0.4 um) and MCN (0.66/0.45 um) are an inverter with both drains on OUT, at 0.6 and 0.66 of the squaring inverter devices, so it holds OUT near their trip point. Its gate cg follows OUT through RG (rppd, 80 kOhm), which delays the gate by about 100 ps. The clamp keeps its current for that time after each edge, and OUT slews through the trip on the gain current and the clamp current together before it settles 0.4 to 1.1 V past the trip.

MIB is 16 units because any difference between the two tails lands on x. With 8 units, mismatch at cmpos 0 pulled S and SB of one stage down and the duty cycle failed (stage-common-node-mismatch).

Note that the clamp sets its own current at the inverter trip and does not track the references. It carries about 92 uA at tt and 27 uA at ss_hot (hand op at cmpos 0.5, stage-gain-limited-swing), which makes ss_hot the slowest corner.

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

Each pair has its own reference, set by the stage's own nodes with no outside bias. In the NMOS reference the follower MN2 puts Vgs(MN1) across RN (rppd, 83 kOhm). Its current returns through MP3 and MP4 to the drain of MN1 at a quarter of the value, and the loop settles where MN1 carries that current. The PMOS reference is the mirror image (MP1, MP2, RP of 94 kOhm, MN3, MN4). MN1 and MP1 are the units of the bias mirrors. nb drives MTN, MGT and MYS, and pb drives MTP, MIB and MZS.

The currents follow Vth/R and do not depend on VDDIO (stage-bias-tracking). In a hand op at cmpos 0.5 the NMOS reference fell by 13% and the PMOS reference by 20% at ss_hot against tt, and every mirrored current followed its reference (stage-gain-limited-swing).

Each loop is opened between the drain node and the follower gate, because that is the only point that cuts both of its feedback paths. Opened at the mirror gate, the positive loop through MN2, MP3 and MP4 would stay closed with a gain above one. So NBIAS is the drain node of MN1 and MP4 and NTAIL is the gate of MN2, and the mirrors hang on nb and pb inside the cell. NBIAS carries the 7u x 7u NMOS gate capacitor CN that sets the dominant pole, while NTAIL is a follower gate of a few fF, so voltage injection between them gives the loop gain without a current-injection correction. PBIAS carries CP, a 6u x 6u PMOS to VDDIO (stage-loop-margin).

The preamplifier loads, the gain stage and the clamp add no feedback loop, so the break ports are those of the first cut. The loop bench opens both references of both stages at these ports. In the fine common-mode sweep (doc/sweeps/README.md, made with MIB at 8 units) all four loops cross 0 dB at every corner and point, and the least margin is 72.3 deg, in the PMOS reference loop at tt, cmpos 1.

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

We ran the stage bench once, with MIB still at 8 units, at the crossings of bench/crossings.toml with `make crossings JOBS=2`, schematic. The threshold is trip_v, the squaring trip of a combiner copy, and the S crossing is the time from the pin crossing to the S and SB crossing.

| Crossing (VDDIO / VDD) | cmpos | delay_ns | tpLH / tpHL (ns) | split_ps | swing past trip (mV) | trip_v | S crossing (ns) | supply_ua |
|---|---|---|---|---|---|---|---|---|
| sf_cold (sf, −40 °C, 2.5 / 1.08 V) | 0 | 0.373 | 0.367 / 0.373 | 5.7 | +755 / −703 | 1.235 | 0.309 | 361 |
| sf_cold (sf, −40 °C, 2.5 / 1.08 V) | 0.5 | 0.376 | 0.376 / 0.369 | 6.9 | +1058 / −886 | 1.235 | 0.304 | 380 |
| sf_cold (sf, −40 °C, 2.5 / 1.08 V) | 1 | 0.368 | 0.365 / 0.368 | 2.9 | +839 / −663 | 1.235 | 0.317 | 392 |
| sf_cold_core_high (sf, −40 °C, 2.5 / 1.32 V) | 0 | 0.373 | 0.367 / 0.373 | 5.8 | +755 / −702 | 1.235 | 0.309 | 361 |
| sf_cold_core_high (sf, −40 °C, 2.5 / 1.32 V) | 0.5 | 0.376 | 0.376 / 0.369 | 6.9 | +1058 / −886 | 1.235 | 0.304 | 380 |
| sf_cold_core_high (sf, −40 °C, 2.5 / 1.32 V) | 1 | 0.368 | 0.365 / 0.368 | 2.9 | +839 / −663 | 1.235 | 0.317 | 392 |
| fs_cold_io_high (fs, −40 °C, 3.6 / 1.08 V) | 0 | 0.309 | 0.291 / -1.590 | 1880.4 | +639 / −644 | 1.713 | 0.279 | 459 |
| fs_cold_io_high (fs, −40 °C, 3.6 / 1.08 V) | 0.5 | -8.080 | -8.881 / -11.504 | 2623.0 | +1078 / −935 | 1.713 | 0.277 | 491 |
| fs_cold_io_high (fs, −40 °C, 3.6 / 1.08 V) | 1 | 0.315 | 0.311 / 0.315 | 4.3 | +807 / −697 | 1.713 | 0.303 | 512 |
| ff_hot_low (ff, 105 °C, 2.5 / 1.08 V) | 0 | 0.465 | 0.463 / 0.465 | 2.0 | +434 / −405 | 1.271 | 0.382 | 312 |
| ff_hot_low (ff, 105 °C, 2.5 / 1.08 V) | 0.5 | 0.449 | 0.449 / 0.438 | 11.8 | +770 / −615 | 1.271 | 0.366 | 323 |
| ff_hot_low (ff, 105 °C, 2.5 / 1.08 V) | 1 | 0.453 | 0.452 / 0.453 | 0.7 | +461 / −388 | 1.271 | 0.378 | 328 |
| ss_bcs_cold (ss, bcs, −40 °C, 2.5 / 1.08 V) | 0 | 0.366 | 0.366 / 0.366 | 0.1 | +803 / −742 | 1.192 | 0.285 | 405 |
| ss_bcs_cold (ss, bcs, −40 °C, 2.5 / 1.08 V) | 0.5 | 0.383 | 0.383 / 0.376 | 6.4 | +1072 / −864 | 1.192 | 0.295 | 427 |
| ss_bcs_cold (ss, bcs, −40 °C, 2.5 / 1.08 V) | 1 | 0.369 | 0.369 / 0.368 | 1.5 | +794 / −627 | 1.192 | 0.294 | 437 |
| ss_bcs_hot (ss, bcs, 105 °C, 2.5 / 1.08 V) | 0 | 0.472 | 0.472 / 0.459 | 12.9 | +515 / −500 | 1.268 | 0.342 | 375 |
| ss_bcs_hot (ss, bcs, 105 °C, 2.5 / 1.08 V) | 0.5 | 0.467 | 0.467 / 0.453 | 14.0 | +742 / −605 | 1.268 | 0.340 | 385 |
| ss_bcs_hot (ss, bcs, 105 °C, 2.5 / 1.08 V) | 1 | 0.468 | 0.468 / 0.452 | 15.8 | +430 / −373 | 1.268 | 0.339 | 393 |
| ff_wcs_cold (ff, wcs, −40 °C, 3.6 / 1.32 V) | 0 | 0.318 | 0.315 / 0.318 | 3.3 | +637 / −577 | 1.788 | 0.302 | 449 |
| ff_wcs_cold (ff, wcs, −40 °C, 3.6 / 1.32 V) | 0.5 | -8.020 | -10.655 / -13.889 | 3234.5 | +934 / −837 | 1.788 | 0.294 | 469 |
| ff_wcs_cold (ff, wcs, −40 °C, 3.6 / 1.32 V) | 1 | 0.318 | 0.318 / 0.318 | 0.2 | +755 / −662 | 1.788 | 0.321 | 488 |
| ff_wcs_hot (ff, wcs, 105 °C, 3.6 / 1.32 V) | 0 | 0.417 | 0.415 / 0.417 | 2.0 | +389 / −362 | 1.855 | 0.377 | 376 |
| ff_wcs_hot (ff, wcs, 105 °C, 3.6 / 1.32 V) | 0.5 | 0.404 | 0.404 / 0.394 | 10.5 | +743 / −677 | 1.855 | 0.363 | 387 |
| ff_wcs_hot (ff, wcs, 105 °C, 3.6 / 1.32 V) | 1 | 0.405 | 0.403 / 0.405 | 2.3 | +450 / −413 | 1.855 | 0.378 | 398 |

The budgets are 0.5 ns of delay (stage_delay), 100 ps of split (stage_split) and 300 mV of swing past the threshold each way (stage_swing_high, stage_swing_low). Every point outside the list below meets all three. The slowest of them is 0.465 ns (ff_hot_low, cmpos 0), the largest split 15.8 ps (ss_bcs_hot, cmpos 1) and the smallest swing 362 mV (ff_wcs_hot, cmpos 0).

Three points at VDDIO 3.6 V and −40 °C with a fast NMOS fail, and their printed delay and split are not edge times:

- fs_cold_io_high, cmpos 0.5: delay_ns −8.080 against at most 0.5 and split_ps 2623 against at most 100. A overshoots to 2.79 V about 0.8 ns after each rising pin crossing, rings back through the trip 1.7 ns after it for 0.24 ns, and settles near 2.0 V, so the bench counts extra crossings. Y stays on its rail in this run but dips to 2.66 V.
- fs_cold_io_high, cmpos 0: split_ps 1880 against at most 100 (delay_ns 0.309 is printed from the wrong crossing). A and B ring after every edge, and their settled levels move from cycle to cycle. In the third low half B settles at the trip (1.71 V), A and B cross again near 29 ns, and Y makes three extra edges and then stays between 1.6 and 1.9 V to the end of the 33 ns run, so Y loses its low level at this point.
- ff_wcs_cold, cmpos 0.5: delay_ns −8.020 against at most 0.5 and split_ps 3234 against at most 100. A and B each ring back through the trip 1.5 to 1.7 ns after every pin crossing, for 0.1 to 0.4 ns, and Y makes one extra 70 ps pulse in the first cycle (9.12 to 9.19 ns).

The waveforms come from the same decks (run.sp of the make crossings run) rerun in plain ngspice with a wrdata line added. At every other point the bench found exactly the expected crossings of A. These points are listed and not mended. Longer runs at fs_cold_io_high, cmpos 0, and the clk bench at these crossings were not run.
