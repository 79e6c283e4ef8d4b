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

NaN in the HBT thermal nodes at every operating point
-----------------------------------------------------

Every operating point, at every bench and corner, printed "The temperature limiting
function received NaN" and then converged only through dynamic gmin stepping.

The NaN comes from ngspice's first, plain Newton attempt, not from the solution. With ideal
bias and steering voltages the core converges in plain Newton with no message, even with
its tails or its steered pair turned off. The ptat and the ocl each need gmin stepping on
their own, but print nothing, because the PTAT core's HBTs have ``selft=0`` and the ocl has
no HBT. With either block driving the core, the first Newton solution is NaN on every node
(seen with ``itl1=1`` and both steppings turned off), and the self-heating limiter of the
signal-path HBTs is the first code that checks for it. Any one of the self-heating HBTs is
enough to print the message. With ``selft=0`` on all of them, as a trial only, the message
went and the gmin stepping stayed. Dynamic gmin stepping clears every node voltage and
device state before it starts, so the NaN cannot reach the solution.

In a trial at tt, nodesets on every node removed both the message and the stepping, but
subsets did not behave alike (the core's nodes alone worked, the core's and the ptat's
together did not). So we keep the stepping, and check its answer against a power-up
instead. ``records/opramp.sp`` takes the whole receiver with 10 uA of photocurrent, solves
the operating point, then ramps the supply from 0 V to vdd in 10 us and holds it to 60 us.
The transient's own operating point takes the ramp's value at time 0, so the ramp starts
from a dead circuit without ``uic``. It compares the end of the ramp with the operating
point on the collector, base and emitter of every HBT, and on the thermal node of every
self-heating one. From ``make opramp`` (``signoff run records/opramp.toml``), on the
schematics of core, ocl and ptat without wire-load estimates:

=======  ===============================  ==========================  ===================
Corner   Largest difference on an HBT     Drift over the last 10 us   Largest difference
         terminal (uV)                    of the hold (uV)            in self-heating (mK)
=======  ===============================  ==========================  ===================
tt       0.023                            0.0023                      0.025
ss_cold  0.045                            0.16                        0.024
ss_hot   0.019                            0.0041                      0.022
ff_cold  0.025                            0.0024                      0.031
ff_hot   0.024                            0.0026                      0.026
=======  ===============================  ==========================  ===================

The operating point is the state that a power-up from rest settles in, to 0.05 uV on every
HBT terminal and 0.03 mK on every thermal node, at all five corners. The signal-path HBTs
keep their self-heating (10.5 K in the TIAs and 5.1 to 7.0 K in the post-amplifier at
ss_cold). The configuration holds the three figures to 10 uV, 10 uV and 1 mK.

Tail gates left open in the first layout
----------------------------------------

The first LVS of the drawn core found one of the post-amplifier's tail halves with a gate of
its own. Each row of tails holds two devices side by side, and each had a Metal2 strap on its
own gate bar, so only the left one reached ``vbt``. One Metal2 strap now runs along both gate
bars of a row.

Made-up names on the halves' own nets
-------------------------------------

After the devices were split in halves, the extracted core named the emitters of Q1
``emitter``, ``emitter_`` and so on, and the sinks' sources and the feedback midpoints
``net_16_5_57`` and the like. LVS matched them, but a bench that probes
``xcore.xtp.xs.ea`` would have stopped. The two halves are alike in their connections, so
the match cannot give them the schematic's names. These nets are now labelled in the layout
(``xtp_xs_ea`` and so on), and the extracted netlist carries the names that the benches use.

Couplings on the input with no budget variable
----------------------------------------------

The first ``make budget-check`` on the extraction failed on seven couplings of ``in``: to the
sinks' sources (1.05 fF each, the drain strip between two source strips), to Q1's emitters
(0.6 fF, the base bar beside the emitter strap), to ``vtail`` (0.72 fF), to ``inr`` and to
``outr`` (0.2 fF, where wires cross). They belong to the devices' own drawing, so they were
not moved. Each got a variable in ``budget/estimates.csv``, and ``make sens`` and
``make budget`` were run again.

Emitter nets of the post-amplifier over their bounds
----------------------------------------------------

