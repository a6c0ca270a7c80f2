.. ---------------------------------------------------------------
.. datasheet.rst  REMXO 16 MHz crystal oscillator datasheet
.. ---------------------------------------------------------------

=====================================================
REMXO 16 MHz Pierce crystal oscillator with bias trim
=====================================================

1 Description
=============

REMXO is a 16 MHz Pierce crystal oscillator macro for IHP SG13G2, built on
sg13_lv devices for a 1.08 to 1.32 V supply and -40 to 85 C. An NMOS core
drives the crystal, and its bias is the sum of a nominal mirror current and
a 10-stage M/3M sub-binary ladder of radix 1.77. At power-up a
successive-approximation search sets the ladder to the least current that
gives 400 mV peak at the core gate, with the digital calibration of Pastre
and Kayal (A Digital Calibration Methodology and its Application to a Hall
Sensor Microsystem, sections 2 and 3.1). A source-follower peak detector
with a matched replica and a StrongARM comparator sense the gate amplitude,
a slow servo holds the core's drain at 0.55 V, and a self-biased inverter
squares the gate signal into CLK_OUT. The start-up and search logic is
synthesisable SystemVerilog and runs on a 1 MHz clock.

::

                VREF    IREF      CLK (1 MHz)            EN RST_N LOAD CODE_IN
                  |       |          |                     |   |    |     |
       +-------------+ +--------+ +--------+  CMP  +--------------------------+
    XI-+-> pkdet     | | mirror | |  cmp   |------>| remxo_ctrl (logic)       |--> READY
     | | peak/replica|-| I_nom  | |StrongARM       | kick, search, settle     |--> CODE[9:0]
     | +-------------+ | I_LAD  | +--------+       +--------------------------+
     |                 +--------+                          | CODE[9:0]
     |                   | PSUM (x4 into XO)               v
     |   +---------------+----------------------+   +----------+
     +---| core: M1, C1, C2, R_B, XO servo      |<--| ladder   |  M/3M, 10 stages
     |   +--------------------------------------+   +----------+
     +--> squarer --> CLK_OUT

Every figure in this datasheet names the run that made it and whether it
comes from the model, from the schematic or from an extracted layout. Unless
a table says otherwise, the corner figures come from the sign-off run that
``.ci/run`` made on a clean clone of revision 7dfc037 (``signoff run
signoff/remxo.toml``), in which the core transistor, the mirror and the
ladder are simulated from their extracted layout and the detector,
comparator and squarer from their schematic with estimated wire loads. The
corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, passives at their
worst case) and ff_hot (ff, 1.32 V, 85 C, passives at their best case).

2 Pins
======

The macro has the following pins.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, one domain
   * - XI, XO
     - analog
     - crystal, core gate and drain
   * - IREF
     - analog in
     - 10 uA reference current sourced into the macro
   * - VREF
     - analog in
     - 0.8 V reference for the detector threshold and the XO servo level
   * - CLK
     - in
     - 1 MHz logic and comparator clock
   * - EN, RST_N
     - in
     - enable and reset, both active high for operation and synchronised
       inside the logic
   * - LOAD, CODE_IN[9:0]
     - in
     - start with a stored code in place of the search
   * - CLK_OUT
     - out
     - squared 16 MHz clock, sized for one sg13g2_buf_1
   * - READY
     - out
     - calibrated and settled
   * - CODE[9:0]
     - out
     - ladder code, MSB first, readable for storage

3 Operating conditions
======================

The macro is specified over the conditions below, with a crystal of 80 ohm
ESR, 10 fF and 9.9 mH motional and 3 pF shunt capacitance.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Minimum
     - Typical
     - Maximum
   * - Supply VDD (V)
     - 1.08
     - 1.2
     - 1.32
   * - Temperature (C)
     - -40
     - 27
     - 85
   * - IREF (uA)
     - 8
     - 10
     - 12
   * - VREF (V)
     - 0.79
     - 0.8
     - 0.82
   * - Crystal load capacitance (pF)
     -
     - 10
     -
   * - CLK frequency (MHz)
     -
     - 1
     -

