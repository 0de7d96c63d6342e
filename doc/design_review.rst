Design review
=============

The plan was read three times against the specification and the locked limits by reviewers with no part in it. Each round worked on paper only, and ran no simulation. The first round (DR1 to DR11) worked its failing cases from the kit's model cards and Liberty files. The second (DR12 to DR15) read the plan and the first netlists for four more cases. The third (DR16 to DR20) read the stage's split into a preamplifier and a gain stage against the first cut's netlists and measured results. The fourth (DR21 to DR27) read the hysteresis setting, the stage output rules and the remaining layout against the built netlists and notes. Each case was then covered by the shortest bench or row that shows it, named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 12 28 8 26 26

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1 stage swing
     - tt and ff_hot at cmpos 0 and 1. An output on one pair's drain stops near the pair's common source, so no single threshold downstream serves both common-mode ends above about 3 V.
     - serious
     - Each stage sums both pairs' currents through rail-referenced mirrors. The first cut did so on one high-impedance output; the stage now sums them into S and SB and drives OUT from a differential gain stage (DR16), clamped near the combiner trip.
     - stage bench (swing_high_mv, swing_low_mv) at every corner and cmpos 0, 0.5 and 1; function_tt at cmpos 0 and 1
   * - DR2 down-shifter split
     - ss_cold and fs_cold. An hv inverter on VDD pulls up with at most 1.08 V of gate drive, which alone costs several percent of duty.
     - serious
     - drico_lsdrv pulls down only, with hv NMOS on both polarities into an lv cross-coupled PMOS load, and a C-element waits for both lv nodes before it moves CLK_OUT.
     - lsdrv bench (split_ps, delay_ns) at every corner; the opposite-supply crossings run once outside CI (DR8)
   * - DR3 weak merge
     - fs_cold at cmpos 1. A latch after squaring closes the gap between the stages' edges by only tens of ps, and in a slow ramp it moves the later trip by at most half its hysteresis.
     - serious
     - The weak latch sits on the stage outputs before squaring. No merge credit is taken for offset. The latch is current-starved to about 7% of the stage drive, because a quarter of the drive gave 17 mV of hysteresis at ss_cold.
     - clk bench prints merge_ps and the delay of each edge; stage bench prints each stage's own split; offset row on the whole receiver
   * - DR4 current against slow delay
     - ss_cold at cmpos 0. About 45 uA in one half of the stage slews its output node too slowly for 0.75 ns.
     - serious
     - Stage budgets are set at a slow corner, a common-mode end and one half conducting. The budget is now 0.5 ns (DR19), and the stage meets it with 0.493 ns at ss_hot, cmpos 0 (`signoff run signoff/drico_schematic.toml` at 3dc3b09).
     - stage bench delay_ns at ss_cold and ss_hot, cmpos 0 and 1; current row
   * - DR5 CI time
     - A 2-core machine. Long fine-step ramps exceed the CI limit on their own.
     - serious
     - Ramp over 400 ns each way with steps of at most 0.3 ns (0.5 ns until 0a9348a, doc/notes/bench-ramp-step.md), start-up at 1 ns outside the cycles, clk at 20 ps (5 ps until DR20), and a CPU cap for each bench.
     - one timed whole CI run, recorded in the README
   * - DR6 loop without crossover
     - Every corner at cmpos 0. The NMOS half carries only subthreshold current, its loop gain never reaches 0 dB, and a phase-margin measure with no crossing voids the run.
     - moderate
     - Each self-bias loop has its own break ports. A loop without a 0 dB crossing prints 180 degrees with its peak gain, and the loops that cross are judged. In the stage as built each tail is set by a Vgs/R reference that does not pass through the input pairs, so every loop conducts at every common mode.
     - loop bench at cmpos 0, 0.5 and 1 at every corner; measurement tests on a known 60 degree loop, a loop with no crossing and garbled files
   * - DR7 termination switch
     - ss_cold, 2.5 V, common mode 1.3 to 1.4 V. With its well on VDDIO the switch PMOS is nearly off and the termination reaches 140 to 176 ohm.
     - moderate
     - The switch PMOS sits in its own n-well tied to the termination centre node.
     - term bench (term_min_ohm, term_max_ohm) over the common-mode range, 1.4 V included, at every corner
   * - DR8 opposite supplies
     - fs at -40 C with VDDIO 3.6 V and VDD 1.08 V, and sf at -40 C with VDDIO 2.5 V and VDD 1.32 V. Neither is a corner.
     - moderate
     - Both join the once-per-block crossing runs outside CI.
     - lsdrv bench at both crossings and the other crossings of bench/crossings.toml (`make crossings`), run once outside CI on the pull-down-only level shifter and recorded in doc/notes/lsdrv-design.md; its delay misses the 0.3 ns budget at ss_bcs_cold and ss_bcs_hot, and every split is met
   * - DR9 modes never run
     - TERM_EN low and ACC_EN high are never simulated, and nothing prints the termination, the divider or the output edges.
     - moderate
     - Project rows for toggling unterminated and AC-coupled at every corner, and block benches for the termination, divider, edges and hysteresis.
     - rows toggle_unterminated and toggle_ac_coupled; term and combiner benches; edge_ps in the clk bench
   * - DR10 planted latch fault
     - ss_cold and fs_cold. A latch sized like the stage output still flips every cycle, only later, so no row moves.
     - moderate
     - Plant a latch several times stronger than the stage output, and try it once before declaring it.
     - fault strong_latch in signoff/drico_schematic.toml: all eight latch devices 6 um wide at minimum length, caught by row combiner_edges (Y stops crossing VDDIO/2). At 2 um it no longer held A and B once the stage had its gain stage and clamp, so it was widened before it was declared
   * - DR11 drawn core unjudged
     - Kind models has no DRC, LVS or extraction check, so a missing contact in the drawn core would not be caught.
     - moderate
     - The drawn core gets a configuration of kind analog of its own, where DRC, LVS, extraction and the layout fault live.
     - signoff/drico_core.toml (kind analog): DRC, LVS, capacitance-only extraction and row core_delay at tt, ss_hot and ff_hot; fault core_missing_contact, a patch to a copy of layout/drico_core.tcl that leaves out the via stack from each stage's OUT to the combiner, caught by LVS
   * - DR12 merge with unequal stage edges
     - ss_cold at cmpos 0. Each stage output falls through one mirror and rises through two, so after every input edge A and B are both low for about 0.3 ns and Y and YB overlap. A CLK_OUT taken from one lv node copies one stage's two delays. In the lsdrv bench that gave 316 ps of split with a 300 ps overlap, while merge_ps still looked perfect.
     - serious
     - A C-element in drico_lsdrv takes both lv nodes and moves CLK_OUT only on the later of them, so both CLK_OUT edges wait for the same kind of event.
     - lsdrv bench split_overlap_ps and split_underlap_ps (300 ps each way) at every corner; duty row on the whole receiver
   * - DR13 AC coupling without termination
     - TERM_EN low, ACC_EN high. A divider tapped at the termination centre node is cut off from both pins by the open switch, so behind the coupling capacitors the pins drift with leakage. No planned row runs this mode.
     - moderate
     - The divider reaches INP and INN through separate equal rhigh resistors and its own switches, independent of the termination switch. The centre-node form was not simulated.
     - row toggle_ac_coupled (10 nF coupling, 100 ohm across the pins outside, TERM_EN low, ACC_EN high) at every corner; term bench divider figures
   * - DR14 common-mode handover
     - The rows ran cmpos 0, 0.5 and 1 only, where each pair is fully off or fully on. Poor margin, delay or duty where a pair turns on would pass every row.
     - moderate
     - make sweep-cmpos runs clk and loop over 17 common modes at every corner and is recorded in doc/sweeps. It found no failure inside the handover regions. The worst points are held as rows.
     - rows toggle_handover, duty_handover and delay_handover at cmpos 0.25 and 0.7, and loop_margin_handover at cmpos 0.25, 0.7 and 0.8, the worst points inside the handover of the sweep on the final stage (doc/sweeps/README.md)
   * - DR15 extracted core hides the loops
     - Once drico_core is the listed leaf, its loop-break ports are joined inside it, the loop bench cannot open a loop, the planted stage and combiner faults no longer reach the rows, and the mismatch rows run extracted while the specification asks for the schematic.
     - moderate
     - When the layout lands, a second configuration of kind models keeps drico_stage and drico_combiner as schematic leaves and runs the loop, mismatch and block benches and both circuit faults. drico.toml keeps the extracted-core rows.
     - the loop-break ports are ports of drico_core, joined by wire in spice/drico.spice, and bench/loop.sp opens each loop on four copies of the extracted core in signoff/drico.toml; signoff/drico_schematic.toml keeps the schematic leaves for the block benches, duty cycle and offset under mismatch on the schematic, the strong-latch fault, and the stage-slip fault, which the model fitted on the schematic leaves catches in row model_range_delay
   * - DR16 single-ended gain at a CM end
     - cmpos 0, every corner. With only the PMOS pair on, S and SB each sink half a tail as DC and swing by only part of it, so S stays 0.1 to 0.3 V below the trip of an inverter matched to its load and OUT sticks.
     - serious
     - OUT comes from an NMOS differential pair on S and SB with a PMOS mirror load and a tail taken from the NMOS reference. No inverter works on S alone.
     - stage bench (delay_ns, swing_high_mv, swing_low_mv) and rows stage_delay, stage_swing_high and stage_swing_low at every corner and cmpos 0, 0.5 and 1; function_tt and toggle at cmpos 0 and 1
   * - DR17 S and SB leave the gain stage's input range
     - ss_cold at cmpos 0. Loads sized at tt lose half their conductance, the DC sink cuts off the load device, and S and SB fall under what the gain stage needs, a zero-current state.
     - serious
     - A current switch beside each pair (MSN1 and MSN2, MSP1 and MSP2) carries its tail into the same mirrors, split equally, once the common mode cuts the pair off. S and SB stay within 1.3 mV of each other at every corner and common mode. Their common level still moves by 0.33 to 0.48 V from cmpos 0 to 1, because the NMOS tail leaves saturation when its switch takes over (doc/notes/stage-gain-limited-swing.md).
     - stage bench prints s_level_mv, sb_level_mv, s_sb_offset_mv and the S swing at every corner and cmpos 0, 0.5 and 1; startup rows at cmpos 0 and 1
   * - DR18 gain-stage current at ss_hot
     - ss_hot, cmpos 0. A load or gain stage that sets its own current at an inverter's trip keeps about a third of its tt current and slews OUT too slowly.
     - serious
     - Every tail, switch, load and gain current is a unit multiple of the stage's Vgs/R references. They hold 0.76 to 0.90 of their tt values at ss_hot, because the PMOS reference itself falls by 20%. The output clamp, a diode-connected inverter, sets its own current and falls to 0.30 of tt. The 10% aim is not met, and ss_hot remains the slowest corner (doc/notes/stage-gain-limited-swing.md).
     - stage bench delay_ns and supply_ua at ss_hot and ss_cold, cmpos 0 and 1; current row
   * - DR19 downstream budgets below measurement
     - ss_hot, cmpos 0. The combiner and lsdrv took 0.74 ns together in the whole first cut, which leaves too little for extraction.
     - moderate
     - Budgets reset to stage 0.5 ns, combiner 0.25 ns and lsdrv 0.3 ns, and the combiner bench is driven by two drico_stage instances. Wider squaring inverters gained 35 ps at ss_hot for 70 uA at tt and were not kept (doc/notes/combiner-squaring.md).
     - stretch rows stage_delay, combiner_delay and lsdrv_delay at every corner in signoff/drico_schematic.toml; delay rows on the extracted core in signoff/drico.toml
   * - DR20 CI time with extraction
     - The schematic alone took 137 CPU-minutes, 73 of them in 90 mismatch clk runs of 24 cycles, and the extracted core, the mismatch rows on the schematic and the faults would pass 150.
     - moderate
     - The clk bench settles 4 cycles and judges 12. It also steps at 20 ps instead of 5 ps, which takes about a third of the time and moves its figures by about 3 ps (doc/notes/bench-clk-step.md).
     - one timed whole CI run, recorded in the README
   * - DR21 hysteresis over the common-mode range
     - HYS 01 at tt, cmpos 0 against 0.5. A current injected after the sum is referred to the pins through whichever pairs conduct, and the gain to A - B is about twice as high with both pairs on, which alone fills the window of each setting.
     - serious
     - Each hysteresis device is a narrow copy of one input device with its drain on that device's drain and its gate switched between the pin and the pair's common source, so the offset it adds scales with that pair's own current. Nothing is injected on S, SB, OUT, A or B. Built at commit 7642045 (kept in main's history by the merge 4f9b5bc), not yet on main (doc/notes/hysteresis-cost.md).
     - not yet covered on main: hysteresis rows at every corner and cmpos 0, 0.5 and 1 at commit 7642045 (kept in main's history by the merge 4f9b5bc), listed in signoff/pending
   * - DR22 CI time of the hysteresis rows
     - Sine runs at both frequencies with every setting at every corner, sine mismatch at 19.2 MHz and chatter at four settings would add about 130 CPU-minutes.
     - serious
     - Clipped-sine rows at 52 MHz with 2 settling and 4 judged cycles, 19.2 MHz at tt only, the sine mismatch row at 52 MHz with 2 judged cycles, chatter with HYS 01 in CI and HYS 10 and 11 in a make target. The setting as built also doubles the run time of every bench on the extracted core, so it waits for a leaner form (doc/notes/hysteresis-cost.md).
     - one timed whole CI run, recorded in the README with its CPU-minutes
   * - DR23 stage swing and Y at 3.6 V
     - ff_hot and ff_wcs_cold. The self-biased clamp grew several times stronger at 3.6 V, so OUT settled only 140 to 150 mV past the 1.87 V trip and Y swung over 82.6% of VDDIO.
     - serious
     - The clamp inverter has an rppd in each source (RSN, RSP), so its conductance stops growing with VDDIO, and OUT settles 0.57 to 0.87 V past the trip at ff_hot on the schematic (doc/notes/stage-output-degenerated-clamp.md). The combiner bench prints A's settled level beside Y's swing and the combiner current.
     - combiner_toggle in signoff/drico_schematic.toml at every corner, ff_hot and ff_wcs_cold included
   * - DR24 delay margin spent without a budget
     - ss_hot, cmpos 0. The receiver read 1.353 ns extracted, and the hysteresis devices, the rebuilt clamp and the lending block each take part of the 0.147 ns left.
     - serious
     - The margin is spent in named steps, each measured at ss_hot before and after (doc/notes/layout-flow.md, stage-output-degenerated-clamp.md). The 1.40 ns aim is missed by 20 ps (1.420 ns at cmpos 0.5 in the CI run of 407a69c); the figure stands in signoff/pending.
     - delay row at ss_hot, cmpos 0 and 1, on the extracted core
   * - DR25 jitter budget on the wrong referral
     - tt, cmpos 0 and 1. A - B reaches only 0.70 to 0.77 of the DC gain times the pin slope, so dividing by the DC gain understated the estimate by about a quarter.
     - moderate
     - The noise bench divides the rms noise of A - B by the slope of A - B at its crossings, from a transient of the clk source in the same deck. The conducting pair borrows the idle pair's tail at a common-mode end (doc/notes/jitter-estimate.md). 1 ps is not reached; the best figure stays printed.
     - jitter row at tt, cmpos 0, 0.5 and 1; measurement tests on a known slope and noise and on missing or garbled files
   * - DR26 reference loop margin
     - ss_cold, cmpos 0 and 0.25. The loops keep about 63 degrees against 60, and new currents mirrored straight from nb or pb would take the rest.
     - moderate
     - The second gain tail MGT2 runs from its own slave (MGS on pb into the diode MGD), and the lending block from replicas of the current switches. The clamp still sets its own current through its source resistors, so the rule that its current come from the references is not met.
     - loop_margin and loop_margin_handover at every corner, cmpos 0, 0.25, 0.5, 0.7, 0.8 and 1
   * - DR27 largest setting against the least input
     - A 40 mV setting would leave the 100 mVppd trapezoid 20 mV of overdrive at its window's top of 60 mV, which a 2.5 sigma offset uses up.
     - moderate
     - Settings of 10, 20 and 30 mV, the last within 18 to 45 mV (commit 7642045).
     - not yet covered on main: toggle_hysteresis with every setting, listed in signoff/pending
   * - Model across the ranges
     - ss, −40 °C, VDDIO 3.6 V, VDD 1.32 V. First-order supply terms left the model 17% early.
     - serious
     - Supply terms scale as 1/(V − knee), fitted at each range's far end.
     - model_delay_crossings at every corner
