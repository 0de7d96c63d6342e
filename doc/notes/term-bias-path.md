# Bias resistors joined the pins

The first schematic took R5 and R6 straight from DIV_MID to the pins, with the divider opened only at M10 and M11. With ACC_EN low the pins were still joined through 40 kΩ of rhigh, and the bench read 64.7 µA of pin current at tt with one pin at 0.3 V and the other at 3.0 V.

The fix is M14 and M15 between DIV_MID and the two bias resistors, gated by ACC_EN. They carry no DC current when on, so their on-resistance of a few kΩ only adds to the bias time constant. leak_na is now 0.053 nA at tt and 7.8 nA at ff_hot.
