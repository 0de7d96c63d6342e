# Jitter estimate against the 1 ps stretch target

The noise bench (bench/noise.sp) holds the pins at the common mode, takes the noise of A − B from 100 kHz to 20 GHz, refers it to the pins by the DC gain of A − B and divides it by the 0.3 mV/ps input slope. At tt on the extracted core it gives 2.70, 1.32 and 2.38 ps at cmpos 0, 0.5 and 1 against the 1 ps stretch target. Every figure below is at tt on the extracted core, from commit a55b301 or from a55b301 with the change named in the table of attempts.

## Cause

At cmpos 0 the output noise is 7.46 mV rms and the DC gain of A − B is 9.21, which gives 0.81 mV rms at the pins. Referred by the gain at each frequency, the input noise is about 13 nV/√Hz and nearly flat (14.2 at 10 MHz, 13.0 at 100 MHz, 12.5 at 316 MHz, 14.2 at 1 GHz). The gain is not flat. It rises from 9.2 at DC to 21.6 at 316 MHz and 27.9 at 447 MHz, and falls below 0.7 of its DC value at 1.1 GHz, so 90% of the output noise power lies between 100 MHz and 1 GHz. The peak comes from the stage clamp. Below the corner of RG and the clamp gate it is a diode of low impedance on OUT, and above it the gate no longer follows, so OUT sees RD and RG in series. The clamp then behaves as an inductor that resonates with the capacitance of OUT. Weighted by the gain, the noise fills an equivalent bandwidth of 3.9 GHz (the integral of the squared gain over the squared DC gain), where the same density through a gain held at its DC value would fill about 1.1 GHz.

The figure is not an artefact of the referral at cmpos 0. In the clock bench A − B crosses zero at 2.663 mV/ps against 0.292 mV/ps at the pins, a ratio of 9.1 that equals the DC gain, and the output noise over that slope is 2.80 ps. At cmpos 0.5 the crossing slope is 4.387 mV/ps, only 15.1 times the pins' against a DC gain of 19.5, so the same division gives 1.76 ps where the bench gives 1.32 ps.

## Devices that make the noise

ngspice .noise was run with a summary of every device (`noise v(xdut.xcore.a, xdut.xcore.b) vdiff dec 20 100k 20g 1`) on the decks that the noise bench command below writes at cmpos 0 and 0.5, run by hand with the kit's OSDI models loaded. Each extracted device was named after the schematic device with the same terminals. Note that the integrated summary of ngspice 45 is not usable for the OSDI devices (PSP and the rppd model), because its entries do not add up to the total. The density of each device was therefore integrated from the spectral plot, whose entries add up to the total density at every frequency, with the bench's own trapezoid rule.

Share of the output noise power of A − B, both stages together:

| Devices | cmpos 0 | cmpos 0.5 |
|---|---|---|
| NMOS mirrors MLN1 to MLN4 | 30.2% | 28.5% |
| Input pairs M1 to M4 | 19.5% (M3, M4) | 34.5% |
| PMOS mirrors MLP1 to MLP4 | 16.4% | 16.4% |
| NMOS switches MSN1, MSN2 | 12.6% | 0.0% |
| Loads RS, RSB | 7.9% | 7.5% |
| Gain stage MG1, MG2, MGL1, MGL2, MGT | 5.8% | 5.4% |
| Clamp gate resistor RG | 4.2% | 3.8% |
| Clamp MCP, MCN, RD | 2.8% | 2.6% |
| Everything else | 0.7% | 1.2% |

No single device dominates. The largest are M3 (5.2% in each stage), M4 (4.6%), MLN2 (4.5%) and MLN4 (4.1%) at cmpos 0, where the NMOS pair is cut off and its switches steer the idle tail into the PMOS mirrors. Between 89 and 93% of each preamplifier device's noise falls between 100 MHz and 1 GHz, under the gain peak. At cmpos 0 the PMOS pair alone would give about 5.7 nV/√Hz, so the mirrors, the switches and the loads raise the density by a factor of 2.3.

## What 1 ps needs

