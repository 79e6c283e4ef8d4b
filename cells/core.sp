* core: the drawn signal path, both TIAs and the post-amplifier with the wires between them
.subckt core in outp outn vsteerp vsteern vbt vbs vcc gnd
xtp in outs outr vsteerp vsteern vbt vbs vcc gnd tia_pair
xpa outs outr outp outn vbt vcc gnd postamp
.ends core
