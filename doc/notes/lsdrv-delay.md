# Merge delay on a regenerative load

With the C-element on the plain cross-coupled load, every CLK_OUT edge waits for a PMOS-regenerated rise of X or XB. The first sizing of this merge took 0.37 ns (rise) and 0.48 ns (fall) at ss_cold. The rising node reached VDD/2 about 90 ps after the falling one, and the C-element and driver added 250 ps. Resizing the C-element and driver brought it to 0.32 to 0.34 ns at ss_cold, still above the 0.3 ns budget.

The first fix was hv NMOS source followers from VDD (M3 and M4), gated by the opposite input, so each lv node is driven up directly. At ss_cold the rising node now reaches VDD/2 about 60 ps after the input crossing, where it took 110 to 120 ps before. After resizing the merge and the driver, the delay is 0.260 ns at ss_cold and 0.295 ns at ss_hot, with the bench driven by inverters of the combiner's size.

The followers were later removed, because the level shifter must pull down only (see lsdrv-pull-down-only). The pull-down-only version takes 0.32 ns at ss_cold and 0.35 ns at ss_hot.

Sizes were then tried on the pull-down-only version, each with `signoff sim signoff/drico.toml lsdrv --corner ss_hot,ss_cold`:

| Change | ss_hot delay (ns) | ss_cold delay (ns) |
|---|---|---|
| none (M1, M2 5 um, M5, M6 2 um) | 0.354 | 0.319 |
| M1, M2 7 um | 0.345 | 0.314 |
| M5, M6 1.5 um | 0.372 | 0.336 |
| NX inverter and C-element 1.5 times wider | 0.381 | 0.337 |
| the same, driver 1.3 and M5, M6 1.2 times wider | 0.370 | 0.327 |
| NX inverter and C-element 0.7 times as wide | 0.351 | 0.320 |
| M1, M2 7 um, M5, M6 2.6 um | 0.334 | 0.301 |

The path from A to CLK_OUT is four gates on the rising edge and five on the falling one, and every wider gate loads the one before it, so sizing buys at most 20 ps. The best point adds about 4 fF of hv gate to Y and YB, which the combiner's squaring inverters must then drive, so the sizes were left as they are.
