Coupling capacitor across an inverting gain of 4, beside a grounded one of five times its value
vin src 0 dc 0 ac 1
r1 src in 1k
cnode in 0 100f
cw_in in 0 10f
eamp out 0 in 0 -4
rload out 0 1k
cw_in__out in out 2f
.control
set num_threads=1
ac dec 400 1e7 1e12
let reference = vdb(in)[0] - 3.0103
meas ac bw when vdb(in)=$&reference fall=1
let bw_ghz = bw / 1e9
echo "bw_ghz = $&bw_ghz"
.endc
.end
