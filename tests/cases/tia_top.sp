* netlist test top, as signoff writes a run deck
.lib devices.lib typ
.include tia_cells.spice
.param vdd=2.5
vcc vcc 0 {vdd}
xtp in outs outr sp sn vbt vbs vcc 0 tia_pair
cw_outs outs 0 1f
.control
* a comment inside control
echo "bw_ghz = 1"
.endc
.end
