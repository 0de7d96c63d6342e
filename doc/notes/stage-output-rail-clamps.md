# Stage output with clamps referred to the rails

OUT was held between two source followers whose gates sit a fixed drop from each rail, so the settled swing grows with VDDIO. A resistive divider gave the linear load at VDDIO/2. The clamp (MCP, MCN, RD, RG) was removed.

| Device | Function |
|---|---|
| RLH, RLL | rppd divider from VDDIO and VSS to OUT, Thevenin 40k (0.5/153.6 um each) or 20k |
| MH | PMOS follower, source on OUT, drain on VSS, gate gh. Sinks the gain current once OUT is about a drop below VDDIO |
| MHD, RH, MHS | gh generator: PMOS diode MHD from VDDIO, RH down to gh, NMOS slave MHS on nb |
| ML | NMOS follower, source on OUT, drain on VDDIO, gate gl. Sources the gain current once OUT is about a drop above VSS |
| MLD, RL, MLS | gl generator: NMOS diode MLD to VSS, RL up to gl, PMOS slave MLS on pb |

Every current that limits OUT is the gain current, which the followers pass, and the generators run on slaves of the references. The body of MH is VDDIO and that of ML is VSS, so each follower carries a body bias equal to its own drop from the rail, which only shifts the drop by a constant.

## Runs

Each variant is an edit of build/netlist/drico_stage.spice in a scratch copy of stage-output at 1326527, run on the schematic with `signoff sim signoff/drico_schematic.toml stage combiner --corner ss_hot,ff_hot --at cmpos=0 --samples 0 -j 2`, and where noted with the clk bench of signoff/drico.toml (`--schematic --at fclk_mhz=100 --at termination=1 --at coupling=0`). cmpos 1 was not run.

| Variant | stage delay_ns, ss_hot / ff_hot | swing past trip, ss_hot (mV) | swing past trip, ff_hot (mV) | y_swing_pct, ss_hot / ff_hot | receiver delay_ns, ss_hot |
|---|---|---|---|---|---|
| base (clamp) | 0.496 / 0.379 | +512 / -508 | +355 / -355 | 98.7 / 82.6 | 1.240 |
| Thevenin 40k, slaves of 1 unit, RH and RL 90k | 1.302 / 1.308 | +894 / -715 | +1175 / -978 | 100.2 / 98.6 | not run |
| Thevenin 20k, as above | 0.943 / 0.838 | +641 / -589 | +702 / -637 | 99.8 / 93.6 | not run |
| Thevenin 40k, slaves of 4 units, RH 105k, RL 130k, MH 8 um, ML 4 um | 1.069 / 1.214 | +594 / -459 | +990 / -851 | 98.9 / 97.3 | 1.883 |
| as above, MH 16 um, ML 8 um | 1.112 / 1.302 | +556 / -439 | +973 / -852 | 98.6 / 97.3 | not run |

The receiver run of the third variant gave 2.5% overshoot of A and B. At ff_wcs_cold, cmpos 0, the third variant gave Y 97.6%.

## Failures

- With slaves of one unit the followers never conducted, and RH made no difference (stage delay 1.302 ns at ss_hot with RH 90k, 1.300 ns with RH 150k and RL 125k). A unit on nb carries about 2 uA, not the 8 uA of the reference, because MN1 takes a quarter of the reference current (MP3 to MP4). An operating point at ss_hot showed 1.9 uA in MHS and 0.31 V across RH. Four units were used after that.
- With working clamps the swing grows with VDDIO as intended, and Y swings over 97% at ff_hot. But between the clamps OUT is a high-impedance node that slews on the gain current alone, which the pair steers only in part at cmpos 0, and nothing returns it toward the trip. The stage took 1.07 ns at ss_hot and the receiver 1.883 ns. A smaller Thevenin resistance returns more current but settles further out only in proportion, so the stage with the 20k divider is still 0.45 ns slower than with the clamp.

This form was dropped.
