# Ramp bench stopped on one mismatch sample

After the stage references were trimmed (supply-current-trim.md), the whole CI run of b2b2d4a failed offset_schematic, because one of its 90 ramp runs gave no value. Sample 1 at tt, cmpos 0.5, stopped at 209 ns with "Timestep too small ... trouble with node inp", as the pins passed that sample's upper trip. The deck let ngspice take steps of up to 0.5 ns through the 400 ns ramps.

The failing deck from that run was rerun in plain ngspice with the largest step at 0.3, 0.25, 0.2 and 0.1 ns. Every one of them ran to the end, and the offsets agreed within 2 uV (-7.115 mV), so the step does not move the figure. The deck now steps at 0.3 ns at most. With it, `signoff sim signoff/drico_schematic.toml ramp --corner tt --at cmpos=0,0.5,1 --samples 30` and the same on signoff/drico.toml gave a value for all 90 samples each (offset sigma 6.07 and 6.01 mV at cmpos 0, the worst). The 90 runs of each took about 10 CPU-minutes.
