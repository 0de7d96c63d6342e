# Hysteresis setting

The straps HYS1 and HYS0 (static, on VDDIO) select a hysteresis at the pins of none, 10, 20 or 30 mV. Each input pair makes its own share of it from its own current, so one conducting pair or two give the same width, and both stages carry it alike.

## Circuit

Each hysteresis device is a narrow copy of one input device, with the same length and its drain and source on that device's drain and common source. While the receiver state favours a side, its devices on that side have their gates connected to that side's pin through a minimum transmission gate, so they widen M1 (NMOS pair, on dp) and M4 (PMOS pair, on dnb) for state high, or M2 and M3 for state low. A width ratio r moves the pair's trip by about r times I/gm of the pair's own current, toward the side that now loses, which is positive feedback. While a side is steered off, a reset device holds its gates on the pair's common source (csn or csp), so the devices carry no current and load dp, dpb, dn and dnb alike on both sides.

- Each side of each pair has a unit branch (HYS0) and a double branch (HYS1), so the settings are 0, 1, 2 and 3 units.
- The state is the receiver's own output. Stage A takes FB = Y and FBB = YB, and stage B, whose pins are swapped, takes FB = YB and FBB = Y, so Y and YB carry equal loads.
- FB and FBB enter through transmission gates that are open only while a strap is high. With HYS 00 Y and YB see two minimum switch junctions from each stage, and every other hysteresis node is static.
- The steering control is a NAND of the buffered state and the strap and an inverter, one for each side and branch, drawn at L = 4 um so that a steered-on gate takes its charge from the pin over about a nanosecond.
- No device sits in the path of a pair's current, and no current is mirrored from nb or pb. Each device sees the Vgs and Vds of the input device that it widens, which keeps the ratio at 2.5 V and cmpos 1, where M1 and M2 have only 0.14 to 0.32 V across them.

Two earlier forms failed (hysteresis-drain-steering, hysteresis-gate-switch-kick).

## Sizes

| Devices | Size | Reason |
|---|---|---|
| MHN1, MHN2 | 1.1/0.5 um, 2 fingers | 0.051 of M1 and M2, the unit setting of the NMOS pair |
| MHN3, MHN4 | 2.2/0.5 um, 4 fingers | twice the unit |
| MHP1, MHP2 | 2.2/0.4 um, 4 fingers | 0.046 of M3 and M4, the unit setting of the PMOS pair, whose I/gm is larger |
| MHP3, MHP4 | 4.4/0.4 um, 8 fingers | twice the unit |
| MT1N to MT8N, MT1P to MT8P | 0.3/0.45 um, 0.3/0.4 um | minimum, so a switching gate draws little charge from the pin and couples little into the hysteresis gate |
| MR1 to MR8 | 0.6 um at minimum length | hold an off gate on csn or csp against the switch coupling |
| steering NAND and inverter | 0.3/4 um | slow control edges |
| state inputs, strap NOR | minimum | two junctions on Y and YB with HYS 00 |

The 0.55 um fingers share their drains, which halves the junction on the mirror inputs. The ratios were set on the ramp bench: 0.061 and 0.054 with 0.65 um fingers gave 10.2 to 16.2 mV with HYS 01, above the 15 mV window top at ss_hot, and the present 0.85 of that centres the three windows.

## Results

Hysteresis at the pins on the ramp bench, from `signoff sim signoff/drico.toml ramp --schematic --corner tt,ss_cold,ss_hot,ff_hot,fs_cold --at cmpos=0,0.5,1 --at hys=0,1,2,3 --samples 0` (run ramp_final3, on the schematic committed with this note), in mV:

| Corner | cmpos | HYS 00 | 01 | 10 | 11 |
|---|---|---|---|---|---|
| tt | 0 | 6.32 | 10.78 | 18.28 | 25.78 |
| tt | 0.5 | 3.44 | 12.01 | 19.99 | 27.82 |
| tt | 1 | 5.17 | 12.84 | 21.05 | 28.84 |
| ss_cold | 0 | 2.95 | 9.53 | 15.44 | 20.98 |
| ss_cold | 0.5 | 2.42 | 9.40 | 15.60 | 21.30 |
| ss_cold | 1 | 2.86 | 11.17 | 18.63 | 25.59 |
| ss_hot | 0 | 5.39 | 14.06 | 21.71 | 29.13 |
| ss_hot | 0.5 | 3.99 | 12.88 | 20.86 | 28.33 |
| ss_hot | 1 | 5.18 | 14.57 | 23.21 | 31.08 |
| ff_hot | 0 | 9.63 | 9.95 | 14.18 | 22.68 |
| ff_hot | 0.5 | 4.93 | 10.00 | 19.99 | 29.58 |
| ff_hot | 1 | 7.82 | 9.57 | 16.97 | 25.69 |
| fs_cold | 0 | 2.56 | 9.83 | 16.38 | 22.51 |
| fs_cold | 0.5 | 2.04 | 9.78 | 16.68 | 23.02 |
| fs_cold | 1 | 2.45 | 11.44 | 19.59 | 27.61 |

| Setting | Window | Figures |
|---|---|---|
| 01 | 6 to 15 mV | 9.40 to 14.57 |
| 10 | 12 to 30 mV | 14.18 to 23.21 |
| 11 | 18 to 45 mV | 20.98 to 31.08 |

