Design failures
===============

Each entry is a failure met while designing the first cut, with its cause and the fix that
is now in the circuit or bench.

Post-amplifier Vce under overload
---------------------------------

The overload bench at 2.625 V gave 1.59 V collector-emitter on the post-amplifier transistor
whose base is ``outs`` (tt), over the 1.5 V limit. At full switching the off collector rises
to the load's top node, while its emitter is pulled by its own tail to ``It*Rdeg`` below the
other emitter, and the offset loop lowers the TIA common mode by about ``Ipd*RF/2``. The
common-mode drop above the loads was a diode alone (about 0.88 V at 6 mA). The fix adds
about 48 ohm of rsil under the diode, so the top node sits 0.27 V lower. The overload bench
with ideal bias stand-ins then gave 1.45 V at ff_cold, the worst corner. The cost is a low
pair Vce at ss_hot and 2.375 V (0.46 V at the operating point), where overload drives the
on side close to saturation.

Benches that tied ``gnd`` to ground
-----------------------------------

A bench that joined ``gnd`` to node 0 with a 0 V source stopped with "instance vgnd is a
shorted VSRC". ngspice already treats a node named ``gnd`` as ground, so the source was
removed and the cells keep ``gnd`` as their ground port.

Peaking read below zero
-----------------------

With no low-frequency peak, the ``ac`` bench's maximum below 100 MHz came out a few mdB
under the 100 MHz value, and a negative figure cannot meet a lone maximum. Peaking is now
floored at 0 dB, which is its definition for a response with no peak.

PTAT start-up stalled at a few nA
---------------------------------

The first start-up was a diode-connected hv nmos from the mirror gate to the cascode line,
and a pmos version followed. Both sensed node voltages, which differ by only 0.7 to 0.9 V
between the nA stall and normal running, so at ss_cold the core stayed at nA (ref_ratio
about 2e-6). The start-up now senses current: a detector gated by the vbs diode's drain,
which reads about 1 V when running and under 10 mV at rest, turns the injector off.

Nodesets leaked into the start-up transient
-------------------------------------------

ngspice starts a ``uic`` transient from the ``.nodeset`` values, so the bench passed even with
the start-up removed. Every nodeset node now also has ``.ic`` at 0 V, which the operating
point ignores.

HBT thermal model gave NaN in the PTAT core
-------------------------------------------

At ff_cold the supply ramp stopped with "Timestep too small" after the temperature limiting
function received NaN, and 85 C operating points needed gmin stepping. The 18 core HBTs run
at 10 uW each (about 0.1 K of self-heating), so ``selft=0`` is set on them.

Offset-loop clamp loaded the integrator
---------------------------------------

The first clamp was a pmos from each output to ground. Its weak-inversion leakage cut the Gm
stage's gain to 39.6 dB at ss_hot. The clamp now senses the outputs at its gates and takes
the tail current away from the input pair.

Offset-loop input offset of 0.45 mV sigma
-----------------------------------------

Width mismatch of narrow loads and a set of common-mode load devices dominated, and the input
pair ran in moderate inversion. The common-mode feedback now acts on the pair's source node,
the loads are w=4u l=80u, and the pair runs in weak inversion (0.20 mV sigma at tt, 100
samples).

Offset-loop outputs at 1.8 V during power-up
--------------------------------------------

The tail turned on long before the heavily loaded load-bias line, and channel charge of the
long devices pumped high-impedance drains of sg13_lv sinks to 1.5 to 2.4 V. The tail is now
mirrored from the load-bias line, the clamp's current does not depend on the bias, and hv
cascodes protect the sinks.

Emitter resistor over its current density
-----------------------------------------

The TIA's emitter resistor (rsil, w=4u) carried 3.7 mA and the kit model warned that its
current density passed jmax. It is now w=10u l=1u (about 1.6 ohm).
