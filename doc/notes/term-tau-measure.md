# Bias time constant read across two instances

The first testbench took the common-mode bias resistance as the difference in pin voltage between two instances of the cell, one with a 100 nA step into each pin and one without. Under mismatch each instance draws its own resistor values, and the divider error between them (0.4% sigma of VDDIO/2, about 7 mV) swamped the 5 mV step. bias_tau_us then ranged from −986 to 3791 µs over 30 samples at tt.

The step is now applied to the same instance with alter, at 1 µA per pin. The same 30 samples give 1034 to 1047 µs.
