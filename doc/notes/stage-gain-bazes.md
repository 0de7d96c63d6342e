# drico_stage with a referenced Bazes gain stage

## Circuit

The stage is written by hand in spice/drico_stage.spice and listed as a [[cell]] in signoff/drico.toml. It keeps the two Vgs/R references, their start-ups and their break ports, and adds a summing preamplifier and a Bazes gain stage.

- Each input pair has a cascoded tail of 35 NMOS or 32 PMOS reference units (75 uA at tt). Beside each pair a current switch, split in two halves, carries the tail into the pair's two mirror diodes when the common mode cuts the pair off. The switch and cascode gates come from a replica diode and a resistor string fed by the references.
- The NMOS pair reaches S and SB through PMOS mirrors, the PMOS pair through NMOS mirrors, with a ratio of two. S rises when INP is above INN.
- S and SB each see 6.5 kOhm (rppd) to a common node vc. A 2u/1u NMOS diode holds vc, fed by 15 uA per side from the NMOS reference and by an rhigh resistor from VDDIO, so the level rises with VDDIO.
- The gain stage is a complementary pair on S and SB. Its PMOS tail is 34 reference units (80 uA at tt) and sets the current. Its NMOS tail is 50 units in series with the throttle MGNS, whose gate GTAIL is joined outside the cell to GBIAS, the drain node of the S-side branch. OUT is the drain node of the SB-side branch.

| Port | Direction | Function |
|---|---|---|
| INP, INN | in | Pins. OUT rises when INP is above INN |
| OUT | out | Gain-stage output, drives one combiner input |
| VDDIO, VSS | inout | I/O supply and ground |
| NBIAS, NTAIL | out, in | NMOS reference loop, joined outside the cell |
| PBIAS, PTAIL | out, in | PMOS reference loop, joined outside the cell |
| GBIAS, GTAIL | out, in | Gain-stage self-bias loop, joined outside the cell |

drico_core.spice and bench/stage.sp join GBIAS to GTAIL for both stages. bench/loop.sp has two more copies of the core that open the gain loop of stage A and of stage B. bench/stage.sp now also prints the level of S and SB at rest (op with both pins at the common mode), their mean over the judged cycles, the differential swing and the swing of each node.

CN and CP grew to 12u x 12u and 8u x 8u, because nb now carries 170u of tail gates and pb 132u. With the old sizes the NMOS reference loop had 33 to 42 degrees of margin.

## Results

Stage figures from `signoff sim signoff/drico.toml stage --corner C --at cmpos=0,0.5,1`, schematic. Swing is past VDDIO/2, the S-SB swing is differential, and supply is stage A's VDDIO current.

| Corner | cmpos | delay_ns | tpLH / tpHL (ns) | split_ps | swing high / low (mV) | S / SB at rest (V) | S-SB swing (mV) | S / SB swing (mV) | supply_ua |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 1.076 | 1.075 / 0.847 | 228 | 791 / 1434 | 1.295 / 1.295 | ±215 | ±137 / ±181 | 429 |
| tt | 0.5 | 0.924 | 0.924 / 0.777 | 147 | 988 / 1524 | 1.310 / 1.310 | ±446 | ±242 / ±318 | 428 |
| tt | 1 | 1.128 | 1.125 / 0.880 | 245 | 835 / 1418 | 1.335 / 1.335 | ±230 | ±145 / ±186 | 432 |
| ss_cold | 0 | 1.008 | 1.007 / 0.946 | 61 | 1175 / 1099 | 1.273 / 1.273 | ±231 | ±143 / ±156 | 368 |
| ss_cold | 0.5 | 0.980 | 0.980 / 0.914 | 66 | 1191 / 1127 | 1.282 / 1.282 | ±290 | ±170 / ±190 | 365 |
| ss_cold | 1 | 1.053 | 1.052 / 0.970 | 82 | 1182 / 1087 | 1.299 / 1.299 | ±246 | ±142 / ±165 | 367 |
| ss_hot | 0 | 1.276 | 1.275 / 1.263 | 13 | 1131 / 938 | 1.400 / 1.400 | ±183 | ±118 / ±108 | 335 |
| ss_hot | 0.5 | 1.137 | 1.137 / 1.111 | 26 | 1192 / 1025 | 1.416 / 1.416 | ±309 | ±184 / ±180 | 332 |
| ss_hot | 1 | 1.304 | 1.304 / 1.276 | 28 | 1151 / 903 | 1.444 / 1.444 | ±192 | ±113 / ±119 | 334 |
| ff_hot | 0 | 1.245 | 1.244 / 0.837 | 408 | 593 / 1368 | 1.441 / 1.441 | ±179 | ±118 / ±120 | 427 |
| ff_hot | 0.5 | 1.027 | 1.027 / 0.772 | 255 | 818 / 1504 | 1.476 / 1.476 | ±370 | ±229 / ±242 | 433 |
| ff_hot | 1 | 1.289 | 1.288 / 0.888 | 400 | 671 / 1315 | 1.520 / 1.520 | ±190 | ±122 / ±133 | 435 |
| fs_cold | 0 | 0.962 | 0.962 / 0.885 | 77 | 1073 / 1120 | 1.129 / 1.129 | ±223 | ±135 / ±164 | 395 |
| fs_cold | 0.5 | 0.864 | 0.864 / 0.796 | 68 | 1150 / 1178 | 1.141 / 1.141 | ±401 | ±223 / ±259 | 382 |
| fs_cold | 1 | 1.018 | 1.017 / 0.920 | 96 | 1090 / 1103 | 1.162 / 1.162 | ±226 | ±134 / ±163 | 396 |

