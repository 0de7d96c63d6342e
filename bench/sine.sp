DRICO sine bench: clipped sine from a TCXO, single-ended and AC-coupled
.include $ROOT/spice/drico.spice

* CONDITIONS
.param fsine = {fsine_mhz}
.param period = {1u/fsine}
.param judged = 4
.param cycles = {judged}
.param tstop = {(3.2 + cycles)*period}
.param hys = 0
.param hyscode = {hys}
.param hys1_on = {floor(hyscode/2)}
.param hys0_on = {hyscode - 2*floor(hyscode/2)}

* SUPPLIES
* TERM_EN low and ACC_EN high, so the divider biases both pins at VDDIO/2
vvddio vddio 0 {vddio}
vvdd vdd 0 {vdd}
vvddload vddload 0 {vdd}
vterm_en term_en 0 0
vacc_en acc_en 0 {vddio}
vhys1 hys1 0 {hys1_on*vddio}
vhys0 hys0 0 {hys0_on*vddio}

* SOURCE
* A sine of 0.5 V amplitude clipped at +/-0.4 V behind 50 ohm into INP through 10 nF. INN is
* held to VSS through 10 nF. The clipped sine has no mean, so the operating point already
* holds the capacitors at their settled charge.
bsrc src 0 v = {max(-0.4, min(0.4, 0.5*sin(2*pi*fsine*1e6*time)))}
rsrc src pad 50
ccoupp pad inp 10n
ccoupn inn 0 10n

* RECEIVER AND LOAD
xdut inp inn term_en acc_en hys1 hys0 clk_out vddio vdd 0 drico
xload load clk_out vddload 0 sg13g2_buf_16
cload load 0 200f

.save v(inp) v(inn) v(clk_out) i(vvddio) i(vvdd)
.csparam tstop_c = {tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p $&tstop_c 0 20p
let iddio = -i(vvddio)
let idd = -i(vvdd)
wrdata sine.txt v(inp) v(inn) v(clk_out) iddio idd
.endc
.end
