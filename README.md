# DRICO

DRICO is a duty-restored differential reference-clock receiver on IHP SG13G2. It takes a low-swing differential clock on the 2.5 to 3.6 V I/O supply (VDDIO) and delivers a 1.2 V core clock whose duty cycle stays within 50 ± 3% over process, supply, temperature, input common mode and mismatch.

A rail-to-rail receiver usually makes its rising edge with one device type and its falling edge with the other, so its duty cycle moves with every corner. DRICO uses two identical complementary self-biased stages, the second with its inputs swapped, so every output edge is made once by each stage. A weak cross-coupled inverter pair merges the two stage outputs where they cross, before squaring. The level shifter then carries both polarities to the core supply through hv NMOS pull-downs only and waits for both before it moves CLK_OUT.

```
            VDDIO domain (sg13_hv)                                  VDD domain
          +-----------+   +---------+  A  +------------+  Y  +--------------+
INP --+---| drico_term|   | stage A |-----| weak latch |-----|  hv NMOS     |
      |   | 100R term |   | INP,INN |     | on A and B,|     |  shifters,   |-- CLK_OUT --> sg13g2_buf_16
INN --+---| CM divider|   +---------+     | matched    |     |  lv merge,   |
      |   +-----------+   +---------+  B  | squaring   | YB  |  lv driver   |
      +-------------------| stage B |-----| inverters  |-----|              |
          TERM_EN ACC_EN  | INN,INP |     +------------+     +--------------+
                          +---------+      drico_combiner      drico_lsdrv
          '------------ drico_core ----------------'
```

## Results

Every figure below comes from the CI run of commit 6dd5f5b on 2026-12-25 (`bash .ci/run` in a fresh clone, 8 cores), which ran `signoff run signoff/drico.toml` whole. Every figure is from the schematic, with estimated wire loads. Nothing is drawn or extracted yet, so the rows that the specification holds on the extracted core are shown on the schematic only. The clock bench runs at 100 MHz with 100 mVppd at the pins unless noted.

| Row | Limit | Worst figure (schematic) | Where | Status |
|---|---|---|---|---|
| function_tt, bad cycles at tt | 0 | 0 | tt, cmpos 0, 0.5 and 1 | met |
| toggle, bad cycles | 0 | 0 | every corner, cmpos 0, 0.5 and 1 | met |
| duty | 47 to 53% | 49.94 to 50.08% | worst at ff_hot, cmpos 0 | met on the schematic |
| duty_mismatch, 30 samples | 47 to 53% | 45.97 to 56.25% | tt, cmpos 1 | missed, 8 of 90 samples outside |
| delay | 1.5 ns | 1.18 to 2.16 ns | worst at ss_hot, cmpos 0 | missed at 11 of 15 points |
| offset sigma, 30 samples | 8 mV | 4.66 mV | tt, cmpos 1 | met |
| current at 1.65 V common mode | 1.2 mA | 0.871 mA | tt, cmpos 0.5 | met |
| current at the common-mode ends (stretch) | 1.2 mA | 0.52 to 0.59 mA | tt, cmpos 0 and 1 | reported |
| startup, bad cycles from the third | 0 | 0 | every corner, cmpos 0, 0.5 and 1 | met |
| loop_margin | 60 deg | 69.4 deg | tt, cmpos 1 | met |
| model_delay | 10% | none | | model not built |
| jitter, estimate from .noise (stretch) | 1 ps | 0.161 ps | tt, cmpos 0.5 | met |
| toggle_250, bad cycles (stretch) | 0 | 0 to 20 | 20 at ss_hot, cmpos 0 and 1, where the delay passes half the period | missed at 2 of 15 points |
| toggle_unterminated (project) | 0 | 0 | every corner, TERM_EN low, 200 mVppd at the pins | met |
| toggle_ac_coupled (project) | 0 | 0 | every corner, TERM_EN low, ACC_EN high | met |
| toggle_handover (project) | 0 | 0 | every corner, cmpos 0.1 and 0.85 | met |
| duty_handover (project) | 47 to 53% | 49.96 to 50.07% | ss_cold, cmpos 0.85 | met |
| delay_handover (project) | 1.5 ns | 1.46 to 2.15 ns | ss_hot, cmpos 0.1 | missed at 8 of 10 points |
| loop_margin_handover (project) | 60 deg | 68.7 deg | tt, cmpos 0.85 | met |

Block budgets from the same run, as stretch rows at every corner:

| Block figure | Budget | Range over the corners | Status |
|---|---|---|---|
| stage swing past the combiner threshold | 300 mV | 1020 to 1623 mV | met |
| stage delay | 0.75 ns | 0.73 to 1.57 ns | missed |
| stage own split | 100 ps | 7 to 139 ps | missed at fs_cold and ff_hot |
| combiner delay | 0.2 ns | 0.13 to 0.29 ns | missed at ss_cold, ss_hot and fs_cold |
| combiner split | 60 ps | 0.8 to 2 ps | met |
| combiner hysteresis, referred to the pins through a stage model | 10 mV | 3.6 to 6.9 mV | met |
| lsdrv delay | 0.3 ns | 0.17 to 0.35 ns | missed at ss_cold and ss_hot |
| lsdrv split, complementary / 300 ps overlap / 300 ps underlap | 40 ps | 7 / 10.5 / 10.7 ps at worst | met |
| CLK_OUT 20-80% edge | 150 ps | 55 to 99 ps | met |
| termination over the common-mode range | 80 to 120 ohm | 86.3 to 113.3 ohm | met |
| AC-coupling bias against VDDIO/2 | ±5% | -0.04 to +0.32% | met |
| AC-coupling divider current | 40 uA | 10.7 to 35.5 uA | met |