S and SB sit within 1 mV of each other at rest everywhere. Their level moves by 25 to 80 mV from cmpos 0 to 1 at one corner, because the mirrored tails still differ a little with the common mode. It moves by 0.4 V over the corners, from 1.13 V at fs_cold to 1.52 V at ff_hot.

Whole receiver, `signoff sim signoff/drico.toml clk --corner C --at cmpos=0,1 --at fclk_mhz=100 --at termination=1 --at coupling=0 --samples 0`:

| Corner | cmpos | bad_cycles | delay_ns | duty_pct | merge_ps | supply_ma |
|---|---|---|---|---|---|---|
| ss_cold | 0 | 0 | 1.526 | 50.03 | 971 | 0.766 |
| ss_cold | 1 | 0 | 1.568 | 50.03 | 1001 | 0.766 |
| ss_hot | 0 | 0 | 1.935 | 50.01 | 1256 | 0.703 |
| ss_hot | 1 | 0 | 1.963 | 50.02 | 1276 | 0.704 |

Start-up, `signoff sim signoff/drico.toml startup --corner C --at cmpos=0,0.5,1`: 0 bad cycles at tt, ss_cold and ss_hot at every common mode.

Offset, `signoff sim signoff/drico.toml ramp --corner tt --at cmpos=0,0.5,1 --samples 30`:

| cmpos | offset sigma (mV) | offset range (mV) | hysteresis sigma (mV) | hysteresis range (mV) |
|---|---|---|---|---|
| 0 | 7.77 | -16.2 to 15.3 | 9.74 | 2.7 to 39.2 |
| 0.5 | 4.13 | -6.6 to 8.7 | 4.59 | 2.6 to 21.6 |
| 1 | 8.22 | -14.8 to 17.3 | 10.2 | 2.7 to 45.5 |

Loops, `signoff sim signoff/drico.toml loop --corner C --at cmpos=0,0.5,1`. The post exits with "loop gain above 1 over the whole sweep" at every point, because of the gain loops, so the figures below were taken from the written loop files with measure.phase_margin. Stage A and stage B give the same values.

| Corner | NMOS reference margin | PMOS reference margin | Gain loop at 1 kHz | Least gain-loop magnitude |
|---|---|---|---|---|
| tt | 70.4 to 70.6 deg at 4.4 MHz | 67.2 to 67.9 deg at 8.5 MHz | -15 | 3.4 |
| ss_cold | 67.9 to 68.5 deg at 5.4 MHz | 73.7 to 74.1 deg at 10 MHz | -29 | 3.7 |
| ss_hot | 71.8 to 72.4 deg at 3.3 MHz | 77.1 to 77.3 deg at 6.4 MHz | -104 to -109 | 3.5 |

## Why it misses

Stage delay is 0.86 to 1.30 ns against 0.5 ns, and the receiver takes 1.53 to 1.96 ns against 1.1 ns. In the hand run of attempt 3 with small inputs (ss_hot, cmpos 0) S-SB crossed zero 0.5 ns after the pins did, and OUT reached VDDIO/2 0.76 ns after that. An ac run of S with 6u and 12u gain-stage inputs gave 65 fF on S, and 30 fF with the gain stage removed, so the mirrors and the load alone are half of it. At a common-mode end one pair steers only 5 to 7 uA per side at ss_hot, because the pairs sit in moderate inversion. Even with two-to-one mirrors S then needs 0.4 to 0.5 ns to move by 0.1 V. The gain stage sees less than ±0.15 V when it should switch, and its 4u and 8u inputs, kept small for S, pass only about half of their tail to OUT.

