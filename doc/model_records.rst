Long records on the behavioural model
=====================================

The Verilog-A model of the receiver (``model/rxfe.va``) takes the photodiode current to
``outp - outn`` through a transimpedance with two poles, an offset loop that integrates the
output and subtracts a current at the input, and a ``tanh`` output limit. Its parameters at
each corner come from the model bench (``signoff sim signoff/rxfe.toml model``), which fits
them to the extracted core. We use it for the records that would take too long on the
transistors: a long PRBS31 eye, the BER bathtub, the sensitivity and an overload sweep.

Every figure on this page comes from the model, not from transistors. The records run
outside CI and leave their work in ``build/records/``.

Stimulus and noise
------------------

Every record drives the model through the benches' photodiode (a current source, 150 fF to
ground and 25 ohm in series) and loads each output with 50 fF. The current swings from 0 to
the amplitude at 10 Gb/s with 25 ps 10-90 % edges and holds the mean for the first 200 ps.

=============  ==================================================================
Record         Stimulus
=============  ==================================================================
eye31          PRBS31 (x^31 + x^28 + 1, from all ones), 16384 bits, 20 uApp
bathtub        the same bits at 20 and 50 uApp, noiseless
sensitivity    the same bits, amplitude set by bisection, noiseless
overload       PRBS7 as in the ``prbs`` bench (measure/prbs.py): the last 16 bits of
               a period, then the judged period, 20 uApp to 1 mApp
=============  ==================================================================

The first eight PRBS31 bits are left out of the eye while the first edge settles, so 16376
bits are judged. The eye is judged as ``measure.eye`` judges the PRBS7 benches: bit 1 is
``outp - outn`` above 0 V, the sampling instant is the one with the fewest errors and then
the widest opening, and DJ is the peak-to-peak spread of the zero crossings.

ngspice devices make no noise in a transient, so the model's input noise density ``irn`` is
silent there. The noisy eye adds a current at node ``in``: independent Gaussian samples every
2 ps, linearly interpolated, with sigma ``irn / sqrt(2 * 2 ps)``. Their density is then the
card's ``irn`` to within 1 % up to 25 GHz, about twice the model's natural frequency. The
samples come from numpy with the fixed seed 31 and reach ngspice through an XSPICE
``filesource``. We do not use ngspice's ``trnoise`` source, because two of its runs with the
same ``rndseed`` (or ``.options seed``, or ``setseed``) gave different samples. The card's ``irn``
is fitted by the model bench to the transistors' ``.noise`` run, so the noise in the
transient eye is an estimate from ``.noise``, not a simulation of the devices.

The bathtub and the sensitivity take the noise from an ngspice ``.noise`` run of the model
instead: the output noise of ``v(outp, outn)`` integrated from 10 kHz to 100 GHz, at the
record's mean current. This sigma includes the thermal noise of the photodiode's 25 ohm,
which the transient eye leaves out.

==========  ===========  =============  ==================  ======================
Corner      zt (ohm)     irn (pA/rtHz)  sigma, all (mV)     sigma, irn alone (mV)
==========  ===========  =============  ==================  ======================
tt          1327         17.2           3.03                2.86
ss_hot      1469         18.2           3.00                2.89
==========  ===========  =============  ==================  ======================

Note that the band matters. The model bench integrates the same model to 7 GHz, as the
specification's noise row does, and gets 1.50 uA at the input, about 2.0 mV at the output at
tt. The wide band gives 1.5 times that, because the model's two poles (11.5 GHz, q 0.87)
pass noise well beyond 7 GHz. Above 7 GHz the noise is the model's white density through its
poles, not the transistors' own spectrum.

PRBS31 eye
----------

The eye at 20 uApp, with and without the input noise. The model is run twice at each corner
on the same bits.

==========  ==========  =======  ==========  ==========  ===========  ==========
Corner      Noiseless                        With input noise
----------  -------------------------------  -----------------------------------
..          Eye (mV)    DJ (ps)  Bit errors  Eye (mV)    Jitter (ps)  Bit errors
==========  ==========  =======  ==========  ==========  ===========  ==========
tt          26.14       1.21     0           7.38        29.9         0
ss_hot      29.01       0.90     0           9.65        33.2         0
==========  ==========  =======  ==========  ==========  ===========  ==========

The noise that reached the output, the noisy waveform less the noiseless one, has an rms of
2.86 mV at tt and 2.89 mV at ss_hot. Both are within 0.2 % of the ``irn`` share from
``.noise``, which shows that the injected current has the card's density.

With noise, the jitter is the peak-to-peak spread of all 7033 judged crossings, random part
included, and the eye is the worst opening over the record. Both grow worse with the length
of the record. No bit was in error at either corner, as expected: the bathtub below predicts
a BER of 3.6e-6 at tt, about 0.06 errors in 16376 bits.

