Loss-of-signal detector
=======================

``losdet`` (``cells/losdet.sp``) watches the limiting amplifier's tap, the collectors of its
first stage, and tells the logic whether light is present. It amplifies the tap in two
stages, rectifies both stages' outputs against matched dummy rectifiers, averages the sum on a
10 ns RC and compares it with a threshold that the two code bits set. ``det`` is high while a
signal is present and low when it is lost. ``los_ctrl`` turns ``det`` into ``los`` after its
count. This is the first cut, simulated at tt from the schematic, against a stand-in for the
amplifier's first stage with the amplifier's own figures at tt.

Ports
-----

======  =========  ==================================================================
Port    Domain     Use
======  =========  ==================================================================
tapp    2.5 V      tap of the amplifier's first stage, 1.54 V common mode at tt
tapn    2.5 V      the other side; the detector loads each side with 6.9 fF
th0     1.2 V      code bit 0, on sg13_lv nmos gates only
th1     1.2 V      code bit 1, on sg13_lv nmos gates only
det     1.2 V      high while a signal is present
vbt     bias       the ptat's tail line, every current is mirrored from it
vcc     2.5 V      supply of the analog part
vdd     1.2 V      supply of the comparator's last stage and the output inverters
gnd                ground
======  =========  ==================================================================

How it works
------------

The gain stage is an npn pair of the smallest size (Nx=1), since its bases are the tap's
load. A 150 ohm resistor between its split tails gives a gain of 2.5 and keeps it linear to
about 50 mV at the tap. Its 600 ohm loads with a 13.5 fF MIM between the outputs set a pole
near 3.9 GHz. The limiting stage follows without degeneration, gain 7.5, and limits at about
0.6 V differential. From the tap to its outputs the band is 2.1 GHz.

Each stage's outputs drive a rectifier, a pair of emitter followers with one sink, whose
emitter follows the larger of the two inputs. A dummy of the same followers sits on each
stage's common mode (two 5 kohm resistors and a MIM), so that its emitter is the rectifier's
output for no signal. The two rectifiers feed the averaging node through 20 kohm each and the
two dummies feed the reference node in the same way, so both nodes carry the mean of two
readings. The limiting stage's rectifier gives most of the reading at small amplitudes and
saturates near the codes' top levels, where the gain stage's rectifier takes over. For a DC
level at the tap the reading is 23 mV at 6 mV and 101 mV at 24 mV, so the four codes sit on
a part of the curve that grows by 13 to 26 mV per 3 dB.

The threshold is a current that sinks from the averaging node, so the node sits that
current times 10 kohm below the rectifiers' mean. The DAC has four segments of long
sg13_lv nmos (L = 10 um, about 1 uA per um of width) mirrored from ``vbt``: a base segment,
one switched by ``th0``, one by ``th1`` and one by both. The segments are not binary, since
the reading is not linear in amplitude. A second set of three segments, switched by ``lost``
(the inverse of ``det``), raises the threshold while LOS is asserted. That is the hysteresis,
and because its segments follow the code as well, it stays near 3 dB at every code.

The comparator is an sg13_lv pmos pair on the averaging and reference nodes, with nmos diode
loads. Both diode currents are mirrored into the 1.2 V domain: one pulls ``decide`` down,
the other is mirrored once more by a pmos from ``vdd`` and pulls it up. ``decide`` therefore
swings between ground and ``vdd``, and two inverters from ``vdd`` make ``lost`` and ``det``.
No node of the 2.5 V domain reaches a gate in the 1.2 V domain. The only gates driven from
the 2.5 V side are the two mirror nmos, whose gates are diode voltages under 0.6 V.

Offset servo
------------

The kit draws each HBT's area with its own 10 % spread, whatever its size, so each pair has
about 3.7 mV of offset (sigma). Amplified by 19 and rectified, that reads as a signal, and
on the first mismatch samples it moved the th = 00 assert level over a range of 12 dB. The
detector therefore has its own servo. A slow Gm-C stage (sg13_hv nmos pair, 2 uA, 3.8 pF)
senses the limiting stage's outputs through 100 kohm and drives one gate of a degenerated hv
nmos pair (0.1 mA), which pulls current out of the gain stage's loads until the limiting
stage's output is zero at DC. The pair's other gate sits at about 1.85 V, an hv nmos diode on
an HBT diode, near the middle of the integrator's output range, so the servo can correct
either sign. What is left is a few mV at the limiting stage's outputs, a fraction of a mV at
the tap. The rectifiers' followers are four unit HBTs each, for the same reason: their offset
against the dummies adds to the reading directly.

