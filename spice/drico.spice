* DRICO top level

.subckt drico INP INN TERM_EN ACC_EN HYS1 HYS0 CLK_OUT VDDIO VDD VSS

xterm INP INN TERM_EN ACC_EN VDDIO VSS drico_term
* Each self-bias loop of the core is closed here by wire.
xcore INP INN HYS1 HYS0 y yb VDDIO VSS nbias_a nbias_a pbias_a pbias_a nbias_b nbias_b pbias_b pbias_b
+ drico_core
xlsdrv y yb CLK_OUT VDD VSS drico_lsdrv

* WIRE LOADS
* Pads to termination and core, core to level shifter, driver to the clock buffer.
cwire_inp INP VSS 20f
cwire_inn INN VSS 20f
cwire_y y VSS 10f
cwire_yb yb VSS 10f
cwire_clk CLK_OUT VSS 10f

.ends drico
