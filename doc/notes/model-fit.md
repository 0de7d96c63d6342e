# Real-number model and its fit

model/drico.sv is the receiver for chip-level simulation: module `drico`, with the pins of the transistor cell plus a real `TEMP`. It reads the pins as reals and makes one CLK_OUT edge for each input crossing. The delay of an edge is

    delay = [ (stage_rise + stage_fall)/2 + merge_edge + overdrive(cm)/slope ] * supply_io * thermal
            + lsdrv_edge * supply_core * thermal

    overdrive(cm) = 1 / ( w_n(cm)/overdrive_n + w_p(cm)/overdrive_p )
    w_n = 1/(1 + exp(-(cm - cm_n_on)/width)),  w_p = 1/(1 + exp(-(VDDIO - cm - headroom_p)/width))
    supply_io = 1 + k_vddio (VDDIO - vddio_fit), supply_core = 1 + k_vdd (VDD - vdd_fit)
    thermal = 1 + k_temp (TEMP - temp_fit)

Each term stands for a part of the circuit:

- Both stages make every edge, one rising and one falling, so the edge takes the mean of the stage's own rising and falling delays. The stage's split does not reach CLK_OUT.
- After the pins cross, the input must still move by the overdrive that the stage needs to slew its output. The input takes overdrive/slope to get there, so a smaller or slower input is later.
- The overdrive depends on which input pairs conduct. The NMOS pair turns on above cm_n_on, the PMOS pair turns off within headroom_p of VDDIO, and in between both add their gain. The handover width is fixed at 80 mV, which is about the width of the steps in doc/sweeps.
- merge_edge is the combiner's time from the A/B crossing to Y, and lsdrv_edge the level shifter's, each for its own edge.
- The supply and temperature terms are first order about the fit point.

Below the least input (50 mVppd at the pins, whose 25 mV peak is about four times the largest offset sigma of 6.05 mV) the model holds CLK_OUT, and with VDDIO below 2.5 V, VDD below 1.08 V or a strap unknown it drives X. The model reads the pins as piecewise linear between their updates, so a driver must update them through each edge (every 10 ps or finer). A value held for a long time and then changed reads as a slow ramp.

## Fit

model/fit.py is the command bench `model`. At the corner that signoff gives it, it runs drico_core into drico_lsdrv and one sg13g2_buf_16, through 50 ohm a side with 100 ohm across the pins:

- at 60 and 200 mVppd and cmpos 0.15, 0.35, 0.65 and 0.85 (8 runs);
- at 200 mVppd and cmpos 0.35 with VDDIO moved by 0.4 V, and again with VDD moved by 0.08 V, inside their ranges;
- at the same point 30 °C away, inside −40 to 105 °C.

Each run is 13.2 ns long and judges the rising crossing at 6.2 ns and the falling one at 11.2 ns, after one earlier edge. The stage delays are read on A and B at the middle of each output's own swing over the judged cycle, because the clamp centres them on the combiner's trip and not on VDDIO/2. The core delay is read at the Y/YB crossing and the lsdrv delay at CLK_OUT = VDD/2. Only the mean of the two stage edges enters the model, so the stage's threshold moves delay between the stage and merge terms and leaves the model's edges where they are. The handover points are searched on a 50 mV grid, the overdrives by Gauss-Newton and the merge delays by least squares. The supply and temperature coefficients come from the ratio of the moved runs to the model.

In signoff/drico.toml the bench then runs the whole receiver (drico_term, the extracted core, drico_lsdrv, wire loads and the buffer) at the row's cmpos with 100 mVppd, plays its pin waveform into the model in Icarus (model/replay_tb.sv) and prints delay_error_pct, the worse edge of |model − circuit| / circuit. No fit point is at 100 mVppd or at cmpos 0, 0.5 or 1. In signoff/drico_schematic.toml it fits on the schematic leaves only and prints range_delay_ns, the model's worst delay over cmpos 0 to 1 in steps of 0.05 at 100 mVppd.

## Results

`signoff sim signoff/drico.toml model --corner CORNER --at cmpos=0,0.5,1 -j 3` at every corner, at bc80256:

| Corner | delay_error_pct at cmpos 0 / 0.5 / 1 | circuit delay at cmpos 0.5 (ns) | model (ns) | fit rms (ps) |
|---|---|---|---|---|
| tt | 0.09 / 1.92 / 0.04 | 0.856 | 0.871 | 3.5 |
| ss_cold | 1.86 / 2.35 / 1.05 | 1.008 | 1.031 | 5.0 |
| ss_hot | 0.01 / 4.41 / 0.79 | 1.255 | 1.310 | 2.9 |
| ff_hot | 3.36 / 2.81 / 1.10 | 0.860 | 0.884 | 0.9 |
| fs_cold | 1.37 / 2.30 / 0.15 | 0.902 | 0.922 | 8.0 |

