* DRICO combiner fixture: two input stages on A and B, combiner, lsdrv and clock buffer
* The bench defines vcm and the source differential v(vd); the pins see half of it.

* SUPPLIES
* The combiner has its own source, so that its current can be read alone.
vvddio vddio 0 {vddio}
vvddcomb vddio vddcomb 0
vvdd vdd 0 {vdd}
vvddload vddload 0 {vdd}

* HYSTERESIS STRAPS
.param hys = 0
.param hys1_on = {floor(hys/2)}
.param hys0_on = {hys - 2*floor(hys/2)}
vhys1 hys1 0 {hys1_on*vddio}
vhys0 hys0 0 {hys0_on*vddio}

* PINS
esrcp srcp 0 vol = {vcm} + v(vd)/2
esrcn srcn 0 vol = {vcm} - v(vd)/2
rsrcp srcp inp 50
rsrcn srcn inn 50
rterm inp inn 100

* STAGES
xstage_a inp inn a vddio 0 nbias_a nbias_a pbias_a pbias_a hys1 hys0 y yb drico_stage
xstage_b inn inp b vddio 0 nbias_b nbias_b pbias_b pbias_b hys1 hys0 yb y drico_stage
cwire_a a 0 3f  ; wire load, estimated
cwire_b b 0 3f  ; wire load, estimated

* COMBINER AND LOAD
xdut a b y yb vddcomb 0 drico_combiner
cwirey y 0 5f    ; wire load, estimated
cwireyb yb 0 5f  ; wire load, estimated
xlsdrv y yb clk vdd 0 drico_lsdrv
cwireclk clk 0 10f  ; wire load, estimated
xload load clk vddload 0 sg13g2_buf_16
cload load 0 200f