With 0.3 mV/ps at the pins, 1 ps needs at most 0.30 mV rms referred to the pins. For a white density e_n over an equivalent bandwidth B this is e_n·√B ≤ 0.30 mV. At a55b301 e_n is 13.0, 6.4 and 11.5 nV/√Hz at 100 MHz at cmpos 0, 0.5 and 1, and B is 3.6 to 3.9 GHz.

- At 13 nV/√Hz, B must be at most 0.53 GHz, which is a flat gain cut by a single pole at 0.34 GHz (0.47 ns). The signal passes the same pole, so the delay grows by about that time constant at tt and more at ss_hot, against the 0.154 ns left under the 1.5 ns limit at ss_hot, cmpos 1 (1.346 ns). A − B would also no longer reach the DC gain times the pin slope within the 330 ps of the input edge.
- With the peak removed and the present 1 GHz kept, which A − B needs to follow the edge, e_n must be at most 9.5 nV/√Hz. That is 0.53 of the present noise power at cmpos 0 and 0.68 at cmpos 1. cmpos 0.5 already meets it.
- In attempt 3 below, 1.4 times the tail current lowered e_n at 100 MHz from 12.6 to 11.3 nV/√Hz at cmpos 0, so the noise power falls as the current to the power −0.65. The required 0.57 of attempt 2's power needs 2.4 times the tail current, about 150 uA in each of the four tails. At the 139 uA that 1.4 times cost at cmpos 0.5, this comes to about 480 uA more, or about 1.55 mA on attempt 2's 1.073 mA, against the 1.2 mA limit.

So 1 ps at cmpos 0 and 1 cannot be had within 1.2 mA and 1.5 ns with this preamplifier. Lowering the gm of the mirrors and switches at the same current would need more overdrive, which moves dn, dp and csn toward the pairs' own headroom at the common-mode ends. That was not tried.

## Attempts

Each attempt is a change in xschem/drico_stage.sch on a55b301, rebuilt with `make netlist layout build/extracted/drico_core_merged.spice` and judged with

```
signoff sim signoff/drico.toml noise --corner tt --at cmpos=0,0.5,1 --samples 0 -j 2
signoff sim signoff/drico.toml clk --corner ss_hot --at cmpos=0,1 --at fclk_mhz=100 --at termination=1 --at coupling=0 --samples 0 -j 2
signoff sim signoff/drico.toml clk --corner tt --at cmpos=0.5 --at fclk_mhz=100 --at termination=1 --at coupling=0 --samples 0 -j 2
signoff sim signoff/drico.toml clk --corner tt --at cmpos=0 --at fclk_mhz=100 --at termination=1 --at coupling=0 --samples 0 -j 2
```

The slope figure is the output noise of the noise bench over the mean A − B slope at its 25 zero crossings after 40 ns in the tt clock run (va and vb in clk.txt), each fitted over 40 ps either side. This is the check made above.

| Change on a55b301 | jitter_ps, cmpos 0 / 0.5 / 1 | Output noise over A − B slope, cmpos 0 / 0.5 (ps) | DC gain, cmpos 0 (dB) | delay_ns, ss_hot cmpos 0 / 1 | duty_pct, ss_hot cmpos 0 / 1 | supply_ma, tt cmpos 0.5 |
|---|---|---|---|---|---|---|
| none | 2.70 / 1.32 / 2.38 | 2.80 / 1.76 | 19.28 | 1.344 / 1.346 | 50.035 / 50.038 | 1.125 |
| 1. RG 40.69 um (about 21 kOhm, from 154 um) | 1.48 / 0.72 / 1.32 | 2.12 / 1.23 | 19.28 | 1.596 / 1.599 | 50.065 / 50.066 | 1.151 |
| 2. RD 6 um (about 3.3 kOhm, from 2 um) | 1.89 / 0.93 / 1.70 | 2.49 / 1.49 | 22.89 | 1.394 / 1.396 | 50.035 / 50.037 | 1.073 |
| 3. RD 6 um, MTN 42 units and MTP 39 units (from 30 and 28) | 1.73 / 0.85 / 1.59 | 2.29 / 1.43 | 24.35 | 1.317 / 1.342 | 50.032 / 50.040 | 1.212 |

