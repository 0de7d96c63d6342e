# DRICO

DRICO is a duty-restored differential reference-clock receiver on IHP SG13G2. It takes a low-swing differential clock on the 2.5 to 3.6 V I/O supply (VDDIO) and delivers a 1.2 V core clock whose duty cycle stays within 50 ± 3% over process, supply, temperature, input common mode and mismatch.

A rail-to-rail receiver usually makes its rising edge with one device type and its falling edge with the other, so its duty cycle moves with every corner. DRICO uses two identical complementary self-biased stages, the second with its inputs swapped, so every output edge is made once by each stage. A weak cross-coupled inverter pair merges the two stage outputs where they cross, before squaring. The level shifter then carries both polarities to the core supply with hv NMOS devices only and waits for both before it moves CLK_OUT.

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

RESULTS_TABLE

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
| drico_lsdrv | A AB Y VDD VSS | xschem | hv NMOS pull-downs and source followers into an lv keeper pair, a C-element that waits for both polarities, and the CLK_OUT driver. |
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

STATUS_TEXT
