# Planted stage slip: RN and RP at twice their length

Every current in drico_stage except the clamp's comes from the two Vgs/R references. RN (rppd 0.5/163 um, 84.5 kOhm) sets nb, which drives the NMOS tail MTN, the gain tail MGT and MYS. RP (rppd 0.5/183.5 um, 96 kOhm) sets pb, which drives the PMOS tail MTP, MIB and MZS. The planted slip in tests/faults/stage_slip.patch draws both resistors at twice their length (326 and 367 um). This is the length one gets by sizing the resistors for a 1 um wide rppd and then drawing them at 0.5 um. Both reference currents fall, every tail and mirror follows them, and the whole stage slows down while it keeps its symmetry. The patch is applied to a copy of the schematic and is never a switch in the product.

The candidate runs below were made before RN and RP were trimmed from 160 and 180 um to their present lengths (supply-current-trim.md), with the slips sized from the old lengths. The figures of the present patch are given at the end of the choice.

The slip is meant to be caught on the fitted real-number model. The receiver delay that the model predicts over the whole common-mode range at 100 mVppd at the pins is judged against the 1.5 ns receiver delay limit, on the schematic leaves at the five corners of the specification in signoff/drico_schematic.toml (row model_range_delay). The healthy receiver is slowest at ss_hot, where it takes 1.27 ns at cmpos 1 in the runs below. The fit runs drico_core into drico_lsdrv at 60 and 200 mVppd at the pins and at cmpos 0.15, 0.35, 0.65 and 0.85, so a slipped stage must still toggle at those points.

## Slowing the stage

The search was for a slip that a designer could make in xschem/drico_stage.sch and that takes the receiver delay above 1.65 ns at ss_hot at some common mode, with no bad cycle from cmpos 0.15 to 0.85. Each candidate is one slip in the healthy schematic:

| Candidate | Edit | Design value |
|---|---|---|
| mib_half | MIB at 8 fingers (w 16 um) | 16 fingers (w 32 um) |
| mgt_half | MGT at 24 fingers (w 48 um) | 48 fingers (w 96 um) |
| mtn_half | MTN at 15 fingers (w 30 um) | 30 fingers (w 60 um) |
| rn_long | RN at l 320 um | 160 um |
| rp_long | RP at l 360 um | 180 um |
| rn_rp_long | RN at l 320 um and RP at l 360 um | 160 and 180 um |
| mn1_short | MN1 at l 0.5 um, the length of MP1 | 1 um |
| mn1_double | MN1 at 2 fingers (w 4 um) | 1 finger (w 2 um) |
| mp3_double | MP3 at 8 fingers (w 8 um), so MN1 gets an eighth of the RN current | 4 fingers (w 4 um) |

Every row below comes from `make netlist` with the edit applied, then

```
signoff sim signoff/drico_schematic.toml clk --corner ss_hot --at cmpos=0,0.15,0.5,0.85,1 --at fclk_mhz=100 --at termination=1 --at coupling=0 --samples 0 -j 2
```

The healthy receiver was run the same way from the unedited schematic. bad_cycles was 0 at every point of every candidate.

| Candidate | delay_ns at cmpos 0 / 0.15 / 0.5 / 0.85 / 1 | duty_pct range |
|---|---|---|
| healthy | 1.263 / 1.262 / 1.167 / 1.255 / 1.265 | 50.030 to 50.036 |
| mib_half | 1.271 / 1.269 / 1.162 / 1.244 / 1.253 | 50.028 to 50.033 |
| mgt_half | 1.356 / 1.355 / 1.244 / 1.343 / 1.355 | 50.028 to 50.043 |
| mtn_half | 1.377 / 1.362 / 1.275 / 1.481 / 1.473 | 50.032 to 50.048 |
| rn_long | 1.539 / 1.511 / 1.351 / 1.653 / 1.649 | 50.035 to 50.070 |
| rp_long | 1.511 / 1.501 / 1.258 / 1.310 / 1.327 | 50.039 to 50.050 |
| rn_rp_long | 1.691 / 1.689 / 1.443 / 1.646 / 1.640 | 50.041 to 50.075 |
| mn1_short | 1.367 / 1.363 / 1.267 / 1.493 / 1.491 | 50.028 to 50.049 |
| mn1_double | 1.554 / 1.523 / 1.357 / 1.661 / 1.656 | 50.036 to 50.071 |
| mp3_double | 1.550 / 1.520 / 1.356 / 1.659 / 1.655 | 50.036 to 50.068 |

