# Ringing of the stage output at cold 3.6 V

The stage output OUT is held near the combiner trip by a diode-connected inverter (MCN, MCP) whose gate cg follows OUT through RG (rppd 0.5/154 um, 80k). The lag lets the clamp keep its current while OUT slews through the trip, and OUT then settles a little past it. At the cold 3.6 V crossings of bench/crossings.toml this clamp rang, and A and B swung back through the trip after each edge. A series resistor RD between OUT and the clamp drains damps it, and the clamp was widened so that the slow corner keeps its settled level.

## Symptom

The crossings were rerun on main at 1a11036 (MIB 16 units, MX 0.9 um, squaring inverters 1/3 um) with `signoff sim bench/crossings.toml stage combiner --corner fs_cold_io_high,ff_wcs_cold --at cmpos=0,0.5,1 -j 2`.

| Crossing | cmpos | stage delay_ns | stage split_ps | combiner delay_ns | y_crossings |
|---|---|---|---|---|---|
| fs_cold_io_high | 0 | 0.288 | 6.5 | 0.201 | 4 |
| fs_cold_io_high | 0.5 | -8.129 | 2661.7 | 10.174 | 4 |
| fs_cold_io_high | 1 | 0.299 | 8.2 | 0.198 | 4 |
| ff_wcs_cold | 0 | -8.219 | 2583.7 | 0.195 | 4 |
| ff_wcs_cold | 0.5 | -8.094 | 3210.5 | 10.175 | 4 |
| ff_wcs_cold | 1 | -8.207 | 2565.2 | 0.191 | 4 |

The negative delays come from extra crossings of A, which shift the edge counts of the bench. With the changes now on main, Y no longer made extra edges at fs_cold_io_high cmpos 0, but the combiner bench still failed at cmpos 0.5, because A - B crossed zero in the ring of the first cycle.

## Cause

With its gate behind RG the clamp is an active inductor. Its impedance is about (1 + s tau)/gm, an inductance tau/gm in series with 1/gm, and it resonates with the capacitance on OUT. The impedance of OUT was measured in an AC run with the pins at the common mode (OUT at the trip), from a copy of the stage bench deck of each run:

| Corner, cmpos | Clamp current (uA) | Clamp gm (mS) | abs(Z) at DC (kohm) | Peak abs(Z) (kohm) | Peak frequency (MHz) | Peak / DC |
|---|---|---|---|---|---|---|
| ss_hot, 0 | 27 | 0.153 | 5.98 | 14.61 | 399 | 2.44 |
| ff_hot, 0 | 119 | 0.295 | 3.14 | 9.27 | 563 | 2.95 |
| ff_wcs_cold, 0.5 | 155 | 0.395 | 2.39 | 8.23 | 596 | 3.45 |

The resonance is sharpest where the clamp is strongest. Cold and 3.6 V give it six times its ss_hot current, and its settled level, which is the gain current times 1/gm, falls to 0.16 to 0.22 V past the trip. The preamplifier is also fastest there. In the transient at ff_wcs_cold, cmpos 0.5, A reaches 0.94 V past the trip 0.83 ns after the pin crossing, cg overshoots its final level by 0.11 V about 0.5 ns later, and A swings back to 89 mV on the wrong side of the trip 1.6 ns after the pins. The ring has a period of about 1.75 ns, the 596 MHz above.

Most of tau comes from RG's own distributed capacitance rather than from the clamp gates (3.3 fF). Shortening RG from 154 to 120, 77 and 50 um moves the ff_wcs_cold peak to 795, 1190 and 1587 MHz, faster than the square root that a fixed capacitance would give. The weak latch of the combiner plays no part: without its four cross-coupled devices the ff_wcs_cold peak is 8.16 kohm instead of 8.23.

## Variants

The figures below come from plain ngspice runs of the stage bench decks written by `signoff sim` (x0, and c0 for ss_hot and ff_hot), with the stage edited in the deck's cells.spice. The ring margin is the closest approach of A to the trip from 0.7 ns after a pin crossing to the next one, on the side A should stay. A negative margin is an extra crossing. Swing is the peak past the trip, as in the stage_swing rows.

