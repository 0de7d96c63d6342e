# Common-mode sweeps

These files hold the printed output of the fine common-mode sweep on the schematic leaves (signoff/drico_schematic.toml), with no mismatch. The clk bench runs at 100 MHz, terminated and DC-coupled, and the loop bench opens every self-bias loop at the trip point. Both run at every corner over cmpos 0 to 1 in 17 steps. They were made at commit 9c29347, whose circuit is that of the CI run named in the README, by

```
make sweep-cmpos JOBS=3
```

with the stage's degenerated clamp, the gain-tail slave and the idle-tail lending block. JOBS sets the parallel runs of each `signoff sim` call. The sweep took 14 minutes with three. It is not run in CI.

## Worst points

The receiver toggled with no bad cycle at every corner and point. All four loops crossed 0 dB at every corner and point.

| Corner | Worst delay (ns) | at cmpos | Worst duty (%) | at cmpos | Least loop margin (deg) | at cmpos |
|---|---|---|---|---|---|---|
| tt | 0.934 | 0.7 | 49.974 | 0.6 | 65.54 | 1 |
| ss_cold | 1.077 | 0.3 | 50.047 | 0.4 | 65.26 | 0.05 |
| ss_hot | 1.304 | 0.3 | 50.015 | 0.4 | 68.56 | 0 |
| ff_hot | 0.929 | 0.75 | 50.051 | 0.15 | 68.36 | 1 |
| fs_cold | 0.981 | 0.6 | 49.945 | 0.6 | 65.95 | 1 |

The delay is now worst inside the handover ranges, 20 to 40 ps above the common-mode ends, where the current switches and the lending block hand the idle tail over. At the ends the lending block gives the conducting pair both tails, so the ends are no longer the slowest points. The duty cycle stays within 50 ± 0.06% everywhere.

At tt the current is 1.102 to 1.181 mA over the range, within the 1.2 mA limit. At ff_hot it reads 1.227 to 1.352 mA, which no row limits.

## Handover

A pair turning on or off shows as a bump in delay of 20 to 40 ps, with smaller steps in the A/B crossing time (merge_ps) and the supply current. The bumps lie at these cmpos points in this sweep:

| Corner | NMOS pair turns on | PMOS pair turns off |
|---|---|---|
| tt | 0.2 | 0.7 to 0.75 |
| ss_cold | 0.3 | 0.6 |
| ss_hot | 0.25 to 0.3 | 0.6 |
| ff_hot | 0.15 to 0.2 | 0.75 to 0.8 |
| fs_cold | 0.25 to 0.3 | 0.6 |

toggle_handover, duty_handover and delay_handover in signoff/drico.toml stay at cmpos 0.25 and 0.7, and loop_margin_handover at 0.25, 0.7 and 0.8. The worst bump points (1.304 ns at ss_hot, cmpos 0.3, and 1.302 ns at cmpos 0.6 on the schematic) lie between the rows' points, 16 and 51 ps above ss_hot's figures at cmpos 0.25 and 0.7, and 0.20 ns inside the limit on the schematic. Every loop keeps at least 65.26 deg over the whole range.
