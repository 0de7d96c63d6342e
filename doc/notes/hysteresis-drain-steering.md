# Hysteresis current steered through drain switches

The first form of the hysteresis took a fixed share of each input pair's tail in small devices on the pair's common source (gates on INP and INN, drains joined) and steered that current through an enable switch and a steering switch into one of the pair's mirror inputs. For the NMOS pair both switches were 1/0.4 um PMOS devices between the joined drains and dp or dpb.

## Failure

At 2.5 V and cmpos 1 the setting had no effect. The ramp bench (`signoff sim signoff/drico.toml ramp --schematic`, every corner, cmpos 0, 0.5 and 1, hys 0 to 3, run ramp_r1 on an uncommitted sheet on top of 1326527, with the NMOS share devices at 1.6/0.5 um) gave the same figure for every setting there:

| Corner | HYS 00 | 01 | 10 | 11 (mV) |
|---|---|---|---|---|
| ss_cold | 2.70 | 2.70 | 2.70 | 2.70 |
| ss_hot | 5.06 | 5.07 | 5.07 | 5.08 |
| fs_cold | 2.34 | 2.34 | 2.34 | 2.34 |
| tt (3.3 V) | 4.87 | 9.66 | 16.47 | 22.95 |

An operating point at ss_cold, cmpos 1, HYS 11 showed why. The NMOS pair's drains sit only 0.14 to 0.32 V above csn there, because the PMOS diodes on dp and dpb take about 1 V of the 2.5 V supply. The two switches in series dropped 77 and 60 mV, so the share devices were left with 2 mV across them and carried almost nothing. The switches would have to be tens of micrometres wide to drop a few millivolts at 2.5 V, which loads dp and dpb far beyond the HYS 00 delay budget.

## Fix

No switch is left in the current path. Each hysteresis device is a narrow copy of one pair device with its drain on that device's drain, and the setting and the receiver state only decide whether its gate follows the pin or sits on the pair's common source (hysteresis-design). The device then sees the same Vgs and Vds as the pair device it widens at every corner and common mode.
