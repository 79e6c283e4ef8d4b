rxfe stab: offset-loop gain and phase margin, opened at the steering wires
.include benches/stab_probe.inc

* The top wires' steering loads land on the core's side of the probes.
.include cells/rxfe_wires.sp
.end
