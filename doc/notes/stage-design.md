# drico_stage: complementary self-biased input stage

## Circuit

The stage is built from sg13_hv devices only. An NMOS pair (M1, M2) and a PMOS pair (M3, M4) take
the pins, and their drain currents are summed on one high-impedance output node by mirrors to
the rails:

- the NMOS pair feeds two PMOS diodes. MPU (on the INP side) drives the pull-up MPO, and MXP
  drives the cross mirror MXPO, which adds its current to the NMOS diode MPD;
- the PMOS pair feeds two NMOS diodes. MPD (on the INP side) drives the pull-down MNO, and MXN
  drives the cross mirror MXNO, which adds its current to MPU;
- MPO and MNO are three fingers of their diodes and both sit on OUT. OUT rises when INP is above
  INN.

At cmpos 0 only the PMOS pair conducts. OUT is then pulled down through one mirror (MPD, MNO) and
pulled up through two (MXN, MXNO, MPU, MPO). At cmpos 1 the roles are swapped. Either way OUT
swings to within about 0.1 V of both rails.

The cross mirrors have cascodes (MXNC, MXPC) biased from NBIAS and PBIAS, so that the mirror
outputs see the same drain voltage as their diodes (see stage-systematic-split).

| Port | Direction | Function |
|---|---|---|
| INP, INN | in | Pins. OUT rises when INP is above INN |
| OUT | out | High-impedance summing node, drives one combiner input |
| VDDIO, VSS | inout | I/O supply and ground |
| NBIAS | out | Drain node of the NMOS reference loop, joined to NTAIL outside the cell |
| NTAIL | in | Gate of the follower MN2 in the NMOS reference loop |
| PBIAS | out | Drain node of the PMOS reference loop, joined to PTAIL outside the cell |
| PTAIL | in | Gate of the follower MP2 in the PMOS reference loop |

## Self-bias

Each pair has its own tail reference, set by its own nodes with no outside bias. In the NMOS
reference the follower MN2 puts Vgs(MN1) across RN (rppd, 83 kOhm). Its current returns through
MP3 and MP4 to the drain of MN1 at a quarter of the value, and the loop settles where MN1 carries
that current. The NMOS tail MTN is 30 fingers of MN1 on the same gate (nb) and carries 62 uA. The
PMOS reference is the mirror image (MP1, MP2, RP of 94 kOhm, MN3, MN4) and its tail MTP carries
78 uA. The currents follow Vth/R, so they hold within about 10% over the corners and do not
depend on VDDIO (see stage-bias-tracking).

The loop is opened between the drain node and the follower gate, because that is the only point
that cuts both of its feedback paths. Opened at the tail gate, the positive loop through MN2, MP3
and MP4 would stay closed with a gain above one. So NBIAS is the drain node of MN1 and MP4 and
NTAIL is the gate of MN2. The tails hang on nb and pb inside the cell. NBIAS carries the 7u x 7u
gate capacitor CN that sets the dominant pole, while NTAIL is a follower gate of a few fF, so
voltage injection between them gives the loop gain without a current-injection correction.

Each reference has a start-up: a weak PMOS (0.3u/10u) holds a sense node high while the
reference is off, and MS1 or MS4 then pulls the loop into conduction. Once nb or pn is up, MS3 or
MS6 pulls the sense node to about 30 mV.

## Testbench

bench/stage.sp runs two stages as in drico_core (stage A on INP, INN and stage B on INN, INP)
into the real drico_combiner, with 3 fF of wire on A and B, and drico_lsdrv with an
sg13g2_buf_16 behind it. The source is ±50 mV on each side with 200 ps 20-80% edges behind
50 Ohm and a 100 Ohm resistor across the pins, at 100 MHz. Three cycles are run with a 5 ps
step and the last two whole cycles are measured on stage A.

- The threshold is VDDIO/2. The combiner prints its trip at 1.15 to 1.87 V over the corners, within
  0.1 V of VDDIO/2.
- delay_ns is the worse edge from the pin differential zero crossing to A crossing the
  threshold. split_ps is abs(tpLH - tpHL), each the mean of two cycles.
- supply_ua is the VDDIO current of stage A averaged over two whole cycles.
- offset_mv is the pin-referred trip of stage A from two dc sweeps, up and down, whose mean
  cancels the latch hysteresis.

## Results

Figures from `signoff sim signoff/drico.toml stage --corner C --at cmpos=X`, schematic.

| Corner | cmpos | swing_high_mv | swing_low_mv | delay_ns | tpLH / tpHL (ns) | split_ps | supply_ua |
|---|---|---|---|---|---|---|---|
| tt | 0 | 1469 | 1470 | 1.304 | 1.304 / 1.218 | 85 | 255 |
| tt | 0.5 | 1436 | 1451 | 0.861 | 0.861 / 0.802 | 59 | 403 |
| tt | 1 | 1495 | 1497 | 1.284 | 1.284 / 1.228 | 56 | 222 |
| ss_cold | 0 | 1109 | 1124 | 1.125 | 1.124 / 1.052 | 72 | 220 |
| ss_cold | 0.5 | 1080 | 1112 | 0.763 | 0.763 / 0.707 | 55 | 348 |
| ss_cold | 1 | 1122 | 1140 | 1.103 | 1.102 / 1.040 | 62 | 196 |
| ss_hot | 0 | 1076 | 1054 | 1.453 | 1.452 / 1.433 | 18 | 195 |
| ss_hot | 0.5 | 1030 | 1020 | 0.944 | 0.944 / 0.931 | 13 | 323 |
| ss_hot | 1 | 1087 | 1069 | 1.408 | 1.371 / 1.408 | 36 | 180 |
| ff_hot | 0 | 1594 | 1579 | 1.577 | 1.577 / 1.455 | 122 | 246 |
| ff_hot | 0.5 | 1558 | 1544 | 0.998 | 0.998 / 0.945 | 53 | 398 |
| ff_hot | 1 | 1623 | 1595 | 1.481 | 1.472 / 1.481 | 9 | 227 |
| fs_cold | 0 | 1101 | 1120 | 1.075 | 1.075 / 0.979 | 96 | 239 |
| fs_cold | 0.5 | 1075 | 1111 | 0.736 | 0.736 / 0.666 | 70 | 372 |
| fs_cold | 1 | 1107 | 1140 | 1.130 | 1.130 / 0.988 | 142 | 204 |

