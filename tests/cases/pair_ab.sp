Two RC sections with cw_a on the first node and cw_b on the output
vin src 0 dc 0 ac 1
r1 src n1 100
cnode1 n1 0 100f
cw_a n1 0 10f
r2 n1 out 100
cnode2 out 0 100f
cw_b out 0 10f
.control
set num_threads=1
ac dec 400 1e7 1e12
let reference = vdb(out)[0] - 3.0103
meas ac bw when vdb(out)=$&reference fall=1
let bw_ghz = bw / 1e9
echo "bw_ghz = $&bw_ghz"
.endc
.end
