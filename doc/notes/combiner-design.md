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

The latch holds a stage output until the stage current exceeds the hold current, so the pin-referred hysteresis is about twice the hold current divided by the stage transconductance. With one pair conducting at ss_cold (45 µA, steered over about 50 mV) that transconductance is near 0.9 mS, and the 10 mV hysteresis budget allows a hold current of about 4.5 µA. The latch is therefore set near 7% of the weakest stage drive rather than a quarter of it (see combiner-latch-strength). It still has more negative conductance than the stage output has conductance, so A and B regenerate where they cross.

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

bench/combiner.sp now drives A and B from two drico_stage, stage A on (INP, INN) and stage B on (INN, INP). It was run once at the crossings of bench/crossings.toml, at commit 02e9ec4 (the stage references trimmed to 163 and 183.5 um) with rshunt=1e12 in the [spice] options of bench/crossings.toml, with

```
signoff sim bench/crossings.toml stage combiner -j 3
```

on the schematic, at cmpos 0, 0.5 and 1. y_swing_pct is the Y swing over the judged cycles against VDDIO, and y_crossings counts the Y crossings of VDDIO/2 in the two judged cycles.

| Crossing (VDDIO / VDD) | cmpos | delay_ns | split_ps | y_swing_pct | y_crossings | trip_v | supply_ua |
|---|---|---|---|---|---|---|---|
| sf_cold (sf, −40 °C, 2.5 / 1.08 V) | 0 | 0.218 | 0.5 | 100.2 | 4 | 1.244 | 56 |
| sf_cold (sf, −40 °C, 2.5 / 1.08 V) | 0.5 | 0.178 | 0.5 | 100.2 | 4 | 1.244 | 29 |
| sf_cold (sf, −40 °C, 2.5 / 1.08 V) | 1 | 0.211 | 0.5 | 100.2 | 4 | 1.244 | 47 |
| sf_cold_core_high (sf, −40 °C, 2.5 / 1.32 V) | 0 | 0.217 | 0.3 | 100.2 | 4 | 1.244 | 56 |
| sf_cold_core_high (sf, −40 °C, 2.5 / 1.32 V) | 0.5 | 0.177 | 0.2 | 100.2 | 4 | 1.244 | 29 |
| sf_cold_core_high (sf, −40 °C, 2.5 / 1.32 V) | 1 | 0.210 | 0.2 | 100.2 | 4 | 1.244 | 47 |
| fs_cold_io_high (fs, −40 °C, 3.6 / 1.08 V) | 0 | 0.201 | 0.4 | 94.7 | 4 | 1.725 | 296 |
| fs_cold_io_high (fs, −40 °C, 3.6 / 1.08 V) | 0.5 | 0.171 | 0.2 | 99.0 | 4 | 1.725 | 251 |
| fs_cold_io_high (fs, −40 °C, 3.6 / 1.08 V) | 1 | 0.198 | 0.4 | 95.7 | 4 | 1.725 | 282 |
| ff_hot_low (ff, 105 °C, 2.5 / 1.08 V) | 0 | 0.311 | 0.7 | 94.5 | 4 | 1.279 | 97 |
| ff_hot_low (ff, 105 °C, 2.5 / 1.08 V) | 0.5 | 0.244 | 0.6 | 99.1 | 4 | 1.279 | 64 |
| ff_hot_low (ff, 105 °C, 2.5 / 1.08 V) | 1 | 0.306 | 0.7 | 94.9 | 4 | 1.279 | 94 |
| ss_bcs_cold (ss, bcs, −40 °C, 2.5 / 1.08 V) | 0 | 0.234 | 0.8 | 100.3 | 4 | 1.199 | 33 |
| ss_bcs_cold (ss, bcs, −40 °C, 2.5 / 1.08 V) | 0.5 | 0.197 | 0.7 | 100.2 | 4 | 1.199 | 17 |
| ss_bcs_cold (ss, bcs, −40 °C, 2.5 / 1.08 V) | 1 | 0.237 | 0.8 | 100.2 | 4 | 1.199 | 32 |
| ss_bcs_hot (ss, bcs, 105 °C, 2.5 / 1.08 V) | 0 | 0.344 | 0.9 | 98.1 | 4 | 1.274 | 48 |
| ss_bcs_hot (ss, bcs, 105 °C, 2.5 / 1.08 V) | 0.5 | 0.292 | 0.8 | 99.6 | 4 | 1.274 | 33 |
| ss_bcs_hot (ss, bcs, 105 °C, 2.5 / 1.08 V) | 1 | 0.367 | 1.0 | 96.4 | 4 | 1.274 | 53 |
| ff_wcs_cold (ff, wcs, −40 °C, 3.6 / 1.32 V) | 0 | 0.194 | 1.4 | 93.2 | 4 | 1.801 | 372 |
| ff_wcs_cold (ff, wcs, −40 °C, 3.6 / 1.32 V) | 0.5 | 0.170 | 1.0 | 97.4 | 4 | 1.801 | 334 |
| ff_wcs_cold (ff, wcs, −40 °C, 3.6 / 1.32 V) | 1 | 0.189 | 1.3 | 94.5 | 4 | 1.801 | 353 |
| ff_wcs_hot (ff, wcs, 105 °C, 3.6 / 1.32 V) | 0 | 0.278 | 1.5 | 83.0 | 4 | 1.868 | 319 |
| ff_wcs_hot (ff, wcs, 105 °C, 3.6 / 1.32 V) | 0.5 | 0.221 | 1.4 | 93.4 | 4 | 1.868 | 266 |
| ff_wcs_hot (ff, wcs, 105 °C, 3.6 / 1.32 V) | 1 | 0.269 | 1.5 | 85.2 | 4 | 1.868 | 310 |

The budgets are 0.25 ns of delay (combiner_delay), 60 ps of split (combiner_split), exactly four Y crossings (combiner_edges) and at least 90% of Y swing (combiner_toggle). Every point has exactly four Y crossings and a split of at most 1.5 ps. These points miss:

- combiner_delay at ff_hot_low: 0.311 ns at cmpos 0 and 0.306 ns at cmpos 1.
- combiner_delay at ss_bcs_hot: 0.344 ns at cmpos 0, 0.292 ns at cmpos 0.5 and 0.367 ns at cmpos 1.
- combiner_delay at ff_wcs_hot: 0.278 ns at cmpos 0 and 0.269 ns at cmpos 1.
- combiner_toggle at ff_wcs_hot: 83.0% at cmpos 0 and 85.2% at cmpos 1. The stage output reaches only 356 to 406 mV past the trip there, so the squaring inverters stay ratioed (combiner-squaring).

A first run without rshunt could not find the operating point at sf_cold, cmpos 0.5, and ss_bcs_cold, cmpos 0. Both decks ran in plain ngspice with rshunt=1e12 added and gave four Y crossings and 100.2% of Y swing, and the options of bench/crossings.toml now carry it. Against the run at 6ebc00c, before the trim, these delays are at most 3 ps longer. The run before that, with 1.5/4.5 µm inverters and MIB at 8 units, was 40 to 55 ps faster, which is about what the smaller inverters cost at ss_hot (combiner-squaring). The hot crossings, where the stage swings least past the trip, are the slowest. The cold 3.6 V points that failed before on the ringing stage output are now met. The combiner draws 251 to 372 µA at the 3.6 V crossings, against 17 to 97 µA at 2.5 V. The 0.1 mA combiner budget of the architecture is set at tt and 1.65 V, which these crossings do not test. These points are listed and not mended.