A DC level at the tap is what the servo removes, so every bench that drives the tap with a
DC level holds the servo at its dark operating point. The deck adds a source at
``xdet.servo`` through a resistor that falls from 1 Tohm to 1 ohm after the first
operating point. In operation the data have no DC, so the servo only follows offsets.

Band limit and the dark case
----------------------------

The plan put the band near 7 GHz. The dark case decided otherwise. rxfe's output noise rises
with frequency up to about 10 GHz, and at the tap it is 11.6 mV rms over the whole band
(``losdet_noise``). A full-wave rectifier reads Gaussian noise of sigma as 0.8 sigma in its
linear range and as sigma in its square-law range, while the th = 00 level is 12 mV at the
tap, so the noise has to be cut hard. With two real poles at 3.9 and 2.1 GHz the noise
through the gain stage is 6.0 mV rms at the tap, and the dark reading sits 6.0 dB below the
th = 00 assert level at tt. The first sizing, with the gain stage's pole at 7.3 GHz, gave
3.2 dB. The price is a PRBS7 that reads like a DC level of half its amplitude (the
calibration ratio of 1.97), so a pattern with longer runs will read higher than PRBS7.
Those figures came from the sizing against the first stand-in for the tap (1.5 V, 300 ohm,
gain 3.2). With the amplifier's own figures the noise through the gain stage is 5.76 mV and
the margin without mismatch 6.4 dB (below).

Results at tt
-------------

From ``signoff sim signoff/rxfe.toml BENCH --corner tt`` for each of ``losdet``,
``losdet_noise``, ``losdet_dark`` and ``losdet_settle``, on the sources of revision b48a5b8,
with the detector as a schematic and the stand-in below. The figure without mismatch comes
from ``losdet_dark`` with ``--samples 0``. The two dark rows were run again after
``losdet_dark`` was cut to 50 ns of noise (see Benches). Levels are PRBS7 amplitudes, peak at
the tap and peak to peak at rxfe's input.

.. list-table::
   :header-rows: 1
   :widths: 46 22 18 10

   * - Figure
     - tt
     - Target
     - Unit
   * - Assert level at th = 00, 01, 10, 11, at the tap
     - 11.9, 16.8, 24.4, 34.2
     - 12.0, 17.0, 24.1, 34.0
     - mV
   * - Assert level at th = 00, 01, 10, 11, at rxfe's input
     - 5.91, 8.32, 12.1, 17.0
     - 8 at th = 01
     - uApp
   * - Deassert level at th = 00, 01, 10, 11, at the tap
     - 16.9, 23.9, 34.6, 49.3
     -
     - mV
   * - Steps 00 to 01, 01 to 10, 10 to 11
     - 2.96, 3.28, 2.91
     - 3
     - dB
   * - Hysteresis at th = 00, 01, 10, 11
     - 3.02, 3.08, 3.02, 3.19
     - 2 to 4
     - dB
   * - PRBS7 amplitude over the DC level that reads alike
     - 1.96
     -
     -
   * - Load on each tap at 5 GHz
     - 6.91
     - at most 10
     - fF
   * - Noise at the tap, whole band and through the gain stage
     - 11.1, 5.76
     -
     - mV rms
   * - Dark reading below the th = 00 assert level
     - 5.99
     - at least 6
     - dB
   * - The same on 30 mismatch samples
     - 4.87 to 7.93
     - at least 6
     - dB
   * - det high in the dark at any code, 30 samples
     - never
     - never
     -
   * - Settling to within 5 % of a 50 mV step, up and down
     - 74, 53
     - at most 1000
     - ns
   * - det's delay after that step, up and down
     - 46, 34
     -
     - ns
   * - Power from vcc and vdd, dark
     - 4.37
     -
     - mW
   * - Largest HBT collector-emitter voltage, dark
     - 1.21
     - at most 1.5
     - V
   * - Largest voltage across an sg13_lv device, dark
     - 1.29
     - at most 1.5
     - V

Benches
-------

Every bench drives the detector through a stand-in for the amplifier's first stage: an ideal
differential source at ``tap_cm`` = 1.54 V with ``tap_r`` = 255 ohm a side and a pole at 25
GHz. A tap amplitude converts to rxfe's input with ``zt`` = 1330 ohm and ``tap_gain`` = 3.03.
These are parameters at the top of each deck, set to the amplifier's figures at tt from
``la_ac`` (``doc/la.rst``, "Interface to the detector"). The detector was sized against 1.5 V,
300 ohm and a gain of 3.2, and its thresholds were not scaled again: at the tap they moved by
under 1 %, and at rxfe's input they read about 0.4 dB higher, by the lower gain.

