.. ---------------------------------------------------------------
.. hunting.rst  envelope over 500 us on transistors
.. ---------------------------------------------------------------

=======================
REMXO envelope hunting
=======================

1 Run
=====

The crystal, the core with its servo, the mirror and the ladder were run
for 500 us on schematic transistors at a fixed code near the searched code
of ss_cold and of ff_hot, outside CI. The bias first settles with a sine
current in place of the motional arm, and the crystal then starts from
those levels with its motional current at the drive's peak. The gate
amplitude is half the peak-to-peak swing of XI in each microsecond. The
ripple is the peak-to-peak of those amplitudes from 200 to 500 us over
their mean, and the residual ripple is the same after the straight line
that fits them is taken away, so that a slow growth or decay at a code just
off balance does not count as hunting. Each run took about 25 CPU minutes.
The runs were

    signoff sim hunting.toml hunting --corner ss_cold --at code=564 --schematic -j 1
    signoff sim hunting.toml hunting --corner ff_hot --at code=165 --schematic -j 1

where hunting.toml includes the sign-off configuration and adds the bench
``benches/hunting.sp``, as ``make hunting`` writes it. They ran before the
drawn cells were simulated from their layout, so the figures are
schematic.

2 Results
=========

The figures of the two runs are given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Amplitude (mV)
     - Ripple (%)
     - Residual ripple (%)
     - Trend over 300 us (%)
     - Gate DC (mV)
     - XO DC (mV)
   * - ss_cold
     - 564
     - 404.7
     - 0.097
     - 0.015
     - 0.095
     - 347.4
     - 548.0
   * - ff_hot
     - 165
     - 404.1
     - 0.049
     - 0.0074
     - 0.048
     - 146.8
     - 545.9

The envelope does not hunt. Almost all of its ripple is a slow trend of
under 0.1 % over 300 us, and under 0.015 % remains around that trend.
