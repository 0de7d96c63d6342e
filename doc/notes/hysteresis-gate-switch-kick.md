# Gate switches of the hysteresis devices

Each hysteresis device widens one input device while its gate is connected to that device's pin through a transmission gate, and is off while a reset device holds its gate at a rail or at the pair's common source (hysteresis-design). Two versions of the switches made the receiver oscillate at its trip in the slow ramp.

## Rail reset and 0.5 um switches

With the gates reset to VSS (NMOS pair) and VDDIO (PMOS pair), and 0.5 um transmission gates, the ramp bench at tt, cmpos 0 (run ramp_g1, uncommitted sheet on top of 1326527) counted 2, 40 and 126 extra CLK_OUT crossings at HYS 01, 10 and 11. A device that turns on charges its gate from the rail to the pin level, up to 3 V, through the switch, and that charge is drawn from the pin. The pin differential dropped by about 6 mV for 0.3 ns just after the output had switched, against the new state. In a slow ramp the input sits within a millivolt of the trip at that moment, so the kick switched the output back, and the next turn-on kicked the other way.

## Long switches

With 0.3/2 um switches, to spread that charge over a few nanoseconds, the receiver rang with a period of about 1.6 ns at tt, cmpos 0, HYS 01 (25 crossings in 20 ns). The long switch gate is about 3 fF against about 5 fF on the hysteresis device gate. When the control fell, the NMOS switch of the side being turned off pulled that gate 0.2 V below VSS before the minimum reset device could bring it to csp, so the PMOS hysteresis device of the wrong side conducted hard for a few hundred picoseconds, which is negative feedback through the combiner and Y.

## Fast control edges

With the gates reset to csn or csp, minimum transmission gates and 0.6 um resets, the margin was still thin. Once the hysteresis devices were split into 0.65 um fingers, the ramp bench at tt with HYS 11 (run ramp_final, uncommitted sheet on top of 1326527) counted one extra CLK_OUT pulse of 0.7 ns at each trip, at cmpos 0 and 1. The steering control switched in about 100 ps, so the gates still drew their charge from the pins in a few hundred picoseconds. With the NAND and inverter of the control drawn at L = 2 um the pulse went away at cmpos 0 but not at cmpos 1. With L = 4 um it went away at both, while 1 um transmission gates brought the ringing back (80 extra crossings at cmpos 1).

## Fix

- The reset devices hold an off gate at the pair's own common source (csn or csp) instead of a rail, so a gate moves by about one Vgs, not by up to 3 V, and less charge is drawn from the pin.
- The transmission gates are minimum devices (0.3/0.45 um NMOS, 0.3/0.4 um PMOS), which keeps their coupling small against the hysteresis device's gate.
- The reset devices are 0.6 um wide, so they hold the gate against what coupling remains.
- The steering control (NAND and inverter) is drawn at L = 4 um, so the switches open over about a nanosecond and the charge leaves the pin slowly.

The ramp bench then counted no extra crossing at any corner, cmpos and setting (hysteresis-design).
