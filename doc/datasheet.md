# DRICO datasheet

DRICO receives a low-swing differential reference clock on the 2.5 to 3.6 V I/O supply (VDDIO) and delivers a 1.2 V core clock (CLK_OUT) on IHP SG13G2. Two identical complementary self-biased stages, the second with its inputs swapped, make every CLK_OUT edge together, one with its pull-up and the other with its pull-down. A weak cross-coupled inverter pair merges the two stage outputs, and a level shifter with hv NMOS pull-downs carries both polarities to VDD and moves CLK_OUT only when both have switched. The duty cycle therefore stays within 0.06% of 50% over process, supply, temperature and common mode, and within 1.8% under mismatch, both on the extracted core (1.4% under mismatch on the schematic; see Electrical characteristics). The input side is built from sg13_hv devices and the core side from sg13_lv devices. There is no trim and no control logic.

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

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| INP, INN | in | VDDIO | Differential clock input. CLK_OUT is high while INP is above INN |
| TERM_EN | in, static strap | VDDIO | High connects the on-chip 100 Ω differential termination (rppd with an hv transmission gate) |
| ACC_EN | in, static strap | VDDIO | High biases both pins to VDDIO/2 from an rhigh divider through 20 kΩ per pin, for AC coupling |
| CLK_OUT | out | VDD | Core clock, sized to drive one sg13g2_buf_16 |
| VDDIO | supply | | I/O supply, 2.5 to 3.6 V |
| VDD | supply | | Core supply, 1.08 to 1.32 V |
| VSS | ground | | Common ground of both domains |

The straps are tied to VDDIO or VSS and must not toggle in operation. With both straps low the pins are high-impedance, and their capacitance and leakage in that state are given in doc/notes/term-design.md.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDIO | 2.5 | 3.3 | 3.6 | V |
| VDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | −40 | 27 | 105 | °C |
| Input common mode | 0.3 | | VDDIO − 0.3 | V |
| Clock frequency | | 100 | | MHz |
| Input amplitude at the source, behind 50 Ω per side | | 200 | | mVppd |
| Input amplitude at the pins, terminated | | 100 | | mVppd |
| Input edges, 20 to 80% | | 200 | | ps |
| Load on CLK_OUT | | one sg13g2_buf_16 driving 200 fF | | |

The rows are judged at five corners. The common mode is set by cmpos, with vcm = 0.3 V + cmpos × (VDDIO − 0.6 V), so cmpos 0 is 0.3 V and cmpos 1 is 0.3 V below VDDIO.

| Corner | Process | VDDIO (V) | VDD (V) | Temperature (°C) | R and C |
|---|---|---|---|---|---|
| tt | tt | 3.3 | 1.2 | 27 | typical |
| ss_cold | ss | 2.5 | 1.08 | −40 | wcs |
| ss_hot | ss | 2.5 | 1.08 | 105 | wcs |
| ff_hot | ff | 3.6 | 1.32 | 105 | bcs |
| fs_cold | fs | 2.5 | 1.08 | −40 | typical |

## Electrical characteristics

Every figure below comes from the whole CI run of commit 407a69c in a clean clone by `.ci/run`, which runs `signoff run signoff/drico.toml`, `signoff run signoff/drico_schematic.toml` and `signoff run signoff/drico_core.toml`. The Run column names the configuration. In signoff/drico.toml the core (both stages and the combiner) is drawn and extracted with capacitance only, while drico_term, drico_lsdrv and the clock buffer are schematic. Those rows are marked "extracted core", although signoff prints "met on the schematic" for them. The clock bench runs at 100 MHz with 100 mVppd at the terminated pins unless noted, and judges 12 cycles after 4 settling cycles. Delay is taken from the pin differential crossing to CLK_OUT at VDD/2, worse edge, and the duty cycle is that of the cycle farthest from 50%.

