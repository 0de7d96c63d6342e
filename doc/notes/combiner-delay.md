# Combiner delay at the slow corners

The combiner delay is 0.206 ns at ss_cold and 0.236 ns at ss_hot, against a budget of 0.2 ns. It meets the budget at tt, ff_hot and fs_cold. The delay is set mostly by the slew of A and B. With 45 µA of stage current into about 20 fF, the stage outputs move at about 2 V/ns, and a squaring inverter needs a few hundred millivolts past its trip before its output crosses VDDIO/2. The testbench uses the ss_cold stage current at ss_hot as well, so the ss_hot figure is pessimistic if the stage carries more current when hot.

These were tried, each in the combiner testbench at ss_cold and ss_hot:

1. One inverter of 0.6/0.45 µm NMOS and 1.8/0.4 µm PMOS. The delay was 0.245 ns at ss_cold, because the inverter is weak against 11 fF of lsdrv input and wire.
2. Two inverters in series (0.6/1.8 µm, then 1.5/4 µm). The delay rose to 0.33 ns at ss_cold and 0.40 ns at ss_hot, because the first inverter is loaded by 10 fF of hv gate.
3. One inverter of 1/0.45 µm and 3/0.4 µm, which is the present design. The delay is 0.206 and 0.236 ns. A 1.5/4.5 µm inverter gave 0.193 and 0.217 ns, but it raises the input capacitance from 10 fF to about 13 fF, and the stage then slews that much more slowly. A 1.5 times stronger latch gave 0.208 and 0.239 ns.

The combiner and the lsdrv together take 0.236 + 0.295 = 0.53 ns at ss_hot, against 0.5 ns for the two budgets. The miss is left open until the combiner runs with drico_stage and its real current at ss_hot.
