# Stage delay misses 0.75 ns at the CM ends

The stage delay is 1.10 to 1.58 ns at the CM ends, worst at ff_hot, cmpos 0 (1.577 ns) and
ss_hot, cmpos 0 (1.453 ns). The 0.75 ns budget is met only at fs_cold, cmpos 0.5 (0.736 ns).

At a CM end one pair carries 62 or 78 uA. With 100 mVppd at the pins it steers only a part of
that: even in weak inversion the share is tanh(50 mV / 2nUt), about 0.5 at 105 C, and the pairs
sit in moderate inversion for offset. The net current into OUT is then 30 to 50 uA, and OUT must
move 1.25 to 1.8 V from a rail to the threshold. The mirror poles (about 500 MHz at ss_hot) add
0.3 ns. The capacitance on OUT and on the diode nodes is mostly that of the hv devices themselves,
which rises in step with the current they carry, so more current buys little.

Attempts, each run on the stage testbench:

1. Beta-multiplier self-bias with 1:1 mirrors. The tails fell to 0.5 of tt at ss_cold, and the CM
   ends took 1.4 to 2.0 ns at ss_cold at 490 uA at tt (see stage-bias-tracking).
2. Vgs/R references with tails flat over the corners and output mirrors of 3. On top of that,
   cross-coupled positive-feedback loads on the diode pairs (width ratio 0.25 and 0.4) and
   cascodes on MPO and MNO. The feedback loads cut off the idle diode, which then recovered slowly
   (1.33 and 1.46 ns at ss_hot), and the output cascodes left their inner node to recharge after
   each edge (1.6 to 2.2 ns). Both were dropped.
3. A coordinate search over 16 widths and lengths, about 110 runs, each judged at ss_cold and
   ss_hot at both CM ends with at most 400 uA at tt and at most 5 mV offset sigma. The best point,
   which is the present design, gave 1.40 ns at ss_hot with the two-inverter load. Doubling every
   current and width of that point gave 1.12 ns at 770 uA, and removing the load entirely gave
   0.89 ns, so the budget is not reached within the current limit.

A low-impedance load on OUT (a diode-connected hv inverter) brings the delay to about 0.8 ns, but
the swing past the threshold falls to 0.16 to 0.6 V, the idle current rises, and OUT is no longer
a high-impedance node for the combiner latch. It was not adopted.
