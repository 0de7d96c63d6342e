DRICO stage bench: twin input stages on the real combiner

* CONDITIONS
* Source of +/-50 mV on each side with 200 ps 20-80% edges behind 50 ohm, so the
* terminated pins see 100 mVppd. Three cycles; the last two whole cycles are judged.
.param cmfrac = {cmpos}
.param vcm = {0.3 + cmfrac*(vddio - 0.6)}
.param period = 10n
.param ramp = {200p/0.6}
.param delay = 2n
.param hys = 0
.param hys1_on = {floor(hys/2)}
.param hys0_on = {hys - 2*floor(hys/2)}
.csparam vddio_c = {vddio}
.csparam mid_c = {vddio/2}

* SUPPLIES
* Stage A has its own source so that its current can be read alone.
vvddio vddio 0 {vddio}
vvddtrip vddtrip 0 {vddio}
vvddio_a vddio vddio_a 0
vvdd vdd 0 {vdd}
vvddload vddload 0 {vdd}
vhys1 hys1 0 {hys1_on*vddio}
vhys0 hys0 0 {hys0_on*vddio}

* SOURCE
* vofs is swept only in the dc analyses, where the pulse sources sit at the common mode.
vsrcp srcx 0 dc {vcm} pulse({vcm - 0.05} {vcm + 0.05} {delay} {ramp} {ramp} {period/2 - ramp} {period})
vsrcn srcn 0 dc {vcm} pulse({vcm + 0.05} {vcm - 0.05} {delay} {ramp} {ramp} {period/2 - ramp} {period})
vofs srcp srcx dc 0
rsrcp srcp inp 50
rsrcn srcn inn 50
rterm inp inn 100

* STAGES
xstage_a inp inn a vddio_a 0 nbias_a nbias_a pbias_a pbias_a hys1 hys0 y yb drico_stage
xstage_b inn inp b vddio 0 nbias_b nbias_b pbias_b pbias_b hys1 hys0 yb y drico_stage

* LOAD
xcombiner a b y yb vddio 0 drico_combiner
cwire_a a 0 3f  ; wire load, estimated
cwire_b b 0 3f  ; wire load, estimated
xlsdrv y yb clk vdd 0 drico_lsdrv
cwire_clk clk 0 10f  ; wire load, estimated
xload load clk vddload 0 sg13g2_buf_16
cload load 0 200f

* COMBINER TRIP
* A copy with A and B tied gives the level at which the squaring inverters switch.
vtrip trip 0 0
xtrip trip trip ytrip ybtrip vddtrip 0 drico_combiner

.save v(inp) v(inn) v(a) i(vvddio_a) v(xstage_a.s) v(xstage_a.sb) v(ytrip)

.control
set num_threads=1

* THRESHOLD
dc vtrip 0 $&vddio_c 2m
meas dc trip_point when v(ytrip)=$&mid_c
set threshold = $&trip_point

* OFFSET
* Trip of stage A swept up and down, so the latch hysteresis cancels in the mean.
* The pins see half of vofs. The sweep stalled where A crosses the trip at ss_cold with
* the default 50 iterations a point, so it is given more.
option itl2=500
dc vofs -40m 40m 0.2m
meas dc trip_up when v(a)=$threshold cross=1
dc vofs 40m -40m -0.2m
meas dc trip_down when v(a)=$threshold cross=1

* EDGES
tran 5p 33n 0 5p
let vd = v(inp) - v(inn)
meas tran in_lh2 when vd=0 rise=2
meas tran in_hl2 when vd=0 fall=2
meas tran in_lh3 when vd=0 rise=3
meas tran in_hl3 when vd=0 fall=3
meas tran out_lh2 when v(a)=$threshold rise=2
meas tran out_hl2 when v(a)=$threshold fall=2
meas tran out_lh3 when v(a)=$threshold rise=3
meas tran out_hl3 when v(a)=$threshold fall=3
meas tran out_max max v(a) from=11n to=31n
meas tran out_min min v(a) from=11n to=31n
meas tran supply avg i(vvddio_a) from=11n to=31n

* S AND SB
meas tran s_avg avg v(xstage_a.s) from=11n to=31n
meas tran sb_avg avg v(xstage_a.sb) from=11n to=31n
let sdiff = v(xstage_a.s) - v(xstage_a.sb)
meas tran sdiff_max max sdiff from=11n to=31n
meas tran sdiff_min min sdiff from=11n to=31n
meas tran s_lh2 when sdiff=0 rise=2
meas tran s_hl2 when sdiff=0 fall=2

let tplh = (out_lh2 - in_lh2 + out_lh3 - in_lh3)/2
let tphl = (out_hl2 - in_hl2 + out_hl3 - in_hl3)/2
let swing_high_mv = (out_max - $threshold)*1000
let swing_low_mv = ($threshold - out_min)*1000
let split_ps = abs(tplh - tphl)*1e12
let worst = max(max(out_lh2 - in_lh2, out_lh3 - in_lh3), max(out_hl2 - in_hl2, out_hl3 - in_hl3))
let delay_ns = worst*1e9
let tplh_ns = tplh*1e9
let tphl_ns = tphl*1e9
let supply_ua = supply*1e6
let offset_mv = (dc2.trip_up + dc3.trip_down)/4*1000
let trip_v = $threshold
let s_level_mv = s_avg*1000
let sb_level_mv = sb_avg*1000
let s_sb_offset_mv = (s_avg - sb_avg)*1000
let s_swing_high_mv = sdiff_max*1000
let s_swing_low_mv = -sdiff_min*1000
let s_delay = max(s_lh2 - in_lh2, s_hl2 - in_hl2)
let s_delay_ns = s_delay*1e9
echo "swing_high_mv = $&swing_high_mv"
echo "swing_low_mv = $&swing_low_mv"
echo "split_ps = $&split_ps"
echo "delay_ns = $&delay_ns"
echo "tplh_ns = $&tplh_ns"
echo "tphl_ns = $&tphl_ns"
echo "supply_ua = $&supply_ua"
echo "offset_mv = $&offset_mv"
echo "trip_v = $&trip_v"
echo "s_level_mv = $&s_level_mv"
echo "sb_level_mv = $&sb_level_mv"
echo "s_sb_offset_mv = $&s_sb_offset_mv"
echo "s_swing_high_mv = $&s_swing_high_mv"
echo "s_swing_low_mv = $&s_swing_low_mv"
echo "s_delay_ns = $&s_delay_ns"
.endc
.end
