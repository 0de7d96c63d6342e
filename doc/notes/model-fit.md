# Real-number model and its fit

model/drico.sv is the receiver for chip-level simulation: module `drico`, with the pins of the transistor cell plus a real `TEMP`. It reads the pins as reals and makes one CLK_OUT edge for each input crossing. The delay of an edge is

    delay = [ (stage_rise + stage_fall)/2 + merge_edge + overdrive(cm)/slope ] * supply_io * thermal
            + lsdrv_edge * supply_core * thermal

    overdrive(cm) = 1 / ( w_n(cm)/overdrive_n + w_p(cm)/overdrive_p )
    w_n = 1/(1 + exp(-(cm - cm_n_on)/width)),  w_p = 1/(1 + exp(-(VDDIO - cm - headroom_p)/width))
    supply_io = 1 - share_vddio + share_vddio (vddio_fit - vddio_knee) / (VDDIO - vddio_knee)
    supply_core = 1 - share_vdd + share_vdd (vdd_fit - vdd_knee) / (VDD - vdd_knee)
    thermal = 1 + k_temp (TEMP - temp_fit)

Each term stands for a part of the circuit:

- Both stages make every edge, one rising and one falling, so the edge takes the mean of the stage's own rising and falling delays. The stage's split does not reach CLK_OUT.
- After the pins cross, the input must still move by the overdrive that the stage needs to slew its output. The input takes overdrive/slope to get there, so a smaller or slower input is later.
- The overdrive depends on which input pairs conduct. The NMOS pair turns on above cm_n_on, the PMOS pair turns off within headroom_p of VDDIO, and in between both add their gain. The handover width is fixed at 80 mV, which is about the width of the steps in doc/sweeps.
- merge_edge is the combiner's time from the A/B crossing to Y, and lsdrv_edge the level shifter's, each for its own edge.
- Part of each delay is a slew at a current that grows about linearly with the supply above a knee, so that part scales as 1/(V − knee) and the rest stays fixed. The core follows VDDIO and the level shifter VDD. The knees are fixed at 1.75 V and 0.70 V, and the shares are fitted (doc/notes/model-supply-terms.md gives the grid that set the knees).
- The temperature term is linear, from the fit temperature to the far end of the range.

Below the least input (50 mVppd at the pins, whose 25 mV peak is about four times the largest offset sigma of 6.05 mV) the model holds CLK_OUT, and with VDDIO below 2.5 V, VDD below 1.08 V or a strap unknown it drives X. The model reads the pins as piecewise linear between their updates, so a driver must update them through each edge (every 10 ps or finer). A value held for a long time and then changed reads as a slow ramp.

## Fit

model/fit.py is the command bench `model`. At the corner that signoff gives it, it runs drico_core into drico_lsdrv and one sg13g2_buf_16, through 50 ohm a side with 100 ohm across the pins:

- at 60 and 200 mVppd and cmpos 0.15, 0.35, 0.45, 0.55, 0.65 and 0.85 (12 runs);
- at 200 mVppd and cmpos 0.35 with VDDIO at the far end of 2.5 to 3.6 V, and again with VDD at the far end of 1.08 to 1.32 V (the lower end where both are as far);
- at the same point at the far end of −40 to 105 °C.

Each run is 13.2 ns long and judges the rising crossing at 6.2 ns and the falling one at 11.2 ns, after one earlier edge. The stage delays are read on A and B at the middle of each output's own swing over the judged cycle, because the clamp centres them on the combiner's trip and not on VDDIO/2. The core delay is read at the Y/YB crossing and the lsdrv delay at CLK_OUT = VDD/2. Only the mean of the two stage edges enters the model, so the stage's threshold moves delay between the stage and merge terms and leaves the model's edges where they are. The handover points are searched on a 50 mV grid, the overdrives by Gauss-Newton and the merge delays by least squares. Each moved run is taken against the grid's run of the same point: the core against the model's own change between the two, which carries the move of the common mode with VDDIO, and the level shifter and the temperature run directly. The shares and the temperature coefficient follow from those ratios.

In signoff/drico.toml the bench then runs the whole receiver (drico_term, the extracted core, drico_lsdrv, wire loads and the buffer) at the row's cmpos with 100 mVppd, plays its pin waveform into the model in Icarus (model/replay_tb.sv) and prints delay_error_pct, the worse edge of |model − circuit| / circuit. No fit point is at 100 mVppd or at cmpos 0, 0.5 or 1.

The same run then checks the fitted parameters at each crossing of the ranges that they serve: every end of the temperature range at which the corner is the nearest of its process in the limits file, with both ends of both supply ranges, less the fit point itself. tt and ff_hot serve both temperature ends (eight and seven crossings), ss_cold and ss_hot their own end (three each), and fs_cold both (seven). Each crossing is a whole-receiver run at the corner's process and models with the supplies and temperature moved, and the run prints crossing_error_pct, the worst of them, and writes each crossing's delays to crossings.txt. A crossing costs one whole-receiver run of about 4 s, and in the CI run of a4406a5 each run of the bench took 63 to 117 s, fit and checks together.

In signoff/drico_schematic.toml the bench fits on the schematic leaves only and prints range_delay_ns, the model's worst delay over cmpos 0 to 1 in steps of 0.05 at 100 mVppd.

