# Stage output with a linear load

The clamp (MCP, MCN, RD, RG) was replaced by one rppd resistor RL from OUT to a node held at the combiner trip. The gain then has no inductive peak, and the settled swing is the steered gain current times RL, both set by the references. To find the cost before building the trip-held node, that node was an ideal source at 0.51 VDDIO, which lies within 1 mV of trip_v at ss_hot and 32 mV below it at ff_hot.

## Runs

Each variant is an edit of build/netlist/drico_stage.spice in a scratch copy of stage-output at 1326527, run on the schematic with `signoff sim signoff/drico_schematic.toml stage combiner --corner ss_hot,ff_hot --at cmpos=0 --samples 0 -j 2` and, for one variant, `signoff sim signoff/drico.toml clk --schematic --corner ss_hot --at cmpos=0 --at fclk_mhz=100 --at termination=1 --at coupling=0 --samples 0 -j 2`. The base is the same sheet unedited. cmpos 1 was not run.

| Variant | stage delay_ns, ss_hot / ff_hot | swing past trip, ss_hot (mV) | swing past trip, ff_hot (mV) | combiner delay_ns, ss_hot | y_swing_pct, ss_hot / ff_hot | receiver delay_ns, ss_hot |
|---|---|---|---|---|---|---|
| base (clamp) | 0.496 / 0.379 | +512 / -508 | +355 / -355 | 0.352 | 98.7 / 82.6 | 1.240 |
| RL 5k (0.5/9.33 um) | 0.554 / 0.485 | +193 / -186 | +175 / -187 | 0.594 | 89.8 / 72.2 | not run |
| RL 8k (0.5/15 um) | 0.608 / 0.524 | +302 / -289 | +295 / -278 | 0.486 | 94.7 / 80.4 | 1.574 |
| RL 4k, MG1 and MG2 8 um, MGT 96 units | 0.662 / 0.548 | +263 / -292 | +270 / -278 | 0.533 | 94.0 / 79.6 | not run |
| RL 6k, MG1 and MG2 8 um, MGT 96 units | 0.715 / 0.586 | +376 / -416 | +409 / -394 | 0.458 | 97.3 / 86.0 | not run |

The overshoot of A and B in the RL 8k receiver run was 0%.

## Why it is slow

At cmpos 0 and ss_hot, S - SB swings only 156 mV, so the gain pair steers a part of its tail. With RL 5k OUT settles 0.19 V past the trip, so the pair steers 38 uA, well under half of its tail. A larger RL gives the swing but also a longer RL times OUT capacitance, and the S to OUT time grows from 0.10 ns (base) to 0.16 ns (5k) and 0.21 ns (8k). The combiner then switches on a small and slow OUT and loses a further 0.13 to 0.24 ns. With 8k the whole receiver takes 1.574 ns at ss_hot, 0.33 ns more than the clamp.

Doubling the gain tail and the gain pair width did not help. The wider pair loads S, and the S crossing moved 0.10 ns later at ss_hot.

The swing is the same at 2.5 and 3.6 V, so a linear load that meets the 90% Y swing at ff_hot (about 0.6 V past the trip) settles at least as far at ss_hot, where it costs delay. The trip-held node was therefore never built.