| Variant, hand | ff_wcs_cold margin, cmpos 0 / 0.5 / 1 (mV) | fs_cold_io_high margin, cmpos 0 / 0.5 (mV) | ss_hot cmpos 0 delay (ns) | ss_hot cmpos 0 swing (mV) | ff_hot cmpos 0 swing (mV) |
|---|---|---|---|---|---|
| as on main | -7 / -89 / -5 | 20 / -56 | 0.493 | +558 / -545 | +391 / -391 |
| 1. RG 40k (l 77 um) | 127 / 105 / 149 | 169 / 168 | 0.498 | +282 / -293 | +183 / -193 |
| 2. clamp at half width (0.33 / 0.9 um) | 110 / 89 / not run | not run | 0.628 | +694 / -644 | +553 / -551 |
| 3. RD 1.2k in series, clamp 1.25 times (0.82 / 2.25 um) | 86 / 37 / 102 | 103 / 63 | 0.493 | +524 / -518 | +366 / -364 |

A shorter RG damps the ring but also removes the overshoot that carries the swing at ff_hot and ss_hot, where OUT settles only 0.13 to 0.23 V past the trip. A weaker clamp settles further out and is better damped, but OUT then has further to go at ss_hot, which costs 135 ps there. With sizes alone these two limits leave no room, because a lower Q at ff_wcs_cold lowers the overshoot at ff_hot in about the same proportion.

A resistor in series with the inductor does better. RD sits between OUT and the clamp drains cd, and RG now takes the gate from cd, so the clamp sees OUT through RD + (1 + s tau)/gm. RD adds the same damping resistance at every corner, which counts most where 1/gm is smallest, and it raises the settled level there, while the peak impedance stays about where it was. An AC screen picked the sizes, with the clamp widened so that RD + 1/gm at ss_hot stays at 5.97 kohm:

| Screen, AC | ff_wcs_cold peak / DC | ff_hot peak abs(Z) (kohm) | ss_hot abs(Z) at DC (kohm) |
|---|---|---|---|
| as on main | 3.45 | 9.27 | 5.98 |
| RD l 1.5 um | 2.52 | 9.40 | 6.84 |
| RD l 1.5 um, clamp 1.2 times | 2.63 | 8.74 | 5.90 |
| RD l 2 um, clamp 1.25 times (chosen) | 2.44 | 8.66 | 5.97 |
| RD l 2.5 um, clamp 1.3 times | 2.28 | 8.58 | 6.06 |
| 2 fF from OUT to cg | 2.51 | 7.15 | 5.98 |

The capacitor across RG damps about as well, but it lowers the ff_hot peak more and would add a MIM device to the stage.

## Fix

| Device | Before | After |
|---|---|---|
| MCN | 0.66 / 0.45 um, drain on OUT | 0.82 / 0.45 um, drain on cd |
| MCP | 1.8 / 0.4 um, drain on OUT | 2.25 / 0.4 um, drain on cd |
| RD | none | rppd 0.5 / 2 um (about 1.2k), OUT to cd |
| RG | OUT to cg | cd to cg, unchanged 0.5 / 154 um |

## Results

Crossings, from `signoff sim bench/crossings.toml stage combiner --corner fs_cold_io_high,ff_wcs_cold --at cmpos=0,0.5,1 -j 2`:

| Crossing | cmpos | stage delay_ns | tpLH / tpHL (ns) | split_ps | swing past trip (mV) | combiner delay_ns | y_crossings | stage supply_ua |
|---|---|---|---|---|---|---|---|---|
| fs_cold_io_high | 0 | 0.311 | 0.311 / 0.301 | 9.6 | +702 / -647 | 0.199 | 4 | 527 |
| fs_cold_io_high | 0.5 | 0.332 | 0.331 / 0.307 | 24.6 | +1052 / -945 | 0.169 | 4 | 544 |
| fs_cold_io_high | 1 | 0.323 | 0.323 / 0.312 | 11.9 | +764 / -689 | 0.196 | 4 | 565 |
| ff_wcs_cold | 0 | 0.333 | 0.333 / 0.317 | 15.3 | +636 / -597 | 0.192 | 4 | 507 |
| ff_wcs_cold | 0.5 | 0.345 | 0.345 / 0.318 | 27.0 | +913 / -846 | 0.168 | 4 | 523 |
| ff_wcs_cold | 1 | 0.341 | 0.341 / 0.322 | 19.3 | +717 / -655 | 0.187 | 4 | 542 |

