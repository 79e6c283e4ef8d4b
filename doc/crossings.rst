Crossings of the operating ranges
=================================

The five corners of the specification's configuration pair slow transistors with slow
passives at the low supply, and fast with fast at the high supply. The ranges allow other
combinations (process, each kit's spread of resistors, capacitors and HBTs, 2.375 to
2.625 V and -40 to 85 C), and a block can fail at one of those while it passes all five.
So we run each block's shortest bench once at six crossings, outside CI:

==============  =======  ==========  =======  =======  ======
Corner          MOS      res, cap    HBT      Supply   Temp
==============  =======  ==========  =======  =======  ======
ss_cold_high    ss       wcs         wcs      2.625 V  -40 C
ff_hot_low      ff       bcs         bcs      2.375 V  85 C
ff_wcs_cold     ff       wcs         bcs      2.375 V  -40 C
ff_wcs_hot      ff       wcs         bcs      2.375 V  85 C
ss_bcs_cold     ss       bcs         wcs      2.375 V  -40 C
ss_bcs_hot      ss       bcs         wcs      2.375 V  85 C
==============  =======  ==========  =======  =======  ======

The first two cross supply against temperature. The last four cross the transistors against
the passives, at both ends of the temperature range, and take the low supply. The ``vce``
row is taken at 2.625 V at every crossing in any case, and bandwidth, the row with the least
margin, is lower at 2.375 V (see the second table). Peaking is the figure that the high
supply raises, and it moved by less than 0.01 dB between the two supplies.

The benches are the project's own: ``ac`` for the signal path (bandwidth and TIA peaking)
and the offset loop's peaking and low corner, ``stab`` for the offset loop's phase margin,
``startup`` for the PTAT cell, and ``vce`` and ``offset`` (30 seeded mismatch samples at
each crossing) for the whole receiver. The rows and limits are those of the specification's
configuration, plus the project's bound of 1 MHz on the loop's low corner.

Results
-------

Every row passes at every crossing. The figures come from the extracted ``core`` (both TIAs
and the post-amplifier, drawn by ``layout/core.py``) with ``ocl`` and ``ptat`` as
schematics. They were made by ``make crossings``, which runs
``signoff run records/crossings.toml`` and then ``python3 records/crossings_table.py``,
which prints this table from that run's ``build/signoff/crossings``. The offset row gives
mean - 3 sigma and mean + 3 sigma. Transimpedance is printed as a stretch row that gates
nothing.

==============  ===========================  =====  ===============  ==============  ==============  ===============  ==============  ===============  ===============
Row             Limit                        Unit   ss_cold_high     ff_hot_low      ff_wcs_cold     ff_wcs_hot       ss_bcs_cold     ss_bcs_hot       Status
==============  ===========================  =====  ===============  ==============  ==============  ===============  ==============  ===============  ===============
bw              at least 7                   GHz    12.92            13.19           15.01           11.84            13.69           10.92            pass
tia_stability   at most 2                    dB     0.1387           0.1146          0.1558          0.108            0.137           0.09364          pass
ocl_stability   at most 1                    dB     0                0.2532          0.1951          0.206            0               0.1344           pass
ocl_margin      at least 60                  deg    87.41            87.7            85.39           87.67            87.62           88.46            pass
ocl_low_corner  at most 1                    MHz    0.1705           0.2482          0.2754          0.1871           0.2049          0.1523           pass
startup         at least 0.95, at most 1.05  -      1                1               1               1                1               1                pass
vce             at most 1.5                  V      1.174            1.194           1.154           1.189            1.183           1.218            pass
offset          at least -3, at most 3       mV     -0.624 / +0.812  -0.697 / +1.08  -0.61 / +0.794  -0.585 / +0.893  -0.62 / +0.804  -0.613 / +0.813  pass
zt              at least 60                  dBohm  61.95            62.4            63.55           64.61            59.28           60.92            stretch, missed
==============  ===========================  =====  ===============  ==============  ==============  ===============  ==============  ===============  ===============

The lowest bandwidth is 10.92 GHz, with slow transistors and fast passives at 85 C. The
widest offset is at fast and hot on the low supply, where the offset loop's gain at 10 Hz
is lowest.

Transimpedance falls to 59.28 dBohm at ss_bcs_cold, where the bcs rsil makes RF small, and
to 60.92 dBohm at ss_bcs_hot. The specification holds transimpedance at the typical corner
alone (62.46 dBohm there), so no row fails, but a user who needs 60 dBohm over the whole
range of the passives' spread should know that one crossing gives 0.7 dB less.

The same ``ac`` and ``stab`` benches at 2.625 V on the four transistor-against-passive
crossings, from ``signoff sim records/crossings.toml ac stab --corner
ff_wcs_cold,ff_wcs_hot,ss_bcs_cold,ss_bcs_hot --at vdd=2.625``, on the core's schematic
without wire-load estimates (an earlier run, before the core was drawn):

===================  ===========  ==========  ===========  ==========
Figure               ff_wcs_cold  ff_wcs_hot  ss_bcs_cold  ss_bcs_hot
===================  ===========  ==========  ===========  ==========
bw_ghz               16.70        13.89       14.74        12.48
tia_peak_db          0.1437       0.09909     0.1272       0.09193
lf_peak_db           0.07421      0.1151      0            0.05385
f_low_mhz            0.2996       0.1965      0.2305       0.1747
ocl_pm_deg           85.10        87.39       87.40        88.22
===================  ===========  ==========  ===========  ==========

What was not run
----------------

The ``noise``, ``prbs``, ``overload`` and ``power`` benches did not run at the crossings.
They are not the shortest bench of any block, and their rows hold at the typical corner or
at the five corners of the specification's configuration.
