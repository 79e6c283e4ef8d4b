* rxfe top wires: estimated loads of the nets between the drawn cells, for benches only
cw_outp outp gnd 6f
cw_outn outn gnd 6f
cw_outp__outn outp outn 1f
cw_vsteerp vsteerp gnd 14f
cw_vsteern vsteern gnd 14f
cw_vbt vbt gnd 14f
cw_vbs vbs gnd 14f