``make budget-check`` on the drawn core failed on the post-amplifier's emitter nets. It read
38.7 fF on ``xpa.ep`` and 42.2 fF on ``xpa.en``, against bounds of 12 and 10.4 fF in the
budget of revision 53b3f62, which came from estimates of 4 fF each. Those estimates were made
before the emitter trunks on Metal3 were drawn. Each emitter net is a Metal3 trunk 56 um long
across the tails, with Metal4 drops to the tails' drains and to the degeneration MIM's plates,
and it runs beside the tails' gate straps. The extraction gives 27.7 and 31.2 fF to ground and
11.0 fF each to ``vbt``.

The two rows of ``budget/estimates.csv`` now come from the drawn topology (38 and 42 fF), and
the budget was solved again with ``make sens`` and ``make budget`` on this revision. The new
bounds are 114 fF on ``xpa.ep``, three times its estimate because its sensitivity is positive
(+0.0035 GHz per fF at tt), and 91.0 fF on ``xpa.en`` (-0.0020 GHz per fF). In
``make budget-check LEAVES=core`` both emitter nets are within their bounds.

That run still failed on one net, ``xtp.vtail``, with 8.78 fF against a bound of 8.67 fF from
an estimate of 4 fF that was also older than the drawing. Its bound had fallen from 10.4 fF
because the top wires on ``outp`` and ``outn``, among the most sensitive loads, now share the
15 % loss at tt. Once the ocl, the ptat and the macro were drawn, the same check on all three
extractions found three more nets over estimates made before their drawing. The ocl's steering
nets read 216 and 222 fF against 20 fF estimates, because each carries the bottom plates of
four integrating MIM units, and the ptat's ``vbt`` read 35.7 fF against 10 fF, because it runs
the height of the mirror array to the cell's edge. All four estimates now come from the drawn
cells (``xtp.vtail`` 9 fF, ``vsteerp`` and ``vsteern`` 220 fF in the ocl, ``vbt`` 36 fF in the
ptat), and ``make sens`` and ``make budget`` were run again. None of these nets moves the
bandwidth by more than 0.00002 GHz per fF, so the common fraction stays at 117 %. ``make
budget-check`` on the three cells and the macro then ends with every net within its bound and
predicts 12.63 GHz at tt and 9.63 GHz at ss_hot, from 12.49 and 9.52 GHz on the schematics with
their estimates.

Operating point lost on a mismatch sample
-----------------------------------------

