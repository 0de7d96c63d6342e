# Stage output with a degenerated clamp and a larger gain tail

The clamp keeps its form (a diode-connected inverter whose gate lags OUT through RG, with RD in series), but each of its devices now has an rppd source resistor. The inverter's conductance at its trip is gm_n + gm_p without them and grows with VDDIO, because its current grows as (VDDIO/2 - Vth)^2. With RSP and RSN each half tends to 1/Rs at high current, so the clamp is weakened most at 3.6 V, where OUT must settle furthest past the trip. The devices are twice as wide as before to keep the ss_hot strength. RG is shortened and RD lengthened until the gain peak stays under 2 dB, and the gain tail is made larger to win back the delay that the shorter lag costs.

| Device | Before | After | Reason |
|---|---|---|---|
| MCP | 2.25/0.4 um | 4.5/0.4 um, source on RSP | strength at ss_hot with RSP |
| MCN | 0.82/0.45 um | 1.64/0.45 um, source on RSN | same ratio to MCP |
| RSP, RSN | none | rppd 0.5/10 um each (about 5.3k) | conductance flat at 3.6 V |
| RG | rppd 0.5/154 um (80k) | 0.5/108 um (about 56k) | gain peak at most 2 dB |
| RD | rppd 0.5/2 um (1.2k) | 0.5/6.5 um (about 3.5k) | damps the lag left |
| MGT | 48 units on nb | unchanged | |
| MGS | none | PMOS, 4 units of MP1 on pb | slave of the PMOS reference |
| MGD | none | NMOS diode, 4 units of MN1, on ng | |
| MGT2 | none | NMOS, 40 units of MN1 on ng, drain on t | 80% more gain tail |

The added tail is mirrored from a slave so that nb carries no more gate than before. Putting the same 48 units straight on nb (MGT at 96 units) lowered the loop margin at ss_cold from 63.3 to 50.7 degrees at cmpos 0 and from 63.2 to 49.9 at cmpos 0.25 (variant e6 below, loop bench).

The clamp current still comes from the inverter and its resistors, not from the references. It no longer grows as the square of VDDIO, but it does not meet the rule that it follow the references within 10% from tt to ss_hot.

## Runs

Every variant is an edit of build/netlist/drico_stage.spice in a scratch copy of stage-output at 136df2e (main at 798013a merged), run on the schematic with

```
signoff sim signoff/drico.toml clk --schematic --corner ss_hot --at cmpos=0 --at fclk_mhz=100 --at termination=1 --at coupling=0 --samples 0 -j 2
signoff sim signoff/drico_schematic.toml combiner --corner ff_hot --at cmpos=0 --samples 0 -j 2
signoff sim signoff/drico.toml noise --schematic --corner tt --at cmpos=0 --samples 0 -j 2
```

Widths are of MCP / MCN, lengths of RSP and RSN, RG and RD in um, and the tail in units of MN1 (MGT alone on nb unless a slave is named).

