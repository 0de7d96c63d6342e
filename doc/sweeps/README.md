# Common-mode sweeps

These files hold the printed output of the fine common-mode sweep on the schematic leaves (signoff/drico_schematic.toml), with no mismatch. The clk bench runs at 100 MHz, terminated and DC-coupled, and the loop bench opens every self-bias loop at the trip point. Both run at every corner over cmpos 0 to 1 in 17 steps. They were made by

```
make sweep-cmpos JOBS=2
```

on the stage with the summing preamplifier and clamped output, and the combiner with 1.5/4.5 µm squaring inverters (commit 8f8a8f8). JOBS sets the parallel runs of each `signoff sim` call. The sweep takes about 13 minutes a corner with two. It is not run in CI.

## Worst points

The receiver toggled with no bad cycle at every corner and point. Every conducting loop crossed 0 dB (four crossing loops everywhere).

| Corner | Worst delay (ns) | at cmpos | Worst duty (%) | at cmpos | Least loop margin (deg) | at cmpos |
|---|---|---|---|---|---|---|
| tt | 0.821 | 0 to 0.15 | 49.983 | 0.4, 0.5 | 72.34 | 1 |
| ss_cold | 0.955 | 0 | 50.062 | 0 to 0.25 | 72.45 | 1 |
| ss_hot | 1.222 | 0 and 1 | 50.034 | 1 | 75.25 | 1 |
| ff_hot | 0.857 | 0 to 0.1 | 50.053 | 0, 0.05 | 74.85 | 1 |
| fs_cold | 0.864 | 1 | 49.959 | 0.4 | 72.46 | 1 |

The delay is worst at the common-mode ends, where one pair carries the signal, and 40 to 100 ps lower in mid range, where both do. The duty cycle stays within 50 ± 0.07% everywhere and moves by at most 0.03% over the range of one corner. The worse loop is always the PMOS reference loop of either stage, and its margin falls slowly from cmpos 0 to 1, with its steepest step where the PMOS pair turns off.

At tt the current is 1.13 mA at cmpos 0.5 and rises to 1.22 mA at cmpos 1, above the 1.2 mA of the current_range row, from cmpos 0.8 on.

## Handover

A pair turning on or off shows as a step in delay, with smaller steps in the A/B crossing time (merge_ps), the supply current and the margin of the PMOS loop. The steps span these cmpos ranges:

| Corner | NMOS pair turns on | PMOS pair turns off |
|---|---|---|
| tt | 0.15 to 0.3 | 0.6 to 0.8 |
| ss_cold | 0.25 to 0.4 | 0.5 to 0.7 |
| ss_hot | 0.2 to 0.4 | 0.5 to 0.7 |
| ff_hot | 0.1 to 0.25 | 0.6 to 0.85 |
| fs_cold | 0.2 to 0.4 | 0.5 to 0.7 |

Inside these ranges every figure moves steadily from its mid-range value to its end value, and there is no dip or gap between the pairs. The worst duty and delay within the handover ranges fall at cmpos 0.25 (duty 50.062% at ss_cold, delay 1.210 ns at ss_hot) and cmpos 0.7 (duty 50.058% at ss_cold, delay 1.212 ns at ss_hot). Both points lie inside the handover at every corner, so the project rows toggle_handover, duty_handover and delay_handover in signoff/drico.toml take cmpos 0.25 and 0.7.

The least margin within the handover ranges is 73.01 deg at tt, cmpos 0.3, on the low side, and 72.40 deg at tt, cmpos 0.8, and 72.54 deg at ss_cold, cmpos 0.7, on the high side. loop_margin_handover takes cmpos 0.3, 0.7 and 0.8.
