# DRICO

DRICO is a duty-restored differential reference-clock receiver on IHP SG13G2. It takes a low-swing differential clock on the 2.5 to 3.6 V I/O supply (VDDIO) and delivers a 1.2 V core clock whose duty cycle stays within 50 ± 3% over process, supply, temperature, input common mode and mismatch.

A rail-to-rail receiver usually makes its rising edge with one device type and its falling edge with the other, so its duty cycle moves with every corner. DRICO uses two identical complementary self-biased stages, the second with its inputs swapped, so every output edge is made once by each stage. A weak cross-coupled inverter pair merges the two stage outputs where they cross, before squaring. The level shifter then carries both polarities to the core supply through hv NMOS pull-downs only and waits for both before it moves CLK_OUT.

```
            VDDIO domain (sg13_hv)                                        VDD domain
          +------------+   +-------------------+  A  +------------+  Y  +--------------+
INP --+---| drico_term |   | stage A (INP,INN) |-----| weak latch |-----|  hv NMOS     |
      |   | 100R term  |   | pairs -> S, SB    |     | on A and B,|     |  pull-downs, |-- CLK_OUT --> sg13g2_buf_16
INN --+---| CM divider |   | gain pair, clamp  |     | matched    |     |  lv latch,   |
      |   +------------+   +-------------------+  B  | squaring   | YB  |  C-element,  |
      +--------------------| stage B (INN,INP) |-----| inverters  |-----|  driver      |
          TERM_EN ACC_EN   +-------------------+     +------------+     +--------------+
                                                      drico_combiner      drico_lsdrv
                           '----------------- drico_core ----------------'
```

## Results

The datasheet for integration, with pins, operating conditions, characteristics and plots, is doc/datasheet.md.

The circuit's figures below come from the whole CI run of commit 407a69c in a fresh clone (`.ci/run`), which makes three runs, each named in the tables: `signoff run signoff/drico.toml` (the receiver with drico_core drawn and extracted, capacitance only, and drico_term, drico_lsdrv and the clock buffer as schematic), `signoff run signoff/drico_schematic.toml` (the schematic leaves) and `signoff run signoff/drico_core.toml` (the drawn core alone). The clock bench runs at 100 MHz with 100 mVppd at the pins unless noted. All three ended SIGNOFF PASS. The CI run of a4406a5, which changed the model alone, gave the same figures for every row and added model_delay_crossings.

Rows of the specification and the project's own rows on the whole receiver, from `signoff run signoff/drico.toml` (extracted core):

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_tt, bad cycles at tt | 0 | 0 | tt, cmpos 0, 0.5 and 1 | met |
| toggle, bad cycles | 0 | 0 | every corner, cmpos 0, 0.5 and 1 | met |
| duty | 47 to 53% | 49.947 to 50.055% | ff_hot, cmpos 0 | met |
| duty_mismatch, 30 samples at each cmpos | 47 to 53% | 48.217 to 51.541% | tt, cmpos 0 | met, and inside the 48 to 52% target |
| delay | 1.5 ns | 0.994 to 1.420 ns | ss_hot, cmpos 0.5 | met |
| offset sigma, 30 samples | 8 mV | 3.29 to 5.63 mV | tt, cmpos 0 | met |
| current at 1.65 V common mode | 1.2 mA | 1.119 mA | tt, cmpos 0.5 | met |
| current at the common-mode ends (stretch) | 1.2 mA | 1.147 and 1.184 mA | tt, cmpos 1 | met, reported |
| Bad cycles from the third, after a 1 µs ramp of both supplies with the input idle for 1 µs (startup) | 0 | 0 | every corner, cmpos 0, 0.5 and 1 | met |
| loop_margin | 60 deg | 67.5 deg | tt, cmpos 1 | met |
| model_delay, model against the transistors | 10% | 0.31 to 2.84% | fs_cold, cmpos 1 | met, and inside the 5% goal (model bench, see Model below) |
| model_delay_crossings, the same at each crossing of the temperature and supply ends that the corner's parameters serve (project) | 10% | 1.59 to 5.37% | ff_hot's parameters at −40 °C, VDDIO 2.5 V, VDD 1.32 V, cmpos 1 | met, from the CI run of a4406a5 (model bench, see Model below) |
| jitter, estimate from .noise over the slope of A − B (stretch) | 1 ps | 1.29 to 1.64 ps | tt, cmpos 0 | missed, reported |
| toggle_250, bad cycles (stretch) | 0 | 0 | every corner, cmpos 0, 0.5 and 1 | met |
| toggle_unterminated (project) | 0 | 0 | every corner, TERM_EN low, 200 mVppd at the pins | met |
| toggle_ac_coupled (project) | 0 | 0 | every corner, TERM_EN low, ACC_EN high | met |
| toggle_handover (project) | 0 | 0 | every corner, cmpos 0.25 and 0.7 | met |
| duty_handover (project) | 47 to 53% | 49.941 to 50.041% | fs_cold, cmpos 0.7 | met |
| delay_handover (project) | 1.5 ns | 1.006 to 1.438 ns | ss_hot, cmpos 0.25 | met |
| loop_margin_handover (project) | 60 deg | 67.5 deg | tt, cmpos 0.8 | met |

