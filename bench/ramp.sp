DRICO ramp bench: slow differential ramp for offset and hysteresis
.include $ROOT/spice/drico.spice

* CONDITIONS
* The source swings +/-100 mV differential behind 50 ohm per side, so the terminated
* pins see +/-50 mV over 400 ns each way.
.param cmfrac = {cmpos}
.param vcm = {0.3 + cmfrac*(vddio - 0.6)}
.param settle = 20n
.param sweep = 400n

vvddio vddio 0 {vddio}
vvdd vdd 0 {vdd}
vvddload vddload 0 {vdd}
vterm_en term_en 0 {vddio}
vacc_en acc_en 0 0

* SOURCE
vsrcp srcp 0 pwl(0 {vcm - 0.05} {settle} {vcm - 0.05} {settle + sweep} {vcm + 0.05} {settle + 2*sweep} {vcm - 0.05})
vsrcn srcn 0 pwl(0 {vcm + 0.05} {settle} {vcm + 0.05} {settle + sweep} {vcm - 0.05} {settle + 2*sweep} {vcm + 0.05})
rsrcp srcp inp 50
rsrcn srcn inn 50

* RECEIVER AND LOAD
xdut inp inn term_en acc_en clk_out vddio vdd 0 drico
xload load clk_out vddload 0 sg13g2_buf_16
cload load 0 200f

.save v(inp) v(inn) v(clk_out)
.csparam tstop_c = {settle + 2*sweep}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* At most 0.3 ns a step: at 0.5 ns one mismatch sample stopped with a timestep too small at its trip
tran 0.5n $&tstop_c 0 0.3n
wrdata ramp.txt v(inp) v(inn) v(clk_out)
.endc
.end
