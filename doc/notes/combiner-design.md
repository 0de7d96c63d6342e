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

The same deck was run in plain ngspice at the crossings outside the corners.

| Crossing | delay_ns | split_ps | supply_ua | trip_v | hysteresis_mv |
|---|---|---|---|---|---|
| fs, −40 °C, VDDIO 3.6 V, VDD 1.08 V | 0.093 | 0.1 | 17.5 | 1.725 | 4.5 |
| sf, −40 °C, VDDIO 2.5 V, VDD 1.32 V | 0.183 | 0.1 | 12.5 | 1.244 | 6.9 |
| ff, 105 °C, VDDIO 2.5 V, VDD 1.08 V | 0.195 | 0.3 | 14.7 | 1.279 | 4.8 |

The split added at Y/YB stays below 1 ps, because every output edge pairs a rising stage output with a falling one and the two inverters are matched. Current and hysteresis are well inside their budgets. The delay misses the 0.2 ns budget at ss_cold and ss_hot (see combiner-delay).

Not run yet: mismatch samples, and the combiner driven by drico_stage itself.
