DRICO combiner trip point, A and B tied

* SUPPLY AND INPUT
.param mid = {vddio/2}
vvddio vddio 0 {vddio}
vin in 0 0

* COMBINER
xdut in in y yb vddio 0 drico_combiner

.save v(in) v(y) v(yb)
.csparam vddio_c = {vddio}
.csparam mid_c = {mid}

.control
set num_threads=1
dc vin 0 $&vddio_c 2m
meas dc trip_point when v(y)=$&mid_c
let trip_offset_v = trip_point - $&mid_c
print trip_offset_v
.endc

.end
