# Hysteresis setting: simulation cost and feedback wiring

The hysteresis setting (HYS1, HYS0) is built at commit 7642045 (kept in main's history by the merge 4f9b5bc). Each hysteresis device is a narrow copy of one input device with its drain on that device's drain, and its gate is switched between the pin and the pair's common source by a transmission gate and a reset, under a NAND and an inverter for each branch and a set of gates on the receiver state FB and FBB (the branch's doc/notes/hysteresis-design.md). On the schematic the settings meet their windows at every corner and cmpos 0, 0.5 and 1, in rising order, with no extra output crossing (ramp bench, `signoff sim signoff/drico.toml ramp --schematic --at cmpos=0,0.5,1 --at hys=0,1,2,3` at 7b34f7f on that branch):

| Setting | Window | Schematic, every corner and cmpos |
|---|---|---|
| HYS 01 | 6 to 15 mV | 9.4 to 14.0 mV |
| HYS 10 | 12 to 30 mV | 18.2 to 23.8 mV |
| HYS 11 | 18 to 45 mV | 25.3 to 32.4 mV |
| HYS 00 | at most 2 mV | 2.7 to 10.3 mV |

HYS 00 was already 2.0 to 9.6 mV before any hysteresis device existed. drico_lsdrv's latch flips only once Y and YB are well apart, so its own width shows at the pins.

## Failure

The setting was not merged into main, for two reasons measured on the drawn core.

- Cost. The form adds about 70 devices to each stage. The extracted, finger-merged core then holds 316 devices against 172 without the setting, and one clk run at tt (`signoff sim signoff/drico.toml clk --corner tt --at cmpos=0.5`, one thread) takes 58 s against 30 s, one ramp run 25 s against 12.5 s. Every locked row runs on that core, so the whole CI run would take about twice its time, far over the 200 CPU-minutes of the budget.
- Wiring and delay. The first drawing brought FB and FBB from Y and YB on buses below both stages, which put 30 fF on each of Y and YB (0.99 fF before) and 1.9 fF more on A and B, and the receiver took 1.771 and 1.796 ns at ss_hot, cmpos 0 and 1, on the extracted core. The second drawing (b912492 on branch core-layout, merged into 7642045) runs Y and YB on metal 5 straight to the state gates at each stage's inner edge, which leaves 6.80 and 6.75 fF on them. The receiver then takes 1.532 and 1.540 ns there, still over the 1.5 ns limit: the share devices, the longer OUT bus across the state column (A and B 14.2 fF against 12.2) and Y and YB together cost 118 to 123 ps. Each setting also reads 3 to 3.5 mV wider than on the schematic (HYS 01 15.04 mV at tt, cmpos 0.5, against its 15 mV top).

## Fix, still to be done

- Share the control between the two stages. Stage B's unit branch on one side has exactly the control of stage A's unit branch on the other side (stage A takes Y where stage B takes YB), so one NAND and inverter set in the core can drive both stages, which removes about a third of the new devices.
- Fewer devices per branch: a reset and a single pass device instead of a full transmission gate where the gate swing allows it.
- The state column off OUT's path without lengthening Y and YB (the arrangements tried are in the layout note at 7642045).
- Share devices about a fifth narrower once the extracted widths are known, to centre HYS 01 in its window.
