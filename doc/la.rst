Limiting amplifier and its offset loop
======================================

``la`` takes rxfe's outputs, about 26 mVpp at 20 uApp, up to a CML swing of about 500 mVpp
for a clock and data recovery input. Its input is AC coupled into two emitter followers,
three direct-coupled npn gain stages follow, and a CML output stage drives 50 fF per side.
Stage 1's collectors are the tap for the loss-of-signal detector. ``laol`` is the
amplifier's own Gm-C offset loop. It senses stage 3's collectors and sets the DC behind the
coupling capacitors, which both biases the input and cancels the amplifier's offset.
``rxbias`` makes the amplifier's currents. Every block is a schematic, simulated behind the
extracted rxfe cells, with estimated wire loads.

Signal path
-----------

rxfe's outputs sit near 1.05 V at tt and 0.90 V at ss_cold, too low for an npn pair and its
tail, so each input passes a 1.6 pF MIM (top plate towards rxfe) and is biased behind it
through 200 kohm of rhigh from ``biasp`` and ``biasn``.

.. list-table::
   :header-rows: 1

   * - Stage
     - Devices
     - Tail at 27 C
     - Load
     - Common-mode drop
   * - input followers
     - npn13G2 Nx=1 a side
     - 200 uA PTAT each
     - collectors on 1.28 kohm
     - 0.51 V (0.40 cold, 0.61 hot)
   * - 1 (tap)
     - npn13G2 Nx=1 a side
     - 1.2 mA PTAT
     - 260 ohm
     - 0.88 V, flat
   * - 2
     - two Nx=1 units a side
     - 2.6 mA PTAT
     - 150 ohm
     - 0.61 V, flat
   * - 3
     - Nx=3 a side, 64 ohm and 490 fF between split emitters
     - 2 x 1.15 mA PTAT
     - 85 ohm
     - 0.57 V, flat
   * - output
     - two Nx=1 units a side
     - 2.4 mA flat, hv cascode
     - 113 ohm
     - 0.19 V, flat

The followers keep stage 1's input resistance off the coupling network. Stage 1 alone
presents about 60 kohm a side, which with 1.6 pF holds the corner above 1.7 MHz whatever
resistor sits behind the capacitor; a follower presents several Mohm.

Every tail is an sg13_lv nmos. The output tail's drain passes 1.3 V at ff_hot and when muted,
so an sg13_hv cascode, whose gate sits on stage 1's quiet common-mode node, takes it.

``sq`` (1.2 V logic) drives one sg13_lv nmos that pulls a 1.2 V divider node to ground. That
node holds an hv nmos on, which keeps the mute node 1.07 V under vcc. With ``sq`` high only a
fixed 50 uA flows in the mute node's resistor, so it sits 0.35 V under vcc, and two mute npns
on ``outp`` and the output tail take the whole tail. ``outp - outn`` then sits at about
-240 mV whatever the input, and the mute pair stays out of saturation.

Gain
----

The gain of each stage is a ratio of like parts. ``rxbias`` makes I_P = VT ln(8) / R on
rppd, and each gain stage's tail mirrors it, so an undegenerated stage has

    gm x RL = (I_P / 2 VT) x RL = (ln 8 / 2) x RL / R,

a ratio of rppd resistors with no temperature in it. What is left over is each HBT's own
emitter and base resistance, which the kit gives an unlike spread (re from 0.73 to 1.27 of
nominal between its bcs and wcs corners): it is 28 ohm at Nx=1 against 43 ohm of 1/gm at
stage 1's current, so it moves a stage's gain by about 0.7 dB over the corners. Stage 3 adds
64 ohm of rppd between its emitters, which holds its gain closer to RL / RE. The output stage
runs on a flat current, so its swing I_F x RL is a ratio of rppd; its small-signal gain falls
as 1/T, and it is the one stage whose gain is not set by a ratio.

Each stage's gain at 100 MHz, from ``la_ac`` with per-stage prints added (scratch run of the
netlists of revision a233710, ``--corner`` at all five, schematic amplifier behind the
extracted rxfe cells, self-heating off as in ``la_ac``):

