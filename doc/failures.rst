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
about 48 ohm of rsil under the diode, so the top node sits 0.29 V lower. The overload bench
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