| Variant | Clamp | Rs | RG / RD | Tail | delay_ns, ss_hot | overshoot_pct, ss_hot | y_swing_pct, ff_hot | peak_db, tt |
|---|---|---|---|---|---|---|---|---|
| base | 2.25 / 0.82 | none | 154 / 2 | 48 | 1.240 | 68.5 | 82.6 | 8.04 |
| g64 | 2.25 / 0.82 | none | 154 / 2 | 64 | 1.214 | 62.6 | 85.4 | 7.85 |
| d1 | 4.5 / 1.64 | 4 | 154 / 2 | 48 | 1.245 | 75.3 | 84.9 | 7.75 |
| d2 | 4.5 / 1.64 | 8 | 154 / 2 | 48 | 1.277 | 60.0 | 89.3 | 6.82 |
| d3 | 4.5 / 1.64 | 8 | 100 / 6 | 64 | 1.302 | 18.1 | 87.4 | 1.59 |
| d4 | 4.5 / 1.64 | 8 | 80 / 2 | 64 | 1.299 | 19.6 | 80.8 | 2.04 |
| d5 | 6.75 / 2.46 | 12 | 100 / 2 | 64 | 1.294 | 30.8 | 88.3 | 3.54 |
| d6 | 4.5 / 1.64 | 12 | 100 / 6 | 64 | 1.326 | 14.9 | 89.9 | 1.15 |
| d7 | 6.75 / 2.46 | 16 | 100 / 6 | 64 | 1.347 | 17.5 | 91.8 | 1.32 |
| d8 | 4.5 / 1.64 | 8 | 110 / 8 | 64 | 1.309 | 17.7 | 89.4 | 1.40 |
| d9 | 4.5 / 1.64 | 12 | 100 / 6 | 80 | 1.313 | 13.4 | 91.3 | 1.06 |
| d10 | 4.5 / 1.64 | 12 | 100 / 6 | 96 | 1.307 | 12.0 | 92.2 | 0.99 |
| d11 | 4.5 / 1.64 | 12 | 130 / 6 | 80 | 1.301 | 23.3 | 93.7 | 2.59 |
| d12 | 4.5 / 1.64 | 12 | 154 / 4 | 80 | 1.284 | 36.2 | 94.9 | 4.50 |
| e1 | 4.5 / 1.64 | 10 | 115 / 6 | 96 | 1.285 | 18.4 | 92.6 | 2.03 |
| e2 | 4.5 / 1.64 | 10 | 115 / 6 | 80 | 1.292 | 20.3 | 91.7 | 2.11 |
| e3 | 5.6 / 2.05 | 12 | 115 / 6 | 96 | 1.296 | 19.5 | 93.5 | 2.13 |
| e4 | 4.5 / 1.64 | 10 | 110 / 6 | 96 | 1.288 | 16.7 | 92.2 | 1.76 |
| e5 | 4.5 / 1.64 | 10 | 115 / 8 | 96 | 1.300 | 14.9 | 93.2 | 1.31 |
| e6 | 4.5 / 1.64 | 10 | 105 / 7 | 96 | 1.298 | 13.4 | 92.1 | 1.14 |
| e7 | 4.5 / 1.64 | 10 | 108 / 6.5 | 96 | 1.292 | 15.2 | 92.2 | 1.47 |
| f1 | 4.5 / 1.64 | 10 | 105 / 7 | 48 + 48 on a slave of 4 | 1.298 | 13.3 | 92.4 | 1.12 |
| f2 (sheet) | 4.5 / 1.64 | 10 | 108 / 6.5 | 48 + 40 on a slave of 4 | 1.295 | 15.9 | see below | 1.48 |

The overshoot at tt is higher than at ss_hot. The clk bench at tt, cmpos 0, gave 21.4% for e4, 19.4% for e7 and 17.2% for e6, which is why RG stops near 108 um. f1 took 1.2205 mA at tt, cmpos 1, against the 1.2 mA limit, because the slave's units carry more than the nb units at t (1.173 mA for e6 with the same tail on nb), so the sheet has 40 units on the slave.

## The sheet (f2)

xschem/drico_stage.sch holds f2, and build/netlist/drico_stage.spice made from it is the f2 netlist apart from the names of two inner nodes. Its figures are from the schematic with the uncommitted sheet of stage-output on 136df2e.

| Bench | Corner | cmpos | Result | Rule |
|---|---|---|---|---|
| clk, delay_ns | ss_hot | 0 / 1 | 1.295 / 1.305 (base 1.240 / 1.241) | about 1.30 |
| clk, overshoot_pct | tt, ss_hot, ff_hot | 0 / 1 | 19.6 / 18.7, 15.9 / 15.7, 19.8 / 19.7 | 20 |
| clk, supply_ma | tt | 0 / 1 | 1.135 / 1.191 (base 1.148 / 1.192) | 1.2 |
| noise, peak_db | tt | 0 / 0.5 / 1 | 1.48 / 1.24 / 1.21 | 2 |
| noise, peak_db | ss_hot | 0 / 0.5 / 1 | 1.85 / 1.65 / 1.69 | 2 |
| noise, peak_db | ff_hot | 0 / 0.5 / 1 | 1.58 / 1.33 / 1.32 | 2 |
| noise, jitter_ps | tt | 0 / 0.5 / 1 | 1.91 / 1.08 / 1.81 (base 2.41 at cmpos 0) | |
| combiner, y_swing_pct | ff_hot | 0 / 0.5 / 1 | 92.1 / 98.8 / 93.2 (base 82.6 at cmpos 0) | 90 |
| combiner, y_swing_pct | ff_wcs_cold, fs_cold_io_high | 0 / 0.5 / 1 | 99.7 / 100.2 / 99.9, 99.8 / 100.3 / 99.9 | 90 |
| combiner, y_swing_pct | ss_hot | 0 / 0.5 / 1 | 99.6 / 100.1 / 99.2 | 90 |
| loop, phase_margin_deg | ss_cold | 0 / 0.25 | 64.5 / 64.1 (base 63.3 / 63.2) | 60 |
| startup, bad_cycles | ss_cold, ff_hot | 0 / 1 | 0 at all four | 0 |

