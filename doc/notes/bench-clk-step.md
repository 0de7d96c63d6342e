# Clock bench step

The clk bench took 65 to 70 s of CPU a run with the new stage at a 5 ps maximum step, against the 30 s that the CI budget allows it. ngspice spends 56 of those seconds loading the PSP and r3_cmc models (88,000 iterations over 33,000 time points, `rusage all`), so the cost follows the number of time points, not the matrix.

With the maximum step doubled to 10 ps, the same conditions were run again. ngspice still shortens its steps on the edges, which last 70 to 100 ps at CLK_OUT and longer inside.

| Run | Step | duty_pct | delay_ns | edge_ps | CPU per run |
|---|---|---|---|---|---|
| tt, cmpos 0.5, mismatch samples 1 and 2 | 5 ps | 50.069 to 50.348 | 0.7533 to 0.7900 | 68.6 to 69.4 | 69 s |
| the same | 10 ps | 50.071 to 50.350 | 0.7548 to 0.7910 | 69.0 to 69.7 | 38 s |
| ss_hot, cmpos 0 | 5 ps | 50.033 | 1.2220 | 99.5 | 65 s |
| the same | 10 ps | 50.035 | 1.2230 | 99.8 | 35 s |

All runs are `signoff sim signoff/drico_schematic.toml clk --corner C --at cmpos=X --at fclk_mhz=100` with `--samples 2` or `--samples 0`. The larger step reads the delay about 1 ps longer and the duty 0.002% higher, far inside every limit, so the bench now steps at 10 ps.

## 20 ps

The whole CI run then came to about 193 CPU-minutes, 145 of them in clk runs (90 mismatch runs on the schematic and 150 runs on the extracted core, 35 s each). A 20 ps step took 17 to 19 s a run against 27 to 30 s at 10 ps, on the stage with its damped clamp.

| Run | Step | duty_pct | delay_ns | edge_ps |
|---|---|---|---|---|
| tt, cmpos 0.5, mismatch samples 1 and 2 | 10 ps | 50.662 to 50.666 | 0.8326 to 0.8370 | not compared |
| the same | 20 ps | 50.656 to 50.666 | 0.8325 to 0.8375 | not compared |
| ss_hot, cmpos 0 | 10 ps | 50.031 | 1.2610 | 99.7 |
| the same | 20 ps | 50.036 | 1.2629 | 100.3 |
| ff_hot, cmpos 0 | 10 ps | 50.087 | 0.9238 | 56.2 |
| the same | 20 ps | 50.092 | 0.9239 | 56.2 |

The same `signoff sim signoff/drico_schematic.toml clk` commands made both. The 20 ps step reads the delay up to 2 ps longer and the duty up to 0.006% off, again far inside the limits and the target of 48 to 52% under mismatch, so the bench steps at 20 ps.
