# Clock bench: crossings of an idle input

In the AC-coupled clk bench (coupling = 1) both pins sit on the divider for the first 6 ns, and their difference is zero up to the solver's noise. At ss_hot, cmpos 1 with the hysteresis devices in place (run clk_g6, uncommitted sheet on top of 1326527, schematic) that difference wandered by 1e-10 V and crossed zero many times before the first edge. bench/measure.py splits the run at every rising zero crossing of the input and skips the first four, so it skipped those noise crossings instead of four cycles, judged cycles that were cut at the wrong points, and reported 9 bad cycles and 61.5% duty. CLK_OUT toggled once per cycle throughout. The same deck run by hand gave no bad cycle, and the run at 1326527 had two such noise crossings, which happened to leave the judged cycles in place.

The figures of toggle_ac_coupled therefore depended on the solver's noise on an idle input.

## Fix

bench/measure.py now counts an input crossing only once the input has gone from beyond -1 mV to beyond +1 mV (or the reverse), and takes the time of the last zero crossing before it passed the band. Noise on an idle input makes no crossing, and a clock of 100 mVppd or a clipped sine keeps its crossing times. tests/test_measure.py has an idle input with 1e-10 V of noise ahead of a sine and of the clock bench's trapezoid.
