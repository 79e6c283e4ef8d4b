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

Every row passes at every crossing. The figures come from the schematics of ``core``
(both TIAs and the post-amplifier, with their devices split in halves), ``ocl`` and
``ptat``, without wire-load estimates, since those moved to the capacitance budget's table
and the extracted core was not there yet. They were made by ``make crossings``, which runs
``signoff run records/crossings.toml``. ``python3 records/crossings_table.py`` prints this
table from that run's ``build/signoff/crossings``. The offset row gives mean - 3 sigma and
mean + 3 sigma.

==============  ===========================  ====  ===============  =============  ===============  ===============  ===============  ==============  ======
Row             Limit                        Unit  ss_cold_high     ff_hot_low     ff_wcs_cold      ff_wcs_hot       ss_bcs_cold      ss_bcs_hot      Status
==============  ===========================  ====  ===============  =============  ===============  ===============  ===============  ==============  ======
bw              at least 7                   GHz   13.62            14.06          15.94            12.9             14.17            11.51           pass
tia_stability   at most 2                    dB    0.1223           0.101          0.1381           0.09486          0.1219           0.08286         pass
ocl_stability   at most 1                    dB    0                0.2541         0.1963           0.2076           5e-05            0.1353          pass
ocl_margin      at least 60                  deg   87.41            87.7           85.39            87.67            87.62            88.46           pass
ocl_low_corner  at most 1                    MHz   0.1705           0.2482         0.2753           0.187            0.2048           0.1523          pass
startup         at least 0.95, at most 1.05  -     1                1              1                1                1                1               pass
vce             at most 1.5                  V     1.174            1.194          1.154            1.189            1.183            1.218           pass
offset          at least -3, at most 3       mV    -0.745 / +0.697  -1.14 / +1.25  -0.735 / +0.691  -0.859 / +0.914  -0.744 / +0.689  -0.756 / +0.71  pass
==============  ===========================  ====  ===============  =============  ===============  ===============  ===============  ==============  ======

The lowest bandwidth is 11.51 GHz, with slow transistors and fast passives at 85 C. The
widest offset is at fast and hot on the low supply, where the offset loop's gain at 10 Hz
is lowest (49.5 dB against 53 to 65 dB at the other crossings).

The same ``ac`` and ``stab`` benches at 2.625 V on the four transistor-against-passive
crossings, from ``signoff sim records/crossings.toml ac stab --corner
ff_wcs_cold,ff_wcs_hot,ss_bcs_cold,ss_bcs_hot --at vdd=2.625``:

===================  ===========  ==========  ===========  ==========
Figure               ff_wcs_cold  ff_wcs_hot  ss_bcs_cold  ss_bcs_hot
===================  ===========  ==========  ===========  ==========
bw_ghz               16.70        13.89       14.74        12.48
tia_peak_db          0.1437       0.09909     0.1272       0.09193
lf_peak_db           0.07421      0.1151      0            0.05385
f_low_mhz            0.2996       0.1965      0.2305       0.1747
ocl_pm_deg           85.10        87.39       87.40        88.22
===================  ===========  ==========  ===========  ==========

Note that the ``ac`` bench's transimpedance at 100 MHz falls to 59.4 dBohm at ss_bcs_cold
(59.3 dBohm at 2.375 V), where the bcs rsil makes RF small. The specification holds
transimpedance at the typical corner alone, so no row judges it here.

What was not run
----------------

The ``noise``, ``prbs``, ``overload`` and ``power`` benches did not run at the crossings.
They are not the shortest bench of any block, and their rows hold at the typical corner or
at the five corners of the specification's configuration. No figure here comes from an
extracted layout.
