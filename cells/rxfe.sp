* rxfe top wiring, included at a bench's top level
xtp in outs outr vsteerp vsteern vbt vbs vcc gnd tia_pair
xpa outs outr outp outn vbt vcc gnd postamp
xol outp outn vsteerp vsteern vbt vcc gnd ocl
xbias vbt vbs vcc gnd ptat

* the wires between tia_pair and postamp stay here after extraction
cw_outs outs gnd 10f
cw_outr outr gnd 10f
