DRICO clk bench: whole receiver toggling for 16 cycles
.include $ROOT/spice/drico.spice

* CONDITIONS
.param fclk = {fclk_mhz}
.param cmfrac = {cmpos}
.param vcm = {0.3 + cmfrac*(vddio - 0.6)}
.param termination = 1
.param coupling = 0
.param hys = 0
.param hys1_on = {floor(hys/2)}
.param hys0_on = {hys - 2*floor(hys/2)}
.param term_on = {termination}
.param ac_on = {coupling}
.param period = {1u/fclk}
.param ramp = {200p/0.6}
.param delay = {1n + ac_on*period}
.param tstop = {delay + 16.3*period}
.param tlow = {delay - period/2 + (1 - ac_on)*period}

* SUPPLIES
* The clock buffer has its own source, so its current is not counted.
vvddio vddio 0 {vddio}
vvdd vdd 0 {vdd}
vvddload vddload 0 {vdd}
vterm_en term_en 0 {term_on*vddio}
vacc_en acc_en 0 {ac_on*vddio}
* The straps rise before the first edge, so the operating point is found with HYS 00.
vhys1 hys1 0 pwl(0 0 0.5n {hys1_on*vddio})
vhys0 hys0 0 pwl(0 0 0.5n {hys0_on*vddio})

* SOURCE
* Trapezoid of +/-50 mV on each side behind 50 ohm. With coupling = 1 the pins are coupled
* through 10 nF and terminated by an external 100 ohm resistor.
* The coupled source starts at its mean, so the capacitors hold no differential charge,
* and steps to its low level half a period before the first rising edge.
vsrcp srcp0 0 pulse({vcm - 0.05} {vcm + 0.05} {delay} {ramp} {ramp} {period/2 - ramp} {period})
vsrcn srcn0 0 pulse({vcm + 0.05} {vcm - 0.05} {delay} {ramp} {ramp} {period/2 - ramp} {period})
vstartp srcp srcp0 pwl(0 {ac_on*0.05} {tlow} {ac_on*0.05} {tlow + ramp} 0)
vstartn srcn srcn0 pwl(0 {-ac_on*0.05} {tlow} {-ac_on*0.05} {tlow + ramp} 0)
rsrcp srcp padp 50
rsrcn srcn padn 50
ccoupp padp inp 10n
ccoupn padn inn 10n
rshortp padp inp {ac_on > 0.5 ? 1e12 : 1m}
rshortn padn inn {ac_on > 0.5 ? 1e12 : 1m}
rext inp inn {ac_on > 0.5 ? 100 : 1e12}

* RECEIVER AND LOAD
xdut inp inn term_en acc_en hys1 hys0 clk_out vddio vdd 0 drico
xload load clk_out vddload 0 sg13g2_buf_16
cload load 0 200f

.save v(inp) v(inn) v(clk_out) v(xdut.xcore.a) v(xdut.xcore.b) i(vvddio) i(vvdd)
.csparam tstop_c = {tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* A 20 ps step moves duty by under 0.01 % and delay by about 2 ps against 10 ps, at two thirds of the time
tran 20p $&tstop_c 0 20p
let iddio = -i(vvddio)
let idd = -i(vvdd)
let va = v(xdut.xcore.a)
let vb = v(xdut.xcore.b)
wrdata clk.txt v(inp) v(inn) v(clk_out) va vb iddio idd
.endc
.end