| Parameter | Limit | Figure | Worst at | Netlist | Run |
|---|---|---|---|---|---|
| Bad cycles at tt (function_tt) | 0 | 0 | tt, cmpos 0, 0.5 and 1 | extracted core | drico |
| Bad cycles at every corner (toggle) | 0 | 0 | every corner, cmpos 0, 0.5 and 1 | extracted core | drico |
| Duty cycle (duty) | 47 to 53% | 49.947 to 50.055% | ff_hot, cmpos 0 | extracted core | drico |
| Delay (delay) | at most 1.5 ns | 0.994 to 1.420 ns | ss_hot, cmpos 0.5 | extracted core | drico |
| Supply current, VDDIO and VDD, 1.65 V common mode (current) | at most 1.2 mA | 1.119 mA | tt, cmpos 0.5 | extracted core | drico |
| Supply current at the common-mode ends (current_range, stretch) | at most 1.2 mA | 1.147 and 1.184 mA | tt, cmpos 1 | extracted core | drico |
| Bad cycles from the third, after a 1 µs ramp of both supplies with the input idle for 1 µs (startup) | 0 | 0 | every corner, cmpos 0, 0.5 and 1 | extracted core | drico |
| Self-bias loop phase margin (loop_margin) | at least 60° | 67.5 to 70.8° | tt, cmpos 1 | extracted core | drico |
| Bad cycles at 250 MHz (toggle_250, stretch) | 0 | 0 | every corner, cmpos 0, 0.5 and 1 | extracted core | drico |
| Additive jitter, estimate from .noise (jitter, stretch) | at most 1 ps rms | 1.29 to 1.64 ps | tt, cmpos 0 | extracted core | drico |
| Bad cycles at the pair handover (toggle_handover) | 0 | 0 | every corner, cmpos 0.25 and 0.7 | extracted core | drico |
| Duty cycle at the handover (duty_handover) | 47 to 53% | 49.941 to 50.041% | fs_cold, cmpos 0.7 | extracted core | drico |
| Delay at the handover (delay_handover) | at most 1.5 ns | 1.006 to 1.438 ns | ss_hot, cmpos 0.25 | extracted core | drico |
| Loop phase margin at the handover (loop_margin_handover) | at least 60° | 67.5 to 70.6° | tt, cmpos 0.8 | extracted core | drico |
| Model delay against the transistors (model_delay) | at most 10% | 0.31 to 2.84% | fs_cold, cmpos 1 | model against extracted core | drico, see Model |
| Model delay at the crossings of the temperature and supply ends (model_delay_crossings) | at most 10% | 1.59 to 5.37% | ff_hot's parameters at −40 °C, VDDIO 2.5 V, VDD 1.32 V, cmpos 1 | model against extracted core | drico at a4406a5, see Model |
| CLK_OUT 20 to 80% edge (clock_edge, stretch) | at most 150 ps | 47 to 99 ps | ss_hot | schematic | drico_schematic |
| Core delay, pin crossing to Y/YB crossing (core_delay) | at most 1.5 ns | 0.703 / 0.967 / 0.708 ns at tt / ss_hot / ff_hot | ss_hot | extracted core | drico_core |

With the clock already running while the supplies ramp quickly, CLK_OUT is wrong for the first cycles after the ramp, until the self-bias references settle; the startup row does not cover that case.

The handover rows sit where the NMOS input pair turns on (cmpos 0.25) and the PMOS pair turns off (cmpos 0.7). With the idle-tail lending block the delay is now highest inside the handover, 20 to 40 ps above the common-mode ends (doc/sweeps/README.md). The slowest corner is ss_hot. The drawn core adds about 0.18 ns there against the schematic, most of it on the mirror inputs and S and SB (doc/notes/layout-flow.md).

![Delay and duty cycle against input common mode](delay_duty_vs_cm.png)

*Delay (worse edge) and duty cycle against input common mode at the five corners, on the schematic leaves with no mismatch. From the recorded `make sweep-cmpos JOBS=3` run at commit 9c29347, with the clock bench at its 20 ps step (doc/sweeps). Drawn by `make plots` (doc/plots/delay_duty_vs_cm.py).*

