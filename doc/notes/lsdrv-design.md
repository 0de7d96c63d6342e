# drico_lsdrv: down shifter and output driver

## Circuit

The lsdrv takes Y and YB of the combiner (A and AB here, full VDDIO swing) to the core domain and drives CLK_OUT into one sg13g2_buf_16.

- Down shifter. Two sg13_hv NMOS pull-downs (M1, M2, 5/0.45 µm) take X low when A is high and XB low when AB is high. An lv cross-coupled PMOS pair (M5, M6, 2/0.13 µm) pulls the released node up once the other has fallen, and holds both nodes while A and AB are both low.
- Merge. NX is X inverted (M7, M8). A C-element (M9 to M12) pulls Z up only when XB is low and NX is low, and down only when both are high. A long-channel keeper (M13, M14) holds Z while they disagree.
- Driver. M15 and M16 (2.5 and 2.9 µm, lv) drive CLK_OUT from Z. Y follows A.

Every lv gate sees at most VDD, and every hv device at most VDDIO. Nothing on the core side pulls up through an hv device, so no edge depends on an hv PMOS with only VDD of gate drive.

| Port | Direction | Function |
|---|---|---|
| A | in | Combiner Y, VDDIO swing |
| AB | in | Combiner YB, VDDIO swing |
| Y | out | CLK_OUT on VDD, follows A |
| VDD, VSS | inout | Core supply and ground |

## Why the merge

When A and AB overlap (both high) or underlap (both low), X and XB each copy the two edges of one input. At ss_cold and cmpos 0 the stage outputs fall faster than they rise, so Y and YB of the combiner overlap by about 0.3 ns after every input edge. A CLK_OUT taken from X alone then carries the whole overlap as split (see lsdrv-overlap). The C-element waits for the later of the two lv edges on both CLK_OUT edges, and those are the same event in both directions (the release of the pull-down that was held by the late input), so the overlap delays both edges alike.

The NX inverter puts one extra gate delay in the X path. The C-element inputs on XB (M9 at 9.6 µm, M12 at 3.1 µm) load XB more than the NX inverter loads X, which balances that delay. X and XB therefore carry unequal loads on purpose. A and AB see equal loads (one pull-down and one follower gate each).

## Pull-down only

An earlier version added hv NMOS source followers from VDD (1/0.45 µm), gated by the opposite input, to pull each lv node up directly. It met the 0.3 ns budget with 0.295 ns at ss_hot, but the followers pull up, and the level shifter must pull down only. They were removed (see lsdrv-pull-down-only). The rising lv node now waits for the PMOS pair, and the delay is 0.32 to 0.35 ns at the slow corners.

## Testbench

bench/lsdrv.sp drives three copies of the lsdrv, each through two bench hv inverters sized like the combiner's (1/0.45 µm and 3/0.4 µm) from sources with 150 ps edges, with 5 fF of wire on A and AB. One copy has complementary inputs, one has A and AB overlapping by 300 ps at every edge, and one has them underlapping by 300 ps. Each CLK_OUT has 10 fF of wire and one sg13g2_buf_16 on its own supply with 200 fF. Each edge is timed from the mean of the A and AB crossings of VDDIO/2 to CLK_OUT at VDD/2, on the second cycle. supply_ua is the VDD current of the nominal copy over one whole cycle. edge_ps is the worse of the CLK_OUT 20-80% rise and fall.

## Results

Figures from `signoff sim signoff/drico.toml lsdrv --corner C`, schematic, pull-down-only version.

| Corner | delay_ns | split_ps | edge_ps | supply_ua | split_overlap_ps |
|---|---|---|---|---|---|
| tt | 0.215 | 2.2 | 69 | 25.4 | 5.2 |
| ss_cold | 0.319 | 6.9 | 87 | 20.8 | 3.7 |
| ss_hot | 0.354 | 2.0 | 99 | 22.1 | 5.9 |
| ff_hot | 0.173 | 0.1 | 55 | 32.7 | 1.0 |
| fs_cold | 0.273 | 1.3 | 84 | 21.6 | 10.5 |

The delay misses its 0.3 ns budget at ss_cold and ss_hot. The split, edge and current budgets are met. The underlap split is printed by the same runs. The crossings outside the corners were first run on the version with followers.

## Crossings

The pull-down-only version was run once at the crossings of bench/crossings.toml with `make crossings JOBS=2`, schematic. The bench drives the lsdrv from its own hv inverters, so these figures do not depend on the stage or the combiner.

| Crossing (VDDIO / VDD) | delay_ns | split_ps | split_overlap_ps | split_underlap_ps | edge_ps | supply_ua |
|---|---|---|---|---|---|---|
| sf_cold (sf, −40 °C, 2.5 / 1.08 V) | 0.249 | 6.9 | 1.1 | 11.6 | 65 | 21.9 |
| sf_cold_core_high (sf, −40 °C, 2.5 / 1.32 V) | 0.189 | 8.2 | 1.7 | 11.5 | 49 | 28.8 |
| fs_cold_io_high (fs, −40 °C, 3.6 / 1.08 V) | 0.256 | 7.8 | 12.1 | 3.8 | 84 | 21.5 |
| ff_hot_low (ff, 105 °C, 2.5 / 1.08 V) | 0.241 | 0.1 | 3.1 | 3.3 | 69 | 25.0 |
| ss_bcs_cold (ss, bcs, −40 °C, 2.5 / 1.08 V) | 0.319 | 6.9 | 3.7 | 10.7 | 87 | 20.8 |
| ss_bcs_hot (ss, bcs, 105 °C, 2.5 / 1.08 V) | 0.354 | 1.9 | 5.9 | 7.5 | 99 | 22.1 |
| ff_wcs_cold (ff, wcs, −40 °C, 3.6 / 1.32 V) | 0.147 | 1.4 | 3.2 | 1.7 | 47 | 30.9 |
| ff_wcs_hot (ff, wcs, 105 °C, 3.6 / 1.32 V) | 0.173 | 0.1 | 1.0 | 1.6 | 55 | 32.7 |

The level shifter toggles at every crossing. The split, overlap and underlap splits stay within 40 ps (lsdrv_split, lsdrv_split_overlap, lsdrv_split_underlap) and the edge within 150 ps (clock_edge). The delay misses its 0.3 ns budget (lsdrv_delay) at two crossings, which are listed and not mended:

- ss_bcs_cold: 0.319 ns against at most 0.3 ns.
- ss_bcs_hot: 0.354 ns against at most 0.3 ns.

Both equal the ss_cold and ss_hot figures above, because the lsdrv holds no resistor or capacitor whose bcs and wcs models differ.

Not run yet: mismatch samples.
