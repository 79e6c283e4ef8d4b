* cells for the netlist tests, in the style of the project
.SUBCKT tia in out vsteer vtail vbs vcc gnd PARAMS: cwin=3f
XQ1 out in e gnd npn
RF out in 400 ; feedback
re e gnd 20
CW_OUT out gnd 6f
cw_in in gnd {cwin}
cw_in__out in out
+ 1.5f
cw_e e gnd {2 * cwin}
.ENDS tia

.subckt tia_pair in outs outr vsteerp vsteern vbt vbs vcc gnd
xs in outs vsteerp tail vbs vcc gnd tia
xr dummy outr vsteern tail vbs vcc gnd tia cwin=4f
cdummy dummy gnd 150f
cw_tail tail gnd 2f
.ends tia_pair