![CLK_OUT, pins and stage outputs at ss_hot](clk_out_waveform.png)

*Pins, stage outputs A and B, and CLK_OUT over the last 2.5 cycles at ss_hot, cmpos 1 (2.2 V common mode), on the receiver with the extracted core. From `signoff sim signoff/drico.toml clk --corner ss_hot --at cmpos=1 --at fclk_mhz=100 --at termination=1 --at coupling=0 --samples 0` at a6bec4d, whose circuit is that of 407a69c, run by `make plots` into build/plots. The run reads 1.417 ns delay, 50.013% duty, a 101 ps CLK_OUT edge and 19.0% overshoot of A and B over their settled swing. A and B settle about 0.5 V on either side of the combiner trip, where the degenerated clamp holds them.*

## Input modes

| Mode | TERM_EN | ACC_EN | Use | Rows that show it |
|---|---|---|---|---|
| Terminated, DC-coupled | high | low | Source common mode 0.3 V to VDDIO − 0.3 V | every row of the table above |
| Unterminated, DC-coupled | low | low | Termination off chip, or none. The pins are high-impedance, and the bench drives them with the full 200 mVppd | toggle_unterminated: 0 bad cycles at every corner, cmpos 0, 0.5 and 1 (drico, extracted core) |
| AC-coupled | low | high | 10 nF per pin, 100 Ω across the pins off chip. The pins are biased to VDDIO/2 | toggle_ac_coupled: 0 bad cycles at every corner, cmpos 0.5 (drico, extracted core) |

In the unterminated and AC-coupled modes only toggling is judged, so delay and duty cycle are not characterized there. No row covers both straps high. The termination and the bias divider have their own rows on the schematic (drico_schematic), at the five corners and at two crossings (fs_cold_io_high, ff_wcs_cold):

| Parameter | Limit | Figure | Worst at |
|---|---|---|---|
| Differential termination over the common-mode range (stretch) | 80 to 120 Ω | 86.3 to 113.3 Ω | ff_hot (low), ss_hot (high) |
| AC-coupling bias against VDDIO/2, worse pin (stretch) | ±5% | −0.04 to +0.32% | ff_hot |
| AC-coupling divider current (stretch) | at most 40 µA | 10.7 to 35.5 µA | ff_hot |

With 10 nF per pin the bias settles within about 8 ms of ACC_EN or power-up (doc/notes/term-design.md). The AC-coupled bench starts from its operating point, with the pins already at the bias, so it does not show that settling.

## Supply current

The current limit of 1.2 mA applies at tt with 1.65 V common mode, where the receiver on the extracted core draws 1.119 mA. At tt the current rises toward the top of the common-mode range and reaches 1.184 mA at cmpos 1 (current_range, a stretch row). The VDD part is tens of µA, and the rest is drawn from VDDIO. At ff_hot (3.6 V, 1.32 V) the sweep reads 1.23 to 1.35 mA, and at the 2.5 V corners 0.83 to 1.01 mA. The clock buffer on CLK_OUT has its own supply in the bench and is not counted.

![Supply current against input common mode](current_vs_cm.png)

*Current into VDDIO and VDD together (solid) and into VDDIO alone (dashed), left, and into VDD, right, against input common mode at the five corners, schematic leaves, no mismatch. From the same `make sweep-cmpos JOBS=3` run at 9c29347 (doc/sweeps), drawn by `make plots` (doc/plots/current_vs_cm.py).*

## Offset and duty cycle under mismatch

Mismatch runs take 30 samples with fixed seeds at tt, at cmpos 0, 0.5 and 1. The offset is untrimmed and is taken at CLK_OUT from a slow ±50 mV ramp at the pins, as the mean of the two trip points. The duty cycle is the worst cycle of every sample.

