# Combiner squaring inverters behind the clamped stage

With the clamped stage, OUT settles only 0.4 to 1.1 V past the squaring inverters' trip, so the inverters switch on a slow, small input. The combiner took 0.345 ns at ss_hot, cmpos 0, against its 0.25 ns budget, and at ff_hot Y swung over only 84% of VDDIO, against the 90% of row combiner_toggle, because the inverter that should be off still conducts with 1.4 V of gate drive.

These were tried. Each variant replaced the combiner netlist in a scratch copy of the configuration, and ran `signoff sim CONFIG combiner --corner ss_hot,ff_hot --at cmpos=0,1` and `signoff sim CONFIG clk --corner ss_hot --at cmpos=0,1 --at fclk_mhz=100`.

| Squaring inverters (NMOS/PMOS) | combiner delay, ss_hot cmpos 0 / 1 (ns) | Y swing, ff_hot cmpos 0 / 1 | whole receiver, ss_hot cmpos 0 (ns) | current, tt cmpos 0.5 (mA) |
|---|---|---|---|---|
| 1/3 um | 0.345 / not run | 84% / not run | 1.257 | 1.060 |
| 1.5/4.5 um | 0.297 / 0.302 | 84.4% / 86.3% | 1.222 | 1.130 |
| 0.7/2.1 um, then a second inverter 2/6 um | 0.538 / 0.548 | 100.1% / 100.1% | 1.396 | not run |
| 1/3 um, then a second inverter 3/9 um | 0.541 / 0.552 | 100.1% / 100.1% | not run | not run |

A second inverter makes Y full swing but adds 0.24 ns, because the first one, driven by the small OUT swing, only reaches a ratioed level and switches the second one late. The first choice was one inverter of 1.5/4.5 um, which costs 70 uA at tt and gains 35 ps at ss_hot. The fix for the stage's common node under mismatch (stage-common-node-mismatch.md) then took 36 uA more at tt, and 1.5/4.5 um would have left 1.167 mA against the 1.2 mA limit before extraction, so the inverters are back at 1/3 um (1.097 mA, `signoff sim signoff/drico_schematic.toml clk --corner tt --at cmpos=0.5 --at fclk_mhz=100`). The ratioed swing is a property of the clamped stage, whose OUT swing is smallest at ff_hot where the clamp is strongest, so combiner_toggle stays unmet at ff_hot and is listed in signoff/pending. Y still reaches within 0.26 V of each rail there, which keeps the level shifter's hv pull-downs off.

The strong-latch fault used to be judged by combiner_toggle. It is now judged by a row on the number of Y crossings of VDDIO/2 in the two judged cycles (combiner_edges, exactly 4), which a held latch drops to 0. With the new stage, latch devices of 2 um no longer held A and B (4 of 4 runs at tt and ss_hot, cmpos 0 and 1 toggled), so the fault uses 6 um, which held them in all 6 runs at tt, ss_hot and ff_hot, cmpos 0 and 1 (12 um also held them).
