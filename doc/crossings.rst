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

The squarer bench was run again alone, after it was changed to read the
self-bias loop's return ratio by double injection, as

    signoff sim crossings/remxo_crossings.toml squarer --corner ... --samples 0 -j 4

on a clean clone of revision c0cee8a, at these crossings and at tt,
ss_cold and ff_hot. The duty and squarer margin columns below come from
that run.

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
     - **44.7**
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
     - 48.6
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
     - 59.8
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
     - 48.4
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
     - 46.2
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
     - 50.1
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
     - 47.8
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
     - **37.8**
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
     - 50.0
     - 64.4

Every comparator run decided both ways at 10 mV and held OUT through the
reset phase, and the ladder's radix stayed within 1.772 to 1.783 and the
ladder input at least 54 mV above its sink's need.

3 Misses
========

Four crossings miss a row, and each is listed in ``signoff/pending``:

- The squarer's self-bias loop has 44.7 deg of phase margin at ss_hot_low
  and 37.8 deg at ss_cold_bcs, under the 45 deg of its row. Its cause has
  not been analysed, and it is not mended yet.
- The core bench's own settling guard, the change of XO's and XI's DC
  between its last two windows, read 2.29 mV at fs_hot_low and 3.66 mV at
  ff_hot_wcs against its 2 mV. The other core figures there are met, but
  they were read before the bench's own criterion held.

4 Reference current and voltage
===============================

The top bench was run once more, outside CI, with IREF's current or
VREF's level moved from their nominal 10 uA and 0.8 V. IREF was run low
at ss_cold, where the searched code is highest, and high at ff_hot,
where it is lowest. VREF was run at both ends at tt, and low at ss_cold
and ff_hot too. The configuration ``crossings/remxo_bias.toml`` includes
the sign-off configuration, and the runs are

    make reference-range

which runs ``signoff sim crossings/remxo_bias.toml top --corner CORNER
--at iref=8u`` (or ``iref=12u``, ``vref=0.78``, ``vref=0.82``) for each
case, one at a time, each with three workers and its own folder under
``build/bias``. The runs were made on revision 052a8b1, and the nominal
row is ``signoff sim signoff/remxo.toml top --corner tt`` on the same
bench code. The core transistor, mirror and ladder were simulated from
their extracted layout and the detector, comparator and squarer from
their schematics.

The main figures of each run are given below.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - IREF (uA)
     - VREF (V)
     - Code
     - Balance amplitude (mV)
     - Small-signal Rneg (ohm)
     - Supply current (uA)
     - XO, crystal running (mV)
     - Threshold (mV)
   * - nominal
     - tt
     - 10
     - 0.80
     - 360
     - 429.87
     - 276.35
     - 247.17
     - 543.01
     - 419.59
   * - iref_low
     - ss_cold
     - 8
     - 0.80
     - 858
     - 431.02
     - 296.58
     - 243.33
     - 543.42
     - 419.59
   * - iref_high
     - ff_hot
     - 12
     - 0.80
     - 136
     - 426.96
     - 269.78
     - 258.98
     - 536.26
     - 419.59
   * - vref_low
     - tt
     - 10
     - 0.78
     - 336
     - 411.05
     - 268.26
     - 240.72
     - 529.62
     - 400.00
   * - vref_high
     - tt
     - 10
     - 0.82
     - 361
     - 431.03
     - 276.77
     - 247.51
     - 556.54
     - 419.59
   * - vref_low_ss_cold
     - ss_cold
     - 10
     - 0.78
     - 592
     - 411.01
     - 287.57
     - 248.19
     - 530.73
     - 400.00
   * - vref_low_ff_hot
     - ff_hot
     - 10
     - 0.78
     - 180
     - 407.45
     - 261.57
     - 239.13
     - **524.30**
     - 400.00

The remaining figures of the top bench's rows follow.