| Parameter | Limit | cmpos 0 | cmpos 0.5 | cmpos 1 | Netlist | Run |
|---|---|---|---|---|---|---|
| Offset sigma (offset) | at most 8 mV | 5.63 mV | 3.33 mV | 3.29 mV | extracted core | drico |
| Offset sigma (offset_schematic) | at most 8 mV | 5.03 mV | 3.03 mV | 4.04 mV | schematic | drico_schematic |
| Duty cycle, every sample (duty_mismatch) | 47 to 53% | 48.22 to 51.54% | 48.22 to 51.18% | 48.56 to 51.22% | extracted core | drico |
| Duty cycle, every sample (duty_mismatch_schematic) | 47 to 53% | 49.01 to 51.27% | 48.87 to 50.73% | 48.67 to 50.91% | schematic | drico_schematic |
| A/B crossing split, sigma (merge_skew, stretch) | at most 60 ps | 54.8 ps | 35.8 ps | 46.4 ps | schematic | drico_schematic |

The offset is largest at the ends of the common-mode range, where one input pair works alone. The lending block's replica switches and the sources that restore the DC into S and SB add a mismatch path there, which widened the A/B crossing split from 39.7 to 54.8 ps sigma on the schematic.

## Additive jitter

The jitter figure is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The noise bench holds the pins at the common mode and takes the rms noise of A − B from 100 kHz to 20 GHz. In the same deck a short transient of the clock bench's trapezoid gives the slope of A − B at its crossings, and the estimate is the noise over that slope. At tt on the extracted core this gives 1.64 ps at cmpos 0, 1.29 ps at cmpos 0.5 and 1.40 ps at cmpos 1, against the 1 ps stretch target (jitter, `signoff run signoff/drico.toml`). Two changes took it down from 2.72 ps at cmpos 0: the conducting pair now borrows the idle pair's tail at a common-mode end, and the rebuilt clamp has no strong gain peak. The mirrors, current switches and lending block still make about half of the noise power at a common-mode end, and 1 ps would need about 6 nV/√Hz at the pins against 8.6 nV/√Hz at 100 MHz there (6.0 at cmpos 0.5, 6.9 at cmpos 1, noise bench in the same run). The attempts and the analysis are in doc/notes/jitter-estimate.md.

## Model

model/drico.sv holds module `drico`, a real-number model of the receiver for chip-level simulation in SystemVerilog. It takes the pins and supplies as reals and the straps as logic, and drives CLK_OUT with one edge for each input crossing:

| Port | Type | Function |
|---|---|---|
| INP, INN | input real | Pin voltages (V) |
| VDDIO, VDD | input real | Supplies (V) |
| TEMP | input real | Junction temperature (°C) |
| TERM_EN, ACC_EN | input logic | Straps. Either unknown drives CLK_OUT unknown |
| CLK_OUT | output logic | High while INP is above INN, after the modelled delay |

The parameters of one corner are read from a file at time zero, given by the PARAMS parameter or by `+drico_params=FILE`. model/params holds the files of the five corners, fitted on the extracted core by `make model-params`. A missing, short or garbled file stops the simulation. Take the file of the same process whose fit temperature lies nearest:

| Process | Temperature | Parameter file |
|---|---|---|
| tt | −40 to 105 °C | model/params/tt.txt |
| ss | −40 to 32.5 °C | model/params/ss_cold.txt |
| ss | 32.5 to 105 °C | model/params/ss_hot.txt |
| ff | −40 to 105 °C | model/params/ff_hot.txt |
| fs | −40 to 105 °C | model/params/fs_cold.txt |

The delay of each edge is the mean of one stage's rising and falling delays, plus the combiner's and the level shifter's delays for that edge, plus the time that the input takes past its crossing to reach the overdrive that the stage needs. That overdrive depends on which input pairs conduct at the common mode. The part of the core's delay that follows VDDIO, and the part of the level shifter's that follows VDD, scale as 1/(V − knee) with knees of 1.75 V and 0.70 V, and the temperature enters linearly. Each is fitted from a run at the far end of its range, so the terms hold over the whole supply and temperature ranges. Below 50 mVppd at the pins CLK_OUT holds, and with VDDIO below 2.5 V or VDD below 1.08 V it is unknown. The model reads the pins as piecewise linear between updates, so they must be updated every 10 ps or finer through each edge. It has no input loading, mismatch, offset or noise. The equations and the fit are in doc/notes/model-fit.md.

