DRICO combiner bench: stage-like drive on A and B, real lsdrv on Y and YB

* CONDITIONS
* Each stage is modelled as a current output with one input pair conducting. The drive is
* the weakest corner at each I/O supply (45 uA at 2.5 V), and a weak-inversion pair steers it
* over vsteer (2nUt). vd is the pin differential, so trip points in vd are pin-referred.
.param mid = {vddio/2}
.param istage = {vddio < 3 ? 45u : (vddio < 3.45 ? 150u : 200u)}
.param vsteer = 50m
.param rstage = 200k
.param vrail = 0.1
.param period = 10n
.param edge = {200p/0.6}
.param start = 1n
.param clocks = 3
.param hold = {start + clocks*period + 4n}
.param sweep = 200n
.param vramp = 30m

* SUPPLIES
vvddio vddio 0 {vddio}
vvddtrip vddtrip 0 {vddio}
vvdd vdd 0 {vdd}
vvddload vddload 0 {vdd}
vmid mid 0 {mid}

* PIN DIFFERENTIAL
* Three clock cycles of +/-50 mV with 200 ps 20-80% edges, then a slow triangle of +/-30 mV.
vd vd 0 pwl(0 -50m {start} -50m {start+edge} 50m
+ {start+period/2} 50m {start+period/2+edge} -50m
+ {start+period} -50m {start+period+edge} 50m
+ {start+1.5*period} 50m {start+1.5*period+edge} -50m
+ {start+2*period} -50m {start+2*period+edge} 50m
+ {start+2.5*period} 50m {start+2.5*period+edge} -50m
+ {hold} {-vramp} {hold+sweep} {vramp} {hold+2*sweep} {-vramp})

* STAGE MODELS
* Stage A sees vd and stage B sees -vd. Each output current fades within vrail of a rail,
* as a mirror output does in triode.
bstagea 0 a i = {istage}*((1+tanh(v(vd)/{vsteer}))/2*(1-exp(-(v(vddio)-v(a))/{vrail})) - (1-tanh(v(vd)/{vsteer}))/2*(1-exp(-v(a)/{vrail})))
bstageb 0 b i = {istage}*((1-tanh(v(vd)/{vsteer}))/2*(1-exp(-(v(vddio)-v(b))/{vrail})) - (1+tanh(v(vd)/{vsteer}))/2*(1-exp(-v(b)/{vrail})))
routa a mid {rstage}
routb b mid {rstage}
cstagea a 0 10f  ; stage output drains and wire, estimated
cstageb b 0 10f  ; stage output drains and wire, estimated

* COMBINER AND LOAD
xdut a b y yb vddio 0 drico_combiner
cwirey y 0 5f    ; wire load, estimated
cwireyb yb 0 5f  ; wire load, estimated
xlsdrv y yb clk vdd 0 drico_lsdrv
cwireclk clk 0 10f  ; wire load, estimated
xload load clk vddload 0 sg13g2_buf_16
cload load 0 200f

* TRIP POINT
* A second copy with A and B tied to one source, on its own supply so it adds no current.
vtrip trip 0 0
xtrip trip trip ytrip ybtrip vddtrip 0 drico_combiner

.save v(a) v(b) v(y) v(yb) v(vd) v(trip) v(ytrip) i(vvddio)
.csparam vddio_c = {vddio}
.csparam mid_c = {mid}
.csparam period_c = {period}
.csparam start_c = {start}
.csparam clocks_c = {clocks}
.csparam hold_c = {hold}
.csparam sweep_c = {sweep}
.csparam gain_c = {istage/vsteer*rstage}

.control
set num_threads=1

* SQUARING TRIP
dc vtrip 0 $&vddio_c 2m
meas dc trip_point when v(ytrip)=$&mid_c
let trip_v = trip_point
print trip_v

* CLOCK EDGES
let tclk = start_c + clocks_c*period_c
tran 2p $&tclk 0 5p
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
let tfrom = start_c + period_c
let tto = start_c + clocks_c*period_c
meas tran iavg avg i(vvddio) from=$&tfrom to=$&tto
let supply_ua = -1e6*iavg
print delay_ns split_ps supply_ua

* SLOW RAMP
let tend = hold_c + 2*sweep_c
tran 0.5n $&tend 0 0.5n
let tend = hold_c + 2*sweep_c
let dy = v(y) - v(yb)
let tmid = hold_c + sweep_c
meas tran tup when dy=0 rise=last from=$&hold_c to=$&tmid
meas tran tdown when dy=0 fall=last from=$&tmid to=$&tend
meas tran vup find v(vd) at=tup
meas tran vdown find v(vd) at=tdown
let stage_gain = gain_c
let hysteresis_mv = 1e3*(vup - vdown)

print hysteresis_mv stage_gain
.endc
.end
