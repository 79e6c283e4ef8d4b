RC ladder of two sections as the core cell, its wire loads in an estimates table
.subckt stage in out gnd
r1 in out 100
cnode out gnd 100f
.ends
.subckt core in out gnd
xa in mid gnd stage
xb mid out gnd stage
.ends
vin src 0 dc 0 ac 1
xcore src out 0 core
.control
set num_threads=1
ac dec 400 1e7 1e12
let reference = vdb(out)[0] - 3.0103
meas ac bw when vdb(out)=$&reference fall=1
let bw_ghz = bw / 1e9
echo "bw_ghz = $&bw_ghz"
.endc
.end