The IREF range is set by the ladder's span. At 8 uA and ss_cold the search
landed at code 858, with 19 % of the ladder's span in hand, and at 12 uA and
ff_hot at code 136, and every row of the top bench held in both runs. From
the ladder weights, the ladder would run out near 0.69 times nominal IREF
at ss_cold and 1.7 times at ff_hot; about 41 uA more full scale at XO would
carry the search down to 0.6 times nominal. The VREF range is set by XO's
level, which follows VREF at 0.67 V/V. At 0.78 V the top bench met every
row at tt and ss_cold, but XO sat at 524.3 mV at ff_hot, 0.7 mV under its
525 mV limit, and at 0.82 V every row held at tt. The 0.79 V end and 0.82 V
at ss_cold and ff_hot are taken from that slope and were not run. The runs
are `make reference-range` on revision 052a8b1 (top bench, extracted core
transistor, mirror and ladder), recorded in REMXO corner crossings.

4 Electrical characteristics
============================

The table gives the lowest and highest figure over the three corners and
the typical one at tt, from the clean-clone CI run of README section 1.
The supply current at the searched code is specified at tt only.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 33

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Source
   * - Supply current at the searched code (uA)
     - 
     - 247.2
     - 
     - top bench, transistors with the logic, tt only
   * - Supply current with EN low, CLK running (uA)
     - 0.13
     - 0.24
     - 1.47
     - top bench, transistors with the logic
   * - Calibrated amplitude at the gate, end of the start-up run (mV)
     - 413.8
     - 414.1
     - 414.1
     - model bench, model
   * - Amplitude after a LOAD start from rest (mV)
     - 413.8
     - 414.2
     - 414.7
     - model bench, model
   * - Steady gate amplitude at the top bench's searched code (mV)
     - 427.9
     - 429.9
     - 431.8
     - top bench, transistors with the logic
   * - Power-up to READY (ms)
     - 6.38
     - 7.00
     - 7.00
     - model bench, model
   * - READY after a LOAD start from rest (ms)
     - 2.15
     - 2.26
     - 2.44
     - model bench, model
   * - Small-signal negative resistance at the code (ohm)
     - 270
     - 276
     - 297
     - top bench, AC on transistors
   * - Duty cycle of CLK_OUT into sg13g2_buf_1 (%)
     - 49.5
     - 49.5
     - 50.0
     - squarer bench, schematic
   * - Oscillation frequency (MHz)
     - 15.9884
     - 15.9888
     - 15.9895
     - top bench, transistors with the logic
   * - Detector and comparator threshold (mV)
     - 419.6
     - 419.6
     - 419.6
     - top bench, transistors
   * - XO DC with the crystal running (mV)
     - 536.6
     - 543.0
     - 544.1
     - top bench, transistors with the logic

The frequency reads about 0.08 % under the loaded crystal frequency, which
is the frequency warping of the 1 ns trapezoidal step of the crystal runs.
The threshold is the middle of a 4.9 mV bracket of a rising staircase, so
equal values at the three corners mean only that it fell in the same
bracket.

XI and XO stay within the range below with 400 mV at the gate, at the codes
that bound the searched code (core bench, extracted core transistor), which
sets the choice of pad and ESD protection.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Node
     - tt
     - ss_cold
     - ff_hot
   * - XI lowest (mV)
     - -179
     - -98
     - -264
   * - XI highest (mV)
     - 680
     - 771
     - 574
   * - XO lowest (mV)
     - 256
     - 258
     - 262
   * - XO highest (mV)
     - 769
     - 770
     - 766

5 Calibration
=============

The ladder adds its current to I_nom through the mirror, four times at XO.
Its weights below are the XO current of each bit alone, measured by the
short model bench (model_trials) at each corner on the extracted mirror
and ladder, before any calibration, in the clean-clone CI run of README
section 1.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Weight (uA at XO)
     - tt
     - ss_cold
     - ff_hot
   * - I_nom
     - 76.21
     - 69.01
     - 81.81
   * - w1
     - 0.593
     - 0.541
     - 0.668
   * - w2
     - 0.955
     - 0.867
     - 1.073
   * - w3
     - 1.654
     - 1.494
     - 1.850
   * - w4
     - 2.937
     - 2.642
     - 3.269
   * - w5
     - 5.256
     - 4.710
     - 5.823
   * - w6
     - 9.419
     - 8.414
     - 10.390
   * - w7
     - 16.858
     - 15.020
     - 18.524
   * - w8
     - 30.088
     - 26.758
     - 32.959
   * - w9
     - 53.524
     - 47.536
     - 58.498
   * - w10
     - 94.925
     - 84.213
     - 103.608

