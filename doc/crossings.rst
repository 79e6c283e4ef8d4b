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

Every row passes at every crossing. The figures come from the three extracted cells
(``core``, ``ocl`` and ``ptat``, drawn by ``layout/core.py``, ``layout/ocl.py`` and
``layout/ptat.py``) with the top nets' estimated loads. They were made by ``make crossings``
on revision ed4da53, which runs ``signoff run records/crossings.toml`` and then
``python3 records/crossings_table.py``, which prints this table from that run's
``build/signoff/crossings``. The offset row gives
mean - 3 sigma and mean + 3 sigma. Transimpedance is printed as a stretch row that gates
nothing.

==============  ===========================  =====  ===============  ===============  ===============  ===============  ==============  ===============  ===============
Row             Limit                        Unit   ss_cold_high     ff_hot_low       ff_wcs_cold      ff_wcs_hot       ss_bcs_cold     ss_bcs_hot       Status
==============  ===========================  =====  ===============  ===============  ===============  ===============  ==============  ===============  ===============
bw              at least 7                   GHz    12.51            12.88            14.5             11.54            13.23           10.69            pass
tia_stability   at most 2                    dB     0.1342           0.1103           0.1509           0.1044           0.1316          0.09025          pass
ocl_stability   at most 1                    dB     0                0.2323           0.166            0.1957           0               0.1179           pass
ocl_margin      at least 60                  deg    87.65            87.83            85.67            87.78            87.85           88.56            pass
ocl_low_corner  at most 1                    MHz    0.1545           0.236            0.259            0.1796           0.1841          0.1419           pass
startup         at least 0.95, at most 1.05  -      1                1                1                1                1               1                pass
vce             at most 1.5                  V      1.175            1.192            1.155            1.19             1.182           1.217            pass
offset          at least -3, at most 3       mV     -0.834 / +0.774  -0.937 / +0.863  -0.828 / +0.764  -0.853 / +0.816  -0.83 / +0.765  -0.841 / +0.782  pass
zt              at least 60                  dBohm  61.96            62.38            63.56            64.62            59.26           60.91            stretch, missed
==============  ===========================  =====  ===============  ===============  ===============  ===============  ==============  ===============  ===============

The lowest bandwidth is 10.69 GHz, with slow transistors and fast passives at 85 C. The
widest offset is at fast and hot on the low supply, where the offset loop's gain at 10 Hz
is lowest.

Transimpedance falls to 59.26 dBohm at ss_bcs_cold, where the bcs rsil makes RF small, and
to 60.91 dBohm at ss_bcs_hot. The specification holds transimpedance at the typical corner
alone (62.45 dBohm there), so no row fails, but a user who needs 60 dBohm over the whole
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

The limiting amplifier at the crossings
---------------------------------------

``records/crossings.toml`` also runs ``la_ac`` and ``la_stab`` with the amplifier's rows
(gain, bandwidth, input capacitance, tails, low corner, the muted tap and the loop's margin).
``signoff run records/crossings.toml`` on the netlists of revision 307d0c9 found two things,
and ``records/crossings_table.py`` could not print the table above for this run, because it
refuses rows without a value:

- ``la_ac``'s operating point did not converge at ff_hot_low and ff_wcs_hot, so its rows have
  no value there (doc/failures.rst, "Operating points of the whole receiver").
- ``laol_margin`` reads 59.5 deg at ff_wcs_cold against 60 (63.5 deg at ff_cold), from 59.5 to
  86.2 deg over the six crossings.

Both stand in ``signoff/pending`` as ``rx_crossings``.