No bad cycle occurred in any run. At tt, cmpos 0 the delay was 0.917, 1.129, 0.960 and 0.911 ns and the current 1.158, 1.189, 1.120 and 1.236 mA, in the order of the table.

- RG at about a quarter of its length removes the peak. The gain no longer rises above its DC value and falls to 0.7 of it at 0.9 to 1.0 GHz, and the equivalent bandwidth falls from 3.9 to 1.0 GHz, while e_n stays at 12.5 nV/√Hz. The clamp gate now follows OUT with about a quarter of the former lag, which costs 0.25 ns at ss_hot and misses the 1.5 ns limit. RG is drawn as a snake of 9 segments (layout/drico_core.tcl), whose shortest drawable length is about 40.6 um. A first try at 38.5 um failed LVS for that reason and was not simulated.
- RD at three times its length raises the DC gain by 3.6 dB and lowers the peak to twice the DC gain. It costs 0.05 ns at ss_hot and saves 52 uA at tt, cmpos 0.5. The bench figure falls by 30%, but the slope figure only by 11% at cmpos 0, because A − B reaches 10.9 times the pin slope against a DC gain of 14.0.
- The wider tails on top of RD lower the noise density by 10%, speed the receiver up and take 139 uA more, which misses the 1.2 mA limit by 12 uA.

Attempts 1 and 3 each break one limit. Attempt 2 keeps delay, duty and current within their limits and is the best figure that does, 1.89 ps at cmpos 0, but no attempt reaches 1 ps at cmpos 0 or 1. The stage bench, the crossings where the clamp once rang, the mismatch rows, the loop margin, the start-up and the other corners were not run on any attempt. None of them was kept. The references were later trimmed 2% longer for the supply current (supply-current-trim.md), which this note did not rerun.

## Conclusion

The jitter estimate is set by a preamplifier density of 11.5 to 13 nV/√Hz at the common-mode ends, seen through the gain peak of the clamp. At cmpos 0 the input pair makes only a fifth of that noise power. Removing the peak brings the estimate to about 1.5 ps at cmpos 0. The remaining factor needs about 2.4 times the preamplifier current or half of the flat bandwidth, and neither fits 1.2 mA and 1.5 ns. The bench's division by the DC gain credits a flatter gain and a higher DC gain alike with more than the slope at the crossing confirms (2.12 ps instead of 1.48 ps for attempt 1 at cmpos 0), so a figure near 1 ps from this bench would not by itself show 1 ps of jitter. The jitter row stays a missed stretch figure.

## Preamplifier noise on the schematic

A second round worked on the preamplifier alone, on the schematic at main 1326527, where the noise bench gives 2.41, 1.52 and 2.30 ps at tt, cmpos 0, 0.5 and 1, with 13.25, 6.52 and 11.69 nV/√Hz referred to the pins at 100 MHz. The clamp's gain peak was left as it stands, so the figures of merit are density_in_nv and each device's share of the output noise of A − B rather than jitter_ps.

Every figure in this section is on the schematic at tt unless named otherwise. The shares come from ngspice .noise with the per-device summary (`noise v(xdut.xcore.a, xdut.xcore.b) vdiff dec 20 100k 20g 1`) on the decks that the noise bench writes, with each device's density squared and integrated over frequency by the trapezoid rule, both stages together. The device entries add up to the total within 0.1%.

| Devices | cmpos 0, 1326527 | cmpos 0, lending | cmpos 1, 1326527 | cmpos 1, lending |
|---|---|---|---|---|
| Conducting pair | 19.4% | 27.6% | 16.7% | 30.5% |
| Mirrors carrying the signal (MLN at cmpos 0, MLP at cmpos 1) | 29.2% | 31.4% | 18.0% | 23.8% |
| Idle mirrors | 15.9% | 0.5% | 30.0% | 0.1% |
| Switches of the idle pair | 12.4% | 11.9% | 12.1% | 9.1% |
| Lending block | | 4.7% | | 6.7% |
| Loads, gain stage and clamp | 22.2% | 22.9% | 22.3% | 28.4% |

