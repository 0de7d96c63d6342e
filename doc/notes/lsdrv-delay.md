# Merge delay on a regenerative load

With the C-element on the plain cross-coupled load, every CLK_OUT edge waits for a PMOS-regenerated rise of X or XB. The first sizing of this merge took 0.37 ns (rise) and 0.48 ns (fall) at ss_cold. The rising node reached VDD/2 about 90 ps after the falling one, and the C-element and driver added 250 ps. Resizing the C-element and driver brought it to 0.32 to 0.34 ns at ss_cold, still above the 0.3 ns budget.

We added hv NMOS source followers from VDD (M3 and M4), gated by the opposite input, so each lv node is driven up directly. At ss_cold the rising node now reaches VDD/2 about 60 ps after the input crossing, where it took 110 to 120 ps before. After resizing the merge and the driver, the delay is 0.260 ns at ss_cold and 0.295 ns at ss_hot, with the bench driven by inverters of the combiner's size.

The followers were later removed, because the level shifter must pull down only (see lsdrv-pull-down-only). The pull-down-only version takes 0.32 ns at ss_cold and 0.35 ns at ss_hot.
