* rxfe top wiring, included at a bench's top level
xcore in outp outn vsteerp vsteern vbt vbs vcc gnd core
xol outp outn vsteerp vsteern vbt vcc gnd ocl
xbias vbt vbs vcc gnd ptat
