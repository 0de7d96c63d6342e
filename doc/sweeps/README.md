# Common-mode sweeps

These files hold the printed output of the fine common-mode sweep on the schematic leaves (signoff/drico_schematic.toml), with no mismatch. The clk bench runs at 100 MHz, terminated and DC-coupled, and the loop bench opens every self-bias loop at the trip point. Both run at every corner over cmpos 0 to 1 in 17 steps. They were made at commit 6ebc00c by

```
make sweep-cmpos JOBS=2
```

on the stage with MIB at 16 units, MX at 0.9 µm and the output clamp damped by RD (1.25 times wider clamp), the combiner with 1/3 µm squaring inverters, and rshunt=1e12 in the [spice] options. JOBS sets the parallel runs of each `signoff sim` call. The sweep takes about 5 minutes a corner with two, 24 minutes in all. It is not run in CI.

## Worst points

The receiver toggled with no bad cycle at every corner and point. All four loops crossed 0 dB at every corner and point.

| Corner | Worst delay (ns) | at cmpos | Worst duty (%) | at cmpos | Least loop margin (deg) | at cmpos |
|---|---|---|---|---|---|---|
| tt | 0.871 | 0 to 0.15 | 49.984 | 0.3 to 0.6 | 67.07 | 0.15 |
| ss_cold | 0.986 | 0 to 0.2 | 50.047 | 0 to 0.25 | 63.23 | 0.25 |
| ss_hot | 1.264 | 1 | 50.032 | 0.95, 1 | 67.64 | 0.2 |
| ff_hot | 0.924 | 0 to 0.1 | 50.087 | 0, 0.05 | 69.26 | 0.1 |
| fs_cold | 0.902 | 1 | 49.952 | 0.4 | 64.52 | 0.2 |

The delay is worst at the common-mode ends, where one pair carries the signal, and 45 to 120 ps lower in mid range, where both do. Against the sweep at 8f8a8f8 it is 30 to 70 ps longer at every corner. The duty cycle stays within 50 ± 0.09% everywhere and moves by at most 0.05% over the range of one corner.

The loop margins are 63.2 to 71.4 deg, against 72.3 to 79.4 deg at 8f8a8f8, and the limit of 60 deg. The worse loop is now the NMOS reference loop of either stage. Only in the upper half of the range at tt and ff_hot is the PMOS loop lower, by up to 1.6 deg. We have not separated which of the changes since 8f8a8f8 took the margin.

At tt the current is 1.127 mA at cmpos 0.5 and rises to 1.205 mA at cmpos 1, above the 1.2 mA of the current_range row, from cmpos 0.95 on.

## Handover

A pair turning on or off shows as a step in delay, with smaller steps in the A/B crossing time (merge_ps), the supply current and the margin of the NMOS loop. The steps span the same cmpos ranges as at 8f8a8f8:

| Corner | NMOS pair turns on | PMOS pair turns off |
|---|---|---|
| tt | 0.15 to 0.3 | 0.6 to 0.8 |
| ss_cold | 0.25 to 0.4 | 0.5 to 0.7 |
| ss_hot | 0.2 to 0.4 | 0.5 to 0.7 |
| ff_hot | 0.1 to 0.25 | 0.6 to 0.85 |
| fs_cold | 0.2 to 0.4 | 0.5 to 0.7 |

Inside these ranges every figure moves steadily from its end value to its mid-range value, and there is no dip or gap between the pairs. Of the points that lie inside the handover at every corner, the worst duty and delay fall at cmpos 0.25 (duty 50.047% at ss_cold, delay 1.248 ns at ss_hot) and cmpos 0.7 (duty 50.044% at ss_cold and ff_hot, delay 1.252 ns at ss_hot). toggle_handover, duty_handover and delay_handover in signoff/drico.toml therefore stay at cmpos 0.25 and 0.7. Points at the outer edge of one corner's range are slightly worse (1.259 ns at ss_hot, cmpos 0.2, and 50.086% at ff_hot, cmpos 0.1), but there the step has not begun, and the rows at cmpos 0 and 1 cover these end values.

The least margin within the handover ranges is 63.23 deg at ss_cold, cmpos 0.25, which is also the least of the whole sweep. At every corner the low-side minimum now lies at the lower edge of the range, where the NMOS pair is still off, and never at cmpos 0.3 (63.73 deg at ss_cold). loop_margin_handover therefore moves from cmpos 0.3 to 0.25, with its limit unchanged. On the high side the least margins are 65.75 deg at ss_cold, cmpos 0.6, 65.90 deg at ss_cold, cmpos 0.7, and 67.36 deg at tt, cmpos 0.8. The 0.15 deg between 0.6 and 0.7 is small against the 5.8 deg left above the limit, so the row keeps cmpos 0.7 and 0.8 and now takes cmpos 0.25, 0.7 and 0.8.
