# AC-coupled clock bench started off centre

The first AC-coupled clk runs (coupling = 1, TERM_EN low, ACC_EN high) failed at ss_hot and ff_hot: the pins did not cross zero in some cycles, and A and B did not cross in others. The operating point was taken with the source at its low level, so the 10 nF coupling capacitors charged to the full -100 mV source differential. In the transient the pin differential then swung between 0 and +100 mV instead of about zero, and it would have taken milliseconds through the 40 kOhm bias path to recentre.

The coupled source now starts at its mean, with no differential charge on the capacitors, steps to its low level half a period before the first rising edge, and the run starts one period later. The same runs then toggled with no bad cycle (ss_hot and ff_hot at cmpos 0.5, `signoff sim`, schematic). The DC-coupled source is unchanged.
