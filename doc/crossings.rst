.. ---------------------------------------------------------------
.. crossings.rst  block benches at the corner crossings
.. ---------------------------------------------------------------

========================
REMXO corner crossings
========================

1 Runs
======

The block benches were run once, outside CI, at the crossings that the
supply and temperature ranges allow, with the kit's mixed transistor
corners and with passives against transistors. The corners are defined in
``crossings/remxo_crossings.toml``, which includes the sign-off
configuration, and the run is

    make crossings CROSSING_JOBS=5

which ran ``signoff sim crossings/remxo_crossings.toml core ladder cmp
pkdet squarer --corner ... --samples 0`` on revision 4621cd5. The core
transistor, mirror and ladder were simulated from their extracted layout;
the detector, comparator and squarer from their schematics. Mismatch rows
were left out (``--samples 0``), so the comparator's offset below is the
nominal one. The comparator's enable clear of Q and the mirror layout's
clean-up came after this run and were not rerun here.

The crossing corners are given in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply (V)
     - Temperature (C)
     - Passives
   * - ss_hot_low
     - ss
     - 1.08
     - 85
     - wcs
   * - ff_hot_low
     - ff
     - 1.08
     - 85
     - bcs
   * - ff_cold_high
     - ff
     - 1.32
     - -40
     - bcs
   * - sf_cold_low, sf_hot_low
     - sf
     - 1.08
     - -40, 85
     - typical
   * - fs_cold_low, fs_hot_low
     - fs
     - 1.08
     - -40, 85
     - typical
   * - ss_cold_bcs
     - ss
     - 1.08
     - -40
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.32
     - 85
     - wcs

2 Results
=========

The figures of each bench at each crossing are given below, on the
extracted core transistor, mirror and ladder.

.. list-table::
   :header-rows: 1

   * - Corner
     - Servo margin (deg)
     - Servo crossover (kHz)
     - Core start-up (us)
     - Drain margin (mV)
     - XI trough (mV)
     - Settling drift (mV)
     - LSB headroom (mV)
     - No-missing-code margin (%)
     - Threshold (mV)
     - Duty (%)
     - Squarer margin (deg)
   * - ss_hot_low
     - 66.9
     - 123
     - 43.8
     - 44.2
     - -157
     - 1.28
     - 55.4
     - 24.2
     - 395.3
     - 49.8
     - 52.3
   * - ff_hot_low
     - 64.2
     - 132
     - 28.3
     - 46.6
     - -271
     - 1.02
     - 58.7
     - 24.9
     - 401.6
     - 49.7
     - 57.2
   * - ff_cold_high
     - 66.1
     - 208
     - 30.4
     - 78.8
     - -197
     - 0.45
     - 81.5
     - 24.4
     - 414.1
     - 49.5
     - 68.4
   * - sf_cold_low
     - 67.2
     - 164
     - 44.1
     - 76.3
     - -122
     - 0.40
     - 64.5
     - 24.6
     - 407.8
     - 49.9
     - 56.1
   * - sf_hot_low
     - 65.4
     - 138
     - 36.1
     - 51.9
     - -184
     - 1.16
     - 64.6
     - 24.1
     - 401.6
     - 50.2
     - 54.1
   * - fs_cold_low
     - 67.3
     - 164
     - 40.5
     - 74.3
     - -178
     - 0.86
     - 55.2
     - 24.9
     - 407.8
     - 48.8
     - 58.3
   * - fs_hot_low
     - 66.6
     - 123
     - 34.0
     - 49.1
     - -244
     - **2.29**
     - 49.2
     - 24.7
     - 398.4
     - 49.1
     - 56.3
   * - ss_cold_bcs
     - 65.3
     - 192
     - 39.8
     - 75.6
     - -102
     - 0.50
     - 53.5
     - 24.8
     - 410.9
     - 49.3
     - **43.5**
   * - ff_hot_wcs
     - 69.9
     - 104
     - 36.6
     - 44.1
     - -263
     - **3.66**
     - 87.5
     - 24.9
     - 401.6
     - no value
     - 72.9

Every comparator run decided both ways at 10 mV and held OUT through the
reset phase, and the ladder's radix stayed within 1.772 to 1.783 and the
ladder input at least 54 mV above its sink's need.

3 Misses
========

Three crossings miss a row, and each is listed in ``signoff/pending``:

- The squarer's self-bias loop has 43.5 deg of phase margin at ss_cold_bcs,
  under the 45 deg of its row. Its cause has not been analysed, and it is
  not mended yet.
- The squarer bench stopped at ff_hot_wcs with "timestep too small" at the
  coupling capacitor of the loop-opening copy of the squarer, which carries
  a 1 GH inductor and a 1 F capacitor, so the duty cycle and start-up there
  have no value. The bench needs its loop-gain copy kept out of the
  transient.
- The core bench's own settling guard, the change of XO's and XI's DC
  between its last two windows, read 2.29 mV at fs_hot_low and 3.66 mV at
  ff_hot_wcs against its 2 mV. The other core figures there are met, but
  they were read before the bench's own criterion held.
