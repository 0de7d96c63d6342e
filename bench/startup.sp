DRICO startup bench: supplies ramp with the input idle, then the input toggles
.include $ROOT/spice/drico.spice

* CONDITIONS
* Both supplies ramp in 1 us, the input idles at a common mode that follows VDDIO for
* another 1 us, then 20 cycles at 100 MHz start at 2 us.
.param cmfrac = {cmpos}
.param rise = 1u
.param start = 2u
.param period = 10n
.param ramp = {200p/0.6}
.param tstop = {start + 20.3*period}
.param hys = 0
.param hys1_on = {floor(hys/2)}
.param hys0_on = {hys - 2*floor(hys/2)}

* SUPPLIES
vvddio vddio 0 pwl(0 0 {rise} {vddio})
vvdd vdd 0 pwl(0 0 {rise} {vdd})
vvddload vddload 0 pwl(0 0 {rise} {vdd})
vterm_en term_en 0 pwl(0 0 {rise} {vddio})
vacc_en acc_en 0 0
vhys1 hys1 0 pwl(0 0 {rise} {hys1_on*vddio})
vhys0 hys0 0 pwl(0 0 {rise} {hys0_on*vddio})

* SOURCE
* The common mode tracks the ramping VDDIO as vcm = 0.3 + cmpos*(VDDIO - 0.6), held at
* or above 0 V. Both pins sit at the common mode until one edge time before the start.
vdiff diff 0 pulse(-0.05 0.05 {start} {ramp} {ramp} {period/2 - ramp} {period})
bgate gate 0 v = min(1, max(0, (time - start + ramp)/ramp))
bcmp srcp 0 v = max(0, 0.3 + cmfrac*(v(vddio) - 0.6))*min(1, v(vddio)/0.3) + v(diff)*v(gate)
bcmn srcn 0 v = max(0, 0.3 + cmfrac*(v(vddio) - 0.6))*min(1, v(vddio)/0.3) - v(diff)*v(gate)
rsrcp srcp inp 50
rsrcn srcn inn 50

* RECEIVER AND LOAD
xdut inp inn term_en acc_en hys1 hys0 clk_out vddio vdd 0 drico
xload load clk_out vddload 0 sg13g2_buf_16
cload load 0 200f

.save v(inp) v(inn) v(clk_out) v(vddio)
.csparam tstop_c = {tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n $&tstop_c 0 1n uic
wrdata startup.txt v(inp) v(inn) v(clk_out) v(vddio)
.endc
.end
