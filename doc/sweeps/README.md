# Common-mode sweeps

These files hold the printed output of the fine common-mode sweep on the schematic leaves (signoff/drico_schematic.toml), with no mismatch. The clk bench runs at 100 MHz, terminated and DC-coupled, and the loop bench opens every self-bias loop at the trip point. Both run at every corner over cmpos 0 to 1 in 17 steps. They were made at commit 02e9ec4 by

```
make sweep-cmpos JOBS=3
```

on the stage with RN and RP trimmed to 163 and 183.5 µm (doc/notes/supply-current-trim.md), with the clock bench at its 20 ps step. JOBS sets the parallel runs of each `signoff sim` call. The sweep took 11 minutes with three, 31 CPU-minutes in all. It is not run in CI.

## Worst points

The receiver toggled with no bad cycle at every corner and point. All four loops crossed 0 dB at every corner and point.

| Corner | Worst delay (ns) | at cmpos | Worst duty (%) | at cmpos | Least loop margin (deg) | at cmpos |
|---|---|---|---|---|---|---|
| tt | 0.876 | 0 to 0.15 | 49.980 | 0.3 to 0.6 | 67.01 | 0.15 |
| ss_cold | 0.993 | 0 to 0.25, 0.7 | 50.057 | 0.25 | 63.17 | 0.25 |
| ss_hot | 1.271 | 0 to 0.15, 1 | 50.034 | 0 to 0.2, 0.75 to 1 | 67.62 | 0.15, 0.2 |
| ff_hot | 0.932 | 0 to 0.1 | 50.094 | 0 to 0.1 | 69.22 | 0.1 |
| fs_cold | 0.907 | 1 | 49.952 | 0.4, 0.5 | 64.47 | 0.2 |

The delay is worst at the common-mode ends, where one pair carries the signal, and 49 to 122 ps lower in mid range, where both do. Against the sweep at 6ebc00c, before the trim and at a 10 ps step, it is 4 to 9 ps longer at every point, and the steps keep their shape. The duty cycle stays within 50 ± 0.1% everywhere and moves by at most 0.06% over the range of one corner.

The loop margins are 63.2 to 71.4 deg, against the limit of 60 deg. The worse loop is the NMOS reference loop of either stage. Only in the upper half of the range at tt and ff_hot is the PMOS loop lower, by up to 1.6 deg.

At tt the current is 1.115 mA at cmpos 0.5 and rises to 1.192 mA at cmpos 1, within the 1.2 mA limit. Before the trim it reached 1.205 mA at cmpos 1.

## Handover

A pair turning on or off shows as a step in delay, with smaller steps in the A/B crossing time (merge_ps), the supply current and the margin of the NMOS loop. The steps span these cmpos ranges:

| Corner | NMOS pair turns on | PMOS pair turns off |
|---|---|---|
| tt | 0.15 to 0.3 | 0.6 to 0.8 |
| ss_cold | 0.25 to 0.4 | 0.5 to 0.7 |
| ss_hot | 0.2 to 0.4 | 0.5 to 0.7 |
| ff_hot | 0.1 to 0.25 | 0.6 to 0.85 |
| fs_cold | 0.2 to 0.4 | 0.5 to 0.7 |

Inside these ranges every figure moves steadily from its end value to its mid-range value, and there is no dip or gap between the pairs. Of the points that lie inside the handover at every corner, the worst duty and delay fall at cmpos 0.25 (duty 50.057% at ss_cold, delay 1.256 ns at ss_hot) and cmpos 0.7 (duty 50.051% at ss_cold, delay 1.260 ns at ss_hot). toggle_handover, duty_handover and delay_handover in signoff/drico.toml therefore stay at cmpos 0.25 and 0.7. Points at the outer edge of one corner's range are slightly worse (1.268 ns at ss_hot, cmpos 0.2, and 50.093% at ff_hot, cmpos 0.1), but there the step has not begun, and the rows at cmpos 0 and 1 cover these end values.

The least margin within the handover ranges is 63.17 deg at ss_cold, cmpos 0.25, which is also the least of the whole sweep. At every corner the low-side minimum now lies at the lower edge of the range, where the NMOS pair is still off, and never at cmpos 0.3 (63.69 deg at ss_cold). loop_margin_handover therefore moves from cmpos 0.3 to 0.25, with its limit unchanged. On the high side the least margins are 65.70 deg at ss_cold, cmpos 0.6, 65.84 deg at ss_cold, cmpos 0.7, and 67.29 deg at tt, cmpos 0.8. The 0.14 deg between 0.6 and 0.7 is small against the 5.7 deg left above the limit, so the row keeps cmpos 0.7 and 0.8 and now takes cmpos 0.25, 0.7 and 0.8.
