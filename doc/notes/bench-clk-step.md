# Clock bench step

The clk bench took 65 to 70 s of CPU a run with the new stage at a 5 ps maximum step, against the 30 s that the CI budget allows it. ngspice spends 56 of those seconds loading the PSP and r3_cmc models (88,000 iterations over 33,000 time points, `rusage all`), so the cost follows the number of time points, not the matrix.

We doubled the maximum step to 10 ps and ran the same conditions again. ngspice still shortens its steps on the edges, which last 70 to 100 ps at CLK_OUT and longer inside.

| Run | Step | duty_pct | delay_ns | edge_ps | CPU per run |
|---|---|---|---|---|---|
| tt, cmpos 0.5, mismatch samples 1 and 2 | 5 ps | 50.069 to 50.348 | 0.7533 to 0.7900 | 68.6 to 69.4 | 69 s |
| the same | 10 ps | 50.071 to 50.350 | 0.7548 to 0.7910 | 69.0 to 69.7 | 38 s |
| ss_hot, cmpos 0 | 5 ps | 50.033 | 1.2220 | 99.5 | 65 s |
| the same | 10 ps | 50.035 | 1.2230 | 99.8 | 35 s |

All runs are `signoff sim signoff/drico_schematic.toml clk --corner C --at cmpos=X --at fclk_mhz=100` with `--samples 2` or `--samples 0`. The larger step reads the delay about 1 ps longer and the duty 0.002% higher, far inside every limit, so the bench now steps at 10 ps.
