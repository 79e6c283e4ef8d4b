Limiting amplifier and its offset loop
======================================

``la`` takes rxfe's outputs, about 26 mVpp at 20 uApp, up to a CML swing of about 600 mVpp
for a clock and data recovery input. Its input is AC coupled, three direct-coupled npn gain
stages follow, and a CML output stage drives 50 fF per side. Stage 1's collectors are the
tap for the loss-of-signal detector. ``laol`` is the amplifier's own Gm-C offset loop. It
senses the outputs and sets the DC behind the coupling capacitors, which both biases
stage 1 and cancels the amplifier's offset. This is the first cut, simulated at tt from the
schematic. Neither block is drawn yet, so both carry estimated wire loads.

Signal path
-----------

rxfe's outputs sit near 1.05 V at tt and 0.90 V at ss_cold, too low for an npn pair and its
tail, so each input passes a 1.6 pF MIM (top plate towards rxfe) and is biased behind it
through 200 kohm of rhigh from ``biasp`` and ``biasn``. The stages are:

.. list-table::
   :header-rows: 1

   * - Stage
     - Pair
     - Tail
     - Load
     - Common-mode drop
   * - 1 (tap)
     - npn13G2 Nx=1 a side
     - 1.2 mA
     - 260 ohm
     - 0.81 V
   * - 2
     - two Nx=1 units a side
     - 3.2 mA
     - 130 ohm
     - 0.58 V
   * - 3
     - Nx=3 a side, 40 ohm and 400 fF between split emitters
     - 2 x 1.15 mA
     - 85 ohm
     - 0.51 V
   * - output
     - two Nx=1 units a side
     - 3.2 mA, hv cascode
     - 88 ohm
     - 0.21 V

Every tail is an sg13_lv nmos mirrored from ``vbt``. The drops are rppd resistors above
the loads, so each stage's collectors sit 0.15 to 0.3 V above the previous stage's and
every pair sees about Vbe + 0.2 V. The currents from ``vbt`` are nearly flat with
temperature, and so are the drops. The output tail's drain passes 1.3 V at ff_hot and when
muted, so an sg13_hv cascode, whose gate sits on stage 1's quiet common-mode node, takes it.

The kit's npn13G2 has 28.5 ohm of emitter resistance at Nx=1, which degenerates a small
device as much as its own 1/gm at 1 mA. We therefore chose the number of units and their
current stage by stage, with a search over a few thousand schematic variants at a fixed
bias, for the most bandwidth at 32 dB and under 10 mA. The MIM in stage 3 adds a zero near
the output pole and flattens the response.

``sq`` (1.2 V logic) drives one sg13_lv nmos that pulls a 1.2 V divider node to ground. That
node holds an hv nmos on, which keeps the mute node about 1 V under vcc. With ``sq`` high
the mute node rises to near vcc, and two mute npns on ``outp`` and the output tail take the
whole tail, so ``outp - outn`` sits at about -250 mV at tt whatever the input.

Levels
------

We planned the common mode of every node before sizing, from these rules:

- ``biasp`` and ``biasn`` at 0.62 vcc, and 0.12 V of base current across the 200 kohm.
- Vbe of 0.88 V at 27 C and 0.95 V at -40 C (npn13G2 Nx=1 near 1 mA).
- Collector drops below vcc of 0.97, 0.79 and 0.61 V for stages 1 to 3 and 0.36 V for the
  output, flat with temperature.
- Each emitter one Vbe below the previous stage's collectors.

In the first cut the drops came out smaller than planned at ss_cold and a little larger at
ff_cold, so the chain sits up to 0.15 V off the plan, while the steps between stages stay
between 0.12 and 0.3 V. Both are in the table, in volts. The first-cut
columns come from the schematic, ``signoff sim signoff/rxfe.toml la_ac --corner ss_cold``
and ``--corner ff_cold`` on revision 91653e5.

