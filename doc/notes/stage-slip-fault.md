# Planted stage slip: MLP4 at the NMOS mirror length

The stage feeds S and SB through 1:1 mirrors on equal tails. The NMOS pair (or its switch) drives the PMOS mirrors MLP1 to MLP4 at l 0.4 um, and the PMOS pair (or its switch) drives the NMOS mirrors MLN1 to MLN4 at l 0.5 um. The gain pair MG1/MG2 turns S − SB into OUT through the PMOS mirror MGL1/MGL2. A size error on one side of any of these mirrors leaves S and SB with unequal DC currents, which the stage sees as an input offset. With 100 mVppd at the pins and 200 ps edges the input slope is 0.3 mV/ps, so an offset Vos moves the rising and falling crossings apart by about 2 Vos / (0.3 mV/ps), and 150 ps takes about 22 mV at the pins.

We wanted a slip that a designer could make in xschem/drico_stage.sch and that pushes the stage's own rise and fall split (stage.split_ps, healthy 8.9 to 27 ps) well past the 100 ps limit at tt, ss_hot and ff_hot and at every common mode, while the receiver still toggles. The slip is kept as tests/faults/stage_slip.patch and is never a switch in the product.

## Candidates

Each candidate is one edit of the healthy schematic:

- mlp4_long: MLP4 at l 0.5 um, the NMOS mirror length, in place of 0.4 um
- mlp4_half: MLP4 at w 2 um in place of 4 um
- mln4_short: MLN4 at l 0.4 um, the PMOS mirror length, in place of 0.5 um
- mgl2_half: MGL2 at w 2 um in place of 4 um
- mgl2_long: MGL2 at l 1 um, the bias mirror length, in place of 0.4 um
- mg2_half: MG2 at w 2 um in place of 4 um
- msn2_finger: one of the two fingers of the NMOS switch MSN2 dropped (w 5 um, ng 1)
- rsb_short: RSB at l 1.9 um in place of 19 um (1k in place of 10k)

## Results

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

## Receiver with the slip

We ran the whole receiver on the schematic at tt with mlp4_long applied and without it, with `signoff sim signoff/drico_schematic.toml clk --corner tt --at cmpos=0,0.5,1 --at fclk_mhz=100 --at termination=1 --at coupling=0 --samples 0 -j 2`.

| cmpos | bad_cycles, healthy / slip | duty_pct, healthy / slip | delay_ns, healthy / slip |
|---|---|---|---|
| 0 | 0 / 0 | 49.991 / 50.050 | 0.871 / 0.884 |
| 0.5 | 0 / 0 | 49.981 / 50.027 | 0.801 / 0.809 |
| 1 | 0 / 0 | 49.990 / 50.061 | 0.863 / 0.921 |

The twin stages hide the slip in the duty cycle, which moves by less than 0.1%, and the delay grows by 8 to 58 ps. The receiver's rows at tt barely move, so the slip has to be caught on the stage's own split.

## Choice

We chose mlp4_long. Copying the 0.5 um length of the NMOS mirrors onto one PMOS mirror device is an easy slip, because the two mirror groups are drawn in the same columns of the sheet at the same width and differ only in length. Only mlp4_long and rsb_short give one clean A edge for each input edge at every point, and of the two only mlp4_long passes the 100 ps limit at both ends. Its split is 122 to 207 ps at all six end points. At cmpos 0.5 it gives 61 to 98 ps and stays under the limit, so a row that judges the split must include cmpos 0 or 1 to catch it. The worse-edge delay of 0.52 to 0.58 ns at ss_hot also exceeds the 0.5 ns stage delay budget at every common mode, and the low swing of 269 and 242 mV at ff_hot, cmpos 0 and 1, falls short of the 300 mV swing rows.

Note that the stage bench itself reports the six end points as not measured, because their offset is outside its DC sweep. A row that reads stage.split_ps from this bench will therefore see the slip as missing points rather than as a split past its limit.