Corners, from `signoff sim signoff/drico_schematic.toml stage --corner tt,ss_cold,ss_hot,ff_hot,fs_cold --at cmpos=0,0.5,1 -j 2`, before (c0) and after (c1):

| Corner | cmpos | delay_ns before / after | split_ps before / after | swing past trip after (mV) | supply_ua before / after |
|---|---|---|---|---|---|
| tt | 0 | 0.339 / 0.355 | 4.9 / 8.9 | +585 / -562 | 439 / 460 |
| tt | 0.5 | 0.342 / 0.360 | 13.9 / 20.8 | +998 / -904 | 453 / 473 |
| tt | 1 | 0.338 / 0.356 | 6.0 / 10.6 | +638 / -599 | 466 / 487 |
| ss_cold | 0 | 0.382 / 0.394 | 5.5 / 12.3 | +803 / -752 | 348 / 355 |
| ss_cold | 0.5 | 0.402 / 0.410 | 16.3 / 22.8 | +1078 / -878 | 366 / 370 |
| ss_cold | 1 | 0.388 / 0.400 | 8.6 / 15.6 | +848 / -700 | 375 / 381 |
| ss_hot | 0 | 0.492 / 0.493 | 17.1 / 21.2 | +524 / -518 | 319 / 325 |
| ss_hot | 0.5 | 0.486 / 0.486 | 18.9 / 24.2 | +817 / -668 | 329 / 334 |
| ss_hot | 1 | 0.488 / 0.489 | 19.4 / 23.9 | +515 / -465 | 334 / 340 |
| ff_hot | 0 | 0.362 / 0.376 | 17.6 / 17.5 | +366 / -364 | 461 / 488 |
| ff_hot | 0.5 | 0.345 / 0.362 | 17.8 / 20.7 | +724 / -685 | 473 / 500 |
| ff_hot | 1 | 0.352 / 0.367 | 16.6 / 16.9 | +409 / -398 | 485 / 513 |
| fs_cold | 0 | 0.349 / 0.360 | 5.1 / 10.2 | +733 / -668 | 375 / 384 |
| fs_cold | 0.5 | 0.368 / 0.380 | 17.4 / 23.5 | +1046 / -802 | 390 / 398 |
| fs_cold | 1 | 0.357 / 0.369 | 6.3 / 11.6 | +714 / -601 | 400 / 409 |

Every point meets the stage budgets. The slowest is still ss_hot, cmpos 0, at 0.493 ns, and the smallest swing is 364 mV at ff_hot, cmpos 0. The other corners lose 8 to 18 ps, because OUT now settles further from the trip there.

Receiver, from `signoff sim signoff/drico_schematic.toml clk --corner C --at cmpos=X --at fclk_mhz=100 --samples 0`, before (on an export of 1a11036, clk_*_base) and after (clk_sshot, clk_tt):

| Corner | cmpos | delay_ns before / after | duty_pct before / after | supply_ma before / after | bad_cycles |
|---|---|---|---|---|---|
| ss_hot | 0 | 1.256 / 1.261 | 50.03 / 50.03 | 0.708 / 0.721 | 0 |
| tt | 0.5 | 0.785 / 0.801 | 49.98 / 49.98 | 1.097 / 1.127 | 0 |

The receiver current at tt, cmpos 0.5, is 1.127 mA against the 1.2 mA limit.

## Open items

- The ring margin at ff_wcs_cold, cmpos 0.5, is 37 mV (hand), the smallest of the crossings. RD at 2.5 um with the clamp 1.3 times wider screens better, with 1.4 % more settled level at ss_hot.
- The wider clamp adds about 20 uA to each stage at tt, which leaves the receiver 73 uA under its current limit there.
- The results table of stage-gain-limited-swing.md predates this change.

The two crossings are kept as corners of signoff/drico_schematic.toml, so every block row runs there in CI. `signoff sim signoff/drico_schematic.toml stage combiner --corner fs_cold_io_high,ff_wcs_cold --at cmpos=0,0.5,1` met every row there: stage delay 0.311 to 0.345 ns, split at most 27 ps, swing at least 597 mV past the trip, combiner delay at most 0.199 ns, 4 Y crossings and Y swing at least 93.5%.