``losdet`` ramps a DC level at the tap exponentially from 4 to 35 mV over 12 us and back, at
each code, and reads the tap where ``det`` rises (LOS deasserted) and falls (LOS asserted).
A full-wave rectifier reads a DC level V like an NRZ signal of plus and minus V, and the
calibration turns those levels into PRBS7 amplitudes. One PRBS7 period at the th = 01 assert
level (8 uApp, 17.0 mV at the tap) runs with the averaging nodes preset by ``.ic``, and the
mean of the rectifiers' difference over the period is matched with the DC sweep of the same
reading. The bench also prints the tap's load at 5 GHz, the power from a dark transient, the
largest HBT collector-emitter voltage and the largest voltage on an sg13_lv device.

``losdet_noise`` puts the extracted rxfe, its 1.6 pF coupling capacitors, the amplifier's
input noise at its 0.6 mV target and the stand-in in front of the detector, and runs
``.noise`` at the tap and at the gain stage's outputs. ``losdet_dark`` injects gaussian
noise from ``trrandom``, shaped like rxfe's output noise and scaled so that the noise
through the gain stage matches ``dark_noise_mv`` = 5.8 mV, with the amplifier's 0.5 mV
residual offset. The row ``los_dark_noise`` holds the ``.noise`` figure under that value. On
each of 30 mismatch samples the bench finds the sample's own th = 00 assert level from ramps
of either sign (their geometric mean, since a residual offset parts them), runs 50 ns of
noise while the code steps from 00 to 11, and reads the mean of the rectifiers' difference
over the last 30 ns as a DC level from the same sample's DC sweep of either sign. Code 00
runs until 35 ns and every other code for 5 ns, so 00 has half the weight in that mean, and
``det`` is checked from 30 ns. Each ramp rises in 0.5 us and falls over 4 us. The comparator
lags the falling level, so the assert level reads about 4 % (0.35 dB) low and the margin
with it (``doc/failures.rst``). A sample's noise is fixed by its seed, but a mean over 30 ns
of it leaves about 0.3 dB (sigma) of statistical error in the margin, against 0.16 dB over
120 ns. ``losdet_settle`` steps a DC level of 50 mV at the tap on and off at code 11 and
reads when the averaging node's difference stays within 5 % of its final value.

Open items
----------

- The dark case on mismatch samples. Over 30 samples the margin is 4.87 to 7.93 dB (0.86 dB
  sigma, 8 samples under 6 dB), while the dark reading itself stays within 2.64 to 3.07 mV,
  most of that spread being the noise run's statistical error. The spread of the margin is
  in the th = 00 level: the rectifiers against their dummies (about 1 mV of reading), the
  servo's own offset, which the DC ramps of either sign only partly cancel, and the gain of
  the undegenerated limiting stage, which follows its tail current.
- Code steps in the dark. On sample 8 of ``losdet_dark`` without noise, the steps of th0 and
  th1 (0.1 ns edges) kick the averaging node 4 to 15 mV towards the threshold for a few ns,
  and each code's threshold current loads the rectifiers. Over the noise run the mean
  reading sits about 0.2 mV below the reading at th = 00, so the margin reads about 0.15 dB
  higher than a mean at th = 00 alone would give.
- Corners. At ss_hot the calibration PRBS7 reads 21 mV against 36 mV at tt and no code trips
  inside the ramp's 4 to 35 mV (``signoff sim signoff/rxfe.toml losdet --corner ss_hot``), so
  the threshold and the reading do not track yet. The crossings and the drawing follow; the
  detector's limiting pair already passes the 1.5 V Vce limit under 1 mApp at 2.625 V at
  -40 C.
- The stand-in holds the amplifier's figures at tt, but the thresholds were not scaled to its
  gain, so they read about 0.4 dB high at rxfe's input (8.32 uApp at th = 01). The dark bench
  injects the amplifier's 0.5 mV target of residual offset, while its first cut leaves
  4.9 mV (sigma) at the tap (``doc/la.rst``). The ``los`` bench runs the detector behind the
  amplifier itself.
- The servo's loop gain and settling have no bench of their own, since every bench holds it.
- Pattern dependence of the levels, from the low band limit.
- Power (4.37 mW) within the 30 mW of the amplifier, its loop and the detector together: the
  row ``rx_power`` reads all three from the ``chain`` transient.