.. list-table::
   :header-rows: 1

   * - Run
     - Growth from 0.8 a_th (%)
     - Decay from 1.2 a_th (%)
     - XO against its settled level (mV)
     - Wrong readings with the logic
     - Supply current with EN low (uA)
   * - nominal
     - 24.92
     - 14.16
     - 5.71
     - 0
     - 0.237
   * - iref_low
     - 25.72
     - 13.99
     - 17.82
     - 0
     - 0.125
   * - iref_high
     - 24.34
     - 15.08
     - 12.62
     - 0
     - 1.482
   * - vref_low
     - 25.01
     - 13.85
     - 5.36
     - 0
     - 0.237
   * - vref_high
     - 25.18
     - 13.92
     - 5.87
     - 0
     - 0.237
   * - vref_low_ss_cold
     - 25.38
     - 13.95
     - 8.58
     - 0
     - 0.125
   * - vref_low_ff_hot
     - 24.40
     - 14.80
     - 10.25
     - 0
     - 1.468

The top bench's rows are threshold_amplitude, comparator_errors,
growth_below, decay_above, settled_windows, xo_level, idd_disabled, rneg,
function, and the two rows that sign-off holds at tt alone (function_tt
and idd), which ``signoff sim`` judged at each run's corner. Every row
was met in every run except xo_level in vref_low_ff_hot, where XO's DC
with the crystal running read 524.30 mV, 0.7 mV under the row's 525 mV.
The first trial of the vref_high run printed "singular matrix:
check node xtop.xcore.cz", gmin stepping completed its operating point,
and the bench went on, as it must for a warning that the simulator
recovered from.

4.1 IREF range
--------------

The mirror's I_nom and every ladder weight follow IREF, so the search
holds the core current that the crystal needs at a corner and only the
code moves. With the weights of the model bench (REMXO datasheet,
section 5), code 858 at ss_cold with 8 uA carries 224.0 uA at XO on the
nominal scale, or 179.2 uA at 0.8 times, against 181.5 uA at code 644,
the code that the sign-off run of revision d534574 searched with 10 uA.
Code 136 at ff_hot with 12 uA carries 118.0 uA on the nominal scale, or
141.6 uA at 1.2 times, against 138.4 uA at code 204, searched in the
same run. The current needed therefore stays
within 2.5 % while IREF moves by 20 %, and the code runs out when IREF
times the full scale falls under it at ss_cold (261.2 uA on the nominal
scale, so about 0.69 times nominal) or IREF times I_nom exceeds it at
ff_hot (81.8 uA, so about 1.7 times nominal).

The datasheet's IREF range is therefore 8 to 12 uA, shown by the two
runs at the corners where it is hardest, with VREF at 0.8 V. At 8 uA and ss_cold the code
leaves 19 % of the ladder's span and 14 % of its full-scale current in
hand, and at 12 uA and ff_hot 15 % of the span lies under the code. A
range reaching 0.6 times nominal at ss_cold would need a full scale of
about 302 uA on the nominal scale, 41 uA more than the ladder gives.

4.2 VREF range
--------------

The servo holds XO at a share of VREF, and XO's DC with the crystal
running moved by 0.67 V/V between the two VREF runs at tt (529.62 to
556.54 mV over 40 mV). The detector's threshold follows VREF too, so the
balance amplitude fell to 407 to 411 mV at 0.78 V at every corner, while
at 0.82 V the threshold stayed in its nominal bracket. The search landed
at codes 180 to 592 at 0.78 V and 361 at 0.82 V, well inside the ladder,
so VREF's range is set by XO's level (xo_level, 525 to 575 mV) and not
by the ladder.

XO sits lowest at ff_hot, where 0.78 V gave 524.30 mV. At 0.67 V/V the
row is met from about 0.781 V there, so the datasheet's VREF range is
0.79 to 0.82 V, which leaves about 6 mV to xo_level's lower bound at
ff_hot. The top end was run at tt alone, where 0.82 V gave 556.54 mV,
and the same slope puts ss_cold and ff_hot near 557 and 551 mV, under the
row's 575 mV.