Every clk run had no bad cycle, and the duty cycle stayed within 49.98 to 50.08%.

The full set of corners was run on f1, which differs from f2 only in RG (105 um), RD (7 um) and the slave tail (48 units). It gave peak_db at most 1.56 (ss_hot, cmpos 0) over tt, ss_cold, ss_hot, ff_hot and fs_cold at cmpos 0, 0.5 and 1, overshoot at most 17.2% over the same points, and the clk delay at ss_cold, fs_cold and ff_hot at most 1.050 ns. Its combiner bench gave Y at least 92.4% at all seven corners of drico_schematic.toml and cmpos 0, 0.5 and 1 (the least at ff_hot, cmpos 0), its loop bench at least 64.3 degrees at ss_cold (cmpos 0, 0.25) and at tt, ss_hot, ff_hot and fs_cold (cmpos 0, 1), and startup no bad cycle at ss_cold and ff_hot, cmpos 0 and 1. f2 was not run at ss_cold, fs_cold or tt for the combiner, nor on the loop bench at tt, ss_hot, ff_hot and fs_cold, nor at ss_cold and fs_cold on the clk and noise benches.

## Result

f2 meets the peak, overshoot, Y swing, current, loop and startup rules where run. The receiver delay at ss_hot is 1.295 ns at cmpos 0 and 1.305 ns at cmpos 1, so cmpos 1 is 5 ps over the 1.30 ns aim. The tt overshoot (19.6%) and ff_hot overshoot (19.8%) leave almost no margin, so RG cannot be lengthened for the last ps. The clamp current is not taken from the references.

## Crossings

The stage and combiner benches ran once at the crossings of bench/crossings.toml with the degenerated clamp, the gain-tail slave and the lending block (`make crossings JOBS=3` at 9c29347, schematic leaves):

| Crossing | Stage delay, worst cmpos (ns) | Y swing, least (%) | Combiner delay, worst (ns) |
|---|---|---|---|
| sf_cold | 0.493 | 100.7 | 0.172 |
| sf_cold_core_high | 0.493 | 100.7 | 0.171 |
| fs_cold_io_high | 0.465 | 100.0 | 0.144 |
| ff_hot_low | 0.575 | 98.8 | 0.246 |
| ss_bcs_cold | 0.492 | 100.7 | 0.200 |
| ss_bcs_hot | 0.571 | 98.2 | 0.331 |
| ff_wcs_cold | 0.506 | 100.0 | 0.132 |
| ff_wcs_hot | 0.586 | 97.7 | 0.195 |

Y now swings over at least 97.7% of VDDIO at every crossing, where the self-biased clamp left 83 to 85% at ff_wcs_hot. The Y crossings count 4 in two cycles everywhere. The stage misses its 0.5 ns stretch budget at the hot crossings (worst 0.586 ns at ff_wcs_hot, cmpos 0.5), because the settled swing the combiner needs at high VDDIO is also the distance OUT slews; the whole receiver's delay rows cover those corners' neighbours, and the stretch row prints the figure.

## On the extracted core

In the CI run of ab75814 the clk bench gave A and B an overshoot of up to 26.1% of their settled swing at ff_hot, 21.7% at tt, 19.0% at ss_hot, 15.4% at fs_cold and 12.4% at ss_cold, and the noise bench a gain peak of 2.2 to 2.6 dB above DC at tt. The wiring on cg and cd (6.65 and 2.93 fF) lengthens the clamp's lag beyond the schematic's, so the drawn stage rings a little more than the sheet. Shortening RG by the same proportion would restore the schematic figures at some cost in delay at ss_hot, which is already 0.02 ns over its 1.40 ns aim; this was not tried.