A single tail at half its fingers costs only 0.1 to 0.2 ns, and MIB at 8 fingers changes nothing at nominal. Each reference slip moves its own half of the common-mode range. The NMOS reference (rn_long, mn1_double, mp3_double) adds about 0.4 ns at cmpos 0.85 and 1, where the NMOS pair carries the signal, and 0.25 to 0.29 ns at cmpos 0 and 0.15. The PMOS reference (rp_long) adds about 0.25 ns at cmpos 0 and 0.15 and under 0.1 ns elsewhere. With both resistors long the two effects add up at the low end and the receiver takes 1.64 to 1.69 ns at cmpos 0, 0.15, 0.85 and 1.

rn_rp_long and rn_long were run at tt and ff_hot as well, with the same command and `--corner tt` or `--corner ff_hot`. Again every point gave 0 bad cycles.

| Candidate | Corner | delay_ns at cmpos 0 / 0.15 / 0.5 / 0.85 / 1 | duty_pct range |
|---|---|---|---|
| healthy | tt | 0.871 / 0.871 / 0.801 / 0.863 / 0.863 | 49.981 to 49.991 |
| rn_rp_long | tt | 1.168 / 1.158 / 1.023 / 1.152 / 1.143 | 50.010 to 50.044 |
| rn_long | tt | 1.210 / 1.145 / 0.974 / 1.156 / 1.154 | 50.011 to 50.067 |
| healthy | ff_hot | 0.924 / 0.901 / 0.806 / 0.901 / 0.902 | 50.041 to 50.092 |
| rn_rp_long | ff_hot | 1.400 / 1.209 / 1.112 / 1.283 / 1.319 | 50.183 to 50.683 |
| rn_long | ff_hot | 1.207 / 1.166 / 1.019 / 1.187 / 1.337 | 50.142 to 50.522 |

Both slips stay under 1.5 ns at tt and ff_hot, so the model row catches them at ss_hot only. That is enough, because the row judges every corner.

The clk bench drives 100 mVppd at the pins only, so the lower fit amplitude was checked by hand. The ss_hot decks of rn_rp_long at cmpos 0.15 and 0.85 were rerun in plain ngspice with the source at ±30 mV in place of ±50 mV (60 mVppd at the pins). CLK_OUT crossed half the core supply exactly once after each of the 33 pin crossings, and the worse edge came 1.94 ns (cmpos 0.15) and 1.88 ns (cmpos 0.85) after the pin crossing. 200 mVppd was not run, which only gives the stage more drive.

## Choice

The patch is rn_rp_long. It slows the receiver at every common mode and every corner that was run without breaking a cycle, and it gives the largest ss_hot delay at the low end, 1.69 ns at cmpos 0 and 0.15, against 1.50 to 1.55 ns for the single reference slips. Its ss_hot figures at these four points lie within 51 ps of each other, so the model's delay row sees the slip over most of the common-mode range rather than at one end. It is also an easy slip to make, because RN and RP are drawn the same way and a sizing error on the sheet resistance or the width carries over to both. Its duty cycle stays within 50.7%, so only the delay gives it away.

rn_long is the one-resistor form of the same slip. It reaches 1.65 ns at cmpos 0.85 and 1 but only 1.51 to 1.54 ns at cmpos 0 and 0.15, just over the limit, so it would be caught on half the range. mn1_double and mp3_double weaken the same reference in other ways and give the figures of rn_long within 20 ps.

With the model fitted on the slipped schematic, range_delay_ns reads 1.141, 1.253, 1.695, 1.318 and 1.133 ns at tt, ss_cold, ss_hot, ff_hot and fs_cold, against 0.865 to 1.274 ns healthy, so model_range_delay fails at ss_hot (`signoff sim signoff/drico_schematic.toml model --corner CORNER` at bc80256 on a copy with the patch applied, doc/notes/model-fit.md). With the trimmed resistors and the patch doubling them to 326 and 367 um, the same command reads 1.712 ns at ss_hot, and the receiver takes 1.66 to 1.71 ns there at cmpos 0, 0.15, 0.85 and 1 (supply-current-trim.md).

## Why the split is not the guard