The model_delay row compares the model with the whole receiver on the extracted core. At each corner the command bench fits the parameters from runs of drico_core into drico_lsdrv at 60 and 200 mVppd and cmpos 0.15 to 0.85, then plays the receiver's pin waveform at 100 mVppd and cmpos 0, 0.5 and 1 into the model in Icarus. The model_delay_crossings row repeats the comparison at each crossing of the temperature and supply ends that the corner's parameters serve by the table above, with the supplies and temperature moved and the parameters kept. From the CI run of a4406a5:

| Corner | model_delay | model_delay_crossings | Worst crossing (temperature, VDDIO, VDD, cmpos) |
|---|---|---|---|
| tt | 0.31 to 2.10% | 2.45 to 2.95% | 105 °C, 2.5 V, 1.32 V, cmpos 1 |
| ss_cold | 1.29 to 2.44% | 2.17 to 2.59% | −40 °C, 3.6 V, 1.32 V, cmpos 0 |
| ss_hot | 0.77 to 0.94% | 1.59 to 3.58% | 105 °C, 3.6 V, 1.32 V, cmpos 0 |
| ff_hot | 0.48 to 1.83% | 4.20 to 5.37% | −40 °C, 2.5 V, 1.32 V, cmpos 1 |
| fs_cold | 1.54 to 2.84% | 2.49 to 3.45% | 105 °C, 2.5 V, 1.32 V, cmpos 0 |

The limit is 10%. Every figure at the corners, and every crossing but ff at −40 °C, is within the 5% goal as well. ff at −40 °C reads up to 5.37% late, because the level shifter's delay falls further with VDD there than at 105 °C, where ff_hot's parameters are fitted. The delay of each crossing is in doc/model/crossings_CORNER.txt from `make model-params`, and the fit and the choice of the knees are in doc/notes/model-fit.md and doc/notes/model-supply-terms.md.

![Model delay against common mode, amplitude, supplies and temperature](model_sweep.png)

*Delay of the model with the typical parameters over common mode and amplitude (left) and over temperature and supplies (right). From `make model-sweep` (model/sweep.py, doc/plots/model_sweep.py), whose whole grid of 540 points is in doc/model/sweep_tt.txt. At 40 mVppd, below the least input, the model holds CLK_OUT, and the table lists those points as held.*

## Exceptions and open rows

In that CI run all three configurations end SIGNOFF PASS. These figures are not met and are listed in signoff/pending:

- The stage output rules on the extracted core: A and B overshoot by up to 26.1% of their settled swing at ff_hot (21.7% at tt) against 20%, and the gain from the pins to A − B peaks 2.2 to 2.6 dB above DC at tt against 2 dB. The schematic meets both. The clamp still sets its own current through its source resistors rather than from a reference.
- The delay budget's aim of 1.40 ns: the extracted receiver takes 1.420 ns at ss_hot, cmpos 0.5, inside the 1.5 ns limit.
- Stretch budgets: the stage (0.631 ns against 0.5 ns at ss_hot), the combiner (0.298 ns against 0.25 ns at ss_hot), the level shifter (0.354 ns at ss_hot and 0.319 ns at ss_cold against 0.3 ns) and the jitter estimate (1.64 ps against 1 ps).
- The hysteresis setting (HYS1, HYS0) for slow clipped-sine inputs is not in this release. It is built on a branch, and its cost in simulation time and delay is in doc/notes/hysteresis-cost.md.

The specification asks for LU.b and the wide-line spacing rules to be measured by a script of the project's own. The kit's DRC deck, which signoff runs on drico_core, checks both with no violation, and the project has no script of its own for them. The operating point of the extracted core at ss_cold converges only with 1 TΩ from every node to ground (rshunt=1e12 in each configuration), and ngspice found some operating points of the loop bench only through its transient fallback, which signoff notes.