.. list-table::
   :header-rows: 1

   * - Node
     - Plan, ss_cold
     - First cut, ss_cold
     - Plan, ff_cold
     - First cut, ff_cold
   * - ``biasp``, ``biasn``
     - 1.47
     - 1.48
     - 1.63
     - 1.61
   * - stage 1 bases
     - 1.35
     - 1.31
     - 1.51
     - 1.56
   * - ``e1``, stage 1 tail
     - 0.40
     - 0.40
     - 0.56
     - 0.66
   * - ``tapp``, ``tapn``
     - 1.41
     - 1.55
     - 1.66
     - 1.60
   * - ``e2``
     - 0.46
     - 0.63
     - 0.71
     - 0.69
   * - ``s2p``, ``s2n``
     - 1.59
     - 1.69
     - 1.84
     - 1.85
   * - ``e3p``, ``e3n``
     - 0.64
     - 0.80
     - 0.89
     - 0.96
   * - ``s3p``, ``s3n``
     - 1.77
     - 1.82
     - 2.02
     - 1.97
   * - ``e4``, output cascode
     - 0.82
     - 0.90
     - 1.07
     - 1.07
   * - ``t4``, output tail
     -
     - 0.51
     -
     - 0.65
   * - ``outp``, ``outn``
     - 2.02
     - 2.08
     - 2.27
     - 2.27
   * - mute node
     -
     - 1.57
     -
     - 1.57
   * - laol ``vref``
     - 1.47
     - 1.47
     - 1.63
     - 1.63
   * - laol ``shiftp``, ``shiftn``
     -
     - 1.08
     -
     - 1.31
   * - laol pair source
     -
     - 1.50
     -
     - 1.65
   * - laol ``intp``, ``intn``
     -
     - 0.53
     -
     - 0.69