Every setting lies in its window at every corner and cmpos, the settings rise in order at every point, and CLK_OUT crossed no extra time in any run. The trips lie symmetric about the receiver's own trip: the mean of the two trips (offset_mv) stays within 0.4 mV of zero with a setting on, except at ff_hot with HYS 01, where the width of the HYS 00 case still shows (-2.0 mV at cmpos 0, -0.9 mV at cmpos 1, against -2.1 and -1.7 mV with HYS 00). The widest figures come at ss_hot and the narrowest at ff_hot.

With HYS 00 the receiver already shows 2.0 to 9.6 mV between its two CLK_OUT trips, and it showed 2.0 to 9.6 mV before the hysteresis devices (same bench at 1326527, run base_ramp_all), so row hysteresis_00 (at most 2 mV) is not met and is on the pending list. In a ramp four times slower at tt, cmpos 0, Y and YB crossed 0.1 mV past the pin zero, while CLK_OUT moved only at 2.4 mV, once Y and YB were 0.6 V apart: the latch of drico_lsdrv sets that width, through the finite gain of the stage and combiner. With a setting on, the positive feedback carries Y and YB through at once, and that width no longer adds.

### Delay and loop with HYS 00

`signoff sim signoff/drico.toml clk --schematic --corner ss_hot --at cmpos=0,1 --at fclk_mhz=100 --samples 0`, schematic:

| cmpos | Before (1326527, run base_clk) | After (run clk_final_sshot) | Cost |
|---|---|---|---|
| 0 | 1.2402 ns | 1.2589 ns | 18.7 ps |
| 1 | 1.2409 ns | 1.2586 ns | 17.7 ps |

Both are inside the 20 ps step of the delay budget. The state inputs on Y and YB took 44 ps of this before they were isolated with HYS 00, when the NAND inputs sat on Y and YB directly. The loop bench at ss_cold gives 63.31 and 63.16 deg at cmpos 0 and 0.25 (63.33 and 63.17 before), and the startup bench at ss_cold, cmpos 0 gives no bad cycle. The stage bench at ss_hot gives 0.503 and 0.497 ns at cmpos 0 and 1, against 0.492 and 0.488 ns in stage-design, which puts cmpos 0 3 ps over the 0.5 ns stretch budget.

### Trapezoid with each setting

`signoff sim signoff/drico.toml clk --schematic --corner tt,ss_cold,ss_hot,ff_hot,fs_cold --at cmpos=0.5 --at fclk_mhz=100 --at termination=1 --at coupling=0 --at hys=1,2,3 --samples 0` (run clk_final_hys):

| Corner | Delay HYS 01 / 10 / 11 (ns) | Current HYS 01 / 10 / 11 (mA) |
|---|---|---|
| tt | 0.807 / 0.797 / 0.785 | 1.166 / 1.171 / 1.198 |
| ss_cold | 0.950 / 0.941 / 0.933 | 0.790 / 0.790 / 0.797 |
| ss_hot | 1.195 / 1.194 / 1.195 | 0.733 / 0.733 / 0.741 |
| ff_hot | 0.829 / 0.816 / 0.810 | 1.365 / 1.375 / 1.412 |
| fs_cold | 0.857 / 0.846 / 0.838 | 0.865 / 0.866 / 0.877 |

Every run toggled with no bad cycle. The current at tt with HYS 00 is 1.115 mA, and the steering control adds 50 to 83 uA while it switches, so HYS 11 leaves only 2 uA under the 1.2 mA limit on the schematic. A control with minimum-length NAND inputs on the state and 4 um strap and inverter devices took 1.163 mA, but its hysteresis fell to 11.1 and 17.5 mV at ff_hot, cmpos 0, under the windows of 10 and 11, and it crossed twice more at ss_cold, cmpos 1, HYS 11 (run ramp_final4), so it was not kept. At ss_hot, cmpos 0 the duty cycle moves to 50.24, 50.57 and 50.77% with HYS 01, 10 and 11 (50.04% with HYS 00).

## Benches

Every deck that instantiates drico, drico_core or drico_stage sets `.param hys = 0` and derives the two strap sources from it, so `--at hys=N` selects setting N. The ramp and clk benches raise the straps at the start of the run, so that the operating point is found with HYS 00: with the straps on from the start, the operating point failed at ss_cold, cmpos 1, HYS 11. The ramp bench now runs ±60 mV at the pins over 480 ns each way, at the old slope of 0.25 mV/ns, so that with HYS 11 (at most 31 mV wide, so ±16 mV) an offset of up to 44 mV still trips both ways. The block benches (stage, combiner, hysteresis) tie the straps low and connect FB and FBB as in drico_core, and model/fit.py ties the straps of its decks low.

## Planted fault

tests/faults/hys_swapped.patch swaps HYS1 and HYS0 in the port list of drico_core, and the [[fault]] entry aims it at row hysteresis_01.

Applied once to a copy of c6a00a9 with `make netlist build/netlist/drico_core_lvs.spice`, `signoff sim signoff/drico.toml ramp --schematic --corner tt --at cmpos=0,0.5,1 --at hys=1,2 --samples 0` (run fault_ramp) gave 18.28, 19.99 and 21.06 mV with HYS 01 at cmpos 0, 0.5 and 1, all above the 15 mV top of its window, so hysteresis_01 fails at tt alone. HYS 10 gave 10.78, 12.01 and 12.84 mV, so hysteresis_10 would fail at cmpos 0 only. The fault was not run through `signoff run`, and on the extracted core it is caught only if the extracted port order follows spice/drico_core.spice.

## Not run

The rows were run on the schematic only. The extracted core carries no hysteresis devices until layout/drico_core.tcl draws them, and its port list then has to follow spice/drico_core.spice. Mismatch was not run with a setting on, and the offset rows were not rerun.
