* device library for the netlist tests
.lib typ
.include devices_mod.lib
.param kind=1
.endl typ

.lib slow
.subckt slowonly a b
r1 a b 1k
.ends slowonly
.endl slow
