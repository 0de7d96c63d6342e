DRICO core bench: both stages and the combiner alone, three clock cycles at the pins

* CONDITIONS
* +/-50 mV on each side about VDDIO/2 behind 50 ohm, with 100 ohm across the pins outside the
* core, so the pins see 100 mVppd with 200 ps 20-80% edges. The third cycle is judged.
.param vcm = {vddio/2}
.param period = 10n
.param edge = {200p/0.6}
.param start = 1n
.param clocks = 3
.param hys = 0
.param hys1_on = {floor(hys/2)}
.param hys0_on = {hys - 2*floor(hys/2)}

vvddio vddio 0 {vddio}
vhys1 hys1 0 {hys1_on*vddio}
vhys0 hys0 0 {hys0_on*vddio}
vsrcp srcp 0 pulse({vcm - 0.05} {vcm + 0.05} {start} {edge} {edge} {period/2 - edge} {period})
vsrcn srcn 0 pulse({vcm + 0.05} {vcm - 0.05} {start} {edge} {edge} {period/2 - edge} {period})
rsrcp srcp inp 50
rsrcn srcn inn 50
rterm inp inn 100

* CORE
* Each self-bias loop is closed by wire at its break ports, as in drico.spice.
xdut inp inn hys1 hys0 y yb vddio 0 nbias_a nbias_a pbias_a pbias_a nbias_b nbias_b pbias_b pbias_b drico_core
cloady y 0 10f
cloadyb yb 0 10f

.save v(inp) v(inn) v(y) v(yb)
.csparam tstop = {start + clocks*period}
.csparam judged = {start + (clocks - 1)*period}
.csparam vddio_c = {vddio}

.control
set num_threads=1
tran 5p $&tstop 0 5p
let din = v(inp) - v(inn)
let dy = v(y) - v(yb)

* EDGES
* Pin crossings of the third cycle, and the first Y/YB crossing after each
meas tran tinr when din=0 rise=3
meas tran tinf when din=0 fall=3
meas tran tyr when dy=0 rise=1 td=tinr
meas tran tyf when dy=0 fall=1 td=tinf
let delay_ns = 1e9*max(tyr - tinr, tyf - tinf)
let split_ps = 1e12*abs((tyr - tinr) - (tyf - tinf))

* SWING
meas tran ymax max v(y) from=$&judged to=$&tstop
meas tran ymin min v(y) from=$&judged to=$&tstop
meas tran ybmax max v(yb) from=$&judged to=$&tstop
meas tran ybmin min v(yb) from=$&judged to=$&tstop
let swing_pct = 100*min(ymax - ymin, ybmax - ybmin)/vddio_c
print delay_ns split_ps swing_pct
.endc

.end