At cmpos 0.25 and 0.75 the delay is 0.79 to 1.05 ns at every corner, so there is no gap between
the two pairs. Rise is slower than fall at most points, because the PMOS diode MPU carries the
drain capacitance of the NMOS pair and the cross cascode.

The idle current at the trip point, both pins at 1.65 V at tt, is 443 uA. Averaged over whole
toggling cycles it is 403 uA, because OUT spends most of the cycle near a rail where the output
branch carries only the weaker mirror current.

### Offset

From `signoff sim ... --corner tt --samples 30` with the kit's mismatch models, pin-referred:

| cmpos | mean (mV) | sigma (mV) | range (mV) |
|---|---|---|---|
| 0 | -1.78 | 4.74 | -13.0 to 7.2 |
| 0.5 | -0.33 | 2.89 | -6.0 to 5.3 |
| 1 | -0.09 | 3.73 | -6.5 to 8.0 |

### Loop margins

Hand runs in plain ngspice with a `dc 0 ac 1` source between NBIAS and NTAIL (plus side on NTAIL),
T = -v(NBIAS)/v(NTAIL), and the same for PBIAS and PTAIL, with both pins at the common mode. Both
loops conduct at every common mode, because they do not pass through the input pairs.

| Corner | NMOS loop gain | NMOS margin (deg), cmpos 0 / 0.25 / 0.5 / 0.75 / 1 | PMOS loop gain | PMOS margin (deg), cmpos 0 / 0.25 / 0.5 / 0.75 / 1 |
|---|---|---|---|---|
| tt | 74 | 75.5 / 78.3 / 78.7 / 78.8 / 79.0 | 51.5 | 73.4 / 72.7 / 72.7 / 71.7 / 69.4 |
| ss_cold | 72 | 74.4 / 73.6 / 77.6 / 77.9 / 78.0 | 35.5 | 74.0 / 73.3 / 73.1 / 69.2 / 69.9 |
| ss_hot | 66 | 77.6 / 77.4 / 80.4 / 80.6 / 80.6 | 42.2 | 76.0 / 75.6 / 75.4 / 72.7 / 72.6 |
| ff_hot | 67 | 77.4 / 80.2 / 80.4 / 80.5 / 80.7 | 50.9 | 75.0 / 75.0 / 75.0 / 74.7 / 71.8 |
| fs_cold | 73 | 74.4 / 74.4 / 77.8 / 78.0 / 78.0 | 35.7 | 73.9 / 73.2 / 73.0 / 69.1 / 69.8 |

Crossover lies between 9 and 17 MHz.

### Start-up

Hand runs of both stages with the combiner and the level shifter: VDDIO and VDD ramp from 0 in
1 us (uic), both pins idle at a common mode that follows VDDIO, and the input toggles from 2 us.
At every corner and cmpos 0, 0.5 and 1, both references pass 1 uA while VDDIO ramps through 1.08
to 1.32 V, the tails reach their final values before 2 us, and OUT and the level-shifter output
toggle from the first edge.

### Crossings outside the corners

The same deck in plain ngspice, with the model lines added by hand. delay_ns is given at cmpos 0, 0.5 and 1.

| Crossing | delay, cmpos 0 / 0.5 / 1 | split_ps max | supply_ua at cmpos 0.5 |
|---|---|---|---|
| sf, -40 C, VDDIO 2.5 V | 1.089 / 0.724 / 1.016 | 44 | 368 |
| ff, 105 C, VDDIO 2.5 V | 1.383 / 0.881 / 1.315 | 54 | 352 |
| ss, rppd bcs, -40 C, 2.5 V | 0.990 / 0.675 / 0.994 | 90 | 433 |
| ss, rppd bcs, 105 C, 2.5 V | 1.272 / 0.821 / 1.217 | 24 | 405 |
| ff, rppd wcs, 105 C, 3.6 V | 1.801 / 1.150 / 1.705 | 139 | 320 |
| ff, rppd wcs, -40 C, 3.6 V | 1.283 / 0.864 / 1.307 | 132 | 381 |

The stage toggles with at least 0.98 V of swing past the threshold both ways at every crossing.

## Open items

- The delay misses its 0.75 ns budget everywhere except fs_cold, cmpos 0.5
  (see stage-delay).
- The split exceeds the 100 ps systematic target at ff_hot, cmpos 0 (122 ps), at fs_cold,
  cmpos 1 (142 ps), and at the ff with wcs crossings.
- Not run: extraction, and the stage figures with the combiner's per-corner trip point in place of
  VDDIO/2.

## Crossings

The figures above belong to the first cut. The stage now in xschem/drico_stage.sch is the summing preamplifier with a clamped output (see stage-gain-limited-swing). We ran its bench once at the crossings of bench/crossings.toml with `make crossings JOBS=2`, schematic. The threshold is trip_v, the squaring trip of a combiner copy, and the S crossing is the time from the pin crossing to the S and SB crossing.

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
