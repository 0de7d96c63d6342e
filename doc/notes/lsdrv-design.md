# drico_lsdrv: down shifter and output driver

## Circuit

The lsdrv takes Y and YB of the combiner (A and AB here, full VDDIO swing) to the core domain and drives CLK_OUT into one sg13g2_buf_16.

- Down shifter. Two sg13_hv NMOS pull-downs (M1, M2, 1.5/0.45 µm) take X low when A is high and XB low when AB is high. Two sg13_hv NMOS source followers from VDD (M3, M4, 1/0.45 µm) take X high when AB is high and XB high when A is high. A weak lv cross-coupled PMOS pair (M5, M6, 0.5/0.13 µm) holds X and XB when A and AB are both low.
- Merge. NX is X inverted (M7, M8). A C-element (M9 to M12) pulls Z up only when XB is low and NX is low, and down only when both are high. A long-channel keeper (M13, M14) holds Z while they disagree.
- Driver. M15 and M16 (2.5 and 2.9 µm, lv) drive CLK_OUT from Z. Y follows A.

Every lv gate sees at most VDD, and every hv device at most VDDIO. The followers see VDDIO between gate and source only when their source is at VSS.

| Port | Direction | Function |
|---|---|---|
| A | in | Combiner Y, VDDIO swing |
| AB | in | Combiner YB, VDDIO swing |
| Y | out | CLK_OUT on VDD, follows A |
| VDD, VSS | inout | Core supply and ground |

## Why the merge

When A and AB overlap (both high) or underlap (both low), X and XB each copy the two edges of one input. At ss_cold and cmpos 0 the stage outputs fall faster than they rise, so Y and YB of the combiner overlap by about 0.3 ns after every input edge. A CLK_OUT taken from X alone then carries the whole overlap as split (see lsdrv-overlap). The C-element waits for the later of the two lv edges on both CLK_OUT edges, and those are the same event in both directions (the release of the pull-down that was held by the late input), so the overlap delays both edges alike.

The NX inverter puts one extra gate delay in the X path. The C-element inputs on XB (M9 at 9.6 µm, M12 at 3.1 µm) load XB more than the NX inverter loads X, which balances that delay. X and XB therefore carry unequal loads on purpose. A and AB see equal loads (one pull-down and one follower gate each).

## Departure from the plan

The plan asks for hv NMOS pull-downs only, into an lv cross-coupled PMOS load. With that load alone the rising lv node waits for the PMOS pair to regenerate, and the delay was 0.33 ns at ss_cold after sizing (see lsdrv-delay). The hv source followers M3 and M4 pull each node up directly, with at least VDDIO − VDD of gate drive, and no hv PMOS is used. The PMOS pair is kept as a keeper. The followers must stay weaker than the pull-downs, because during an overlap X is pulled both ways and must stay low. At 1 µm against 1.5 µm this costs most at ff_hot, where the overlap split is 33 ps.

## Testbench

bench/lsdrv.sp drives three copies of the lsdrv, each through two bench hv inverters sized like the combiner's (1/0.45 µm and 3/0.4 µm) from sources with 150 ps edges, with 5 fF of wire on A and AB. One copy has complementary inputs, one has A and AB overlapping by 300 ps at every edge, and one has them underlapping by 300 ps. Each CLK_OUT has 10 fF of wire and one sg13g2_buf_16 on its own supply with 200 fF. Each edge is timed from the mean of the A and AB crossings of VDDIO/2 to CLK_OUT at VDD/2, on the second cycle. supply_ua is the VDD current of the nominal copy over one whole cycle. edge_ps is the worse of the CLK_OUT 20-80% rise and fall.

## Results

Figures from `signoff sim signoff/drico.toml lsdrv --corner C`, schematic.

| Corner | delay_ns | split_ps | edge_ps | supply_ua | split_overlap_ps | split_underlap_ps |
|---|---|---|---|---|---|---|
| tt | 0.167 | 0.4 | 69 | 17.1 | 9.2 | 7.4 |
| ss_cold | 0.260 | 7.8 | 88 | 14.0 | 14.2 | 4.9 |
| ss_hot | 0.295 | 2.8 | 100 | 14.3 | 12.2 | 1.1 |
| ff_hot | 0.137 | 0.3 | 55 | 20.5 | 32.8 | 10.0 |
| fs_cold | 0.215 | 1.6 | 84 | 14.5 | 6.7 | 4.4 |

The same deck was run in plain ngspice at the crossings outside the corners (design review item DR8 and the fast and hot case at low supply).

| Crossing | delay_ns | split_ps | edge_ps | supply_ua | split_overlap_ps | split_underlap_ps |
|---|---|---|---|---|---|---|
| fs, −40 °C, VDDIO 3.6 V, VDD 1.08 V | 0.183 | 6.5 | 84 | 15.4 | 10.1 | 19.0 |
| sf, −40 °C, VDDIO 2.5 V, VDD 1.32 V | 0.176 | 4.3 | 50 | 18.5 | 4.8 | 2.2 |
| ff, 105 °C, VDDIO 2.5 V, VDD 1.08 V | 0.203 | 1.7 | 69 | 15.8 | 13.1 | 6.8 |

Every figure meets its budget at every corner and crossing (split 40 ps, delay 0.3 ns, current 50 µA, edges 150 ps). The measured overlaps are 300 to 321 ps and the underlaps 281 to 301 ps, because the bench inverters rise and fall at different speeds. The smallest margin is the ss_hot delay (5 ps) and the ff_hot overlap split (7 ps).

Not run yet: mismatch samples.