The least tail drain is 0.39 V at ss_cold (the output cascode's own drain to source), and
every collector stays above its base. At ss_hot the stage 1 tail falls to 0.30 V, since the
base current through the bias resistors grows as beta falls.

Offset loop
-----------

``laol`` follows the ocl. The amplifier's outputs sit near vcc - 0.33 V, too high for a pmos
pair, so each passes a 100 kohm rhigh and an hv nmos follower that shifts it down by about
0.95 V. An sg13_lv pmos pair of 2 x 10/4 um a side with its well on its source then drives
nmos loads, and 10 pF of MIM across the two integrator nodes makes the integrator. Stage 1
draws about 0.9 uA of base current through the bias resistors, which would load the
integrator, so hv pmos followers drive ``biasp`` and ``biasn``. Common-mode feedback
compares each of them with ``vref`` (0.62 vcc) in a pair of its own and sets the loads.

The polarity is negative as drawn: a rise of ``outp - outn`` lowers ``intp - intn`` and so
``biasp - biasn``, and the amplifier is non-inverting from its bias to its outputs. Stage
1's input resistance, about 58 kohm a side, loads the 200 kohm bias resistors, so the
amplifier's DC gain seen from the bias is only about 6, and the coupling network adds a
pole near 2.2 MHz. With 0.5 uA a side in the pair, the loop crosses at 385 kHz with 75 deg
of margin.

Interface to the detector
-------------------------

The tap's figures against the contract that ``losdet`` was built to, at tt from
``signoff sim signoff/rxfe.toml la_ac --corner tt`` on revision 91653e5:

.. list-table::
   :header-rows: 1

   * - Figure
     - Contract
     - First cut
   * - Gain from the amplifier's input to the tap, 100 MHz
     - about 3.2
     - 3.03
   * - Tap common mode
     - 1.5 +- 0.2 V
     - 1.54 V
   * - Output resistance per side, differential
     - about 300 ohm
     - 255 ohm
   * - Assert level at th = 01, 8 uApp at rxfe's input
     - +-17 mV
     - +-16 mV

For a common-mode load the tap also sees the 0.81 V drop's 678 ohm, which both sides share.
The detector's thresholds scale with the tap gain, 8 uA x 1330 ohm x 3.03.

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
     - ``biasp``, ``biasn``
     - bias behind the coupling capacitors, from ``laol``
   * -
     - ``sq``
     - squelch, 1.2 V logic, high mutes
   * -
     - ``vbt``, ``vcc``, ``gnd``
     - ptat's tail bias, 2.5 V supply, ground
   * - ``laol``
     - ``senp``, ``senn``
     - the amplifier's ``outp`` and ``outn``
   * -
     - ``biasp``, ``biasn``
     - to the amplifier's bias ports
   * -
     - ``vbt``, ``vcc``, ``gnd``
     - as above

First-cut figures
-----------------

From the schematic with rxfe's drawn cells extracted, ``signoff sim signoff/rxfe.toml
BENCH --corner tt`` for each bench on revision 91653e5 (``--samples 10`` for the offset):

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss_hot
   * - Gain at 100 MHz
     - at least 30 dB
     - 31.9 dB
     - 25.4 dB
   * - -3 dB bandwidth
     - at least 12 GHz
     - 14.6 GHz
     - 13.6 GHz
   * - Input capacitance per side at 1 GHz
     - at most 35 fF
     - 33.5 fF
     - 33.1 fF
   * - Least tail drain voltage
     - at least 0.3 V
     - 0.48 V
     - 0.30 V
   * - Input-referred noise to 7 GHz
     - at most 0.6 mV
     - 0.24 mV
     -
   * - Tap offset, mean +- 3 sigma of 10 samples
     - within +-0.5 mV
     - -14.5 to 15.0 mV
     -
   * - Low corner
     - at most 1 MHz
     - 7.0 MHz
     - 6.7 MHz
   * - Offset loop's phase margin
     - at least 60 deg
     - 75 deg
     -
   * - Largest HBT Vce, 1 mApp PRBS7, 2.625 V
     - at most 1.5 V
     - 1.47 V
     -
   * - Output with ``sq`` high, 1 mApp PRBS7
     - at most -200 mV
     - -247 mV
     -
   * - Power of ``la`` and ``laol``, from a transient
     -
     - 25.2 mW
     -

The output swing is 585 mVpp under 1 mApp, and the tails keep at least 0.41 V there (row
``la_tails_overload``, at least 0.2 V).

The droop row came after this table. ``la_droop`` steps the photodiode current from 10 to
20 uA and reads the tap over seven bit times from 150 ps after the step, where stage 1 is
still linear. ``signoff sim signoff/rxfe.toml la_droop --corner tt`` gives 0.074 % against
0.5 %, on the revision that adds the bench. A longer run of the same deck by hand showed why
the 7 MHz corner costs so little there: rxfe's own output still rises by 4 % over the first
20 ns after a step and offsets the coupling's early droop, while over 20 ns the tap falls by
14 %.

Open items
----------

The low corner is 7 MHz against 1 MHz. Stage 1's input resistance, beta times about 70 ohm,
shunts the 200 kohm bias resistors, so the coupling corner is near 2.2 MHz, and the HBTs'
self-heating takes about 2 dB off the gain below 30 MHz. With ``selft=0`` on the amplifier's
HBTs the step is gone and the ``la_ac`` corner falls to 1.5 MHz, a little under the coupling
corner, since the loop's response rises just above its crossover. A 1 MHz corner needs
either a higher input resistance at stage 1 or several times the coupling capacitance, which
the 35 fF input budget does not allow with the MIM's bottom plate at 15 fF.

The tap offset is 4.9 mV sigma against 0.17 mV. The loop nulls the outputs, so the tap keeps
the offset of stage 2 and what follows it, divided by the gains in between. The kit gives
each HBT instance 10 % of emitter area mismatch whatever its size, 2.6 mV of Vbe sigma a
unit, so no practical number of units in stage 2 reaches the target. A loop that senses the
tap would leave the outputs with stage 2's offset times 13, which the jitter budget cannot
take. The plan's two figures need a second correction point, for example a small loop from
the tap into stage 2's loads.

At ss_hot the gain is 25.4 dB against the plan's 26 dB for every corner, and the stage 1
tail sits at 0.30 V. With the supply raised to 2.625 V at ss_hot, an HBT reaches 1.61 V
under 1 mApp, so the levels need another look with the corners. The amplifier and its loop
take 25.2 mW of the 30 mW that the plan gives to them and the detector together.