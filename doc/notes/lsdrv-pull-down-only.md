# Followers removed from the level shifter

The level shifter must pull its lv nodes down only, with hv NMOS on both polarities. The version with hv NMOS source followers from VDD met the 0.3 ns delay budget (0.295 ns at ss_hot) because the rising node was pulled up directly, but the followers are pull-ups.

They were removed, and the pull-downs and the PMOS pair were sized again with the C-element and driver unchanged, each run with `signoff sim signoff/drico.toml lsdrv` at ss_hot:

| M1, M2 (hv NMOS) | M5, M6 (lv PMOS) | delay_ns | split_ps |
|---|---|---|---|
| 1.5 um | 1 um | 0.526 | 8.4 |
| 1.5 um | 2.5 um | 1.757 | 465 |
| 3 um | 1.5 um | 0.403 | 0.4 |
| 4 um | 1 um | 0.424 | 21.1 |
| 5 um | 1.5 um | 0.372 | 6.5 |
| 5 um | 2 um | 0.354 | 2.0 |
| 6 um | 2 um | 0.346 | 0.5 |

A PMOS pair that is too strong against the pull-downs loses the overlap fight and doubles the delay (1.5 and 2.5 um). Wider pull-downs buy less each step and load the combiner outputs more. The design keeps 5 and 2 um. The lsdrv delay is then 0.32 ns at ss_cold and 0.35 ns at ss_hot, 20 to 55 ps over its budget, and the whole receiver at tt is about 0.1 ns slower than with the followers (clk bench, cmpos 0, 1.80 ns against 1.69 ns).
