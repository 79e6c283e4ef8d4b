Two-pole feedback loop near critical damping: capacitance at the fast pole raises bandwidth
.subckt amplifier src out gnd
esum n0 gnd src out 9
r1 n0 n1 400
cnode1 n1 gnd 90f
cw_n1 n1 gnd 10f
ebuffer n2 gnd n1 gnd 1
r2 n2 out 100
cnode2 out gnd 8f
cw_out out gnd 2f
.ends
vin src 0 dc 0 ac 1
xamp src out 0 amplifier
.control
set num_threads=1
ac dec 400 1e7 1e12
let reference = vdb(out)[0] - 3.0103
meas ac bw when vdb(out)=$&reference fall=1
let bw_ghz = bw / 1e9
echo "bw_ghz = $&bw_ghz"
.endc
.end