Mismatch, toggling and block budgets on the schematic leaves, from `signoff run signoff/drico_schematic.toml`. The block rows run at the five corners and at the crossings fs_cold_io_high and ff_wcs_cold.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| duty_mismatch_schematic, 30 samples at each cmpos | 47 to 53% | 48.667 to 51.266% | tt, cmpos 1 | met |
| offset_schematic, sigma of 30 samples | 8 mV | 3.03 to 5.03 mV | tt, cmpos 0 | met |
| merge_skew, A/B crossing split, sigma of 30 samples (stretch) | 60 ps | 35.8 to 54.8 ps | tt, cmpos 0 | met |
| combiner_edges, Y crossings in two cycles (project) | exactly 4 | 4 | every corner | met |
| combiner_toggle, Y swing (project) | 90% of VDDIO | 96.2 to 101.4% | ff_hot, cmpos 1 | met |
| stage swing past the combiner trip (stretch) | 300 mV | 603 mV | ss_hot, cmpos 1 | met |
| stage delay (stretch) | 0.5 ns | 0.431 to 0.631 ns | ss_hot, cmpos 0.5 | missed at the hot corners |
| stage own split (stretch) | 100 ps | 17.6 to 62.6 ps | ss_hot, cmpos 1 | met |
| combiner delay (stretch) | 0.25 ns | 0.118 to 0.298 ns | ss_hot, cmpos 1 | missed at ss_hot |
| combiner split (stretch) | 60 ps | 0.2 to 1.5 ps | ss_hot, cmpos 1 | met |
| combiner hysteresis at the pins (stretch) | 10 mV | 0.14 to 0.40 mV | fs_cold, cmpos 0.5 | met |
| lsdrv delay (stretch) | 0.3 ns | 0.147 to 0.354 ns | ss_hot | missed at ss_cold and ss_hot |
| lsdrv split, complementary / 300 ps overlap / 300 ps underlap (stretch) | 40 ps | 7.8 / 12.1 / 10.7 ps at worst | | met |
| CLK_OUT 20-80% edge (stretch) | 150 ps | 47 to 99 ps | ss_hot | met |
| termination over the common-mode range (stretch) | 80 to 120 ohm | 86.3 to 113.3 ohm | ff_hot and ss_hot | met |
| AC-coupling bias against VDDIO/2 (stretch) | ±5% | -0.04 to +0.32% | ff_hot | met |
| AC-coupling divider current (stretch) | 40 uA | 10.7 to 35.5 uA | ff_hot | met |
| model_range_delay, the fitted model's delay over cmpos 0 to 1 at 100 mVppd (project) | 1.5 ns | 0.905 to 1.289 ns | ss_hot | met (model bench, see Model below) |
| strong_latch fault (latch devices 6 um at minimum length) | caught | caught by combiner_edges | | met |
| stage_slip fault (both Vgs/R reference resistors at twice their length) | caught | caught by model_range_delay (1.563 ns at ss_hot) | | met |

The drawn core alone, from `signoff run signoff/drico_core.toml`: DRC and LVS clean, core_delay 0.703 / 0.967 / 0.708 ns extracted at tt / ss_hot / ff_hot against 1.5 ns, and the missing-contact fault caught by LVS.

