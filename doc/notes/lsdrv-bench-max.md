# Worse-edge figures read one edge

The first lsdrv and combiner testbenches took the worse edge as `tplh > tphl ? tplh : tphl` inside .control. In an ngspice control line `>` redirects the output, so the expression wrote a file named tphl and kept tplh alone. At ss_hot the lsdrv printed 0.293 ns where the slower edge took 0.310 ns.

The benches now take the larger value as (a + b + |a − b|)/2, and no .control line contains `>`.
