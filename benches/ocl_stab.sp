ocl stab: offset-loop gain and phase margin of the drawn ocl, with the core and the bias as schematics
* The ocl's own configuration lists the ocl alone, so the core and the ptat come in as plain
* subcircuits.
.include cells/core.sp
.include cells/tia_pair.sp
.include cells/tia.sp
.include cells/postamp.sp
.include cells/ptat.sp

* The receiver's top-net wire estimates are left out. Their 14 fF on each steering wire is
* under 1 % of the ground caps there, and the loop crosses unity below 0.4 MHz, far from
* where 6 fF on outp and outn would show.
.include benches/stab_probe.inc
.end
