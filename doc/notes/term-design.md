# drico_term: switched termination and common-mode divider

## Termination

The 100 Ω differential termination is two rppd resistors, R1 and R2 (w 20 µm, l 3.1 µm, 44 Ω each at typical), with a transmission gate between their inner ends TERMP and TERMN. The gate is one sg13_hv NMOS M1 (210 µm, ng 21) and one sg13_hv PMOS M2 (710 µm, ng 71). Both use an odd finger count, so TERMP and TERMN carry the same junction area.

M2 sits in its own n-well on the net CENTRE. Two small gates (M3 to M6) hold CENTRE at the midpoint of TERMP and TERMN, the NMOS pair at a low common mode and the PMOS pair at a high one, so the well follows the input common mode over the whole range and M2 keeps its full source-gate drive. With the well on VDDIO instead, body effect leaves both devices nearly off near 1.4 V on a 2.5 V supply. While TERM_EN is low, M7 ties CENTRE to VDDIO, so the well never floats and the p+ junctions of M2 stay reverse-biased whatever the pins do. M8 and M9 make TERM_ENB on VDDIO.

The switch is the hard part of the budget. At ss_cold the hv devices give about 1.6 kΩ·µm (NMOS, 2.2 V of drive) and 7 to 12 kΩ·µm (PMOS, 2.2 to 1.4 V of drive), and the worst point is a common mode of 1.4 to 1.5 V at 2.5 V, where the NMOS has lost its drive to body effect. ss_hot is worse than ss_cold there, because mobility loss outweighs the lower threshold. Over every corner and crossing the switch spans about 6 Ω (ff_hot) to 17 Ω (ss_hot). rppd moves by ±10% with bcs and wcs and by about 1.5% over temperature, so the resistors are centred to leave 5 to 7 Ω of margin at each end of the 80 to 120 Ω budget. A smaller switch would save pin capacitance and give up that margin.

## Common-mode divider

M10, R3, R4 and M11 form the divider from VDDIO to VSS. R3 and R4 are rhigh (w 1 µm, l 54 µm, 77 kΩ each at typical). The divider current is highest at ff_hot, where rhigh is lowest (bcs and a temperature coefficient of −2300 ppm/K) and VDDIO is 3.6 V. It reads 35.5 µA there against the 40 µA limit. The switches sit at the rails, where they have full gate drive. M10 is sized so that its on-resistance stays within about 0.3 kΩ of M11 (0.5 to 1.2 kΩ each), and the divider error stays under 0.4% at every corner.

DIV_MID reaches each pin through its own NMOS switch (M14, M15) and rhigh resistor (R5, R6, 20 kΩ). The bias path does not pass through the termination switch, so both pins are held at VDDIO/2 with TERM_EN low and ACC_EN high. M14 and M15 open the path between the pins when ACC_EN is low. They carry no DC current, so their threshold and on-resistance do not move the bias point.

The bias resistors were chosen with these assumptions:

- 10 nF coupling capacitor on each pin, 50 Ω source on each side.
- R5 and R6 in series put 40 kΩ across the pins. Against an external 100 Ω termination this lowers the pin amplitude by about 0.12%.
- The common-mode bias resistance is R3‖R4 plus half of R5 with its switch, about 52 kΩ at typical. With 10 nF per pin the common-mode time constant is 0.66 ms (ff_hot) to 1.5 ms (ss_cold), so the bias settles within about 8 ms of ACC_EN or power-up. A faster bias would need more divider current than the 40 µA limit allows.

## High-impedance state

With both straps low the pins see only junction and channel leakage. The largest part is the reverse leakage of the M2 p+ junctions into the well, which M7 holds at VDDIO. It is 7.8 nA per pin at ff_hot with the pin at 0.3 V, and 0.7 nA at ss_hot. At the cold corners the pins leak less than 1 pA.

The pin capacitance in this state is 274 to 303 fF. M2 contributes about 180 fF and M1 about 70 fF. The two pins match to better than 0.01 fF in the schematic, mismatch included. The n-well of M2 has a junction to the substrate that the models do not include. That capacitance hangs on CENTRE, which carries only the common mode, so it does not unbalance the pins. With the termination on, the differential impedance stays within 0.3% of its DC value up to 3 GHz (an AC run at ss_cold, 1.4 V, and at tt, 1.65 V).

## Ports

| Port | Direction | Function |
|---|---|---|
| INP, INN | inout | Receiver pins |
| TERM_EN | in | High connects the 100 Ω termination. Static strap on VDDIO |
| ACC_EN | in | High biases both pins to VDDIO/2 for AC coupling. Static strap on VDDIO |
| VDDIO, VSS | supply | I/O supply and ground |

## Testbench

bench/term.sp holds four copies of the cell, one for each state, and prints:

| Figure | Condition | Meaning |
|---|---|---|
| term_min_ohm, term_max_ohm | TERM_EN high, pins at vcm ± 25 mV | Differential resistance over vcm from 0.3 V to VDDIO − 0.3 V in 20 mV steps, plus an exact point at 1.4 V |
| term_1v4_ohm | as above | Resistance at 1.4 V |
| divider_error_pct | ACC_EN high, TERM_EN low, pins on 10 nF | Pin voltage against VDDIO/2, worse pin, signed |
| divider_ua | as above | Current from VDDIO |
| divider_offset_mv | as above | Magnitude of V(INP) − V(INN) |
| bias_tau_us | as above | Common-mode time constant with 10 nF per pin, from a 1 µA step into each pin |
| leak_na | both low | Worse pin current, each pin at 0.3 V or VDDIO − 0.3 V |
| pin_cap_ff, pin_cap_diff_ff | both low | Worse pin capacitance at 100 MHz and the INP−INN difference, at both ends of the range |