.. image:: img/ladder_weights.png

The ladder bench's own figures follow (ladder bench, extracted ladder and
mirror, nominal runs of the same sign-off run).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - Mean radix of stages 3 to 10
     - 1.783
     - 1.779
     - 1.776
   * - w2/w1
     - 1.611
     - 1.603
     - 1.607
   * - No-missing-code margin, nominal (%)
     - 24.2
     - 24.8
     - 24.5
   * - LSB branch beyond 5 UT, every bit on (mV)
     - 71.6
     - 56.6
     - 88.7

Over 40 fixed-seed mismatch samples at ss_cold every sample meets the
no-missing-code condition (each weight at most the LSB plus all lower
weights), with a least margin of 20.0 % (20.1 % at 1.0 V), and the
relative sigma of w2/w1 is 1.72 % (ladder bench, extracted ladder and
mirror, same sign-off run).

6 Start-up sequence and timing
==============================

After RST_N and EN have both been high for two rising edges of CLK, the
logic enters the kick and drives the code to all ones on every cycle until
the comparator reads above target. The search then tries each bit from the
MSB and resets the bit when the comparator reads above. The comparator
decides on the rising edge and the logic samples it on the falling edge.
A trial decides on votes of 32 readings, because the detector's ripple of
about 2 mV is about one LSB deep and walks slowly against CLK, and a vote
is above when more than half of its readings are. A trial ends at the
first vote after its settle count, or early, after its floor count, on two
consecutive votes beyond the threshold in the direction in which its code
step moved the envelope: above after a kept bit, below after a reset bit
or the kick. For a first-order envelope a longer wait cannot change those
decisions. After the LSB and a final settle READY is asserted and CODE
holds. With LOAD high when the kick is entered, CODE_IN is applied after
the kick in place of the search, and READY follows after the LOAD settle
count. READY is asserted only after the kick has seen a reading above
target, and a kick that times out starts again with READY low. EN low
returns the logic to its reset state and clears READY.

The counts, in cycles of CLK, are set against the envelope time constant
2 L_m/ESR of 0.25 ms (255.8 to 265 us on the model). A kept bit wrongly
cannot be undone by the lower bits, and only a trial that moves the
envelope up can keep a bit wrongly, so those trials wait longer.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Phase
     - Count (cycles of CLK)
   * - Kick time-out
     - 3000
   * - Readings in one vote
     - 32
   * - Floor before an early end
     - 200
   * - Bit k after a kept bit (k = 1 for the LSB)
     - 400 + 175 (k - 1)
   * - Bit k after a reset bit or the kick
     - 500 + 60 (k - 1)
   * - Final settle after the LSB
     - 500
   * - LOAD: settle after CODE_IN
     - 1537

The start-up on the model, from a supply ramp of 50 us with a seeded
crystal start and RST_N released at 100 us, gives the figures below (model
bench of that sign-off run, Verilog-A core and servo fitted to the extracted
cells at each corner). The clock runs 0.3 % off 1 MHz, so that the phase at which
the comparator samples the detector's ripple walks as it would against a
real crystal, and the model's comparator carries seeded noise of 0.45,
0.30 and 0.69 mV at the gate, the comparator bench's estimate over the
detector's gain. Every run that holds the crystal drives its clocks from a
source without breakpoints and runs trap at 1 ns.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - READY (ms)
     - 7.00
     - 6.38
     - 6.51
   * - Searched code
     - 304
     - 562
     - 154
   * - Model's best code from settled trials
     - 304
     - 562
     - 160
   * - Distance from the best code (LSB)
     - 0.000
     - 0.000
     - -0.337
   * - Trial amplitude at the best code (mV)
     - 415.35
     - 414.90
     - 415.96
   * - Amplitude at the end of the run (mV)
     - 414.1
     - 413.8
     - 413.9
   * - Envelope spread in the 1 ms after READY (%)
     - 0.077
     - 0.037
     - 0.060
   * - XO DC at the end of the run (mV)
     - 547.5
     - 548.1
     - 545.5
   * - LOAD start from rest with the best code: READY (ms)
     - 2.26
     - 2.44
     - 2.15
   * - LOAD start from rest with the best code: amplitude (mV)
     - 414.2
     - 413.8
     - 414.7