The duty cycle stays within 0.1% of 50% at every corner and common mode because each CLK_OUT edge is made by one stage's pull-up and the other stage's pull-down. The receiver is still too slow, and its slow, partly steered stages turn mismatch into duty error. Both are listed in signoff/pending with their figures and described in doc/notes/stage-delay.md and doc/notes/stage-duty-mismatch.md.

## Running it

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), xschem, ngspice, Python 3 with pytest, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending).

Build the netlists and run the clock bench at typical, at cmpos 0, 0.5 and 1:

```
make clk
```

Run the tests: the netlists from source, the measurement tests, then `signoff run signoff/drico.toml` whole.

```
make check
```

CI runs `.ci/run`, which installs what the checks use and runs `make check`. `make sweep-cmpos` runs the clock and loop benches over a fine common-mode grid at every corner and writes the results to doc/sweeps/. It is recorded, not run in CI.

## Blocks

| Cell | Ports | Written as | Function |
|---|---|---|---|
| drico_term | INP INN TERM_EN ACC_EN VDDIO VSS | xschem | 100 Ω rppd termination switched by TERM_EN, with the switch PMOS in its own well on the centre node. rhigh divider to VDDIO/2, switched by ACC_EN, feeding each pin through its own resistor. Both low leave the input high-impedance. |
| drico_stage | INP INN OUT VDDIO VSS NBIAS NTAIL PBIAS PTAIL | xschem | Complementary stage. Both input pairs sum into rail-referenced mirrors on one output. Each tail is set by its own Vgs/R reference. Each reference loop is broken between NBIAS and NTAIL (PBIAS and PTAIL), and drico_core joins them. |
| drico_combiner | A B Y YB VDDIO VSS | xschem | Current-starved cross-coupled inverters on A and B, then matched squaring inverters. Y follows A. |
| drico_lsdrv | A AB Y VDD VSS | xschem | hv NMOS pull-downs on both polarities into an lv cross-coupled PMOS load, a C-element that waits for both polarities, and the CLK_OUT driver. |
| drico_core | INP INN Y YB VDDIO VSS | SPICE, spice/drico_core.spice | Stage A on (INP, INN), stage B on (INN, INP), combiner. |
| drico | INP INN TERM_EN ACC_EN CLK_OUT VDDIO VDD VSS | SPICE, spice/drico.spice | Top level. CLK_OUT is high when INP is above INN. |

The leaf schematics carry the reason for each device size beside the device. Estimated wire loads are plain capacitors marked as wire loads, in the leaf cells and on the inter-block nets of drico_core and drico.

## Benches

Every bench is a plain ngspice deck in bench/ with one thread. bench/measure.py turns the waveforms that the clock, ramp, start-up, loop and noise decks write into the figures of the rows, and tests/test_measure.py checks it on signals with known answers and on broken input.

| Bench | What it does | Figures |
|---|---|---|
| clk | whole receiver, 24 cycles, the first 4 not judged, 5 ps maximum step | bad_cycles, duty_pct, delay_ns, supply_ma, edge_ps, merge_ps |
| ramp | ±50 mV differential ramp at the pins over 400 ns each way | offset_mv, hysteresis_mv |
| startup | both supplies ramp in 1 us with the input idle at the common mode, 1 us idle, then 20 cycles | bad_cycles from the third cycle |
| loop | four copies of the core, each with one self-bias loop opened by voltage injection at its tail gate | phase_margin_deg, with each loop's margin and peak gain |
| noise | .noise of A−B at the trip point, referred to the pins by the low-frequency gain and divided by the 0.3 mV/ps input slope | jitter_ps (an estimate from .noise) |
| stage, combiner, lsdrv, term | block budgets, printed as stretch rows | swing, delay, split, hysteresis, termination, divider |

The clk bench takes two more parameters for the project's own rows: termination = 0 pulls TERM_EN low, and coupling = 1 couples the pins through 10 nF with ACC_EN high and 100 Ω across the pins outside the chip.

## Status

The whole CI run of commit 6dd5f5b took 17 min 58 s of wall time on 8 cores and 136.7 CPU-minutes (8,150 s user and 51 s system, from `/usr/bin/time -v bash .ci/run`), under the 150 CPU-minutes allowed. On 2 cores it would take about 70 minutes. The 90 mismatch runs of the clock bench take more than half of it. One clock run takes about 49 s of CPU at tt, over the 30 s planned for it; the ramp (4 s), loop (3 s), noise (2 s) and start-up (11 s) runs are inside their caps (one `signoff sim` run each at tt, cmpos 0.5).

In some runs of the clock and termination benches ngspice found the operating point only through its transient fallback. signoff notes this. The clock bench does not judge its first four cycles, and those runs toggled correctly.

These parts are not built yet and are listed in signoff/pending:

- the drawn and extracted drico_core and its configuration signoff/drico_core.toml of kind analog;
- the configuration of kind models that keeps drico_stage and drico_combiner as schematic leaves for the loop, mismatch and block benches and for the two circuit faults, once drico_core is the listed leaf;
- the real-number SystemVerilog model and its fitting bench;
- the three planted faults (a strong combiner latch, a stage slip that moves the model, a missing contact in the drawn core).

Each block's shortest bench was run once outside CI at the crossings that the ranges allow (sf at -40 C, fast and hot at low supply, the two opposite-supply cases for the level shifter, and passives against transistors for the termination). No block stopped working there. The figures are in the design notes of each block in doc/notes/. The review table is doc/design_review.rst.

A .noise run of one rppd resistor (w 20 um, l 3.1 um) gave 0.852 nV/rtHz, against 0.854 nV/rtHz of 4kTR for 44 ohm, so the kit's poly resistors make thermal noise and the jitter estimate includes them.
