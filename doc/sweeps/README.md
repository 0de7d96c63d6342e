# Common-mode sweeps

These files are the printed output of `make sweep-cmpos`, which runs `signoff sim` on the clk and loop benches at every corner over cmpos 0 to 1 in 17 steps, schematic, with no mismatch. They were written by the run of 2026-12-25 on the netlists of commit eb1d2a7, whose level shifter still had hv source followers pulling its lv nodes up. They have not been run again on the pull-down-only level shifter, which adds about 0.1 ns of delay, and they are not regenerated in CI.

At every corner and every point the receiver toggled with no bad cycle. The duty cycle stayed between 50.04% and 50.38%, the worst at ff_hot, cmpos 0. The delay is worst at the common-mode ends, where one input pair is off, and falls inside the handover regions as the second pair turns on. The loop margin is lowest where the PMOS pair turns off, 68.7 degrees at tt, cmpos 0.85, and 69.1 degrees at fs_cold, cmpos 0.75.

The project rows toggle_handover, duty_handover and delay_handover take cmpos 0.1 and 0.85, the worst duty points of the two handover regions, and loop_margin_handover takes cmpos 0.15, 0.75 and 0.85.