.. image:: img/startup_model_tt.png

The short peak of the envelope during the supply ramp is the behavioural
detector's DC tracker following XI, not oscillation. The plot is made by
``make plots`` (doc/plots.py) from the start-up run of the clean-clone
CI run of revision 7dfc037.

The model's best code comes from the same search on settled sine-drive
trials of the model, driven for the transistors' threshold amplitude by
the method and step of the crystal runs. The crystal settles about 0.3 %
under the trials' balance at the same code, so the model's comparator
switches where its detector reads the crystal's balance at the best code
in a LOAD run with the logic, moved by the distance between that balance
and the threshold in the trials (REMXO design failures, sections 1.45 and
1.46). The searched code lies within one LSB of the best code at the three
corners. Over the whole code range the logic bench's replay of 1000
targets reads READY at 6.8 ms on average and 12.2 ms at worst, for a
target near the top of the ladder where every trial runs to its count
(section 1.48 of the design failures).

7 Model
=======

The Verilog-A core (model/remxo_core.va) gives the drain current of the
core transistor by an EKV interpolation with drain-induced threshold shift,
channel-length modulation and a mobility term, and the bias current into
the drain as I_nom plus the weights of the set code bits, with the output
conductance and compliance of the mirror's PMOS source. The servo
(model/remxo_servo.va) is a gain with one zero over three poles around its
XO level, with its output range. Two command benches fit both at each
corner to transistor runs of their own, because benches share no results:
DC sweeps of the extracted core transistor, the XO current of mirror and
ladder at every bit and its compliance curve, the servo's response with XO
held, the capacitance at XI and XO, R_B and the detector's threshold with
the comparator. The short bench (model_trials) adds the search on settled
trials and the balance amplitude at the best code, which a wrong detector
threshold moves. The model bench adds the crystal runs and the agreement.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Fit
     - tt
     - ss_cold
     - ff_hot
   * - Core drain current, RMS relative error over 2 uA (%)
     - 4.34
     - 6.95
     - 3.52
   * - Servo response up to 3 MHz, RMS error (dB)
     - 0.87
     - 1.00
     - 0.65
   * - Envelope time constant at the best code from 0.7 of the threshold (us)
     - 259.8
     - 255.8
     - 260.9
   * - The same against 2 L_m/ESR of 247.5 us (%)
     - 4.98
     - 3.34
     - 5.42
   * - Settled envelope without the logic less with it (%)
     - -0.092
     - -0.099
     - -0.085
   * - Threshold taken from the transistors (mV)
     - 415
     - 415
     - 415
   * - Balance amplitude at the best code (mV)
     - 414.8
     - 414.4
     - 415.3
   * - Agreement code (top bench's searched code of revision ad8a0df)
     - 358
     - 644
     - 204
   * - Balance amplitude, model against transistors (%)
     - 4.29
     - 2.77
     - 5.21
   * - XO against 0.55 V in the agreement trials (mV)
     - 4.8
     - 6.1
     - 7.6

.. image:: img/amplitude_code_model_tt.png

The balance amplitude against code comes from sine-drive trials on the
model at tt, made by the short model bench with ``REMXO_BALANCE_SWEEP=1``
on revision 7dfc037 (``signoff sim signoff/remxo.toml model_trials
--corner tt``, the first step of ``make plots PLOTS_RUN=1``), with the
trials at trap and 1 ns like the crystal runs.

8 Logic
=======

remxo_ctrl holds 63 flops, every one with a reset, and no latch. Its
self-checking bench runs 166 cases in Icarus: directed cases of the vote
rule (crossings up and down, a stray reading, a stray vote, ties, the
floor, EN dropped during an early end, LOAD), a cycle-by-cycle reference
of the rule on every search, and two replays of 64 targets around a
first-order envelope of 265 us, one with an ideal comparator and one with
the detector's 2 mV ripple, 0.3 mV of seeded comparator noise and a clock
0.3 % off 1 MHz, each held strictly to one LSB of the best code. Its reset
test counts unknown outputs after reset. The kit's stock OpenROAD flow
places and routes it for ihp-sg13g2 at the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) libraries with a 5 % derate and a 1 MHz clock. The figures
come from the clean-clone CI run of README section 1.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Logic bench failures (166 cases)
     - 0
   * - Unknown outputs after reset
     - 0
   * - Route violations
     - 0
   * - Worst setup slack, slow and fast (ns)
     - 199.94
   * - Worst hold slack, slow and fast (ns)
     - 0.114