With the idle tail lent, mirrors, switches and the lending block make 48.5% of the noise power at cmpos 0 and 39.7% at cmpos 1, against 57.5% and 60.1% before. The idle mirrors no longer carry current at the common-mode ends, and the conducting pair carries 1.8 times its own tail.

### Attempts

Each attempt was a netlist variant of drico_stage on 1326527, judged with the noise bench at tt and, where it got that far, the clk, loop and stage benches.

| Attempt | jitter_ps, cmpos 0 / 0.5 / 1 | density_in_nv, cmpos 0 / 0.5 / 1 | Result |
|---|---|---|---|
| none (1326527) | 2.41 / 1.52 / 2.30 | 13.25 / 6.52 / 11.69 | |
| 1a. 6 kOhm of rppd in each MLN source | 2.64 / 1.48 / 2.12 | 13.16 / 6.12 / 10.51 | worse at cmpos 0 |
| 1b. 10 kOhm in each switch source, 57 kOhm under MZ and MY | 2.32 / 1.55 / 2.22 | 12.60 / 6.77 / 11.21 | loop margin 51.7 deg at ss_cold, cmpos 0 |
| 2a. MTP doubled with noiseless 32 uA sinks on dn and dnb (a bound, not a circuit) | 1.85 / - / - | 9.27 / - / - | 62 uA more in each stage |
| 2b. Idle tail lent, balancing current into x | 1.86 / 1.53 / 1.53 | 8.86 / 6.50 / 7.30 | S moved by −0.24 and +0.39 V |
| 2c. Idle tail lent, balancing current into S and SB, with 1b | 1.77 / 1.54 / 1.62 | 9.00 / 6.58 / 7.54 | loop margin 57.0 deg at ss_cold, cmpos 0 |
| 2d. As 2c without 1b, lending mirrors of 1u units | 1.90 / 1.51 / 1.62 | 9.36 / 6.52 / 7.68 | stage delay 0.525 ns at ss_hot, cmpos 0.5 |
| 2e. Lending mirrors of 0.5u units, RBP and RBN 8.9 kOhm (kept) | 1.86 / 1.57 / 1.68 | 9.36 / 6.52 / 7.68 | see below |

- 1a. Degenerating the NMOS mirrors lowered their noise, but the diode MLN1 now shows 1/gm plus 6 kOhm to dn, which carries the drains of M3 and M4. The mirror pole fell by about half, the slope gain of A − B at cmpos 0 fell from 10.6 to 8.4 and the jitter rose. The PMOS mirrors could not be tried in the same way: at cmpos 1 the NMOS pair keeps only 0.09 V of drain headroom at ss_hot (noise bench op, Vds 0.26 V against 0.17 V saturation), so no voltage is left for a resistor.
- 1b. Degenerating the switches took their share at cmpos 0 from 12.4% to 0.9%, but the higher impedance on csn, with MTN in triode at cmpos 0, took the NMOS reference loop from 63.3 to 51.7 deg at ss_cold, cmpos 0 (loop bench), see stage-switch-degeneration-margin. A 4 kOhm version still left 60.6 deg, and degenerating the PMOS switches alone gained 1% of jitter for four more resistors, so no switch is degenerated.
- 2a. Giving the PMOS pair twice its tail at cmpos 0 with ideal sinks showed what lending could gain: 9.27 against 13.25 nV/√Hz.
- 2b to 2e. The switches of the idle pair now draw its tail through the conducting pair's mirror inputs, and a replica switch and two small mirrors restore the conducting pair's tail and the DC into S and SB (stage-design, Idle tail lending). The first try put the balancing current into x, where it crossed RS and moved S (stage-lending-s-level). With 6 units on each S source instead of 5, S overshot by 0.2 V the other way, so the kept version trims RBP and RBN instead.

### Kept design

