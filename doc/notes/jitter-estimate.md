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
