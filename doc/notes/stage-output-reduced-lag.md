# Stage clamp with a shorter gate lag

The present clamp was kept and its gate lag shortened (RG) while RD was lengthened to damp what lag is left. Starving the clamp from reference slaves was not built. With a slave current source above MCP and another below MCN, the stack current is the smaller of the two, the other source leaves saturation, and cd settles about one Vgs from a rail instead of at the inverter trip.

## Runs

Each variant is an edit of RG and RD in build/netlist/drico_stage.spice in a scratch copy of stage-output at 1326527 (rppd, w 0.5 um, about 0.52 kOhm per um of length), run on the schematic with

```
signoff sim signoff/drico.toml clk --schematic --corner ss_hot,ff_hot --at cmpos=0 --at fclk_mhz=100 --at termination=1 --at coupling=0 --samples 0 -j 2
signoff sim signoff/drico_schematic.toml stage combiner --corner ss_hot,ff_hot --at cmpos=0 --samples 0 -j 2
signoff sim signoff/drico.toml noise --schematic --corner tt,ff_hot --at cmpos=0,1 --samples 0 -j 2
```

Receiver (clk bench), cmpos 0:

| RG / RD length (um) | delay_ns, ss_hot | overshoot_pct, ss_hot | delay_ns, ff_hot | overshoot_pct, ff_hot |
|---|---|---|---|---|
| 154 / 2 (base) | 1.240 | 68.5 | 0.909 | 74.0 |
| 40 / 6 | 1.493 | 0.0 | not run | not run |
| 80 / 4 | 1.350 | 11.0 | 1.054 | 8.3 |
| 80 / 6 | 1.359 | 6.8 | 1.043 | 3.6 |
| 100 / 6 | 1.318 | 16.6 | 0.995 | 13.6 |
| 100 / 10 | 1.346 | 8.1 | 1.005 | 4.8 |
| 120 / 14 | 1.353 | 8.3 | 1.001 | 4.6 |

No run had a bad cycle, and the duty cycle stayed within 50.03 to 50.20%.

Stage and combiner benches, cmpos 0 unless noted:

| RG / RD length (um) | stage delay_ns, ss_hot / ff_hot | swing past trip, ss_hot (mV) | swing past trip, ff_hot (mV) | y_swing_pct, ss_hot / ff_hot | y_swing_pct, ff_wcs_cold, cmpos 0 / 1 |
|---|---|---|---|---|---|
| 154 / 2 (base) | 0.496 / 0.379 | +512 / -508 | +355 / -355 | 98.7 / 82.6 | 93.2 / 94.5 |
| 100 / 6 | 0.547 / 0.424 | +372 / -374 | +272 / -257 | 96.0 / 76.7 | 89.9 / 91.6 |
| 100 / 10 | 0.591 / 0.471 | +419 / -414 | +339 / -294 | 97.3 / 81.4 | not run |
| 120 / 14 | 0.627 / 0.511 | +513 / -497 | +444 / -375 | 98.8 / 85.8 | 95.3 / 96.6 |

With RG 100 and RD 6 um, cmpos 1 gave a stage delay of 0.542 ns at ss_hot and Y 95.7% at ss_hot and 79.2% at ff_hot.

Gain peak over DC (noise bench, peak_db) and jitter_ps:

| RG / RD length (um) | tt, cmpos 0 / 1 | ss_hot, cmpos 0 / 1 | ff_hot, cmpos 0 / 1 | jitter_ps, tt, cmpos 0 / 1 |
|---|---|---|---|---|
| 154 / 2 (base) | 8.04 / 7.61 dB | 7.60 / 7.31 dB | 7.47 / 7.09 dB | 2.41 / 2.30 |
| 100 / 6 | 1.66 / 1.27 dB | 1.80 dB / not run | 1.24 / 0.89 dB | 1.99 / 1.93 |
| 120 / 14 | 0 / 0 dB | not run | 0 / 0 dB | 1.89 / 1.78 |

## Result

A shorter lag meets the 2 dB peak and the 20% overshoot, and the jitter estimate at tt falls by about a fifth. Two limits remain out of reach together.

- The delay at ss_hot. Every variant is 0.08 to 0.25 ns slower than the base, and the best (RG 100, RD 6 um) reads 1.318 ns against about 1.30 ns.
- The Y swing at ff_hot. The overshoot that is now gone carried the swing there, and with RD 6 um Y falls from 82.6 to 76.7%. A longer RD settles OUT further out at ff_hot but does the same at ss_hot, where it costs delay. RD 14 um reaches 85.8% at ff_hot at 1.353 ns.

The clamp current is still set by the inverter itself, so its strength at 3.6 V against 2.5 V still works against both limits at once. No variant was kept.