.. list-table::
   :header-rows: 1

   * - Stage
     - Set by
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - followers
     - unity, less r_e over the base load
     - 0.968
     - 0.971
     - 0.965
     - 0.968
     - 0.964
   * - 1 (to the tap)
     - (ln 8 / 2) x 260 ohm / R, less re
     - 3.16
     - 2.87
     - 2.93
     - 3.45
     - 3.44
   * - 2
     - (ln 8 / 2) x 150 ohm / R, less re / 2
     - 3.98
     - 3.57
     - 3.67
     - 4.43
     - 4.40
   * - 3
     - 85 ohm over 32 ohm of rppd and re / 3
     - 1.33
     - 1.29
     - 1.27
     - 1.42
     - 1.37
   * - output
     - I_F x 113 ohm / 2 VT, small signal
     - 2.80
     - 2.84
     - 2.31
     - 3.58
     - 2.77
   * - whole amplifier (dB)
     -
     - 33.2
     - 31.2
     - 29.7
     - 37.5
     - 34.9

Stages 1 and 2 move by about +-1.5 dB, most of it the kit's HBT corners on re (ss runs wcs,
ff bcs), and stage 3 by +-0.5 dB. The output stage moves most, as 1/T. The whole amplifier
spans 29.7 to 37.5 dB, against 25.4 to 40.2 dB for the first cut: the rows (at least 30 dB at
tt, at least 26 dB everywhere) are met, and the 30 to 36 dB target is missed at ss_hot and
ff_cold by 0.3 and 1.5 dB.

The level drops carry a flat current. A pmos source on ``vpd`` feeds each gain stage's
common-mode node with I_D = I_P - 0.72 I_F, so the drop resistor carries 0.72 I_F alone, and
the drop is I_F x R of like resistors: flat with temperature and process. The loads' own drop
is the stage's gain times VT, about 80 mV, and follows the tail.

Levels
------

The levels were planned from these rules and then checked in the runs below:

- ``laol`` holds stage 1's tail at 0.35 V, flat, from I_F on rppd.
- The bias is then the tail plus two Vbe plus the followers' base current on 200 kohm: 2.2 V at
  ss_cold and 2.375 V, the highest against its supply. The loop's output followers reach
  within 0.16 V of vcc there.
- Each stage's collectors sit 0.05 to 0.3 V above the previous stage's, so every HBT sees
  Vbe plus at most 0.45 V.
- The followers' collectors drop 0.40 V when cold, where the bias is near vcc, and 0.61 V when
  hot, where 1 mApp swings their bases down and the supply may be 2.625 V.

Levels in volts at the four conditions of the review, from ``signoff sim signoff/rxfe.toml
la_ac la_tran --corner ss_cold,ss_hot`` and the same at ``--corner ss_hot,ff_cold --at
vdd=2.625`` on the netlists of revision 307d0c9 (schematic amplifier behind the extracted
rxfe cells). The 1 mApp rows come from ``la_tran``, the muted one from ``la_ac``'s operating
point with ``sq`` high.

.. list-table::
   :header-rows: 1

   * - Node
     - ss_cold, 2.375 V
     - ss_hot, 2.375 V
     - ss_hot, 2.625 V
     - ff_cold, 2.625 V
   * - ``biasp``, ``biasn``
     - 2.20
     - 2.17
     - 2.20
     - 2.18
   * - followers' collectors
     - 1.80
     - 1.55
     - 1.79
     - 2.02
   * - stage 1 bases
     - 1.24
     - 1.18
     - 1.20
     - 1.29
   * - stage 1 tail
     - 0.339
     - 0.354
     - 0.374
     - 0.395
   * - ``top1``
     - 1.45
     - 1.44
     - 1.67
     - 1.62
   * - tap
     - 1.33
     - 1.26
     - 1.49
     - 1.50
   * - stage 2 tail
     - 0.425
     - 0.429
     - 0.654
     - 0.595
   * - ``top2``
     - 1.74
     - 1.73
     - 1.90
     - 1.90
   * - stage 2 collectors
     - 1.59
     - 1.50
     - 1.65
     - 1.73
   * - stage 3 emitters
     - 0.699
     - 0.700
     - 0.841
     - 0.846
   * - ``top3``
     - 1.81
     - 1.80
     - 2.02
     - 2.01
   * - stage 3 collectors
     - 1.74
     - 1.69
     - 1.90
     - 1.92
   * - output emitters
     - 0.821
     - 0.872
     - 1.08
     - 1.02
   * - output tail
     - 0.387
     - 0.381
     - 0.564
     - 0.614
   * - ``top4``
     - 2.19
     - 2.19
     - 2.42
     - 2.41
   * - ``dout``
     - 2.06
     - 2.05
     - 2.28
     - 2.25
   * - mute node
     - 1.44
     - 1.41
     - 1.59
     - 1.54
   * - largest HBT Vce, working
     - 1.24
     - 1.18
     - 1.20
     - 1.24
   * - least tail, working
     - 0.339
     - 0.354
     - 0.374
     - 0.395
   * - largest HBT Vce, 1 mApp
     - 1.42
     - 1.41
     - 1.40
     - 1.43
   * - least tail, 1 mApp
     - 0.235
     - 0.178
     - 0.324
     - 0.378
   * - ``dout_p - dout_n`` muted (mV)
     - -263
     - -265
     - -286
     - -307