The kept design is attempt 2e, in xschem/drico_stage.sch. It adds 10 devices and 8 resistors to each stage and moves no existing device. Before is main 1326527 and after is the committed sheet, both on the schematic.

| Bench | Corner | cmpos | Figure | Before | After |
|---|---|---|---|---|---|
| noise | tt | 0 / 0.5 / 1 | jitter_ps | 2.41 / 1.52 / 2.30 | 1.86 / 1.57 / 1.68 |
| noise | tt | 0 / 0.5 / 1 | density_in_nv | 13.25 / 6.52 / 11.69 | 9.36 / 6.52 / 7.68 |
| clk | ss_hot | 0 / 0.5 / 1 | delay_ns | 1.240 / 1.144 / 1.241 | 1.171 / 1.163 / 1.158 |
| clk | ss_hot | 0 / 0.5 / 1 | duty_pct | 50.033 / 50.029 / 50.033 | 50.029 / 50.027 / 50.034 |
| clk | ff_hot | 0 / 0.5 / 1 | duty_pct | 50.09 / 50.04 / 50.08 | 50.056 / 50.042 / 50.057 |
| clk | tt | 0 / 0.5 / 1 | supply_ma | 1.148 / 1.115 / 1.192 | 1.164 / 1.115 / 1.178 |
| loop | ss_cold | 0 / 0.25 | phase_margin_deg | 63.33 / 63.17 | 64.61 / 65.15 |
| loop | every corner | 0, 0.25, 0.5, 0.7, 1 | least phase_margin_deg | | 64.61 (ss_cold, cmpos 0) |
| startup | ss_cold, ff_hot | 0 / 1 | bad_cycles | | 0 |
| stage | ss_hot | 0 / 0.5 / 1 | delay_ns | 0.496 / 0.487 / 0.491 | 0.481 / 0.512 / 0.456 |
| stage | ss_hot | 0 / 0.5 / 1 | split_ps | 21.1 / 24.2 / 23.8 | 22.1 / 26.4 / 24.0 |
| stage | ff_hot | 0 / 0.5 / 1 | split_ps | 18.1 / 21.0 / 17.5 | 18.3 / 21.5 / 17.5 |
| stage | tt | 0 / 0.5 / 1 | split_ps | 9.0 / 20.9 / 10.7 | 12.9 / 21.4 / 14.5 |
| stage | tt | 0 / 0.5 / 1 | s_level_mv | 1314 / 1470 / 1611 | 1356 / 1470 / 1658 |
| stage | ss_hot | 0 / 0.5 / 1 | s_level_mv | 1472 / 1581 / 1679 | 1538 / 1548 / 1708 |
| stage | ff_hot | 0 / 0.5 / 1 | s_level_mv | 1402 / 1570 / 1718 | 1437 / 1570 / 1786 |

No bad cycle occurred. The receiver is faster at the common-mode ends, because the conducting pair carries more current, and 19 ps slower at ss_hot, cmpos 0.5. There the stage takes 0.512 ns, 12 ps over the 0.5 ns stage budget (stretch), which the lending devices' drains on S and SB cost even though the block carries almost nothing at mid range. The noise at cmpos 0.5 is unchanged, but its jitter figure rose from 1.52 to 1.57 ps through the lower slope gain. S keeps its level within 75 mV at every point run.

The stage rows under mismatch (offset, duty_mismatch, merge_skew), the combiner bench, the crossings and the extracted core were not run on the kept design. The replicas and lending mirrors reach S and SB only as matched pairs, but the S sources and sinks add a new path for mismatch at the common-mode ends, which the mismatch rows should check.

### What is left

At cmpos 0 the signal mirrors MLN1 to MLN4 make 31% of the noise and the switches MSN1 and MSN2 12%. The first cannot be degenerated without slowing the mirror pole on dn, and the second without moving the NMOS reference loop's margin under 60 deg, so the preamplifier settles at about 9.4 nV/√Hz at cmpos 0 and 7.7 at cmpos 1 against the 6 that 1 ps needs. The jitter row stays a missed stretch figure, at 1.86 ps at worst on the schematic.
