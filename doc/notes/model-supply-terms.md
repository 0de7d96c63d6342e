# Model supply and temperature terms at the range crossings

## Failure

With ss_cold's parameters the model was 14.95, 17.09 and 16.19% early against the whole receiver at ss, −40 °C, VDDIO 3.6 V and VDD 1.32 V, cmpos 0, 0.5 and 1 (`signoff sim signoff/drico.toml model --corner ss_cold --at cmpos=0,0.5,1` at 201d6a8, row model_delay_crossings). At cmpos 0.5 the circuit took 0.967 / 0.975 ns (rise / fall) and the model 0.802 / 0.812 ns. In the whole-receiver grid described below, ss at 105 °C with both supplies high read −12.2% with ss_hot's parameters, and ff at −40 °C with VDDIO 3.6 V and VDD 1.08 V read −10.9% with ff_hot's.

The model_delay row runs only at the five corners of the limits file, and each corner is its own model's fit point, so the supply and temperature terms were never judged away from it.

## Cause

The supply and temperature terms were first order about the fit point. The fit took them from runs with VDDIO moved by 0.4 V, VDD by 0.08 V and the temperature by 30 °C, and the model carried those tangents over the whole 1.1 V, 0.24 V and 145 °C ranges.

Delay falls less than linearly as a supply rises. drico_core into drico_lsdrv at 200 mVppd and cmpos 0.35 (the fit's supply point), at ss and −40 °C:

| VDDIO (V) | 2.5 | 2.775 | 3.05 | 3.325 | 3.6 |
|---|---|---|---|---|---|
| core delay, mean of both edges (ns) | 0.836 | 0.782 | 0.756 | 0.738 | 0.724 |

| VDD (V) | 1.08 | 1.14 | 1.2 | 1.26 | 1.32 |
|---|---|---|---|---|---|
| level shifter delay at VDDIO 2.5 V (ns) | 0.314 | 0.280 | 0.256 | 0.237 | 0.224 |

A tangent at the bottom of either range overstates the fall at its top. ss_cold's level-shifter coefficient of −2.02 per volt took 48% off the level shifter at 1.32 V against the 29% the circuit gives, and the two supply errors added where both supplies were high. The moved run was also taken against the model at the fit point rather than against the same point's own run. A short move changes the delay by only a few percent, so the offset of that point from the fit, up to 9% on the level shifter at ff_hot, could outweigh it, and ff_hot's VDD coefficient came out positive (+0.32 per volt).

## Fix

Each supply term now scales a share of its delay by 1/(V − knee), the rest staying fixed, and the share is fitted from a run at the far end of that supply's range. The temperature coefficient comes from a run at the far end of the temperature range. The core still follows VDDIO alone and the level shifter VDD alone: over the grid below, the core moves by at most 1.3 ps with VDD, and the level shifter by up to 11% with VDDIO, which is about 3% of the receiver's delay and is left out.

The knees were chosen on a grid of the same block runs, made by a one-off script that was not kept: tt, ss, ff and fs at −40, 27 and 105 °C, VDDIO 2.5 to 3.6 V and VDD 1.08 to 1.32 V in five steps each, 324 runs with the 3.3 V points. With the share fitted from both ends of a range, the worst error at the three inner points was:

| VDDIO knee (V) | linear | 1.5 | 1.7 | 1.8 | 1.9 | 2.0 | 2.2 |
|---|---|---|---|---|---|---|---|
| core delay, worst error | 2.57% | 1.29% | 0.84% | 0.88% | 1.08% | 1.33% | 2.28% |

| VDD knee (V) | linear | 0.5 | 0.6 | 0.65 | 0.7 | 0.75 | 0.8 |
|---|---|---|---|---|---|---|---|
| level shifter delay, worst error | 3.28% | 2.03% | 1.53% | 1.21% | 0.86% | 1.23% | 1.70% |

The fit takes 1.75 V and 0.70 V.

A first refit with these terms still took each moved run against the model, and gave at most 5.83% at the crossings (ff_hot's parameters at −40 °C). At fs_cold the supply point's own run lay 2.3% below the model on the core and 3.5% below the grid's mean on the level shifter, and those offsets entered the shares. Each moved run is now taken against the grid's run of the same point at the fit conditions, as the temperature run already was.

`make model-params` at a4406a5 gives at most 5.37% at the crossings, at ff_hot's parameters with −40 °C, VDDIO 2.5 V, VDD 1.32 V and cmpos 1, and +2.59, −1.18 and +0.53% at ss, −40 °C, VDDIO 3.6 V, VDD 1.32 V and cmpos 0, 0.5 and 1 (doc/model/crossings_*.txt). The residual at ff and −40 °C comes from the level shifter, whose delay falls further with VDD at −40 °C than at 105 °C, where ff_hot's share is fitted. From VDD 1.08 to 1.32 V at VDDIO 2.5 V it falls by 23% at −40 °C and by 14% at 105 °C.

The same one-off script ran the whole receiver at 324 points (the four processes, −40, 27 and 105 °C, VDDIO 2.5, 3.05 and 3.6 V, VDD 1.08, 1.2 and 1.32 V, cmpos 0, 0.5 and 1) and compared it with the model's equations, each point taking the parameter file that the datasheet names. With the refitted files the worst error was 5.4% (ff, −40 °C, at VDDIO 2.5 and 3.05 V with VDD 1.32 V), at a crossing and away from one alike. With the old terms the same grid read −19.4% at fs and 105 °C and −17.8% at ss and 27 °C.