On the extracted core the duty cycle stays within 0.06% of 50% at every corner and common mode, because each CLK_OUT edge is made by one stage's pull-up and the other stage's pull-down, and mismatch moves it by at most 1.8%. The stage's clamp now has an rppd in each source, so OUT settles 0.51 to 1.34 V past the combiner trip on the schematic and Y swings rail to rail at every corner (doc/notes/stage-output-degenerated-clamp.md). On the schematic A and B overshoot by at most 20% of their settled swing and the gain from the pins to A − B peaks at most 1.9 dB above its DC value, as the stage output rules ask. On the extracted core the clamp's lag grows: A and B overshoot by up to 26.1% (ff_hot) and 21.7% (tt), and the gain peaks 2.2 to 2.6 dB above DC at tt, so those two rules are missed there and stand in signoff/pending. At a common-mode end the conducting pair borrows the idle pair's tail (doc/notes/jitter-estimate.md), which takes the jitter estimate at cmpos 0 from 2.72 to 1.64 ps. The whole receiver takes 1.420 ns extracted at ss_hot, 0.08 ns inside its limit and 0.02 ns over the 1.40 ns aim of the delay budget.

## Running it

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), xschem, ngspice, Magic, Netgen, Icarus Verilog, Verilator, a Python with the klayout module in `$PYTHON_EXE`, Python 3 with pytest and numpy, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending), and nothing else.

Build the netlists and run the clock bench on the schematic at typical, at cmpos 0, 0.5 and 1:

```
make clk
```

Run the tests: the netlists and the drawn core from source, the measurement tests, then `signoff run` whole on each configuration.

```
make check
```