The gain-stage current is held by the PMOS reference. Mirrored into a 2u/0.5u unit with 1.2 V on its drain, that reference gives 2.36 uA at tt and 1.81 uA at ss_hot (-23%), and the NMOS unit (2u/1u) gives 2.16 and 1.90 uA (-12%), from a hand op run of the references at both corners. The stage takes 428 uA at tt, cmpos 0.5, and 332 uA at ss_hot, -22%. By hand calculation the rhigh resistor carries about 40 uA of that at 3.3 V and about 19 uA at 2.5 V. A gain stage whose NMOS tail sets the current holds better but could not self-bias at ff_hot (attempt 3 below).

A Bazes stage swings OUT only between its two tail nodes, about S - Vgs and S + Vsg. S follows the NMOS diode, while the combiner threshold follows VDDIO/2, so at 3.3 and 3.6 V OUT spends most of its rise below the threshold and reaches only 0.6 to 0.8 V past it. The split is 147 to 245 ps at tt and 255 to 408 ps at ff_hot. Centring S at VDDIO/2 would need a common-mode reference with its own loop.

The gain loop is positive at the trip point. In the bench's sign, where a negative-feedback loop reads positive, the loop gain at 1 kHz is -15 at tt and -104 at ss_hot with the combiner on OUT. With the combiner of that copy replaced by 10 fF (hand run at tt, cmpos 0.5) it is +237, so the sign comes from the combiner latch acting through the high-impedance OUT and the shared tail nodes. The loop gain also never falls below about 1.5 without the combiner and 3.4 with it, because the throttle gates at GTAIL are larger than the GBIAS node and voltage injection is not exact there. The ramp hysteresis of up to 46 mV at the common-mode ends, against the 10 mV budget of the combiner, probably comes from the same interaction. The two were not separated.

The offset misses 5 mV at both ends and 8 mV at cmpos 1. The gain-stage inputs and the mirrors were made small for speed, and at an end the preamplifier gain is only about four.

## Attempts

Each attempt was judged on hand runs of the stage bench's circuit in plain ngspice with the kit's corner models, at ss_hot, cmpos 0, with the real combiner and level shifter as loads.

| Attempt | Gain stage | delay_ns | tpLH / tpHL (ns) | supply_ua | Kept? |
|---|---|---|---|---|---|
| 1 | NMOS tail from the reference, PMOS tail gated by GBIAS, NMOS cascodes at OUT, 20u NMOS and 4u PMOS inputs | 2.086 | 2.062 / 0.505 | 367 | dropped |
| 2 | both tails from the references, a small PMOS trim on GBIAS takes up their difference, 8u and 16u inputs | 1.986 | 1.609 / 1.972 | 344 | dropped |
| 3, first cut | each tail a reference mirror in series with a throttle on GTAIL, 8u and 16u inputs | 1.656 | 1.633 / 1.650 | 342 | developed |
| 3, smaller inputs and mirrors | 4u and 8u inputs, 4u and 5u mirror diodes | 1.260 | 1.258 / 1.248 | 342 | developed |
| 3, as built | tail cascodes in the preamplifier, PMOS tail sets the current, rhigh into vc | 1.276 | 1.275 / 1.263 | 335 | kept |

- In attempt 1 GBIAS swung from 0.39 to 1.56 V. The PMOS tail cut off in the low state and had to be opened again through GBIAS on every rising edge, and OUT drooped in the high state.
- In attempt 2 GBIAS swung from 0.97 to 2.13 V, almost a second output. Miller coupling from GBIAS and OUT held S-SB near 100 mV for 1 ns.
- In attempt 3 without tail cascodes the NMOS tail rose from 64 to 81 uA and the PMOS tail fell from 74 to 66 uA between cmpos 0 and 1 at tt, and S moved from 0.98 to 1.42 V. The cascodes cut that to 1.10 to 1.16 V.
- With the NMOS tail setting the gain-stage current, GBIAS had to sit near VDDIO - 1.1 V to throttle the PMOS tail, above the drain range of the PMOS inputs at 3.6 V. OUT stayed above the threshold at ff_hot at every common mode, so the PMOS tail was made the smaller one.
- The rhigh resistor into vc raised the high swing at ff_hot, cmpos 0, from 258 to 593 mV. A 1u/1u diode there moved S by 0.23 V between ss_cold and ss_hot, so the diode is 2u/1u.

The search stopped after these three attempts. Attempt 3 is the best of them, and it still misses the delay by more than a factor of two.

## Not run

- clk with 30 samples at tt, cmpos 0 and 1 (duty under mismatch).
- clk at tt, ff_hot and fs_cold, the handover common modes, noise, and the crossings outside the corners.
- A loop measure that combines voltage and current injection for the gain loops.
- A whole `signoff run`. The loop rows fail on the gain loops and the offset row fails at cmpos 1, and neither is on the pending list.
