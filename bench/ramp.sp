DRICO ramp bench: slow differential ramp for offset and hysteresis
.include $ROOT/spice/drico.spice

* CONDITIONS
* The source swings +/-120 mV differential behind 50 ohm per side, so the terminated
* pins see +/-60 mV over 480 ns each way (0.25 mV/ns). With the widest setting each trip
* lies about 15 mV out, which leaves room for an offset of several sigma.
.param cmfrac = {cmpos}
.param vcm = {0.3 + cmfrac*(vddio - 0.6)}
.param hys = 0
.param hys1_on = {floor(hys/2)}
.param hys0_on = {hys - 2*floor(hys/2)}
.param settle = 20n
.param sweep = 480n

vvddio vddio 0 {vddio}
vvdd vdd 0 {vdd}
vvddload vddload 0 {vdd}
vterm_en term_en 0 {vddio}
vacc_en acc_en 0 0
* The straps rise in the settling time, so the operating point is found with HYS 00, where the
* receiver has no positive feedback of its own.
vhys1 hys1 0 pwl(0 0 {settle/2} {hys1_on*vddio})
vhys0 hys0 0 pwl(0 0 {settle/2} {hys0_on*vddio})

* SOURCE
vsrcp srcp 0 pwl(0 {vcm - 0.06} {settle} {vcm - 0.06} {settle + sweep} {vcm + 0.06} {settle + 2*sweep} {vcm - 0.06})
vsrcn srcn 0 pwl(0 {vcm + 0.06} {settle} {vcm + 0.06} {settle + sweep} {vcm - 0.06} {settle + 2*sweep} {vcm + 0.06})
rsrcp srcp inp 50
rsrcn srcn inn 50

* RECEIVER AND LOAD
xdut inp inn term_en acc_en hys1 hys0 clk_out vddio vdd 0 drico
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
