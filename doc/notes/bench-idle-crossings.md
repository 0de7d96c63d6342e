# Clock bench: crossings of an idle input

In the AC-coupled clk bench (coupling = 1) both pins sit on the divider for the first 6 ns, and their difference is zero up to the solver's noise. At ss_hot, cmpos 1 with the hysteresis devices in place (run clk_g6, uncommitted sheet on top of 1326527, schematic) that difference wandered by 1e-10 V and crossed zero many times before the first edge. bench/measure.py splits the run at every rising zero crossing of the input and skips the first four, so it skipped those noise crossings instead of four cycles, judged cycles that were cut at the wrong points, and reported 9 bad cycles and 61.5% duty. CLK_OUT toggled once per cycle throughout. The same deck run by hand gave no bad cycle, and the run at 1326527 had two such noise crossings, which happened to leave the judged cycles in place.

The figures of toggle_ac_coupled therefore depend on the solver's noise on an idle input. Taking input crossings only after the input has been at least a few millivolts from zero would remove that dependence. measure.py was left as it is.
