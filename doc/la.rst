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

GAIN_TABLE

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

LEVEL_TABLE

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

TAP_TABLE

Power
-----

POWER_TABLE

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

FIGURES

Open items
----------

OPEN_ITEMS