With the extracted core, the first of ten mismatch samples at ss_hot stopped in the ``offset``
and ``prbs`` benches: dynamic gmin stepping, true gmin stepping and source stepping all
failed, with NaN on the emitter and bias nodes. More iterations (``itl1=1000``) and more
steps did not help. A 1 pS conductance from every node to ground (``rshunt=1e12``, the size
of ngspice's default gmin) lets the stepping finish, and is now an option of every
simulation in ``signoff/rxfe.toml`` and ``signoff/core.toml``. On two other samples at
ss_hot that converged without it, the option moved the output offset by under 0.02 uV.

Noise integrated to 6.3 GHz, not 7 GHz
--------------------------------------

The model's fitted noise density reproduced only 95 % of the ``noise`` bench's figure. The
bench swept ``dec 20`` from 10 kHz to 7 GHz, and ngspice ends such a sweep on the last grid
point at or below the stop, 6.31 GHz, so ``onoise_total`` left out 6.31 to 7 GHz. A resistor
and capacitor deck with the same sweep showed that last point. The sweep now
starts at 7 kHz with its stop just above 7 GHz, so its last point is 7 GHz. The input-referred
noise of the extracted core at tt rose from 1.38 to 1.50 uA (``signoff sim signoff/rxfe.toml
noise --corner tt``), against the 2 uA limit, because the density rises towards 7 GHz.

Dummies of the input quad on a net of their own
-----------------------------------------------

The first LVS of the drawn ocl counted four sg13_lv_pmos in the layout against two in the
schematic, and split ``source``. Each end of the input quad holds a one-finger dummy in both
rows, with its gate bar tied on Metal1 to its outer strip. The outer strips of a pair were
joined to each other but to nothing else, so each pair was a diode-connected pmos hanging
from ``source``, which the schematic does not have. The well tie's Metal1 between the rows
now runs out to both outer strips, so the gate, source, drain and body of every dummy sit on
``source``. The dummies are off, and LVS drops them as shorted devices.

The ocl's loop bench stopped without the core
---------------------------------------------

Under ``signoff/ocl.toml``, which lists the ocl alone, the ``stab`` deck stopped with "unknown
subckt" on ``xcore``, so ``ocl_pm`` had no value at any corner. The deck instantiates the
core and the bias cell, and a configuration supplies only the cells it lists. The ocl's
configuration now runs ``benches/ocl_stab.sp``, which includes the core's and the ptat's
files as plain subcircuits. It and the receiver's ``benches/stab.sp`` take their wiring,
probes and measurements from one file, ``benches/stab_probe.inc``, so the two cannot drift
apart. On the extracted ocl the phase margin is 87.4 deg at tt, 88.5 deg at ss_hot and
85.5 deg at ff_cold.

A planted fault's layout build failed beside another layout script
------------------------------------------------------------------

The first whole run of ``signoff/rxfe.toml`` with both layout faults ended in an error: the
build of ``startup_injector_miswired`` stopped in ``make layout`` with "No such file or
directory: '/tmp/bondpad_code_pre.py'". The kit's PCell library writes each of its
preprocessed modules to a fixed name in the temporary folder, imports it and deletes it, so
two layout scripts that load the library at the same moment delete each other's files. Here
the other script was a second layout build on the same machine. ``layout/draw.py`` now points
the temporary folder at a fresh folder of its own while the library loads, and removes it
afterwards. Four ptat scripts started together then all finished.

Limiting amplifier stages at half their gain
--------------------------------------------

The first cut of ``la`` used npn13G2 Nx=1 units at 0.5 mA with loads sized for a gain of
3.2 a stage from Ic/Vt, and gave 24.5 dB in all at a fixed bias. The kit's HBT has 28.5 ohm
of emitter resistance at Nx=1 and about 108 ohm of base resistance, so each unit was
degenerated by as much as its own 1/gm, and bigger units lost more bandwidth to their
capacitance than they gained. Units, currents and loads are now chosen stage by stage for
the most bandwidth at 32 dB, with a zero in stage 3, which gives 31.9 dB and 14.6 GHz at tt.
The first tails also ran 25 % over their mirror ratio, from 10 um fingers at drain
voltages above ``vbt``'s. They now have 5 um fingers like the ptat's reference, and widths
read from the operating point.

Offset loop's nmos pair without headroom
----------------------------------------

The first ``laol`` took the amplifier's outputs, near 2.35 V, straight onto an hv nmos pair
with hv nmos followers to the bias. With their bulk on ground, body effect raised both Vgs
to about 0.9 V, the integrator nodes sat at 2.40 V and their pmos loads had 0.1 V left at
tt. The loop now shifts the outputs down with hv nmos followers at its input, integrates on
an sg13_lv pmos pair with its well on its source, and drives the bias through hv pmos
followers whose wells sit on their sources.

Amplifier Vce over 1.5 V under overload
---------------------------------------

Under 1 mApp PRBS7, rxfe's outputs move by 0.45 V in common mode as well as 1.2 V
differentially, and the coupling capacitors pass both. The common-mode steps pull current
through the tails' drain capacitance, and the first cut gave 1.51 V collector-emitter on
stage 1 and then on the output stage at 2.5 V. The tap was lowered from 1.76 to 1.54 V, the
stages above it by the same step, and the output stage's loads got a 0.21 V drop of their
own. ``la_tran`` gives 1.47 V at 2.625 V.

Detector's dark reading near its lowest threshold
-------------------------------------------------

In a trial of the detector's first sizing at tt, on the schematic, the gain stage's pole sat
at 7.3 GHz and the limiting stage's outputs at 4.4 GHz, with 0.1 mA in each rectifier's
follower. With rxfe's noise at the tap (11.6 mV rms over the whole band) the dark reading
sat only 3.2 dB below the th = 00 assert level, against 6 dB. rxfe's noise density rises up
to about 10 GHz, so most of it passed the wide band. The followers' emitters, loaded by long
rppd averaging resistors, also rose with the noise's peaks faster than 0.1 mA could pull
them down, and in that trial 0.3 mA with short rhigh resistors gained 2 dB. The poles now
sit at 3.9 and 2.1 GHz and the limiting stage has twice the gain. At that band the followers
keep up: 0.2 mA gave the same margin as 0.1 mA in ``losdet_dark`` (``signoff sim
signoff/rxfe.toml losdet_dark --corner tt --samples 0``, 5.99 against 6.04 dB), so they stay
at 0.1 mA.

Detector's assert level spread over 12 dB on mismatch samples
-------------------------------------------------------------

On the first 30 mismatch samples of ``losdet_dark`` (``signoff sim signoff/rxfe.toml
losdet_dark --corner tt``, schematic), the th = 00 assert level ranged from 3.0 to 12.3 mV
at the tap, half the runs lost a measurement, and the gain stage's output offset reached 23
mV. The kit draws each HBT's area with a 10 % spread of its own, whatever its Nx, so each
npn pair has about 3.7 mV of offset (sigma), and the rectifiers read the amplified offset as
a signal. The matched dummies cancel only what the followers share with them. The detector
now has an offset servo around its two stages, and each follower is four unit HBTs. At the
operating points of five of those samples, the worst among them included, the limiting
rectifier's difference from its dummy for no signal fell from up to 62 mV to under 2.3 mV.

The next 30 samples still spread the assert level from 5.1 to 8.9 mV. The servo's correction
pair had its reference near the bottom of the integrator's range, so it could not correct
one sign of offset on two samples, and the rhigh averaging resistors, 2 % apart (sigma) in a
trial of their ratio, turned the 0.2 V between the two rectifiers' outputs into about 4 mV
of reading (sigma). The reference now sits near the middle of the range, and the averaging
resistors are rppd (0.3 %). Over 30 samples the margin in the dark is now 4.77 to 7.52 dB,
and the rest of the spread is listed as open in the detector's note.

Noise source slowed the detector's ramps
----------------------------------------

The first ``losdet_dark`` deck ran for 17 minutes in its ramp and was stopped. The
``trrandom`` source that makes the dark noise sets a breakpoint at every one of its 10 ps
steps in every transient, the 12 us ramp included. Its step is now a parameter, which the
deck sets to 1 s for every transient but the noise run.

White noise read the dark case 0.9 dB worse than rxfe's
-------------------------------------------------------

With white ``trrandom`` noise held for 10 ps and matched to rxfe's noise at the gain stage's
outputs, ``losdet_dark`` gave a dark margin of 5.1 dB at tt on the schematic, and 6.0 dB
with the same noise shaped like rxfe's output noise. Both have the same power after the gain
stage's pole, but rxfe's noise lies further up in frequency, where the limiting stage's pole
cuts it. The deck now shapes the noise with a two-pole, one-zero filter fitted to rxfe's
output noise spectrum.

Ramp lag in the detector's thresholds
-------------------------------------

With a 20 ns averaging RC and ramps of 6 us over 22.5 dB, the assert levels came out 2.4 %
low and the deassert levels 1.3 % high against ramps four times slower, which widened the
hysteresis by 0.3 dB. The lag was larger than the RC alone explains. The averaging RC is now
10 ns and each ramp takes 12 us over 18.8 dB, which leaves about 1 % on the assert levels
and 0.1 dB on the hysteresis.

ngspice deadlocked on a d_cosim model with no file
---------------------------------------------------

A test that gave d_cosim a model name matching no file, to see ngspice's warning, ran for 24
minutes under ``.ci/run`` and was stopped, though it had passed in about a second before.
Twenty runs of that deck by hand ended in 0.2 s eleven times and hung until a 30 s time-out
nine times. A backtrace of a hung run showed both of ngspice's threads waiting on condition
variables of the same mutex, one in ``run_vvp`` and one in ``cr_yield_to_sim`` of
``ivlng.so``, after vvp had failed to open the file. Thirty runs with the compiled model
present all ended in 0.2 to 0.4 s. ``spice/run.py`` now looks for every d_cosim model's file
before it starts ngspice and stops with an error naming it, and the test checks that error.

LOS did not clear before the light dropped
------------------------------------------

With the detector's finished first cut in place of its earlier snapshot, the ``los`` bench
missed ``los_clears``: ``los`` was still high 1 ns before the light dropped at 70 ns
(``signoff sim signoff/rxfe.toml los --corner tt``). The averaging nodes started from the
dark operating point and took until 53 ns to bring ``det`` up, and the logic's two
synchroniser flops and its count of four then cleared ``los`` at 87 ns. The bench now presets
the two averaging nodes by ``.ic`` to their level under 16 uApp, read in that run just before
the drop, as the ``losdet`` bench does for its calibration. The detector's settling from the
dark keeps its own bench, ``losdet_settle``.

DC sweeps lost the detector's comparator where it flips
--------------------------------------------------------

To cut the CPU time of ``losdet_dark``, its two ramps were replaced by DC sweeps up and down,
each point starting from the last one so that the sweep follows the comparator's hysteresis.
At the points where ``det`` flips, Newton did not converge even in 5,000 iterations, and
ngspice started those points again with gmin stepping. With 500 iterations that found the
new state on 29 of 30 samples and stopped the sweep on sample 12. With 5,000 it found all
30, but the iterations cost more than the ramps. The bench keeps its ramps. Each now rises in
0.5 us, which only has to set ``det``, and falls over 4 us as before, since the fall sets
the lag: the assert levels of the 30 samples moved by under 0.03 %.

The lag is larger than the averaging RC suggests. On sample 8 the DC sweep that did converge
put the assert level at 5.25 mV, and falls over 4, 8, 16 and 32 us read it 4.3, 2.9, 1.8 and
1.2 % lower. Each doubling of the fall time cuts the lag by a factor of 0.64, close to the
2^(-2/3) of a slow pass through the fold of a circuit with hysteresis. The dark margin
therefore reads about 0.35 dB low. By the same law, the 1 % that the ``losdet`` ramps showed
against ramps four times slower is about 1.7 % against a DC level.

ngspice's AC analysis gets the HBTs' self-heating backwards
-----------------------------------------------------------

The first cut's low corner of 7 MHz was put down to a 2 dB "electrothermal shelf": ``la_ac``
showed the gain about 0.6 dB lower per stage below 30 MHz, the thermal time constant of
npn13G2 (near 5 ns at every size). A first redesign cancelled that shelf with a small
cross-coupled pair on stage 2, cross-coupled through a 5 ns low-pass, and ``la_ac`` then read a
corner of 0.2 to 0.4 MHz. The droop bench disagreed: the tap rose 9 % over 20 ns after a step,
where rxfe's own output rose 4 %. A single pair of the kit's HBTs (0.6 mA a side, 260 ohm
loads, ``tests/cases/pair_thermal.sp``) shows why. Its DC gain from a DC sweep is 3.84, its
gain at 100 MHz 3.12, and its step response rises 22 % from 1 ns to 100 ns, as it must: the
device carrying more current heats and takes still more. The AC analysis gives 2.64 at 1 kHz
instead, the same thermal feedback with the opposite sign. ``tests/test_thermal_ac.py`` keeps
this, and fails on a simulator that gets it right.

So the shelf was never there. Self-heating raises the amplifier's gain below 30 MHz by 1.6 to
2.8 dB (DC sweeps with self-heating on and off, from the bias to stage 3, at the five
corners), which lowers the real corner. The compensating pair doubled that boost and came out
again. The small-signal benches (``la_ac``, ``la_stab``, ``la_noise``) now run the amplifier
with ``selft=0``, which reads a corner no lower than the real one, and ``la_stab`` takes the
offset loop's crossover where its AC gain is -3 dB, so the boost is counted in the margin.
rxfe's own ``ac`` bench still runs its extracted cells with self-heating, so its
``lf_peak_db`` and ``f_low_mhz`` carry the same error. Those rows are not changed here.

Mute pair in saturation
-----------------------

``la_tran`` stopped at ff_hot with "timestep too small" just after the squelch rose, and the
operating point with ``sq`` high failed at ff_cold and ff_hot. With ``sq`` high the mute node
rose to vcc, while ``outp`` sat 0.47 V under vcc: the mute pair ran with 0.45 V forward on its
base-collector junction. A fixed 50 uA sink now holds the mute node 0.35 V under vcc when
muted, 0.3 V above stage 3's collectors and 0.1 V above ``outp``'s muted level, and both
sinks hold it 1.07 V under vcc otherwise.

Operating points of the whole receiver
--------------------------------------

With the new blocks, operating points failed at some corners and passed at others, and small
changes to a deck moved the failures around. Three causes were found:

- The extracted ptat gives NaN in the first Newton attempt on its own (six dummy HBTs with
  every terminal on gnd, and the extraction drops the schematic's ``selft=0``), so every
  operating point of a bench that holds rxfe depends on gmin stepping.
- rxbias's first start-ups switched themselves off, which leaves Newton two states. Both
  are now always-on trickles, so the cell has one DC solution.
- A sweep of ``sq`` that was meant to reach the muted state by continuation needed gmin
  stepping at every point and lost it at the fourth. The benches use separate operating
  points again.

``benches/rx_state.inc`` sets ptat's and rxbias's nodes to their intended state for every rx
bench, and the small-signal benches run the amplifier without self-heating, as above.

Each rx bench then carried its own shunt value, found by trial, and that stopped working:
after the steered halves narrowed, ``la_ac``, ``la_noise``, ``la_droop`` and ``la_tran`` lost
their operating points at one corner each, and every shunt from 1e9 to 1e10 tried on them
lost a different corner. The limit of Newton iterations in each gmin step, 100 by default,
was what ran out. With ``itl1=1000`` in ``[spice] options`` the four converged at every
corner with their shunts unchanged, ``la_ac`` and ``chain`` on their ten mismatch samples too
(scratch runs of revision 7c1fc49 with the option added).

Tap offset: three attempts
--------------------------

The row ``la_tap_offset`` asks for at most +-0.5 mV at the tap at 3 sigma, a sigma of
0.17 mV. The kit draws each npn13G2 unit's emitter area with 10 % spread whatever its size,
about 2.6 mV of Vbe sigma a unit, and every attempt below runs 10 seeded samples of ``la_ac``
at tt.

1. The first cut's loop sensed ``dout``, so the tap kept the offset of stage 2 and of what
   follows it, divided by the gains in between: -14.5 to 15.0 mV at 3 sigma (sigma 4.9 mV,
   revision eaa739e).
2. The present loop senses stage 3's collectors, which the squelch needs (R27). The tap keeps
   stage 2's offset and the loop's own, which the 1/7 divider in front of the loop multiplies
   by seven and stages 2 and 3 divide by about 4.5: sigma 7.2 mV (-12.9 to 10.8 mV over the
   samples; scratch run of ``la_ac`` with ``--samples 10`` on the revision before the thermal
   lag pair). The whole run's figure is in ``signoff/pending``.
3. A loop that senses the tap itself, without the divider, since the tap's gain is a fifth of
   stage 3's: the tap keeps the loop's own input offset, its hv followers and pmos pair, sigma
   1.84 mV (-3.4 to 3.1 mV), and ``dout`` carries stages 2 and 3's offsets multiplied, sigma
   77 mV, which would cost the chain's jitter budget several times over (scratch run on the
   present revision with the loop's inputs on ``tapp`` and ``tapn``).

Reaching 0.17 mV needs a second correction point (a loop from stage 3 into stage 2's loads
beside one that senses the tap) and an input stage for that loop of several times the ocl's
192 um2 pair with no hv followers in front of it. Neither fits this revision, so the row
stays printed and unmet with these three records. The detector has its own offset servo
for the tap, which corrects about 24 mV.

Offset loop out of range at 500 uA
----------------------------------

The loop is meant to cancel up to 500 uA of mean photocurrent, but its benches ran at 10 uA
only. With 500 uA into the photodiode the residual offset at ss_cold was -41.0 to +76.2 mV at
3 sigma (30 mismatch samples, extracted cells, bench ``offset_500u`` on revision 6a8b691),
-27.3 to +47.8 mV at ss_hot, and 20 uApp of PRBS7 on that mean gave 21.3 ps of DJ at ss_cold
(bench ``prbs_500u``) with a 26 mV eye and no bit errors.

The steered pair's tail was a 6x copy of ``vbt``. Its PTAT current comes from the ptat's rsil
resistor, which is highest at the wcs corners, so the tail carried 0.47 mA at ss_cold and
0.50 mA at ss_hot against 0.59 mA at tt. At 500 uA the pair was switched through, ``vsteern``
fell to 0.11 V at ss_cold, and the loop's gain was gone. At ss_hot the pair still steered, but
``vsteerp`` had to rise to 1.14 V, which left the Gm stage's output cascode with 0.02 V and
brought the clamp into conduction just above, so that 550 uA already broke the loop.

The tail is now an 8x copy (0.80 mA at tt, 0.62 mA at ss_cold), and the fixed sinks drop from
a 10x to an 8x copy of the ``vbs`` reference, so each TIA input still sinks about 0.77 mA at
dark and the TIA's operating point stays where it was. The Gm stage's common-mode feedback
takes its reference from a new tap at 0.36 vcc while its cascodes keep 0.40 vcc, so at 500 uA
``vsteerp`` stays at 1.04 V at ss_hot, more than 0.2 V under the clamp, and the steered
halves stay out of triode at ff_hot. The output cascode on ``vsteerp`` has only 0.06 V at
ss_hot and 500 uA, under its saturation voltage, and a lower common mode would take the
tail's drain (0.23 V at dark against its 0.21 V saturation voltage) into triode.

The steered halves first got two fingers of 5 um, for less gate drive at 500 uA. Their gm
raised the input noise from 1.49 to 1.53 uA at tt and the tap noise through the detector's
gain stage to 5.88 mV, over the 5.8 mV that the dark bench injects (row ``los_dark_noise``,
clean-clone CI run of revision e49fab4). Two fingers of 3 um bring them back to 1.48 uA and
5.74 mV (clean-clone CI run of revision cb7893a), and need 0.78 V of gate drive for the whole
tail at ss_hot.

The clean-clone CI run of revision cb7893a gives -0.59 to +1.65 mV at 3 sigma over the five
corners at 500 uA (``offset_500u`` on the extracted cells, 30 samples each, +1.65 mV at
ss_hot) and at most 3.3 ps of DJ (``prbs_500u``, ss_hot) with no bit errors.

Amplifier HBTs over 1.5 V during power-up
-----------------------------------------

No bench ramped the amplifier with its loop until ``rx_startup_10u`` and ``rx_startup_1m``,
which bring ``vcc``, ``vcc_rx`` and ``vdd`` up from rest to 2.625 V and 1.32 V and read every
HBT of rx. On revision 88709de (``signoff sim`` of both at the five corners) the 10 us ramp
gave 2.55 to 2.62 V on stage 1 for 6 to 12 us, and the 1 ms ramp 1.58 to 1.69 V at every
corner but ff_hot (1.45 V).

The slow ramp failed on headroom. The bias rides at ``vcc`` during a slow ramp, but stage 1
needs the bias, the follower's Vbe and its own Vbe stacked, so when cold it conducts only once
``vcc`` passes about 1.9 V. Below that its tail pulls the tail node to ground, the level-drop
source keeps ``top1`` at ``vcc``, and the taps follow ``vcc``. xmk1, an sg13_lv nmos from
``top1`` to the tail node with its gate on ``vbp``, now carries the tail current from ``top1``
in that state, so ``top1`` keeps its drop. In operation its gate sits at most 0.12 V over its
source and it passes under a microamp. The 1 ms ramp then gives 1.30 to 1.44 V at every corner
(``signoff sim`` of ``rx_startup_1m`` with xmk1 added).

The fast ramp fails first in ``rxbias``. Its mirror gates follow ``vcc`` through their own
capacitance, which the 40 nA trickle start-up cannot pull down while ``vcc`` rises at
0.26 V/us, so ``vbp`` and ``vbf`` appear only when the ramp ends. Until then the amplifier has
no tail current and ``laol`` no bias current, and stage 1's collectors sit at ``vcc`` whatever
``laol``'s integrator does. With xmk1 the 10 us ramp still reaches 2.40 to 2.58 V. Three
attempts (``records/rx_startup_10u/``) took it to 1.45 to 1.86 V with the bias pulled towards
``vcc`` through resistors, which broke operating points elsewhere, and to 1.41 to 1.71 V with
``rxbias`` started during the ramp as well. The row stays in ``signoff/pending``.

The two benches run only the ends of the range of rise times, and a ramp in between was
missed: at -40 C a ramp of 100 us passes 1.5 V as well, on ``la``'s input followers. When cold
``rxbias`` starts only late in the ramp. The followers' tails then switch on while ``laol``'s
bias lines, whose current also comes from ``rxbias``, still lag, so the followers' bases sit
under a cold Vbe, their emitters are pulled to ground and their collectors sit at ``vcc``. No
bench of the project runs that ramp yet, so no figure is given here; it stands in
``signoff/pending`` beside the 10 us row, and the README and ``doc/la.rst`` name it.

Supply ramp of rxfe not stated
------------------------------

rxfe keeps its HBTs under 1.5 V through a power-up only if ``vcc`` rises slowly enough, and no
document said so. ptat's ``vbt`` comes up about 1.1 us into a ramp, and until then the
post-amplifier's tails carry nothing while ``vcc`` is already up. With ``vcc`` from 0 V in
1 us at 2.625 V the pair transistors reach 1.56 to 1.74 V over the corners, and with 10 us at
most 1.22 V (scratch runs of rxfe alone from rest, extracted cells, on revision e16c0be). The
datasheet's operating conditions and the README now ask for a rise from 0 V of at least
10 us.
