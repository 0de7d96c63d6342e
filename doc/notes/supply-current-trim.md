# Supply current at the top of the common-mode range

The receiver on the extracted core drew 1.125 mA at tt with 1.65 V common mode, within the 1.2 mA limit, but 1.203 mA at cmpos 1 (3.0 V common mode), 3 uA over the same figure in the current_range stretch row. At cmpos 0 it drew 1.158 mA. The VDD part stays near 33 uA, so the rise is in VDDIO. In the stage bench each stage takes 13 uA more at cmpos 1 than at cmpos 0.5 (doc/notes/stage-design.md), so the two stages account for about a third of the 78 uA rise. The rest was not split by block.

Every current of the stage except the clamp's is mirrored from the Vgs/R references, so the cheapest trim is a longer RN and RP. The two resistors keep their ratio, so the NMOS and PMOS halves of each stage move together. Each step below was judged with

```
signoff sim signoff/drico.toml clk --corner tt --at cmpos=0,0.5,1 --at fclk_mhz=100 --at termination=1 --at coupling=0 --samples 0
signoff sim signoff/drico.toml clk --corner ss_hot --at cmpos=0,1 --at fclk_mhz=100 --at termination=1 --at coupling=0 --samples 0
signoff sim signoff/drico_schematic.toml stage --corner ss_hot --at cmpos=0 --samples 0
signoff sim signoff/drico.toml loop --corner ss_cold --at cmpos=0,0.25 --samples 0
```

after `make netlist layout build/extracted/drico_core_merged.spice`, which redraws the core with the new lengths.

| RN / RP (um) | current at tt, cmpos 0 / 0.5 / 1 (mA) | receiver delay, ss_hot, cmpos 0 / 1 (ns) | stage delay, ss_hot, cmpos 0 (ns) | least loop margin, ss_cold (deg) |
|---|---|---|---|---|
| 160 / 180 (before, a55b301) | 1.158 / 1.125 / 1.203 | 1.346 (cmpos 1, CI run of 9547d82) | 0.492 (stage-design) | 64.0 (CI run of 9547d82) |
| 165 / 186 | 1.138 / 1.105 / 1.181 | 1.358 / 1.357 | 0.498 | 63.9 |
| 163 / 183.5 (kept) | 1.146 / 1.113 / 1.190 | 1.353 / 1.352 | 0.496 | 63.9 |

The stage delay is a stretch budget of 0.5 ns that the stage meets by only a few ps at ss_hot, so the smaller trim was taken. It leaves 10 uA below the limit at cmpos 1 and costs about 7 ps at ss_hot. The duty cycle did not move by more than 0.01% in these runs.

The planted stage slip in tests/faults/stage_slip.patch now doubles the trimmed lengths (326 and 367 um). On the schematic at ss_hot the slipped receiver takes 1.66 to 1.71 ns at cmpos 0, 0.15, 0.85 and 1 and 1.45 ns at 0.5, against 1.17 to 1.27 ns healthy, and the model fitted on the slipped schematic reads range_delay_ns = 1.712 ns at ss_hot (`signoff sim signoff/drico_schematic.toml clk --corner ss_hot --at cmpos=0,0.15,0.5,0.85,1 --at fclk_mhz=100 --at termination=1 --at coupling=0 --samples 0` and `signoff sim signoff/drico_schematic.toml model --corner ss_hot`, on a copy with the patch applied).
