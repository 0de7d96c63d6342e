DRICO chatter bench: slow differential sine with seeded noise
.include $ROOT/spice/drico.spice

* CONDITIONS
* noise_uv is the receiver's own input-referred rms noise at the pins from the noise bench at
* the row's corner. Each source carries an independent seeded noise sized so that the noise
* at the terminated pins is twice that, white to 2 GHz (0.25 ns samples).
.param fsine = 10
.param period = {1u/fsine}
.param tstop = {6.02*period}
.param cmfrac = {cmpos}
.param vcm = {0.3 + cmfrac*(vddio - 0.6)}
.param pin_noise = {noise_uv}
.param source_sigma = {2*sqrt(2)*pin_noise*1e-6}
.param hys = 0
.param hyscode = {hys}
.param hys1_on = {floor(hyscode/2)}
.param hys0_on = {hyscode - 2*floor(hyscode/2)}
.options seed=11

* SUPPLIES
vvddio vddio 0 {vddio}
vvdd vdd 0 {vdd}
vvddload vddload 0 {vdd}
vterm_en term_en 0 {vddio}
vacc_en acc_en 0 0
vhys1 hys1 0 {hys1_on*vddio}
vhys0 hys0 0 {hys0_on*vddio}

* SOURCE
* 200 mVppd at the terminated pins, so +/-100 mV on each side at the source
vsinp sinp 0 sin({vcm} 0.1 {fsine*1e6})
vsinn sinn 0 sin({vcm} -0.1 {fsine*1e6})
vnoisep srcp sinp dc 0 trrandom(2 0.25n 0 {source_sigma} 0)
vnoisen srcn sinn dc 0 trrandom(2 0.25n 0 {source_sigma} 0)
rsrcp srcp inp 50
rsrcn srcn inn 50

* RECEIVER AND LOAD
xdut inp inn term_en acc_en hys1 hys0 clk_out vddio vdd 0 drico
xload load clk_out vddload 0 sg13g2_buf_16
cload load 0 200f

.save v(inp) v(inn) v(clk_out)
.csparam tstop_c = {tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p $&tstop_c 0 50p
* The noise sources' breakpoints repeat time points, so the waves go out on a 20 ps grid
linearize v(inp) v(inn) v(clk_out)
wrdata chatter.txt v(inp) v(inn) v(clk_out)
.endc
.end
