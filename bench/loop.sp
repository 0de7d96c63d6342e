DRICO loop bench: loop gain of each self-bias loop at the trip point
.include $ROOT/spice/drico_core.spice
.include $ROOT/spice/drico.spice

* CONDITIONS
* Four copies of the core, each with one self-bias loop opened by a test source between
* its bias node and the gate that it drives (a follower gate of a few fF inside the
* stage), so voltage injection alone gives the loop gain. Each copy drives its level shifter, which loads
* the clock output with one buffer input and its wire.
.param cmfrac = {cmpos}
.param vcm = {0.3 + cmfrac*(vddio - 0.6)}

vvddio vddio 0 {vddio}
vvdd vdd 0 {vdd}
vsrcp srcp 0 {vcm}
vsrcn srcn 0 {vcm}
rsrcp srcp inp 50
rsrcn srcn inn 50
rterm inp inn 100

* LOOP AN OPEN
xstage_a1 inp inn a1 vddio 0 nb_a1 nt_a1 pb_a1 pb_a1 drico_stage
xstage_b1 inn inp b1 vddio 0 nb_b1 nb_b1 pb_b1 pb_b1 drico_stage
xcombiner1 a1 b1 y1 yb1 vddio 0 drico_combiner
cwire_a1 a1 0 3f
cwire_b1 b1 0 3f
xlsdrv1 y1 yb1 clk1 vdd 0 drico_lsdrv
cload_clk1 clk1 0 27f
vtest1 nt_a1 nb_a1 dc 0 ac 1

* LOOP AP OPEN
xstage_a2 inp inn a2 vddio 0 nb_a2 nb_a2 pb_a2 pt_a2 drico_stage
xstage_b2 inn inp b2 vddio 0 nb_b2 nb_b2 pb_b2 pb_b2 drico_stage
xcombiner2 a2 b2 y2 yb2 vddio 0 drico_combiner
cwire_a2 a2 0 3f
cwire_b2 b2 0 3f
xlsdrv2 y2 yb2 clk2 vdd 0 drico_lsdrv
cload_clk2 clk2 0 27f
vtest2 pt_a2 pb_a2 dc 0 ac 1

* LOOP BN OPEN
xstage_a3 inp inn a3 vddio 0 nb_a3 nb_a3 pb_a3 pb_a3 drico_stage
xstage_b3 inn inp b3 vddio 0 nb_b3 nt_b3 pb_b3 pb_b3 drico_stage
xcombiner3 a3 b3 y3 yb3 vddio 0 drico_combiner
cwire_a3 a3 0 3f
cwire_b3 b3 0 3f
xlsdrv3 y3 yb3 clk3 vdd 0 drico_lsdrv
cload_clk3 clk3 0 27f
vtest3 nt_b3 nb_b3 dc 0 ac 1

* LOOP BP OPEN
xstage_a4 inp inn a4 vddio 0 nb_a4 nb_a4 pb_a4 pb_a4 drico_stage
xstage_b4 inn inp b4 vddio 0 nb_b4 nb_b4 pb_b4 pt_b4 drico_stage
xcombiner4 a4 b4 y4 yb4 vddio 0 drico_combiner
cwire_a4 a4 0 3f
cwire_b4 b4 0 3f
xlsdrv4 y4 yb4 clk4 vdd 0 drico_lsdrv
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
