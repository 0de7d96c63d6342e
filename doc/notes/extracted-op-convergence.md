# Operating point of the extracted core at ss_cold

The first whole run of signoff/drico.toml on the extracted core with merged fingers stopped with "Transient op failed, timestep too small" in the clk bench at ss_cold, cmpos 0.5 (and at 250 MHz there), and in the loop bench at ss_cold, cmpos 0.8. Dynamic gmin stepping, true gmin stepping and source stepping all failed before the transient fallback did. The same points converged on Magic's netlist with every finger, and on the schematic.

The operating point of the failing clk deck was run alone with four sets of options. More iterations (itl1=500, gminsteps=50, srcsteps=50) did not help. gmin=1e-10 and rshunt=1e12 both converged, to the same A within 1 uV. The extracted netlist carries floating rppd body nets and high-impedance bias nodes, and 1 Tohm from every node to ground gives the solver a path without loading any of them (1 pA per volt against the microamperes of the references), so [spice] of each configuration now has rshunt=1e12. The loop bench at ss_cold, cmpos 0.8 then gave 66.8 deg, and the whole run at 3dc3b09 had no failed operating point.
