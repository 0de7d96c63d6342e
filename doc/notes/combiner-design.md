# drico_combiner: weak latch and squaring inverters

## Circuit

The combiner merges the outputs of the two input stages, A (stage on INP, INN) and B (stage on INN, INP), on the VDDIO domain. All devices are sg13_hv.

- A weak cross-coupled inverter pair sits on A and B (M1 to M8). Each latch inverter has minimum input devices (M1, M3, M5, M7, 0.3 µm wide) and is starved by a long device with its gate on a rail (M2 and M6 at 0.3/14 µm, M4 and M8 at 0.3/3.5 µm). The starved pair holds about 3 µA at ss_cold and 4 µA at tt, and its trip sits within 0.1 V of VDDIO/2.
- Two matched squaring inverters give full-swing outputs. YB is taken from A (M9, M10) and Y from B (M11, M12), so Y follows A. Each is 1/0.45 µm NMOS and 3/0.4 µm PMOS and drives one input of drico_lsdrv.

A and B each carry the same devices, so the two stage outputs see equal loads, and Y and YB each drive one hv NMOS pair in the lsdrv. The input capacitance of A, with B moving the other way at 1 V/ns, is 10.0 fF at the crossing at tt and 10.4 fF at ss_cold (11 to 12 fF averaged over the swing).

| Port | Direction | Function |
|---|---|---|
| A | in | Output of the stage on INP, INN |
| B | in | Output of the stage on INN, INP |
| Y | out | Full-swing VDDIO output, follows A |
| YB | out | Complement of Y |
| VDDIO, VSS | inout | I/O supply and ground |

## Latch strength

The latch holds a stage output until the stage current exceeds the hold current, so the pin-referred hysteresis is about twice the hold current divided by the stage transconductance. With one pair conducting at ss_cold (45 µA, steered over about 50 mV) that transconductance is near 0.9 mS, and the 10 mV hysteresis budget allows a hold current of about 4.5 µA. We therefore set the latch near 7% of the weakest stage drive rather than a quarter of it (see combiner-latch-strength). It still has more negative conductance than the stage output has conductance, so A and B regenerate where they cross.

A latch several times stronger than the stage stops the toggling. Shortening the starving devices to minimum length and widening all eight latch devices to 2 µm raises the hold current to 60 to 240 µA at ss_cold, and the combiner testbench then finds no A/B crossing at all.

## Testbench

bench/combiner.sp drives A and B from a model of the stage output, not from drico_stage, so that the block can be judged alone. Each stage is a current source of istage·tanh(vd/50 mV) with 200 kΩ to VDDIO/2 and 10 fF of estimated drain and wire capacitance, and its current fades within 0.1 V of either rail. vd is the pin differential (±50 mV, 200 ps 20-80% edges, 100 MHz). istage is 45 µA on 2.5 V, the ss_cold figure for one pair conducting, and this is also used at ss_hot and fs_cold. It is 150 µA at 3.3 V and 200 µA at 3.6 V. Y and YB drive the real drico_lsdrv with 5 fF of wire each, and the lsdrv drives an sg13g2_buf_16 with 200 fF.

- delay_ns and split_ps are taken from the A/B crossing to the Y/YB crossing, for the second rising and falling edge.
- supply_ua is the VDDIO current averaged over two whole cycles.
- trip_v is the input level at which Y crosses VDDIO/2, from a second copy with A and B tied together.
- hysteresis_mv is the difference of the two switching points of a slow triangle of ±30 mV in vd (0.3 mV/ns). It is pin-referred through the stage model, whose small-signal gain is printed as stage_gain.

## Results

Figures from `signoff sim signoff/drico.toml combiner --corner C`, schematic.

| Corner | delay_ns | split_ps | supply_ua | trip_v | hysteresis_mv |
|---|---|---|---|---|---|
| tt | 0.111 | 0.2 | 15.0 | 1.655 | 4.2 |
| ss_cold | 0.206 | 0.1 | 10.2 | 1.199 | 6.3 |
| ss_hot | 0.236 | 0.4 | 10.2 | 1.274 | 4.5 |
| ff_hot | 0.099 | 0.1 | 17.6 | 1.868 | 3.5 |
| fs_cold | 0.186 | 0.1 | 12.5 | 1.151 | 6.8 |

The split added at Y/YB stays below 1 ps, because every output edge pairs a rising stage output with a falling one and the two inverters are matched. Current and hysteresis are well inside their budgets. The delay misses the 0.2 ns budget at ss_cold and ss_hot (see combiner-delay).

Not run yet: mismatch samples, and the corner figures above with the combiner driven by drico_stage.

## Crossings

bench/combiner.sp now drives A and B from two drico_stage, stage A on (INP, INN) and stage B on (INN, INP), and the combiner has the 1.5/4.5 µm squaring inverters. We ran it once at the crossings of bench/crossings.toml with `make crossings JOBS=2`, schematic, at cmpos 0, 0.5 and 1. y_swing_pct is the Y swing over the judged cycles against VDDIO, and y_crossings counts the Y crossings of VDDIO/2 in the two judged cycles.