The first round, below, looked for a one-sided mirror slip and judged it on the stage's own rise and fall split. That guard was dropped. The twin stages hide a one-sided slip from the receiver, whose duty cycle and delay barely move (first-round table). At 200 mVppd, one of the two amplitudes of the model fit, the healthy stage's own split already reaches up to 175 ps in the fit's block runs on the extracted core (doc/notes/model-fit.md), so a split figure cannot tell a slipped stage from a healthy one. The stage bench also reports the slipped end points as not measured, because their offset lies outside its DC sweep. The slip of this round is symmetric and does not rely on the split, and the delay it adds reaches CLK_OUT.

## First round: one-sided mirror slip

The stage feeds S and SB through 1:1 mirrors on equal tails. The NMOS pair (or its switch) drives the PMOS mirrors MLP1 to MLP4 at l 0.4 um, and the PMOS pair (or its switch) drives the NMOS mirrors MLN1 to MLN4 at l 0.5 um. The gain pair MG1/MG2 turns S − SB into OUT through the PMOS mirror MGL1/MGL2. A size error on one side of any of these mirrors leaves S and SB with unequal DC currents, which the stage sees as an input offset. With 100 mVppd at the pins and 200 ps edges the input slope is 0.3 mV/ps, so an offset Vos moves the rising and falling crossings apart by about 2 Vos / (0.3 mV/ps), and 150 ps takes about 22 mV at the pins.

The aim was a slip that a designer could make in xschem/drico_stage.sch and that pushes the stage's own rise and fall split (stage.split_ps, healthy 8.9 to 27 ps) well past the 100 ps limit at tt, ss_hot and ff_hot and at every common mode, while the receiver still toggles. Its choice was kept in tests/faults/stage_slip.patch until the reference slip above replaced it.

### Candidates

Each candidate is one slip in the healthy schematic:

- mlp4_long: MLP4 at l 0.5 um, the NMOS mirror length, in place of 0.4 um
- mlp4_half: MLP4 at w 2 um in place of 4 um
- mln4_short: MLN4 at l 0.4 um, the PMOS mirror length, in place of 0.5 um
- mgl2_half: MGL2 at w 2 um in place of 4 um
- mgl2_long: MGL2 at l 1 um, the bias mirror length, in place of 0.4 um
- mg2_half: MG2 at w 2 um in place of 4 um
- msn2_finger: one of the two fingers of the NMOS switch MSN2 dropped (w 5 um, ng 1)
- rsb_short: RSB at l 1.9 um in place of 19 um (1k in place of 10k)

### Results

Every row below comes from `make netlist` with the edit applied, then `signoff sim signoff/drico_schematic.toml stage --corner tt,ss_hot,ff_hot --at cmpos=0,0.5,1 --samples 0 -j 2`. The stage bench measures the offset with a DC sweep of ±20 mV at the pins before its transient. Where the offset lies outside that range the sweep finds no trip and signoff reports the point as not measured, but ngspice still prints the transient figures. Those figures were read from the run.log of each point. An x marks a point where A crossed the trip more than once per input edge, which shifts the bench's edge counts (as in stage-ringing.md), so that no split or delay can be read.

