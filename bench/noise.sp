DRICO noise bench: output noise of the core at the trip point, for the jitter estimate
.include $ROOT/spice/drico.spice

* CONDITIONS
* The pins sit at the common mode. A differential test source drives them through 50 ohm
* per side; the source resistors are noiseless, so only the receiver's own noise counts.
.param cmfrac = {cmpos}
.param vcm = {0.3 + cmfrac*(vddio - 0.6)}
.param period = 10n
.param ramp = {200p/0.6}
.param hys = 0
.param hys1_on = {floor(hys/2)}
.param hys0_on = {hys - 2*floor(hys/2)}

vvddio vddio 0 {vddio}
vvdd vdd 0 {vdd}
vvddload vddload 0 {vdd}
vterm_en term_en 0 {vddio}
vacc_en acc_en 0 0
vhys1 hys1 0 {hys1_on*vddio}
vhys0 hys0 0 {hys0_on*vddio}

* SOURCE
* The transient adds the clk bench's trapezoid, +/-100 mV differential at the source, as a
* pulse from 0 to 200 mV on a 100 mV step down, so the operating point stays at the trip.
vcm cm 0 {vcm}
vdiff diff step dc 0 ac 1 pulse(0 0.2 {1n - ramp/2} {ramp} {ramp} {period/2 - ramp} {period})
vstep step 0 pwl(0 0 0.2n 0 0.4n -0.1)
ecmp srcp cm diff 0 0.5
ecmn srcn cm diff 0 -0.5
rsrcp srcp inp 50 noisy=0
rsrcn srcn inn 50 noisy=0

* RECEIVER AND LOAD
xdut inp inn term_en acc_en hys1 hys0 clk_out vddio vdd 0 drico
xload load clk_out vddload 0 sg13g2_buf_16
cload load 0 200f

.csparam tstop_c = {1n + 3*period}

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

* Slope of A - B at its crossings, from the clk source in the same deck
save v(inp) v(inn) v(xdut.xcore.a) v(xdut.xcore.b)
tran 20p $&tstop_c 0 20p
let vab = v(xdut.xcore.a) - v(xdut.xcore.b)
let vpin = v(inp) - v(inn)
wrdata slope.txt vab vpin
.endc
.end