## Results

`make model-params` at a4406a5 runs the bench at every corner and cmpos 0, 0.5 and 1, on the receiver with the extracted core, and keeps each corner's parameters from the cmpos 0.5 run (doc/model/check_CORNER.txt, doc/model/crossings_CORNER.txt):

| Corner | delay_error_pct at cmpos 0 / 0.5 / 1 | crossing_error_pct at cmpos 0 / 0.5 / 1 | Worst crossing | fit rms (ps) |
|---|---|---|---|---|
| tt | 2.10 / 0.31 / 0.85 | 2.45 / 2.62 / 2.95 | 105 °C, 2.5 V, 1.32 V, −2.95% | 5.5 |
| ss_cold | 2.44 / 1.29 / 2.39 | 2.59 / 2.17 / 2.51 | −40 °C, 3.6 V, 1.32 V, +2.59% | 17.7 |
| ss_hot | 0.94 / 0.77 / 0.93 | 3.58 / 1.59 / 3.36 | 105 °C, 3.6 V, 1.32 V, +3.58% | 12.9 |
| ff_hot | 1.65 / 0.48 / 1.83 | 5.25 / 4.20 / 5.37 | −40 °C, 2.5 V, 1.32 V, +5.37% | 3.8 |
| fs_cold | 2.18 / 1.54 / 2.84 | 3.45 / 2.49 / 2.93 | 105 °C, 2.5 V, 1.32 V, −3.45% | 18.5 |

The crossings give VDDIO and VDD in that order, and a positive error is a late model. Both rows stay within 10% everywhere. Only ff_hot's parameters at −40 °C go past the 5% goal, because the level shifter's delay falls further with VDD there than at 105 °C, where its share is fitted.

A user takes the parameter file of the same process whose fit temperature lies nearest, which is the rule the bench checks:

| Process | Temperature | Parameter file |
|---|---|---|
| tt | −40 to 105 °C | model/params/tt.txt |
| ss | −40 to 32.5 °C | model/params/ss_cold.txt |
| ss | 32.5 to 105 °C | model/params/ss_hot.txt |
| ff | −40 to 105 °C | model/params/ff_hot.txt |
| fs | −40 to 105 °C | model/params/fs_cold.txt |

On the schematic leaves, range_delay_ns catches the planted stage slip (tests/faults/stage_slip.patch, both Vgs/R reference resistors at twice their length, doc/notes/stage-slip-fault.md). range_delay_ns is taken at the fit point, so the supply and temperature terms do not move it. From the whole CI run of a4406a5, read from the healthy run's build/signoff/drico_schematic/spec/model/ and the fault's faults/stage_slip/run/spec/model/:

| Corner | range_delay_ns, healthy | with the slip |
|---|---|---|
| tt | 1.142 | 1.106 |
| ss_cold | 1.081 | 1.281 |
| ss_hot | 1.289 | 1.563 |
| ff_hot | 0.905 | 1.221 |
| fs_cold | 0.965 | 1.163 |

The slip raises the fitted delay by 18.5 to 35% at the four other corners and lowers it by 3% at tt, and only at ss_hot does it pass the 1.5 ns limit, which is where model_range_delay catches it.

doc/model/sweep_tt.txt holds the model over a grid of amplitude, common mode, VDDIO, VDD and temperature from `make model-sweep`, with the typical parameters. The 135 points at 40 mVppd, below the least input, hold CLK_OUT and are listed as held.

## Failures on the way

- All ten fit points in one ngspice deck took 130 s, against 2.9 s for one point alone. The steps of every copy constrain the others. Each point is now a deck of its own, run one after the other in the same folder.
- The first model took its slope from the two input events around the crossing. A pin waveform with only its corners as events read a 5 ns hold as a ramp, and in the hand-set test every edge after the first came out 0.5 ns early. The tests now write their pins at 5 ps steps through each edge, and the limitation is stated above.
- The stage split at VDDIO/2 reached 100 to 215 ps on the healthy extracted core at ss_cold, ff_hot and fs_cold (stage_split_ps, which the bench printed at 3372643 and no longer prints), and up to 175 ps at 200 mVppd about each output's own midpoint (a one-off script on the same runs' waveforms, not kept). The stage's rising edge is slower at large inputs, and the twin stages hide it from CLK_OUT. A row on the fitted split would not have separated a slip from the healthy circuit, so the planted stage slip is judged by the model's delay.
- The first supply and temperature terms were first order about the fit point, from small moves, and the model missed by up to 17.1% at ss, −40 °C, VDDIO 3.6 V and VDD 1.32 V (doc/notes/model-supply-terms.md).
- With the slip applied, the first fit stopped at ff_hot and fs_cold, because the slowed stage's clamped output no longer crossed VDDIO/2. signoff counts a run that gives no value as an error of the row, not as a caught fault, and `signoff run signoff/drico_schematic.toml --only faults` reported the slip as not caught even though ss_hot gave 1.695 ns. The stage delays are now timed at each output's own midpoint, and every corner gives a value.
- Verilator's `$sscanf` returns −1, not 2, when a third conversion finds the end of the line, and Icarus cannot compare strings in a `case` or use `inside`. The parameter reader splits each line into words, checks the value's characters and refuses a third word.
