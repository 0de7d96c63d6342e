# Clock buffer loaded backwards

The first clk, ramp, start-up and noise decks instantiated the load as `xload clk_out load vddload 0 sg13g2_buf_16`. The kit's port order is X A VDD VSS, so CLK_OUT drove the buffer's output and the 200 fF sat on its input. The level shifter bench, which was written against the kit netlist, showed the difference first.

The decks now read `xload load clk_out vddload 0 sg13g2_buf_16`, so CLK_OUT sees the buffer input (17 fF) and the 200 fF hangs on the buffer output.
