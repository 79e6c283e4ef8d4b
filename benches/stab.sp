rxfe stab: offset-loop gain and phase margin, opened at the steering wires
.include benches/stab_probe.inc
.end
