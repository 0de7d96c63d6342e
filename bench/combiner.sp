DRICO combiner bench: two input stages on A and B, real lsdrv on Y and YB
.include $ROOT/bench/combiner_fixture.cir

* CONDITIONS
* Three clock cycles of +/-50 mV on each side behind 50 ohm with 200 ps 20-80% edges, so the
* terminated pins see 100 mVppd.
.param cmfrac = {cmpos}
.param vcm = {0.3 + cmfrac*(vddio - 0.6)}
.param period = 10n
.param edge = {200p/0.6}
.param start = 1n
.param clocks = 3

vd vd 0 pulse(-100m 100m {start} {edge} {edge} {period/2 - edge} {period})

* TRIP POINT
* A second copy with A and B tied to one source, on its own supply so it adds no current.
vvddtrip vddtrip 0 {vddio}
vtrip trip 0 0
xtrip trip trip ytrip ybtrip vddtrip 0 drico_combiner

.save v(a) v(b) v(y) v(yb) v(ytrip) i(vvddcomb)
.csparam vddio_c = {vddio}
.csparam period_c = {period}
.csparam start_c = {start}
.csparam clocks_c = {clocks}

.control
set num_threads=1

* SQUARING TRIP
dc vtrip 0 $&vddio_c 2m
let half = vddio_c/2
meas dc trip_point when v(ytrip)=half
let trip_v = trip_point
print trip_v
set trip = $&trip_v

* CLOCK EDGES
* A latch that holds A and B stops Y toggling. y_crossings shows it, and the edge
* measures below then fail and keep these starting values, which give a negative delay
* and a split of about 1 s, so neither can pass.
let tclk = start_c + clocks_c*period_c
tran 2p $&tclk 0 5p
let tabr = 0
let tabf = 0
let tyr = -1
let tyf = -2
let tfrom = start_c + period_c
let tto = start_c + clocks_c*period_c
meas tran ymax max v(y) from=$&tfrom to=$&tto
meas tran ymin min v(y) from=$&tfrom to=$&tto
let y_swing_pct = 100*(ymax - ymin)/vddio_c
meas tran iavg avg i(vvddcomb) from=$&tfrom to=$&tto
let supply_ua = 1e6*iavg
print y_swing_pct supply_ua

* SETTLED STAGE LEVEL
* A just before each edge of the second cycle, against the squaring trip
let thigh = start_c + 1.5*period_c - 50p
let tlow = start_c + 2*period_c - 50p
meas tran a_high find v(a) at=$&thigh
meas tran a_low find v(a) at=$&tlow
let a_high_mv = 1000*(a_high - $trip)
let a_low_mv = 1000*($trip - a_low)
print a_high_mv a_low_mv

* Y CROSSINGS
* Every crossing of VDDIO/2 by Y in the judged cycles, 4 for two clock cycles.
let ysamples = length(v(y))
let yhalf = vddio_c/2
let yup = v(y) gt yhalf
let ynext = yup[1,ysamples-1]
let yprev = yup[0,ysamples-2]
let ywindow = (time[1,ysamples-1] gt tfrom) * (time[1,ysamples-1] le tto)
let ychange = abs(ynext - yprev)*ywindow
let y_crossings = mean(ychange)*length(ychange)
print y_crossings
let dab = v(a) - v(b)
let dy = v(y) - v(yb)
meas tran tabr when dab=0 rise=2
meas tran tyr when dy=0 rise=2
meas tran tabf when dab=0 fall=2
meas tran tyf when dy=0 fall=2
let tpr = tyr - tabr
let tpf = tyf - tabf
let delay_ns = 1e9*(tpr + tpf + abs(tpr - tpf))/2
let split_ps = 1e12*abs(tpr - tpf)
print delay_ns split_ps
.endc
.end