| Candidate | Corner | split_ps at cmpos 0 / 0.5 / 1 | delay_ns at cmpos 0 / 0.5 / 1 | Smallest swing past the trip (mV) |
|---|---|---|---|---|
| healthy | tt | 9 / 21 / 11 | 0.36 / 0.36 / 0.36 | 562 |
| healthy | ss_hot | 21 / 24 / 24 | 0.49 / 0.49 / 0.49 | 465 |
| healthy | ff_hot | 18 / 21 / 17 | 0.38 / 0.36 / 0.37 | 364 |
| mlp4_long | tt | 122 / 61 / 153 | 0.40 / 0.38 / 0.43 | 391 |
| mlp4_long | ss_hot | 161 / 98 / 207 | 0.55 / 0.52 / 0.58 | 344 |
| mlp4_long | ff_hot | 146 / 75 / 188 | 0.43 / 0.39 / 0.45 | 242 |
| mlp4_half | tt | 204 / 109 / x | 0.44 / 0.40 / x | 266 |
| mlp4_half | ss_hot | x / 203 / x | x / 0.57 / x | 216 |
| mlp4_half | ff_hot | 226 / 121 / x | 0.46 / 0.41 / x | 176 |
| mln4_short | tt | x / 228 / x | x / 0.44 / x | 95 |
| mln4_short | ss_hot | x / 251 / x | x / 0.58 / x | 253 |
| mln4_short | ff_hot | x / 268 / x | x / 0.47 / x | 81 |
| mgl2_half | tt | x / 82 / 141 | x / 0.37 / 0.40 | 355 |
| mgl2_half | ss_hot | x / 188 / x | x / 0.54 / x | 275 |
| mgl2_half | ff_hot | x / 119 / x | x / 0.39 / x | 199 |
| mgl2_long | tt | x / x / x | x / x / x | 245 |
| mgl2_long | ss_hot | x / x / x | x / x / x | 172 |
| mgl2_long | ff_hot | x / x / x | x / x / x | 108 |
| mg2_half | tt | 126 / 54 / 119 | 0.38 / 0.34 / 0.38 | 398 |
| mg2_half | ss_hot | x / 160 / x | x / 0.51 / x | 295 |
| mg2_half | ff_hot | 204 / 90 / 193 | 0.43 / 0.37 / 0.41 | 229 |
| msn2_finger | tt | x / 21 / 11 | x / 0.36 / 0.35 | 314 |
| msn2_finger | ss_hot | x / 23 / 24 | x / 0.48 / 0.49 | 287 |
| msn2_finger | ff_hot | x / 21 / 17 | x / 0.36 / 0.36 | 210 |
| rsb_short | tt | 140 / 49 / 13 | 0.40 / 0.34 / 0.33 | 268 |
| rsb_short | ss_hot | 143 / 51 / 10 | 0.52 / 0.47 / 0.45 | 259 |
| rsb_short | ff_hot | 128 / 33 / 41 | 0.41 / 0.34 / 0.36 | 176 |

The healthy stage was run the same way from the unedited schematic.

No candidate reaches 150 ps at all nine points. At cmpos 0.5 both input pairs conduct and the healthy S − SB swing is about 0.4 V, against about 0.2 V at the common-mode ends, so a mirror error costs about half the input offset there. A slip that gives 150 ps at cmpos 0.5 therefore needs about 45 mV at the ends, against the 50 mV that the pins swing each way. A then settles only a few tens of mV short of the trip in one state and crosses back through it between edges. In a plain ngspice run of the mg2_half deck at ss_hot, cmpos 0, A settles 5 to 45 mV below the trip in its low state and crosses it for about 0.5 ns, about 2.3 ns after each falling pin crossing. The switch slip acts only where MSN2 carries the NMOS tail, so it leaves cmpos 0.5 and 1 as they were. The short RSB moves the split mostly at cmpos 0.

### Receiver with the slip

The whole receiver was run on the schematic at tt with mlp4_long applied and without it, with `signoff sim signoff/drico_schematic.toml clk --corner tt --at cmpos=0,0.5,1 --at fclk_mhz=100 --at termination=1 --at coupling=0 --samples 0 -j 2`.

| cmpos | bad_cycles, healthy / slip | duty_pct, healthy / slip | delay_ns, healthy / slip |
|---|---|---|---|
| 0 | 0 / 0 | 49.991 / 50.050 | 0.871 / 0.884 |
| 0.5 | 0 / 0 | 49.981 / 50.027 | 0.801 / 0.809 |
| 1 | 0 / 0 | 49.990 / 50.061 | 0.863 / 0.921 |

The twin stages hide the slip in the duty cycle, which moves by less than 0.1%, and the delay grows by 8 to 58 ps. The receiver's rows at tt barely move, so the slip has to be caught on the stage's own split.

### Choice

That round chose mlp4_long. Copying the 0.5 um length of the NMOS mirrors onto one PMOS mirror device is an easy slip, because the two mirror groups are drawn in the same columns of the sheet at the same width and differ only in length. Only mlp4_long and rsb_short give one clean A edge for each input edge at every point, and of the two only mlp4_long passes the 100 ps limit at both ends. Its split is 122 to 207 ps at all six end points. At cmpos 0.5 it gives 61 to 98 ps and stays under the limit, so a row that judges the split must include cmpos 0 or 1 to catch it. The worse-edge delay of 0.52 to 0.58 ns at ss_hot also exceeds the 0.5 ns stage delay budget at every common mode, and the low swing of 269 and 242 mV at ff_hot, cmpos 0 and 1, falls short of the 300 mV swing rows.

Note that the stage bench itself reports the six end points as not measured, because their offset is outside its DC sweep. A row that reads stage.split_ps from this bench will therefore see the slip as missing points rather than as a split past its limit.
