DRICO noise bench: output noise of the core at the trip point, for the jitter estimate
.include $ROOT/spice/drico.spice

* CONDITIONS
* The pins sit at the common mode. A differential test source drives them through 50 ohm
* per side; the source resistors are noiseless, so only the receiver's own noise counts.
.param cmfrac = {cmpos}
.param vcm = {0.3 + cmfrac*(vddio - 0.6)}

vvddio vddio 0 {vddio}
vvdd vdd 0 {vdd}
vvddload vddload 0 {vdd}
vterm_en term_en 0 {vddio}
vacc_en acc_en 0 0

* SOURCE
vcm cm 0 {vcm}
vdiff diff 0 dc 0 ac 1
ecmp srcp cm diff 0 0.5
ecmn srcn cm diff 0 -0.5
rsrcp srcp inp 50 noisy=0
rsrcn srcn inn 50 noisy=0

* RECEIVER AND LOAD
xdut inp inn term_en acc_en clk_out vddio vdd 0 drico
xload load clk_out vddload 0 sg13g2_buf_16
cload load 0 200f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 100k 20g
let gain = mag(v(xdut.xcore.a, xdut.xcore.b)/(v(inp) - v(inn)))
noise v(xdut.xcore.a, xdut.xcore.b) vdiff dec 20 100k 20g
setplot noise1
let onoise = onoise_spectrum
let gain = ac1.gain
wrdata noise.txt onoise gain
.endc
.end