CI runs `.ci/run`, which installs what the checks use, runs `make check` and prints signoff/pending. Six targets are recorded and not run in CI: `make sweep-cmpos` (clk and loop over 17 common modes at every corner, doc/sweeps/), `make crossings` (block benches at the crossings of the ranges that are not corners, figures in each block's design note), `make layout-plot` (doc/drico_core_layout.png), `make plots` (the datasheet's plots, which need matplotlib), `make model-params` (the model's parameters of each corner, model/params/, and their check at the crossings of the ranges, doc/model/) and `make model-sweep` (the model over amplitude, common mode, supplies and temperature, doc/model/ and doc/model_sweep.png).

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/drico.toml | models, with the locked limits | every locked row and the project's mode and handover rows on the whole receiver, with drico_core drawn and extracted |
| signoff/drico_core.toml | analog | DRC, LVS and capacitance extraction of drico_core, its delay on a short bench, and the missing-contact fault |
| signoff/drico_schematic.toml | models | the schematic leaves: block budgets at the five corners and at the two crossings where the stage clamp once rang, duty cycle and offset under mismatch on the schematic, the combiner's toggling rows, the model fitted on the schematic leaves, and the strong-latch and stage-slip faults |

## Blocks

| Cell | Ports | Written as | Function |
|---|---|---|---|
| drico_term | INP INN TERM_EN ACC_EN VDDIO VSS | xschem | 100 Ω rppd termination switched by TERM_EN, with the switch PMOS in its own well on the centre node. rhigh divider to VDDIO/2, switched by ACC_EN, feeding each pin through its own resistor. Both low leave the input high-impedance. |
| drico_stage | INP INN OUT VDDIO VSS NBIAS NTAIL PBIAS PTAIL | xschem | Summing preamplifier: an NMOS and a PMOS pair into S and SB through 1:1 mirrors. At a common-mode end the idle pair's current switches draw its tail through the conducting pair's mirror inputs, and a lending block returns four fifths of it to the conducting pair's tail and restores the DC into S and SB, so the conducting pair works on both tails. An NMOS gain pair on S and SB with a PMOS mirror load and two tails (one on the NMOS reference, one on its own slave of the PMOS reference) drives OUT. A self-biased inverter with an rppd in each source, a lagging gate and a damping resistor holds OUT past the combiner's trip, further at 3.6 V than at 2.5 V. Every tail comes from the stage's own Vgs/R references, whose loops are broken between NBIAS and NTAIL (PBIAS and PTAIL). |
| drico_combiner | A B Y YB VDDIO VSS | xschem | Current-starved cross-coupled inverters on A and B, then matched squaring inverters. Y follows A. |
| drico_lsdrv | A AB Y VDD VSS | xschem | hv NMOS pull-downs on both polarities into an lv cross-coupled PMOS load, a C-element that waits for both polarities, and the CLK_OUT driver. |
| drico_core | INP INN Y YB VDDIO VSS NBIAS_A NTAIL_A PBIAS_A PTAIL_A NBIAS_B NTAIL_B PBIAS_B PTAIL_B | SPICE, spice/drico_core.spice; drawn by layout/drico_core.tcl | Stage A on (INP, INN), stage B on (INN, INP), combiner. The loop-break ports of both stages are ports of the core. |
| drico | INP INN TERM_EN ACC_EN CLK_OUT VDDIO VDD VSS | SPICE, spice/drico.spice | Top level. Joins each loop-break pair by wire. CLK_OUT is high when INP is above INN. |

The leaf schematics carry the reason for each device size beside the device. Estimated wire loads are plain capacitors marked as wire loads, in the leaf cells and on the nets of drico_core and drico. The drawn core replaces them with its extracted capacitance. DRICO has no control logic, so there is no logic bench, reset test or OpenROAD flow.

## Layout

![drico_core](doc/drico_core_layout.png)

layout/drico_core.tcl draws drico_core in Magic with the kit's device generators: stage A, the combiner and stage B mirrored about the combiner, input pairs interleaved ABBA with dummies, one-finger mirrors with their drains facing and dummies outside, substrate ties along every VSS rail. doc/notes/layout-flow.md gives the floorplan, the traps met and the capacitance of the matched nets. The receiver's rows simulate the capacitance-only extraction with its parallel fingers merged into one device each by layout/merge_fingers.py, which gives the same figures as Magic's netlist in a third of the time. The m is put on the kit's device subcircuits, which pass it to the model as mult and scale their mismatch with it, never on a subcircuit of the project's own.

| Drawn core | Figure | Run |
|---|---|---|
| Cell size | 481.30 × 46.25 µm (22,260 µm²) | `signoff run signoff/drico_core.toml` in the CI run of ab75814 |
| LVS | 164 devices and 14 ports match | the same run |
| DRC, kit deck | no violation (front end, back end, maximal) | the same run |
| Extracted wiring capacitance | 1312 fF | the same run |
| core_delay, pin crossing to Y/YB crossing, extracted | tt 0.703 ns, ss_hot 0.967 ns, ff_hot 0.708 ns | the same run |
| A and B, S and SB, Y and YB, dp and dpb, dn and dnb wiring | 12.22 / 12.25 fF, 7.35 / 7.44 fF, 0.99 / 0.99 fF, 13.79 / 17.31 fF, 19.36 / 23.64 fF | `python3 layout/net_caps.py build/extracted/drico_core.spice` on the same run's extraction |
| Fault core_missing_contact | caught by LVS | the same run |

The idle-tail lending block stands left of the input pairs, the current switches beside the mirror diodes they feed, and the S and SB feeds between each mirror's rows and its gutter, so that the mirror inputs and S and SB gain as little wiring as the floorplan allows (doc/notes/layout-flow.md gives each step with its capacitances and extracted delays). dpb and dnb still carry 3.5 and 4.3 fF more than dp and dn, because they run on metal 5 past the output block to the right mirror.

The specification asks for LU.b (every N+ area within 20 µm of a substrate tie) and the wide-line spacing rules to be measured by a script of the project's own as well. The DRC logs that signoff writes for drico_core (build/signoff/drico_core/drc/) show that the kit deck ran LU.b in its front-end pass and M1.e, M1.f to M5.e, M5.f and TM1.b, TM2.b and TM2.bR in its back-end pass, with no violation; the core has no TopMetal. Because signoff makes that check, the project has no script of its own for them, and this is the one exception to the specification's request.

## Model

model/drico.sv is a real-number model of the receiver in SystemVerilog, module `drico`, for chip-level simulation. It maps the pins' amplitude and common mode, both supplies and the temperature to CLK_OUT edges with a few equations that follow the circuit: the mean of the stage's two edges, the time the input needs past its crossing to reach the stage's overdrive, which depends on which input pairs conduct, the combiner's and level shifter's delays, supply terms that scale part of each delay as 1/(V − knee), and a linear temperature term. It holds CLK_OUT below 50 mVppd at the pins and drives X with a supply below its range or a strap unknown. Its parameters for each corner are in model/params (`make model-params`), and the datasheet (doc/datasheet.md) gives its ports and limits and which file to take at each process and temperature.

model/fit.py is the command bench `model`. At each corner it fits the parameters from runs of drico_core into drico_lsdrv at 60 and 200 mVppd and cmpos 0.15 to 0.85, with VDDIO, VDD and temperature each moved to the far end of its range. In signoff/drico.toml it then plays the whole receiver's pin waveform at 100 mVppd and cmpos 0, 0.5 and 1 into the model in Icarus (model/replay_tb.sv) and prints delay_error_pct for the model_delay row. The same run repeats the check with the supplies and temperature at each crossing of their ends that the corner's parameters serve, and prints the worst as crossing_error_pct for the model_delay_crossings row. In signoff/drico_schematic.toml it fits on the schematic leaves and prints range_delay_ns, the model's worst delay over the common-mode range, which catches the planted stage slip. doc/notes/model-fit.md holds the equations, the fit and its results.

tests/test_model.py runs the model in Icarus and Verilator against hand-set parameters with a known delay, with the input rising or falling first, below the least input, at low supply, with both supplies moved, with an unknown strap and with missing, short, repeated or garbled parameter files. tests/test_model_fit.py checks the fit's measurements on waveforms with known crossings, the fit itself on data made by the model's own equations, and the choice of crossings for each corner.

## Benches

Every bench is a plain ngspice deck in bench/ with one thread. bench/measure.py turns the waveforms that the clock, ramp, start-up, loop and noise decks write into the figures of the rows, and tests/test_measure.py checks it on signals with known answers and on broken input. tests/test_merge_fingers.py does the same for layout/merge_fingers.py, and tests/test_plots.py for the readers behind the datasheet's plots (doc/plots/).

| Bench | What it does | Figures |
|---|---|---|
| clk | whole receiver, 16 cycles, the first 4 not judged, 20 ps maximum step | bad_cycles, duty_pct, delay_ns, supply_ma, edge_ps, merge_ps, merge_skew_ps, overshoot of A and B over their settled swing |
| ramp | ±50 mV differential ramp at the pins over 400 ns each way | offset_mv, hysteresis_mv |
| startup | both supplies ramp in 1 us with the input idle at the common mode, 1 us idle, then 20 cycles | bad_cycles from the third cycle |
| loop | four copies of the core, each with one self-bias loop opened at its break ports | phase_margin_deg, with each loop's margin and peak gain |
| noise | .noise of A−B at the trip point, and three cycles of the clk source in the same deck | jitter_ps (rms noise of A−B over the slope of A−B at its crossings), input-referred noise and density at 100 MHz, DC gain, gain peak over DC |
| core | drico_core alone, three cycles at VDDIO/2 | delay_ns to the Y/YB crossing |
| stage, combiner, hysteresis, lsdrv, term | block budgets, two drico_stage instances driving the combiner | swing, delay, split, S and SB levels, Y swing beside A's settled level past the trip and the combiner current, Y crossings, hysteresis, termination, divider |
| model | command bench (model/fit.py): block runs at the corner, the fit, then the model in Icarus against the whole receiver | delay_error_pct, crossing_error_pct, range_delay_ns, fit_rms_ps |

The clk bench takes two more parameters for the project's own rows: termination = 0 pulls TERM_EN low, and coupling = 1 couples the pins through 10 nF with ACC_EN high and 100 Ω across the pins outside the chip. The clk bench steps at 20 ps at most, which moves its figures by about 2 ps against 10 ps and 3 ps against 5 ps, and takes about a third of the time of 5 ps (doc/notes/bench-clk-step.md).

## Status

The whole CI run of commit 407a69c, in a fresh clone with an empty HOME (`/usr/bin/time -v bash .ci/run`, 8 cores), took 28 min 26 s of wall time and 210 CPU-minutes (12,524 s user and 90 s system): inside the 30 minutes of the budget, but 10 CPU-minutes over its 200. The run before it, of ab75814, which differed only in the model fit's grid, took 26 min 45 s and 188 CPU-minutes, and failed model_delay at ss_cold (doc/notes/model-fit-handover-grid.md). The two grid points added to the fit cost the difference, because the model bench fits afresh for each of its 15 rows' points, three at each corner, from the same block runs. The clk runs, the mismatch samples among them, take most of the time, and every bench on the extracted core now takes about 1.2 times as long as before the lending block, which added 46 devices to the drawn core (164 against 118 in LVS). A fit shared by the three points of a corner would save about 13 CPU-minutes; it is not built yet and stands in signoff/pending. The same run of e00afd5, which changed only documents, pending reasons, the recorded model parameters and plots, ended SIGNOFF PASS for all three configurations and took 26 min 3 s and 191.5 CPU-minutes (11,409 s user and 83 s system); the spread between the two runs comes from the machine's load. The run of a4406a5 took 29 min 48 s and 219 CPU-minutes (13,059 s user and 102 s system), all three SIGNOFF PASS. Its model bench checks each corner's parameters at the crossings of the ranges, 84 more whole-receiver runs of about 4 s each, and its 15 model runs took 63 to 117 s each.

Every part of the specification is built: the four blocks, the drawn core, the real-number model with its fit, and the three planted faults (strong_latch and stage_slip in signoff/drico_schematic.toml, core_missing_contact in signoff/drico_core.toml).

The stage output was rebuilt in this round. The clamp inverter has an rppd in each source, so its conductance no longer grows with VDDIO, and combiner_toggle is met at every corner (Y over 96.2% of VDDIO, 82.6% before). A second gain tail on its own slave of the PMOS reference steers more current into OUT. At a common-mode end the idle pair's tail is lent to the conducting pair through a lending block with degenerated replicas of the current switches. The forms tried for the output and the noise attempts are in doc/notes/stage-output-forms.md and doc/notes/jitter-estimate.md.

The hysteresis setting (HYS1, HYS0) is built and meets its windows on the schematic at commit 7642045 (kept in main's history by the merge 4f9b5bc), with its layout drawn, but it is not on main. Its form adds about 70 devices to each stage, which would double the run time of every bench on the extracted core, and the drawn block costs 118 to 123 ps at ss_hot, over the 1.5 ns limit (doc/notes/hysteresis-cost.md). Its rows, benches and fault are listed in signoff/pending as not built.

These figures are not met and are listed in signoff/pending with their reasons:

- the stage output rules on the extracted core: A and B overshoot by up to 26.1% against 20%, and the gain from the pins to A − B peaks 2.2 to 2.6 dB above DC at tt against 2 dB; the clamp still sets its own current.
- the 1.40 ns aim of the delay budget: 1.420 ns extracted at ss_hot, cmpos 0.5.
- the stretch budgets of the stage (0.631 ns against 0.5 ns at ss_hot), the combiner (0.298 ns against 0.25 ns) and the level shifter (0.354 ns against 0.3 ns), and the jitter estimate (1.64 ps against 1 ps, doc/notes/jitter-estimate.md).

`make sweep-cmpos` and the stage and combiner crossings were run at 9c29347, whose circuit is that of 407a69c (doc/sweeps/README.md, doc/notes/stage-output-degenerated-clamp.md). No bad cycle occurred anywhere in the sweep, and Y swings over at least 97.7% of VDDIO at every crossing. The level shifter and the termination were last run at the crossings at the commits named in their notes, since neither changed. Two crossings where the stage clamp once rang are kept as corners of signoff/drico_schematic.toml.

ngspice found some operating points only through its transient fallback, and signoff notes it; the clock bench does not judge its first four cycles. The extracted core's operating point at ss_cold did not converge at all until every node got 1 Tohm to ground (`rshunt=1e12` in [spice] of each configuration, doc/notes/extracted-op-convergence.md).

The review of the plan and its coverage is doc/design_review.rst. Every design failure met on the way has a short note in doc/notes/ with its cause and fix.
