# Model fit: handover points on a grid that missed mid-range

With the idle-tail lending block, a pair that conducts alone carries both tails, so the receiver is about as fast at the common-mode ends as in mid-range, and slower only in the handover, where the current switches and the lending block hand the tail over (doc/sweeps/README.md). The model's fit grid took cmpos 0.15, 0.35, 0.65 and 0.85. At the 2.5 V corners 0.35 and 0.65 sit on the handover bumps, so the fit saw two slow points and two fast ones, and the least-squares search put both handover points beyond mid-range (cm_n_on_v 1.45 V, headroom_p_v 1.5 V at ss_cold). The model then took both pairs as nearly off at cmpos 0.5.

In the CI run of ab75814 the model read 1.423 ns against the circuit's 1.186 ns at ss_cold, cmpos 0.5 (model_delay 19.99% against 10%), and 13.87% at fs_cold, cmpos 0.5.

## Fix

The grid now also takes cmpos 0.45 and 0.55 (model/fit.py, CM_FRACTIONS), which hold the fit to the mid-range level and still avoid the rows' own points at 0, 0.5 and 1. The grids were compared on that CI run's block runs, with the added points run once on the same netlists (scripts in a scratch folder, not kept), by the model's Python equations at 100 mVppd:

| Grid (cmpos) | Worst model error at cmpos 0, 0.5 and 1, every corner |
|---|---|
| 0.15, 0.35, 0.65, 0.85 | 20.9% (ss_cold, cmpos 0.5) |
| 0.15, 0.25, 0.35, 0.45, 0.55, 0.65, 0.75, 0.85 | 23.2% (ff_hot, cmpos 0, a handover point fitted onto the end) |
| 0.15, 0.35, 0.45, 0.55, 0.65, 0.85 | 2.6% (ss_cold, cmpos 1) |

A fixed extra conductance for a pair that conducts alone (the lending block's four fifths of the idle tail) was tried first in the equations and changed nothing at mid-range (21.4% with a gain of 0.8), because the error came from the handover points and not from the ends. The two added points cost two block runs more for each fit.
