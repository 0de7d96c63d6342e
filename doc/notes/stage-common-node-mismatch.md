# Stage common node under mismatch at cmpos 0

The first 30-sample run of the clk bench on the new stage at tt, cmpos 0, gave duty cycles from 8.3 to 92.4%, with 9 of 30 samples outside 47 to 53% (`signoff sim signoff/drico_schematic.toml clk --corner tt --at cmpos=0,0.5,1 --at fclk_mhz=100 --samples 30`). At cmpos 0.5 and 1 every sample stayed within 48.9 to 51.5%.

## Cause

In sample 15, stage B behaved as at nominal, but S and SB of stage A wandered together between 0.24 and 1.49 V over each 10 ns period, and the gain tail node fell to 0 V. OUT then rested at the clamp's level near the combiner trip, and the latch decided the edges. S and SB hang on RS and RSB from the common node x, which only MX holds, on MIB's 18 uA. At cmpos 0 the NMOS tail, switched into the PMOS mirrors, pushes the whole of its current into S and SB, while the PMOS pair pulls its tail out through the NMOS mirrors. The two tails come from separate references, and MTN is near the edge of saturation at cmpos 0. Mismatch leaves their difference on x, which MX could not absorb with 18 uA.

## Fix

MIB was doubled to 16 units (36 uA) and MX widened from 0.45 to 0.9 um, so x keeps its level at half the impedance. Raising MIB alone gave the same result.

| Variant, tt, cmpos 0, 30 samples, squaring inverters 1.5/4.5 um | duty_pct | merge_skew sigma |
|---|---|---|
| MIB 8 units, MX 0.45 um | 8.3 to 92.4%, 9 outside | 42.2 ps |
| MIB 16 units, MX 0.9 um | 49.32 to 50.97% | 39.7 ps |
| MIB 16 units, MX 0.45 um | 49.33 to 50.98% | 39.6 ps |

Each stage takes 18 uA more. The squaring inverters went back to 1/3 um to pay for it (combiner-squaring.md).
