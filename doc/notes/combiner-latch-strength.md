# Latch at a quarter of the stage drive

A latch sized to a quarter of the stage drive gave too much hysteresis. With the starving devices at 3.8 µm (NMOS) and 1 µm (PMOS), the hold current was 7 to 10 µA at ss_cold, about 20% of the 45 µA stage drive. The combiner testbench read 17.3 mV of pin-referred hysteresis at ss_cold and 9.1 mV at tt, against the 10 mV budget.

The hold current has to be compared with the stage transconductance, not with its full current. A pair steering 45 µA over about 50 mV needs only 5 mV of input to supply 4.5 µA, so a hold current of a quarter of the drive needs more than 10 mV each way. The starving devices were lengthened to 14 µm and 3.5 µm. The hold current is now about 3 µA at ss_cold, and the hysteresis is 3.5 to 6.8 mV over the corners.

A 1.5 times stronger latch (9 µm and 2.3 µm) was also tried to speed up the merge. It read 8.9 mV at ss_cold and made the delay 2 ps longer, so it was not kept.
