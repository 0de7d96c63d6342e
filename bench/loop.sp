DRICO loop bench: loop gain of each self-bias loop at the trip point

* CONDITIONS
* Four copies of the core, each with one self-bias loop opened at the core's break ports by a
* test source between the bias node and the gate that it drives (a follower gate of a few fF
* inside the stage), so voltage injection alone gives the loop gain. Each copy drives its
* level shifter, which loads the clock output with one buffer input and its wire.
.param cmfrac = {cmpos}
.param vcm = {0.3 + cmfrac*(vddio - 0.6)}
.param hys = 0
.param hys1_on = {floor(hys/2)}
.param hys0_on = {hys - 2*floor(hys/2)}

vvddio vddio 0 {vddio}
vvdd vdd 0 {vdd}
vhys1 hys1 0 {hys1_on*vddio}
vhys0 hys0 0 {hys0_on*vddio}
vsrcp srcp 0 {vcm}
vsrcn srcn 0 {vcm}
rsrcp srcp inp 50
rsrcn srcn inn 50
rterm inp inn 100

* LOOP AN OPEN
xcore1 inp inn hys1 hys0 y1 yb1 vddio 0 nb_a1 nt_a1 pb_a1 pb_a1
+ nb_b1 nb_b1 pb_b1 pb_b1 drico_core
xlsdrv1 y1 yb1 clk1 vdd 0 drico_lsdrv
cwire_y1 y1 0 10f
cwire_yb1 yb1 0 10f
cload_clk1 clk1 0 27f
vtest1 nt_a1 nb_a1 dc 0 ac 1

* LOOP AP OPEN
xcore2 inp inn hys1 hys0 y2 yb2 vddio 0 nb_a2 nb_a2 pb_a2 pt_a2
+ nb_b2 nb_b2 pb_b2 pb_b2 drico_core
xlsdrv2 y2 yb2 clk2 vdd 0 drico_lsdrv
cwire_y2 y2 0 10f
cwire_yb2 yb2 0 10f
cload_clk2 clk2 0 27f
vtest2 pt_a2 pb_a2 dc 0 ac 1

* LOOP BN OPEN
xcore3 inp inn hys1 hys0 y3 yb3 vddio 0 nb_a3 nb_a3 pb_a3 pb_a3
+ nb_b3 nt_b3 pb_b3 pb_b3 drico_core
xlsdrv3 y3 yb3 clk3 vdd 0 drico_lsdrv
cwire_y3 y3 0 10f
cwire_yb3 yb3 0 10f
cload_clk3 clk3 0 27f
vtest3 nt_b3 nb_b3 dc 0 ac 1

* LOOP BP OPEN
xcore4 inp inn hys1 hys0 y4 yb4 vddio 0 nb_a4 nb_a4 pb_a4 pb_a4
+ nb_b4 nb_b4 pb_b4 pt_b4 drico_core
xlsdrv4 y4 yb4 clk4 vdd 0 drico_lsdrv
cwire_y4 y4 0 10f
cwire_yb4 yb4 0 10f
cload_clk4 clk4 0 27f
vtest4 pt_b4 pb_b4 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1k 100g
let gain = -v(nb_a1)/v(nt_a1)
let re = real(gain)
let im = imag(gain)
wrdata loop_an.txt re im
let gain = -v(pb_a2)/v(pt_a2)
let re = real(gain)
let im = imag(gain)
wrdata loop_ap.txt re im
let gain = -v(nb_b3)/v(nt_b3)
let re = real(gain)
let im = imag(gain)
wrdata loop_bn.txt re im
let gain = -v(pb_b4)/v(pt_b4)
let re = real(gain)
let im = imag(gain)
wrdata loop_bp.txt re im
.endc
.end
