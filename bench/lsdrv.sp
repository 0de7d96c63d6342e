DRICO lsdrv bench: complementary VDDIO edges, nominal and with A and AB overlapping or underlapping

* CONDITIONS
* A skew of +150 ps holds both inputs high for 300 ps at every edge, and -150 ps holds
* both low. Each edge is timed from the mean of the A and AB crossings.
.param period = 10n
.param edge = 150p
.param first = 2n
.param skewover = 150p
.param skewunder = -150p
.param tstop = {first + 1.82*period}

* SUPPLIES
* Each copy has its own core supply. Only the nominal copy's current is reported, and
* the drivers and the clock buffers are on sources of their own.
vvddio vddio 0 {vddio}
vvdd vdd 0 {vdd}
vvddover vddover 0 {vdd}
vvddunder vddunder 0 {vdd}
vvddload vddload 0 {vdd}

* DRIVERS
* Bench inverters sized like the combiner's squaring inverters. The sources are inverted
* drive, so srca is shaped like AB.
.subckt driven_lsdrv y vdd vddio vddload skew=0
.param t1 = {first}
.param t2 = {first + period/2}
va srca 0 pwl(0 {vddio} {t1-skew} {vddio} {t1-skew+edge} 0 {t2+skew} 0 {t2+skew+edge} {vddio}
+ {t1+period-skew} {vddio} {t1+period-skew+edge} 0 {t2+period+skew} 0 {t2+period+skew+edge} {vddio})
vb srcb 0 pwl(0 0 {t1+skew} 0 {t1+skew+edge} {vddio} {t2-skew} {vddio} {t2-skew+edge} 0
+ {t1+period+skew} 0 {t1+period+skew+edge} {vddio} {t2+period-skew} {vddio} {t2+period-skew+edge} 0)
xpa a srca vddio vddio sg13_hv_pmos w=3u l=0.4u ng=1 m=1
xna a srca 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xpb ab srcb vddio vddio sg13_hv_pmos w=3u l=0.4u ng=1 m=1
xnb ab srcb 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
cwirea a 0 5f   ; wire load, estimated
cwireab ab 0 5f  ; wire load, estimated
xdut a ab y vdd 0 drico_lsdrv
cwirey y 0 10f  ; wire load, estimated
xload load y vddload 0 sg13g2_buf_16
cload load 0 200f
.ends

* CASES
xnom y vdd vddio vddload driven_lsdrv skew=0
xover yover vddover vddio vddload driven_lsdrv skew={skewover}
xunder yunder vddunder vddio vddload driven_lsdrv skew={skewunder}

.save v(xnom.a) v(xnom.ab) v(y) v(xover.a) v(xover.ab) v(yover) v(xunder.a) v(xunder.ab) v(yunder) i(vvdd)
.csparam tstop_c = {tstop}
.csparam period_c = {period}
.csparam first_c = {first}
.csparam vddio_c = {vddio}
.csparam vdd_c = {vdd}

.control
set num_threads=1
tran 2p $&tstop_c 0 5p

let vin = vddio_c/2
let vout = vdd_c/2
let vlow = 0.2*vdd_c
let vhigh = 0.8*vdd_c

* NOMINAL
meas tran tar when v(xnom.a)=vin rise=2
meas tran tabf when v(xnom.ab)=vin fall=2
meas tran taf when v(xnom.a)=vin fall=2
meas tran tabr when v(xnom.ab)=vin rise=2
meas tran tyr when v(y)=vout rise=2
meas tran tyf when v(y)=vout fall=2
let tplh = tyr - (tar + tabf)/2
let tphl = tyf - (taf + tabr)/2
let delay_ns = 1e9*(tplh + tphl + abs(tplh - tphl))/2
let split_ps = 1e12*abs(tplh - tphl)
meas tran trlow when v(y)=vlow rise=2
meas tran trhigh when v(y)=vhigh rise=2
meas tran tfhigh when v(y)=vhigh fall=2
meas tran tflow when v(y)=vlow fall=2
let rise_ps = 1e12*(trhigh - trlow)
let fall_ps = 1e12*(tflow - tfhigh)
let edge_ps = (rise_ps + fall_ps + abs(rise_ps - fall_ps))/2
let tfrom = first_c + period_c - 1n
let tto = tfrom + period_c
meas tran iavg avg i(vvdd) from=$&tfrom to=$&tto
let supply_ua = -1e6*iavg

* OVERLAP
meas tran oar when v(xover.a)=vin rise=2
meas tran oabf when v(xover.ab)=vin fall=2
meas tran oaf when v(xover.a)=vin fall=2
meas tran oabr when v(xover.ab)=vin rise=2
meas tran oyr when v(yover)=vout rise=2
meas tran oyf when v(yover)=vout fall=2
let overlap_plh = oyr - (oar + oabf)/2
let overlap_phl = oyf - (oaf + oabr)/2
let split_overlap_ps = 1e12*abs(overlap_plh - overlap_phl)
let overlap_ps = 1e12*(oabf - oar)

* UNDERLAP
meas tran uar when v(xunder.a)=vin rise=2
meas tran uabf when v(xunder.ab)=vin fall=2
meas tran uaf when v(xunder.a)=vin fall=2
meas tran uabr when v(xunder.ab)=vin rise=2
meas tran uyr when v(yunder)=vout rise=2
meas tran uyf when v(yunder)=vout fall=2
let underlap_plh = uyr - (uar + uabf)/2
let underlap_phl = uyf - (uaf + uabr)/2
let split_underlap_ps = 1e12*abs(underlap_plh - underlap_phl)
let underlap_ps = 1e12*(uar - uabf)

print delay_ns split_ps edge_ps rise_ps fall_ps supply_ua
print split_overlap_ps overlap_ps split_underlap_ps underlap_ps
.endc
.end