9 Drawn cells
=============

The core transistor, the mirror and the ladder are drawn by
layout/remxo_layout.py from the kit's PCells, pass DRC and LVS, and are
simulated from their extracted netlists in every bench above.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Cell
     - Area (um2)
     - Wiring (fF)
     - DRC, LVS
   * - remxo_core_fet
     - 85.1
     - 7.6
     - 0 errors, match
   * - remxo_mirror
     - 1814.6
     - 186.8
     - 0 errors, match
   * - remxo_ladder
     - 13662.7
     - 854.8
     - 0 errors, match

.. image:: img/remxo_core_fet.png
.. image:: img/remxo_mirror.png
.. image:: img/remxo_ladder.png

10 Phase noise
==============

The phase noise at 1 kHz is an estimate from .noise, because ngspice has no
periodic noise analysis. The noise bench takes the white noise across the
motional arm at 16 MHz against the ESR's own noise, turns it into phase
noise with Leeson's relation at the crystal's loaded Q, and adds the
frequency pulling of the mirror's flicker noise through C0.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (estimate from .noise)
     - tt
     - ss_cold
     - ff_hot
   * - Phase noise at 1 kHz (dBc/Hz)
     - -134.9
     - -134.8
     - -135.0
   * - White part alone (dBc/Hz)
     - -142.0
     - -142.3
     - -141.4
   * - Pulling by the mirror's flicker noise (dBc/Hz)
     - -135.8
     - -135.7
     - -136.2
   * - Noise factor against the ESR
     - 34.3
     - 48.9
     - 27.8
   * - Power in the ESR at balance (uW)
     - 30.1
     - 35.2
     - 25.2

11 Unmet items
==============

These items are not met, each with its best figure. They are listed with
their reasons in signoff/pending, which CI prints.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Item
     - Best figure
     - Reason
   * - Whole macro reads below target at 15 % under the threshold
       (project row)
     - CMP at 1.04 V at one of three edges at ff_hot, transistors
     - The comparator's output rises in its reset phase at ff_hot
       (REMXO design failures, section 1.50).
   * - Comparator offset sigma at ff_hot
     - 3.08 mV over 40 samples, schematic
     - Outside the corners of its row (at most 2.33 mV at tt and
       ss_cold), not looked into.
   * - Start-up over the whole code range
     - 12.2 ms at worst, 6.8 ms on average, logic bench replay
     - Every trial runs to its count for a target near the top of the
       ladder (REMXO design failures, section 1.48).
   * - Phase noise at 1 kHz (stretch, at most -140 dBc/Hz)
     - -135.0 dBc/Hz at ff_hot, an estimate from .noise
     - Flicker noise of the mirror pulls the frequency through C0.
   * - Squarer loop phase margin at ss, 1.08 V, 85 C, wcs passives, and
       at ss, 1.08 V, -40 C, bcs passives
     - 44.7 and 37.8 deg, schematic (squarer bench at the crossings)
     - Under 45 deg at these crossings, not mended.
   * - Core bench settling guard at two crossings
     - 2.29 and 3.66 mV against 2 mV (``make crossings``)
     - Not mended.
   * - Wall time of the top and model benches and of CI
     - 23.8 and 17.8 minutes a corner, 39.8 minutes for CI
     - Over a third of the benches' 45-minute time-outs and over the
       30 minutes that CI aims at.
   * - Straps and matching of the drawn cells
     - read from the layout
     - The core transistor's source strap at the kit's current density,
       and the ladder's and mirror's matching details, are mended with the
       drawing of the remaining cells.
