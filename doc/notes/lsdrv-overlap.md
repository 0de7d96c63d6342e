# CLK_OUT taken from one lv node

The first down shifter was the plain one: hv NMOS pull-downs on X and XB, an lv cross-coupled PMOS pair (1/0.13 µm), and CLK_OUT driven by an inverter on X. In the lsdrv testbench its split was 73 ps at tt and 109 ps at ss_cold with complementary inputs, and 316 ps at both corners with A and AB overlapping by 300 ps.

With complementary inputs, X falls as soon as A turns M1 on, but it rises only after XB has fallen and the PMOS pair has regenerated. With an overlap, M1 holds X low until A falls, so X copies both edges of A and the whole overlap becomes split. The combiner merge cannot remove this, because it places the A/B crossing correctly while Y and YB each still carry one stage's own two delays.

The fix is a C-element that takes XB and the inverted X, so both CLK_OUT edges wait for the later lv edge. With the follower version of the shifter the split was at most 8 ps with complementary inputs and 33 ps with a 300 ps overlap or underlap at every corner. The pull-down-only version reads at most 7 ps and 10.5 ps with overlap at the corners (lsdrv-pull-down-only).
