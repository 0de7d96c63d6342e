# Stage output forms against the output rules

Three forms of the stage output were tried in a first round on the schematic against the rules of architecture.md for drico_stage: current from the references, a gain peak of at most 2 dB and an overshoot of at most 20%, Y over at least 90% of VDDIO at every corner, and the whole receiver at about 1.30 ns or less at ss_hot. None met all of them. A fourth form (d), the same clamp with source degeneration, a shorter lag and a larger gain tail, is now on the sheet. It meets every rule where run except the clamp current, which is not taken from the references, and the delay at ss_hot, cmpos 1, which is 5 ps over.

| Form | Note | Best receiver delay_ns, ss_hot, cmpos 0 | y_swing_pct, ff_hot, cmpos 0 | Peak and overshoot | Current from the references |
|---|---|---|---|---|---|
| base, clamp with RG 154 and RD 2 um | stage-design.md | 1.240 | 82.6 | 7.5 to 8.0 dB, 68 to 74% | no |
| (a) linear load to the trip | stage-output-linear-load.md | 1.574 (RL 8k) | 80.4 | peak not run, 0% | yes |
| (b) clamp with a shorter lag | stage-output-reduced-lag.md | 1.318 (RG 100, RD 6 um) | 76.7 | at most 1.8 dB where run, at most 16.6% | no |
| (c) followers a drop from each rail, divider load | stage-output-rail-clamps.md | 1.883 | 97.3 | peak not run, 2.5% | yes |
| (d) degenerated clamp, RG 108, RD 6.5 um, tail 48 + 40 units | stage-output-degenerated-clamp.md | 1.295 (1.305 at cmpos 1) | 92.1 | at most 1.85 dB, at most 19.8% | no |

Every figure is from the runs named in each note (schematic, scratch copies of stage-output at 1326527 for a to c, at 136df2e for d).

## What sets the limit

The base is fast at ss_hot because of the peak. OUT overshoots to about 0.5 V past the trip, so the combiner gets a large drive early, and then settles near 0.3 V (68% overshoot in the clk bench), so the next edge starts close to the trip. The clamp also keeps its current for the length of the lag and returns OUT through the trip with it. Without the peak, OUT is set by the gain pair alone. At cmpos 0 and ss_hot S - SB swings 156 mV, the pair steers about 38 uA, and OUT needs 0.16 to 0.21 ns after the S crossing against the base's 0.10 ns. The combiner, which then sees a smaller OUT, loses another 0.13 to 0.24 ns.

The Y swing at ff_hot needs about 0.6 V past the trip at 3.6 V. Forms (a) and (b) give the same or a larger settled swing at 2.5 V, which is where the delay is lost. Form (c) gives the growing swing but has no current that returns OUT toward the trip.

## Not tried

The items below were open after the first round. Form (d) settles the third, with 80% more gain tail on a slave of pb and no gate added to S.

- A form (c) clamp with a linear load small enough to return the current, for example a divider of 5 to 10k Thevenin, which needs more static current than the 92 uA the clamp takes at tt.
- A tail-limited transconductor as the load, a pair with its tail from a reference slave that holds OUT at a trip replica and limits its own current. The pair has about 0.2 V of tail headroom at 2.5 V and the trip replica still needs its own current.
- More gm in the gain stage without more gate load on S, which the other forms would need as well.
