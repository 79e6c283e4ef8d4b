* rxfe for users: the benches' wiring as one subcircuit
.subckt rxfe in outp outn vcc gnd
.include cells/rxfe.sp
.ends rxfe