The model is within 4.5% of the transistors everywhere, inside the 10% limit and the 5% goal. It is worst at mid range, where the circuit is faster than the fit's handover predicts, because both pairs conduct at cmpos 0.5 more fully than at the fit's points 0.35 and 0.65. A run of the bench takes about 35 s of CPU, fit and check together.

On the schematic leaves, range_delay_ns catches the planted stage slip (tests/faults/stage_slip.patch, both Vgs/R reference resistors at twice their length, doc/notes/stage-slip-fault.md). From `signoff sim signoff/drico_schematic.toml model --corner CORNER` at bc80256, without and with the patch applied to a copy:

| Corner | range_delay_ns, healthy | with the slip |
|---|---|---|
| tt | 0.865 | 1.141 |
| ss_cold | 1.003 | 1.253 |
| ss_hot | 1.274 | 1.695 |
| ff_hot | 0.879 | 1.318 |
| fs_cold | 0.899 | 1.133 |

The slip moves the fitted delay by 25 to 50% at every corner and takes it over the 1.5 ns limit at ss_hot.

The stage references were later lengthened by 2% (supply-current-trim.md). The whole CI run of 0a9348a, on that circuit, gave the first three columns. The slip column comes from the whole CI run of cc8806a, whose circuit is the same and whose first three columns agree; its per-corner figures are read from build/signoff/drico_schematic/faults/stage_slip/run/spec/model/ of that run:

| Corner | delay_error_pct at cmpos 0 / 0.5 / 1 | range_delay_ns, healthy | with the slip |
|---|---|---|---|
| tt | 0.17 / 1.90 / 0.04 | 0.870 | 1.152 |
| ss_cold | 1.85 / 2.40 / 1.05 | 1.008 | 1.270 |
| ss_hot | 0.06 / 2.99 / 0.63 | 1.282 | 1.712 |
| ff_hot | 3.56 / 2.78 / 1.12 | 0.885 | 1.248 |
| fs_cold | 1.35 / 2.35 / 0.16 | 0.903 | 1.142 |

The worst point is now ff_hot, cmpos 0, at 3.56%. The slip raises the fitted delay by 26 to 41% at every corner, and only at ss_hot does it pass the 1.5 ns limit, which is where model_range_delay catches it.

model/params holds the parameters of each corner from `make model-params`, and doc/model/sweep_tt.txt the model over a grid of amplitude, common mode, VDDIO, VDD and temperature from `make model-sweep`, with the typical parameters. The 135 points at 40 mVppd, below the least input, hold CLK_OUT and are listed as held.

## Failures on the way

- All ten fit points in one ngspice deck took 130 s, against 2.9 s for one point alone. The steps of every copy constrain the others. Each point is now a deck of its own, run one after the other in the same folder.
- The first model took its slope from the two input events around the crossing. A pin waveform with only its corners as events read a 5 ns hold as a ramp, and in the hand-set test every edge after the first came out 0.5 ns early. The tests now write their pins at 5 ps steps through each edge, and the limitation is stated above.
- The stage split at VDDIO/2 reached 100 to 215 ps on the healthy extracted core at ss_cold, ff_hot and fs_cold (stage_split_ps, which the bench printed at 3372643 and no longer prints), and up to 175 ps at 200 mVppd about each output's own midpoint (a one-off script on the same runs' waveforms, not kept). The stage's rising edge is slower at large inputs, and the twin stages hide it from CLK_OUT. A row on the fitted split would not have separated a slip from the healthy circuit, so the planted stage slip is judged by the model's delay.
- With the slip applied, the first fit stopped at ff_hot and fs_cold, because the slowed stage's clamped output no longer crossed VDDIO/2. signoff counts a run that gives no value as an error of the row, not as a caught fault, and `signoff run signoff/drico_schematic.toml --only faults` reported the slip as not caught even though ss_hot gave 1.695 ns. The stage delays are now timed at each output's own midpoint, and every corner gives a value.
- Verilator's `$sscanf` returns −1, not 2, when a third conversion finds the end of the line, and Icarus cannot compare strings in a `case` or use `inside`. The parameter reader splits each line into words, checks the value's characters and refuses a third word.