| Crossing (VDDIO / VDD) | cmpos | delay_ns | split_ps | y_swing_pct | y_crossings | trip_v | supply_ua |
|---|---|---|---|---|---|---|---|
| sf_cold (sf, −40 °C, 2.5 / 1.08 V) | 0 | 0.188 | 0.3 | 100.2 | 4 | 1.235 | 84 |
| sf_cold (sf, −40 °C, 2.5 / 1.08 V) | 0.5 | 0.152 | 0.2 | 100.2 | 4 | 1.235 | 41 |
| sf_cold (sf, −40 °C, 2.5 / 1.08 V) | 1 | 0.181 | 0.3 | 100.2 | 4 | 1.235 | 69 |
| sf_cold_core_high (sf, −40 °C, 2.5 / 1.32 V) | 0 | 0.188 | 0.2 | 100.2 | 4 | 1.235 | 84 |
| sf_cold_core_high (sf, −40 °C, 2.5 / 1.32 V) | 0.5 | 0.152 | 0.1 | 100.2 | 4 | 1.235 | 41 |
| sf_cold_core_high (sf, −40 °C, 2.5 / 1.32 V) | 1 | 0.180 | 0.1 | 100.2 | 4 | 1.235 | 69 |
| fs_cold_io_high (fs, −40 °C, 3.6 / 1.08 V) | 0 | 0.196 | 15.3 | 95.0 | 5 | 1.713 | 492 |
| fs_cold_io_high (fs, −40 °C, 3.6 / 1.08 V) | 0.5 | 0.150 | 1.1 | 99.1 | 4 | 1.713 | 397 |
| fs_cold_io_high (fs, −40 °C, 3.6 / 1.08 V) | 1 | 0.169 | 0.9 | 96.3 | 4 | 1.713 | 434 |
| ff_hot_low (ff, 105 °C, 2.5 / 1.08 V) | 0 | 0.264 | 0.4 | 95.5 | 4 | 1.271 | 140 |
| ff_hot_low (ff, 105 °C, 2.5 / 1.08 V) | 0.5 | 0.207 | 0.4 | 99.4 | 4 | 1.271 | 90 |
| ff_hot_low (ff, 105 °C, 2.5 / 1.08 V) | 1 | 0.260 | 0.4 | 95.5 | 4 | 1.271 | 135 |
| ss_bcs_cold (ss, bcs, −40 °C, 2.5 / 1.08 V) | 0 | 0.199 | 0.4 | 100.3 | 4 | 1.192 | 44 |
| ss_bcs_cold (ss, bcs, −40 °C, 2.5 / 1.08 V) | 0.5 | 0.167 | 0.4 | 100.2 | 4 | 1.192 | 18 |
| ss_bcs_cold (ss, bcs, −40 °C, 2.5 / 1.08 V) | 1 | 0.201 | 0.5 | 100.2 | 4 | 1.192 | 43 |
| ss_bcs_hot (ss, bcs, 105 °C, 2.5 / 1.08 V) | 0 | 0.290 | 0.6 | 98.8 | 4 | 1.268 | 64 |
| ss_bcs_hot (ss, bcs, 105 °C, 2.5 / 1.08 V) | 0.5 | 0.246 | 0.5 | 99.9 | 4 | 1.268 | 41 |
| ss_bcs_hot (ss, bcs, 105 °C, 2.5 / 1.08 V) | 1 | 0.313 | 0.7 | 97.1 | 4 | 1.268 | 74 |
| ff_wcs_cold (ff, wcs, −40 °C, 3.6 / 1.32 V) | 0 | 0.170 | 0.7 | 93.3 | 4 | 1.788 | 582 |
| ff_wcs_cold (ff, wcs, −40 °C, 3.6 / 1.32 V) | 0.5 | 10.149 | 1626.0 | 97.6 | 4 | 1.788 | 529 |
| ff_wcs_cold (ff, wcs, −40 °C, 3.6 / 1.32 V) | 1 | 0.163 | 1.0 | 95.2 | 4 | 1.788 | 550 |
| ff_wcs_hot (ff, wcs, 105 °C, 3.6 / 1.32 V) | 0 | 0.233 | 1.3 | 84.5 | 4 | 1.855 | 479 |
| ff_wcs_hot (ff, wcs, 105 °C, 3.6 / 1.32 V) | 0.5 | 0.187 | 0.9 | 94.3 | 4 | 1.855 | 405 |
| ff_wcs_hot (ff, wcs, 105 °C, 3.6 / 1.32 V) | 1 | 0.225 | 1.2 | 86.8 | 4 | 1.855 | 464 |

The budgets are 0.25 ns of delay (combiner_delay), 60 ps of split (combiner_split), at least 90% of Y swing (combiner_toggle) and exactly four Y crossings (combiner_edges). These points miss:

- combiner_delay at ff_hot_low: 0.264 ns at cmpos 0 and 0.260 ns at cmpos 1, against 0.25 ns.
- combiner_delay at ss_bcs_hot: 0.290 ns at cmpos 0 and 0.313 ns at cmpos 1, against 0.25 ns.
- combiner_delay and combiner_split at ff_wcs_cold, cmpos 0.5: 10.149 ns and 1626 ps, against 0.25 ns and 60 ps. The stage outputs ring back through the trip after every edge there (see stage-design, Crossings), so the second A/B crossing is not the edge the bench means to time.
- combiner_edges at fs_cold_io_high, cmpos 0: 5 crossings against exactly 4. Y makes extra edges where A and B cross again in the third cycle (see stage-design, Crossings).
- combiner_toggle at ff_wcs_hot: 84.5% at cmpos 0 and 86.8% at cmpos 1, against at least 90%. The stage output reaches only 0.36 to 0.45 V past the trip there, and Y stops 0.5 to 0.6 V short of full swing.

Wherever the edges could be timed, the delay is longer at the common-mode ends than in mid range, because the stage output swings less far past the trip there. The combiner draws 400 to 580 µA at the 3.6 V crossings, against 18 to 140 µA at 2.5 V. A and B swing only 0.4 to 1.1 V past the squaring trip there, and we have not separated the share of the squaring inverters. The 0.1 mA combiner budget of the architecture is set at tt and 1.65 V, which these crossings do not test. These points are listed and not mended.

