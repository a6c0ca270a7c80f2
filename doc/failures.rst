.. ---------------------------------------------------------------
.. failures.rst  design failures met and their fixes
.. ---------------------------------------------------------------

=====================
REMXO design failures
=====================

1 Failures
==========

Each design failure met while the blocks were built is kept here with its
cause and its fix. Figures name the run that showed them.

1.1 Ladder radix above 1.77
---------------------------

Units of 20u/1u gave w2/w1 = 1.80 and a no-missing-code margin of 10.9 %
(ladder bench, tt). Drain-induced barrier lowering made the short units act
as a larger resistor for the three-unit vertical branch, so the radix rose to
1.80 to 1.86. The units were lengthened to 14u/1.4u and the LSB end ends in
one dumped three-unit stage, which gives w2/w1 = 1.67 and an 19 % margin at
tt.

1.2 Ladder headroom at the corners
----------------------------------

Units of 10u/2u left IN_LAD at 99 mV at ss_cold, and 20u/1u left the LSB
branch 41 mV short of 5 UT at ff_hot (ladder bench). The unit gates sit at
PSUM, so no single unit size keeps both the input sink and the LSB branch in
range at every corner. 14u/1.4u is the first cut. It still misses
``lsb_sat_mv`` at ff_hot by 17 mV and leaves IN_LAD at 146 mV at ss_cold, so
the corner closure needs a gate bias that tracks the corners.

1.3 Crystal damped by the integration method
--------------------------------------------

Gear integration at 2 ns steps damped a bare LC tank at 16 MHz 34 times in
20 us. Every run with the motional arm uses trapezoidal integration, set
after ``reset`` in the core bench because ``reset`` restores the default.

1.4 Core servo slow after an abrupt start
-----------------------------------------

With a 0.5 uA OTA tail and R_B of 500 kOhm, XO was still at 0.44 V 16 us
after the crystal was started at 400 mV (core bench). The OTA could not slew
the gate level fast enough. The tail was raised to 2 uA and R_B lowered to
100 kOhm, and XO now averages 0.53 V from 15 to 16 us.

1.5 Gate swing rectified in the servo
-------------------------------------

The 16 MHz gate swing reached the OTA output through R_B with 210 mV peak,
was rectified, and put 80 mV of error on XO. A 1 pF cap_cmim at the OTA
output fixed it. With the faster tail the servo's phase margin fell to 40 deg,
and 0.2 pF at the sense node brought it back to 56 deg at tt.

1.6 Degenerated servo OTA
-------------------------

Source degeneration in the servo OTA lowered its gain so far that XO settled
at 0.37 V. It was removed.

1.7 Core drain below saturation at the gate peak
------------------------------------------------

With C1 at 15 pF and C2 at 19.8 pF the drain swung 305 mV against 400 mV at
the gate, and XO at the gate peak was 68 mV under the core's saturation
voltage (core bench, tt, ``vds_margin_mv`` = -68). C2 was raised to 28 pF,
so that C1:C2 is about 1:2 and the crystal load is 10 pF, and the margin
became +22 mV.

1.8 Small-signal negative resistance under three times ESR
----------------------------------------------------------

After the C2 change the core of 16u/0.5u gave 200 ohm at the searched code,
under the 240 ohm row (top bench trial run, tt). The larger C1 C2 product
lowers the negative resistance for the same transconductance. The core was
widened to 64u/0.5u in 16 fingers, which raises gm/Id, gives 323 ohm at code
424 and improves the saturation margin to 126 mV (core bench, tt).

1.9 Detector input node diverged
--------------------------------

With the coupling capacitor's top plate on PKIN the operating point ran away
(PKIN near -1e14 V) and runs did not end. The cap_cmim now has its top plate
on XI, so its substrate capacitance loads the core gate and not PKIN.

1.10 Detector threshold at 428 mV
---------------------------------

The 39 fF at PKIN divided the coupled signal to 0.88 with 400 fF of coupling
(detector bench, tt). The coupling capacitor was raised to 500 fF and PKIN
biased at 8/15 of VREF in place of one half, which puts the threshold at
405 mV at tt and ss_cold and 408 mV at ff_hot.

1.11 Comparator offset near its budget
--------------------------------------

The first sizing gave a 3 sigma offset of 6.8 mV in 40 samples against the
7 mV budget. With mismatch on every device, a longer input pair or latch
raised the offset in 12-sample runs, so all three pairs were widened instead,
and the same 12 samples then gave 1.24 mV sigma.

1.12 Detector kickback
----------------------

The comparator kicks VPK and VREP by about 11 mV each clock phase, mostly in
common mode. VPK recovers more slowly than VREP, so 4.6 mV remains at the
next decision and moves the threshold by about 5 mV, and a staircase of
rising amplitudes reads a few millivolts higher than a fresh run at one
amplitude. This is not fixed. The top bench approaches the threshold from
below in both its staircases, as the kick does.

1.13 Squarer duty cycle pulled by the trip point
------------------------------------------------

With Wp/Wn = 2 the self-biased stage's trip point sat 90 mV below VDD/2, and
because R_F sets the input level to the average of the output, the duty cycle
would have been about 45.7 %. Wp/Wn = 6 puts the trip point within 21 mV of
VDD/2 at every corner and the duty cycle at 49.5 to 50.0 % (squarer bench).

1.14 Comparator sampled on the clock edge
-----------------------------------------

In the first logic deck the comparator output changed exactly on the falling
clock edge at which the logic samples it. The bench clock phase was moved by
0.25 us. In the macro the comparator decides on the rising edge and the logic
samples half a period later.

1.15 Whole-circuit runs too slow
--------------------------------

A first top bench took 90 s for each 12 us detector run and 167 s for each
trim trial, so one corner would have needed about 40 CPU minutes. Two causes
were found. The default relative tolerance of the configuration (1e-4) made
the transients about three times slower than 1e-3, and the squarer's and
comparator's fast edges held the time step down in runs that did not need
them. The top bench now runs its decks at a relative tolerance of 1e-3, the
trim trials hold only the core, mirror and ladder, and the threshold is found
from two rising staircases of amplitude in place of a bisection.