Every HBT stays at or under 1.43 V and every tail at or above 0.34 V working. Under 1 mApp
at ss_hot the mute's fixed sink falls to 0.18 V, under the 0.2 V row (open items).

Low corner
----------

Three routes were weighed for a corner of at most 1 MHz, with their costs at ss_cold and
ss_hot:

.. list-table::
   :header-rows: 1

   * - Route
     - Input capacitance
     - Tap pole, stage 1
     - Levels at 2.375 V
     - Power
   * - 1.6 pF behind stage 1 at a quarter of its current, loads four times larger
     - unchanged
     - near 3 GHz, under the 12 GHz row
     - unchanged
     - saves 0.9 mA
   * - about 4 pF behind stage 1 as it is
     - about 17 fF more bottom plate, 50 fF against 35
     - unchanged
     - unchanged
     - none
   * - followers in front of stage 1, 1.6 pF and 200 kohm
     - 23 fF, since stage 1's 15 fF leaves the input
     - one more pole near 25 GHz
     - bias within 0.16 V of vcc at ss_cold, a Vbe more
     - 0.4 mA

The followers were chosen. Their corner is 1 / (2 pi 1.6 pF 200 kohm) = 0.5 MHz, and the loop
closes it to a second-order high-pass a little below that.

The first cut's 7 MHz corner was read from an AC analysis that gives the HBTs' self-heating
the wrong sign (``doc/failures.rst``). Physically, self-heating raises the gain below 30 MHz by
1.6 to 2.8 dB, which lowers the corner further. The AC benches therefore run the amplifier
without self-heating, which reads a corner no lower than the real one.

Offset loop
-----------

``laol`` senses stage 3's collectors, ahead of the output stage that ``sq`` forces, so the loop
stays closed while the output is muted and the tap keeps its offset. Each sense line passes a
100 kohm rhigh, and 33 kohm across the two takes the loop gain down by seven. hv nmos
followers shift the lines down by about 0.9 V into an sg13_lv pmos pair of 2 x 10/4 um a side
with its well on its source, which drives nmos loads; 10 pF of MIM across the two integrator
nodes makes the integrator. Long hv pmos followers drive ``biasp`` and ``biasn`` from the
integrator, about 1.3 V above it.

Common-mode feedback compares stage 1's tail with 0.35 V made by I_F on rppd, and sets the
loads. A high tail turns the reference side up, which turns the loads up and pulls the bias
down.

The polarity is negative as drawn: a rise of ``senp - senn`` lowers ``intp - intn`` and so
``biasp - biasn``. The loop's DC gain and crossover follow the amplifier's gain, so the
integrator is sized at ff_cold, where that is highest. The amplifier adds 1.6 to 2.8 dB of
electrothermal gain below 30 MHz that the AC analysis cannot show, so ``la_stab`` takes the
crossover where the AC loop gain is -3 dB.

Interface to the detector
-------------------------

The tap's figures at tt from the clean-clone CI run of revision 307d0c9 (``la_ac``): gain from
the amplifier's input to the tap 3.06 at 100 MHz, common mode 1.37 V, output resistance
256 ohm a side. The detector was built to about 3.2, 1.5 +- 0.2 V and about 300 ohm; at ss_hot
the tap's common mode is 1.26 V, under that range, which the detector's corners must take up.

Power
-----

Every new part sits on ``vcc_rx``, where ``rx_power`` reads it. Currents at tt as designed:

.. list-table::
   :header-rows: 1

   * - Part
     - Current (mA)
     - Power at 2.5 V (mW)
   * - ``rxbias``
     - 0.29
     - 0.73
   * - input followers and their thermal lag pair
     - 0.45
     - 1.13
   * - stage 1
     - 1.20
     - 3.00
   * - stage 2
     - 2.60
     - 6.50
   * - stage 3
     - 2.30
     - 5.75
   * - output stage
     - 2.40
     - 6.00
   * - mute and squelch divider
     - 0.16
     - 0.40
   * - ``laol``
     - 0.06
     - 0.15
   * - la, laol and rxbias
     - 9.46
     - 23.7

Measured at tt in the clean-clone CI run of revision 307d0c9: ``la_tran`` reads 25.4 mW for
``la``, ``laol`` and ``rxbias`` from a transient under 1 mApp, and ``chain`` reads ``rx_power`` =
29.53 mW for every block on ``vcc_rx`` and the logic's ``vdd`` under 20 uApp, against 30 mW.
The first cut read 29.0 mW; the 30 mW row was passed at 30.11 mW until stage 3's tails went
from 2 x 1.15 to 2 x 1.05 mA.

Power-up
--------

During a slow supply ramp the loop holds the bias at ``vcc``, since the tail sits below its
0.35 V. Stage 1 still needs the bias, a follower's Vbe and its own Vbe stacked, about 1.9 V of
supply when cold, and below that its tail would pull the tail node to ground while the
level-drop source held ``top1``, and so the taps, at ``vcc``. xmk1, an sg13_lv nmos from
``top1`` to the tail node with its gate on ``vbp``, carries the tail current from ``top1`` in
that state, so ``top1`` keeps its drop. In operation the tail node sits 0.35 V up, xmk1's gate
is at most 0.12 V over its source and it passes under a microamp.

``rx_startup_1m`` ramps ``vcc`` and ``vdd`` from 0 V in 1 ms and reads every HBT of rx at
2.625 V: 1.30 to 1.44 V over the corners, the highest at ss_cold (clean-clone CI run of
revision cb7893a).
A rise in 10 us does not yet keep them under 1.5 V, nor at -40 C one in 100 us (open items).
In a 10 us ramp ``rxbias`` starts only when the ramp ends, and the amplifier has no bias until
then. In a cold 100 us ramp ``rxbias`` starts late in the ramp, and the input followers' tails
switch on while ``laol``'s bias lines, whose current also comes from ``rxbias``, still lag: the
followers' bases sit under a cold Vbe, their emitters are pulled to ground and their
collectors sit at ``vcc``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Block
     - Port
     - Use
   * - ``la``
     - ``inp``, ``inn``
     - rxfe's ``outp`` and ``outn``
   * -
     - ``outp``, ``outn``
     - CML outputs, 50 fF each
   * -
     - ``tapp``, ``tapn``
     - stage 1's collectors, at most 10 fF each
   * -
     - ``s3p``, ``s3n``
     - stage 3's collectors, to ``laol``
   * -
     - ``e1``
     - stage 1's tail, to ``laol``
   * -
     - ``biasp``, ``biasn``
     - bias behind the coupling capacitors, from ``laol``
   * -
     - ``sq``
     - squelch, 1.2 V logic, high mutes
   * -
     - ``vbp``, ``vbf``, ``vpd``
     - ``rxbias``'s PTAT, flat and difference lines
   * -
     - ``vcc``, ``gnd``
     - the rx blocks' 2.5 V supply (``vcc_rx``), ground
   * - ``laol``
     - ``senp``, ``senn``, ``tail``
     - the amplifier's ``s3p``, ``s3n`` and ``e1``
   * -
     - ``biasp``, ``biasn``
     - to the amplifier's bias ports
   * -
     - ``vbf``, ``vcc``, ``gnd``
     - as above
   * - ``rxbias``
     - ``vbp``, ``vbf``
     - gates of diode-connected sg13_lv nmos w=10u l=0.5u ng=2 carrying I_P and I_F, 100 uA
       each at 27 C
   * -
     - ``vpd``
     - gate of a diode-connected sg13_lv pmos w=8u l=1u ng=2 on vcc carrying I_D, 28 uA
   * -
     - ``vcc``, ``gnd``
     - as above

Figures
-------

Every row of the amplifier, its loop and the chain, from the clean-clone CI run of revision
307d0c9 (``signoff run signoff/rxfe.toml``; schematic amplifier, loop and bias behind the
extracted rxfe cells). A range is over mismatch samples.

