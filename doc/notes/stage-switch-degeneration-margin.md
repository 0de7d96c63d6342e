# Switch degeneration cost the NMOS reference loop its margin

Source degeneration of the current switches (10 kOhm of rppd under each of MSN1, MSN2, MSP1 and MSP2, with 57 kOhm under MZ and MY to keep the switch levels) took the NMOS switches' share of the output noise at cmpos 0 from 12.4 to 0.9%. The NMOS reference loop then kept only 51.7 deg at ss_cold, cmpos 0, 53.6 deg at cmpos 0.25 and 55.5 deg at fs_cold, cmpos 0 (loop bench, schematic, netlist variant of main 1326527), against 63.3 deg without it.

At cmpos 0 MTN sits in triode with csn near 0.2 V. The resistors raise the impedance of csn about fourfold, so csn follows nb through MTN's large triode gate capacitance, and the load on nb adds phase near the loop's 15 MHz crossover. With 4 kOhm the margin was 60.6 deg.

Fix: the switches are not degenerated. Their noise is instead referred to a larger gm, because the conducting pair carries the idle tail as well (jitter-estimate, attempt 2).