The noiseless DJ on PRBS31 is larger than on PRBS7 (0.33 ps, see the overload sweep). The
earliest rising and the latest falling crossings all lie near bits 3200 and 6470, where the
pattern has run 230 to 300 more zeros than ones. The offset loop (0.21 MHz) follows that
imbalance and shifts the baseline, by our estimate about 0.2 mV, which moves rising and
falling crossings in opposite directions.

.. figure:: eye_model_tt.png

   ``make eye31``, model at tt: PRBS31 at 20 uApp with the estimated input noise.

.. figure:: eye_model_ss_hot.png

   ``make eye31``, model at ss_hot: PRBS31 at 20 uApp with the estimated input noise.

Bathtub
-------

The bathtub gives the BER against the sampling phase. For each phase we sample the noiseless
eye of every judged bit, take its margin from the 0 V threshold (positive when the bit is
decided right), and average ``Q(margin / sigma)`` over the bits, with sigma from ``.noise``
and Gaussian noise assumed. Phase 0 is the mean zero crossing. The eye width is the run of
phases around the lowest BER where the BER is at most 1e-12, with each edge interpolated in
log BER.

At 20 uApp the model misses 1e-12 at every phase, so its eye width there is zero. We add
the curve at 50 uApp to show the shape of the bathtub where the target is met.

================  ============  =============  ==================  ====================
Amplitude (uApp)  Eye (mV)      Best BER       At phase (UI)       Width at 1e-12
================  ============  =============  ==================  ====================
20                26.14         3.6e-6         0.40                0 (missed)
50                65.33         7.3e-28        0.44                0.751 UI (75.1 ps)
================  ============  =============  ==================  ====================

.. figure:: bathtub_model_tt.png

   ``make bathtub``, model at tt: BER against phase at 20 and 50 uApp, sigma 3.03 mV.

Sensitivity
-----------

The sensitivity is the amplitude at which the best phase of the bathtub reaches a BER of
1e-12. It is found at tt by 8 bisection steps between 10 uApp (BER 1.0e-2) and 60 uApp
(BER 5.9e-39), ten model runs in all, each with its own ``.noise`` run at its mean current.
The last bracket is then interpolated in the equivalent Q.

=====================  ================================
Figure                 Value at tt
=====================  ================================
Sensitivity            31.9 uApp
Last bracket           31.88 to 32.07 uApp
Eye at 31.88 uApp      41.7 mV, best BER 1.1e-12
Eye at 32.07 uApp      41.9 mV, best BER 8.1e-13
=====================  ================================

These figures come from ``make sensitivity``. Because sigma is integrated to 100 GHz, the
figure is pessimistic for a decision circuit that filters the noise.

Overload sweep
--------------

PRBS7 at tt from 20 uApp to 1 mApp, measured by ``measure.eye`` as the transistor benches
are. The figures come from ``make overload-sweep``.

================  ============  =======  ==========  ============
Amplitude (uApp)  Eye (mV)      DJ (ps)  Bit errors  Latency (ps)
================  ============  =======  ==========  ============
20                26.5          0.31     0           20.0
50                66.2          0.31     0           18.0
100               132.3         0.31     0           15.0
200               263.3         0.31     0           13.0
300               391.7         0.30     0           12.5
500               636.2         0.30     0           13.0
700               858.3         0.30     0           13.5
1000              1140.3        0.30     0           14.0
================  ============  =======  ==========  ============

The eye follows zt times the amplitude up to 200 uApp. Beyond that the ``tanh`` limit
compresses it, to 1.14 V at 1 mApp (14 % under linear), the swing that the model bench
fitted ``vlim`` to. DJ stays at 0.30 to 0.31 ps at every amplitude. This is a limit of the
model, not a result for the receiver: the model limits after its poles with a memoryless
``tanh``, which leaves every zero crossing where it was.
The transistors give 1.59 ps at 1 mApp at tt and 6.48 ps at ss_hot (README, Results), so
overload jitter must be taken from the transistor ``overload`` bench.

Running the records
-------------------

Each record has its own make target, which compiles the model, runs the model bench at its
corners to get fresh cards and then runs ``python3 -m records.model_records RECORD``. At
most two ngspice runs of the record go at once, each on one thread, and every seed is fixed.

===================  ==================  ===============
Target               Corners             Run time
===================  ==================  ===============
``eye31``            tt, ss_hot          2 to 4 min
``bathtub``          tt                  about 1 min
``sensitivity``      tt                  3 to 6 min
``overload-sweep``   tt                  under 1 min
===================  ==================  ===============

The plots need matplotlib. Each record writes its figures to
``build/records/RECORD/results.json`` and its plots to ``doc/``.
