Single RC pole two subcircuit levels down, probed on the inner net
.subckt inner a gnd
r1 a n 1k
cnode n gnd 100f
cw_n n gnd 10f
.ends
.subckt outer a gnd
x2 a gnd inner
.ends
vin src 0 dc 0 ac 1
x1 src 0 outer
.control
set num_threads=1
ac dec 400 1e7 1e12
let reference = vdb(x1.x2.n)[0] - 3.0103
meas ac bw when vdb(x1.x2.n)=$&reference fall=1
let bw_ghz = bw / 1e9
echo "bw_ghz = $&bw_ghz"
.endc
.end