## Results at the corners

From `signoff sim signoff/drico.toml term --corner C` on the schematic.

| Corner | term_min_ohm | term_max_ohm | term_1v4_ohm | divider_error_pct | divider_ua | divider_offset_mv | bias_tau_us | leak_na | pin_cap_ff |
|---|---|---|---|---|---|---|---|---|---|
| tt | 94.6 | 96.2 | 94.6 | +0.09 | 20.5 | < 1e-9 | 1035 | 0.053 | 295 |
| ss_cold | 102.8 | 109.7 | 109.6 | −0.04 | 10.7 | < 1e-9 | 1525 | 1.5e-5 | 285 |
| ss_hot | 108.9 | 113.3 | 113.2 | +0.13 | 14.8 | < 1e-9 | 1136 | 0.71 | 274 |
| ff_hot | 86.3 | 88.4 | 86.9 | +0.32 | 35.5 | < 1e-9 | 657 | 7.8 | 298 |
| fs_cold | 94.0 | 99.4 | 98.9 | −0.04 | 13.3 | < 1e-9 | 1206 | 1.6e-5 | 289 |

Thirty mismatch samples at tt give divider_error_pct from −1.12 to +0.69 (sigma 0.42), divider_offset_mv below 2e-6 and term_max_ohm from 96.1 to 96.6.

## Crossings

The bench was run once at the crossings of bench/crossings.toml with `make crossings JOBS=2`, schematic. drico_term has no core supply, so sf_cold and sf_cold_core_high are the same case.

| Crossing (VDDIO / VDD) | term_min_ohm | term_max_ohm | term_1v4_ohm | divider_error_pct | divider_ua | bias_tau_us | leak_na | pin_cap_ff |
|---|---|---|---|---|---|---|---|---|
| sf_cold (sf, −40 °C, 2.5 / 1.08 V) | 94.5 | 98.4 | 98.4 | +0.06 | 13.3 | 1216 | 0.0018 | 299 |
| sf_cold_core_high (sf, −40 °C, 2.5 / 1.32 V) | 94.5 | 98.4 | 98.4 | +0.06 | 13.3 | 1216 | 0.0018 | 299 |
| fs_cold_io_high (fs, −40 °C, 3.6 / 1.08 V) | 92.3 | 94.9 | 92.3 | -0.02 | 19.2 | 1190 | 0.0011 | 293 |
| ff_hot_low (ff, 105 °C, 2.5 / 1.08 V) | 97.1 | 100.3 | 99.9 | +0.28 | 18.5 | 891 | 1.7 | 289 |
| ss_bcs_cold (ss, bcs, −40 °C, 2.5 / 1.08 V) | 86.8 | 93.7 | 93.7 | -0.07 | 17.7 | 927 | 1.5e-05 | 285 |
| ss_bcs_hot (ss, bcs, 105 °C, 2.5 / 1.08 V) | 92.5 | 97.0 | 96.9 | +0.21 | 24.4 | 708 | 0.71 | 274 |
| ff_wcs_cold (ff, wcs, −40 °C, 3.6 / 1.32 V) | 99.7 | 100.8 | 99.7 | +0.06 | 15.4 | 1481 | 0.68 | 303 |
| ff_wcs_hot (ff, wcs, 105 °C, 3.6 / 1.32 V) | 102.6 | 104.7 | 103.3 | +0.20 | 21.4 | 1077 | 7.8 | 298 |

Every crossing meets the termination rows (80 to 120 Ω, termination_low and termination_high), the divider error (±5%, divider_error) and the divider current (40 µA, divider_current). The lowest resistance is 86.8 Ω (ss_bcs_cold) and the highest 104.7 Ω (ff_wcs_hot).

Earlier plain ngspice runs, with the model sections set by hand, gave the same figures for these crossings and also covered the cases below, which bench/crossings.toml does not hold.

| MOS | Passives | Temp (°C) | VDDIO (V) | term_min_ohm | term_max_ohm | divider_error_pct | divider_ua | leak_na |
|---|---|---|---|---|---|---|---|---|
| ss | bcs | −40 | 3.6 | 85.0 | 88.2 | −0.07 | 25.5 | 6.8e-5 |
| ss | bcs | 105 | 3.6 | 88.7 | 91.3 | +0.09 | 35.3 | 1.0 |
| ff | wcs | −40 | 2.5 | 101.7 | 104.6 | +0.04 | 10.7 | 0.025 |
| ff | wcs | 105 | 2.5 | 105.3 | 108.5 | +0.22 | 14.9 | 1.7 |
| sf | typ | −40 | 3.6 | 92.3 | 93.6 | +0.08 | 19.2 | 0.12 |

The lowest resistance of any case is 85.0 Ω (ss with bcs, −40 °C, 3.6 V) and the highest at a corner is 113.3 Ω (ss_hot).

## Caveats

- The wire loads (5 fF on each pin and on TERMP and TERMN) are estimates.
- The M2 well capacitance to the substrate is not modelled, as described above.
- Leakage below about 1 pA is printed as simulated and has no real accuracy at that level.
