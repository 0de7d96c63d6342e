DRICO hysteresis bench: slow pin ramp through two input stages and the combiner
.include $ROOT/bench/combiner_fixture.cir

* CONDITIONS
* A triangle of +/-20 mV pin differential at 0.1 mV/ns, after 20 ns at its low end.
.param cmfrac = {cmpos}
.param vcm = {0.3 + cmfrac*(vddio - 0.6)}
.param hold = 20n
.param sweep = 400n
.param vramp = 40m

vd vd 0 pwl(0 {-vramp} {hold} {-vramp} {hold+sweep} {vramp} {hold+2*sweep} {-vramp})

.save v(y) v(yb) v(inp) v(inn)
.csparam hold_c = {hold}
.csparam sweep_c = {sweep}

.control
set num_threads=1

* Trip points of Y against the pin differential, up and down. Their difference is the
* hysteresis, and the stages' common offset cancels in it.
let tend = hold_c + 2*sweep_c
tran 0.5n $&tend 0 0.5n
let tend = hold_c + 2*sweep_c
let tmid = hold_c + sweep_c
let dy = v(y) - v(yb)
let vpin = v(inp) - v(inn)
meas tran tup when dy=0 rise=last from=$&hold_c to=$&tmid
meas tran tdown when dy=0 fall=last from=$&tmid to=$&tend
meas tran vup find vpin at=tup
meas tran vdown find vpin at=tdown
let hysteresis_mv = 1e3*(vup - vdown)
print hysteresis_mv
.endc
.end