.. list-table::
   :header-rows: 1

   * - Row
     - Unit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``la_gain``
     - dB
     - 33 to 33
     -
     -
     -
     -
   * - ``la_gain_corners``
     - dB
     - 33 to 33
     - 31 to 31
     - 29.6 to 29.6
     - 37.3 to 37.3
     - 34.8 to 34.8
   * - ``la_bw``
     - GHz
     - 14.8
     - 13.4
     - 12.5
     - 17.9
     - 16.6
   * - ``la_cin``
     - fF
     - 22.9
     - 23
     - 23.6
     - 22.5
     - 22.7
   * - ``la_tails``
     - V
     - 0.375
     - 0.339
     - 0.354
     - 0.395
     - 0.401
   * - ``la_tails_overload``
     - V
     - 0.281
     - 0.235
     - 0.178
     - 0.378
     - 0.353
   * - ``la_irn``
     - mV
     - 0.409
     - 0.403
     - 0.556
     - 0.306
     - 0.397
   * - ``la_low_corner``
     - MHz
     - 0.38
     - 0.266
     - 0.447
     - 0.355
     - 0.513
   * - ``la_tap_muted``
     - mV
     - 6.03e-06
     - 7.42e-06
     - 9.48e-06
     - 5.82e-06
     - 6.77e-06
   * - ``laol_margin``
     - deg
     - 76.6
     - 77.1
     - 85.3
     - 63.5
     - 75
   * - ``la_vce``
     - V
     - 1.42
     - 1.45
     - 1.4
     - 1.43
     - 1.39
   * - ``la_droop``
     - %
     - 0.0154
     - 0.337
     - 0.343
     - 0.187
     - 0.417
   * - ``la_squelch``
     - mV
     - -243
     - -228
     - -223
     - -271
     - -255
   * - ``chain_errors``
     - 
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``chain_overload_errors``
     - 
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``chain_dj``
     - ps
     - 0.601
     - 1.08
     - 1.38
     - 0.958
     - 0.485
   * - ``chain_overload_dj``
     - ps
     - 6.4
     - 7.04
     - 3.13
     - 5.55
     - 5.03
   * - ``chain_swing``
     - mV
     - 572
     - 519
     - 530
     - 619
     - 610
   * - ``chain_overload_swing``
     - mV
     - 563
     - 507
     - 527
     - 604
     - 604
   * - ``chain_vce``
     - V
     - 1.43
     - 1.46
     - 1.41
     - 1.44
     - 1.42
   * - ``chain_dj_mismatch``
     - ps
     - 0.96 to 4.41
     -
     -
     -
     -
   * - ``la_tap_offset``
     - mV
     - -13.3 to 19.1
     -
     -
     -
     -
   * - ``rx_power``
     - mW
     - 29.5
     -
     -
     -
     -


Open items
----------

The tap offset is far from its 0.17 mV sigma. The loop senses stage 3, so the tap keeps
stage 2's offset and the loop's own; three attempts and their figures are in
``doc/failures.rst``, and the row stays printed as unmet with those records.

Under 1 mApp at ss_hot the mute's fixed sink falls to 0.18 V across it, under the 0.2 V row,
because its hv cascode is narrow; a wider cascode is the fix.

The operating points of the whole receiver converge only with gmin stepping. Each rx bench
carries a shunt from every node, and every run gets 1000 Newton iterations in each gmin step;
with the default 100, which corners converged moved with small changes to any netlist. Any
change to ``la``, ``laol`` or ``rxbias`` must still rerun every rx bench at every corner
(``doc/failures.rst``).

A supply ramp of 10 us takes stage 1 to 2.40 to 2.58 V for a few microseconds
(``rx_startup_10u``). ``rxbias``'s trickle start-ups cannot pull its mirror gates down while
``vcc`` rises that fast, so its lines appear only when the ramp ends; three attempts are in
``records/rx_startup_10u/``, and the best reached 1.41 to 1.71 V with ``rxbias`` started during
the ramp. Nor at -40 C does a ramp of 100 us hold: ``la``'s input followers pass 1.5 V, as the
Power-up section describes. ``rx_startup_10u`` and ``rx_startup_1m`` run only the two ends of
the range, and no bench runs a ramp in between yet.

ngspice's AC analysis gives self-heating the wrong sign, so the small-signal benches run the
amplifier without it. rxfe's own ``ac`` bench does not, and its low-frequency rows carry the
same error.
