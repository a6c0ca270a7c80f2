.. ---------------------------------------------------------------
.. design_review.rst  REMXO plan review findings and their coverage
.. ---------------------------------------------------------------

==========================
REMXO plan review findings
==========================

1 Findings
==========

The plan was reviewed before design work from the requirements and the plan
alone. Each finding below was fixed in the plan. The table gives the failing
case, its severity, the fix, and the bench, row or fault of this project that
fails if the fault comes back. Coverage that belongs to a later part is named
as such and is listed in ``signoff/pending`` until that part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Gate and drain at one DC level: at ff_hot the drain would have to reach
       -0.08 V at the gate peak, the core enters triode and the balance
       amplitude falls to 395 mV.
     - critical
     - A slow servo holds XO at 0.55 V and drives the gate through R_B.
     - ``core.xo_min_mv`` and ``core.vds_margin_mv`` (project row above zero)
       and ``core.pm_deg`` (row core_stability) at every corner; the
       Verilog-A core takes the drain voltage, and the locked agreement row
       compares model and transistors at every corner.
   * - DR-2
     - Follower and replica at equal current density put the threshold at
       464 to 491 mV.
     - critical
     - The replica runs at 9 times the follower's current density, both in
       weak inversion.
     - ``top.a_th_mv`` with a project row of 360 to 440 mV at every corner;
       the amplitude row comes with the model.
   * - DR-3
     - A NAND latch behind the PMOS-input StrongARM drives OUT high during
       every reset phase, so the logic reads "above" every time.
     - major
     - A NOR SR latch holds OUT through the reset phase.
     - ``cmp.held`` (project row) at every corner; the whole-circuit runs of
       the top bench (``top.cmp_errors``).
   * - DR-4
     - With the comparator inputs swapped, ``a_th_mv`` is still where OUT
       changes and the trim search never reads the comparator, so
       function_tt passes for a macro that resets every bit.
     - major
     - Two whole-circuit runs with the logic from reset, started at 0.8 and
       1.2 times ``a_th_mv``. The comparator must read below and above and
       the logic must stay in and leave the kick. ``amp_mv`` is printed only
       when these and the growth and decay signs hold.
     - The planted fault ``cmp_inputs_swapped`` must fail function_tt.
   * - DR-5
     - LOAD skipped the kick and asserted READY with no oscillation, and a
       crystal that never starts gave READY with code 1023.
     - major
     - LOAD runs the kick too. READY is asserted only after the kick saw the
       comparator read above target, and a kick timeout restarts the kick.
     - Row logic_bench: the logic bench's LOAD starts (READY only after a
       reading above, the code equal to CODE_IN) and its runs with no
       crystal (the kick restarts, READY never rises). Project rows
       load_startup and load_amplitude: the model bench's LOAD start from
       rest with the searched code, at every corner.
   * - DR-6
     - 4 um2 units give sigma(w2/w1) of 6.5 % and a bit-2 margin under
       2 sigma, so 40 samples pass with a probability of 0.25 to 0.40.
     - major
     - Units of about 20 um2 at one W/L, sigma(w2/w1) at most 3.1 % at
       ss_cold.
     - Row no_missing_code (40 samples at ss_cold) and the project row
       on ``ladder.w2_w1`` (sigma over mean, 40 samples at ss_cold).
   * - DR-7
     - The LSB branch keeps only 2 UT above pinch-off, w1 reads 8.4 % low,
       and at 1.0 V every sample misses the stretch row.
     - major
     - At least 5 UT across the LSB branch with every bit on, V_GL referred
       to PSUM.
     - ``ladder.lsb_sat_mv`` (project row above zero) at every corner and the
       stretch row no_missing_code_1v0.

2 Review of the first cut
=========================

The first cut was run at its corners and at two crossings, and the plan's
section on the work after the first cut was reviewed from the requirements
and the plan alone. Each finding below has its failing case, measured where
it says so, its fix, and the row, run or later part that fails if it comes
back. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FC-1
     - At ff_hot and code 256 the gate DC fell to the servo's output floor
       (20 mV) and XO to 345 mV, so the core ran in triode at every gate
       peak (drain margin -167 mV).
     - critical
     - The core moved to the kit's shortest channel, whose higher V_T keeps
       the gate DC at balance above the servo's floor.
     - Project rows core_xo_level (XO within 25 mV of 0.55 V with 400 mV at
       the gate), core_gate_floor, core_saturation and core_settled on the
       core bench, xo_level on the top bench at the searched code, and the
       rneg row.
   * - FC-2
     - The top bench read the code and the balance amplitude 6 to 10 us
       after a cold start, with XO still 150 mV short of its settled level.
     - major
     - Every trial and crystal run after the first is warm-started from a
       settled state, and XO's DC is printed for each window.
     - Project row settled_windows (``top.xo_window_error_mv``, every
       window within 25 mV of the long run's settled level); ``amp_mv`` is
       printed only when it holds.
   * - FC-3
     - The servo's phase margin was taken at code 1023 only; at ss_cold
       code 0 gave 35.8 deg against 43.3 deg.
     - major
     - ``core.pm_deg`` is the lower of code 0 and code 1023.
     - Row core_stability at every corner.
   * - FC-4
     - A servo crossing over near A/(2 pi nUT tau_env) lets the envelope and
       the bias hunt together.
     - major
     - Crossover at least 50 kHz at code 0 and code 1023, and a reference
       step with the crystal at balance.
     - Project rows core_servo_crossover (at least 50 kHz, the lower of
       code 0 and code 1023) and core_step_overshoot (under 25 %), and the
       ``make hunting`` run outside CI, recorded in REMXO envelope hunting
       (residual ripple at most 0.015 % over 300 us at ss_cold and ff_hot,
       schematic). Project row envelope_ripple: the envelope's spread over
       the 1 ms after READY in the model bench's start-up run, at every
       corner.
   * - FC-5
     - Replayed with a first-order envelope, 0.8 % of targets ended more
       than one LSB from the best code.
     - minor
     - Settle counts from the envelope time constant that the model
       measures.
     - Project row search_distance: the model bench's searched code against
       the model's own best code, in LSB weights, at every corner. The
       logic bench checks the same on 64 targets of a behavioural
       envelope. The row is missed on the model (11.3 to 22.0 LSB) and is
       listed in ``signoff/pending`` with three recorded attempts.
   * - FC-6
     - An EN rise inside the capture skew of the unsynchronised flops can
       leave the kick running at code 0, so READY never rises.
     - major
     - EN synchronised like RST_N, and the kick drives all ones on every
       cycle.
     - Row logic_bench: the cases of a kick entered at code 0, of EN
       cycled with RST_N high and of short EN pulses at awkward phases, and
       the planted fault ``logic_lsb_left_set``.
   * - FC-7
     - At ff_hot the agreement at code 512 compares a railed transistor
       servo with a model servo that holds XO.
     - major
     - Agreement at one fixed code near the searched code, XO held on both
       sides.
     - The locked agreement row at the top bench's searched code of each
       corner, with project row agreement_xo_level (XO within 25 mV of
       0.55 V in every trial of model and transistors).
   * - FC-8
     - Settled runs of 20 to 60 us would have cost 38 to 80 CPU minutes a
       corner in the top bench.
     - major
     - Warm starts in the top bench; the long transistor run is the
       ``make hunting`` target outside CI; the model bench gets a fitted
       servo.
     - The top and model benches' run counts and CPU time, stated in the
       benches; the model's servo is fitted (project row model_servo_fit).
       Both benches are still over their CPU budgets (about 23 and 14
       minutes a corner against 12 and 8), listed in ``signoff/pending``.
   * - FC-9
     - Adjacent weight ratios of 1.81 to 1.83 in the upper stages against a
       radix of 1.77.
     - minor
     - The dumped current goes into a diode like the PSUM diode, so the
       out and dump drains sit alike.
     - Project row ladder_radix (mean ratio of stages 3 to 10 within 1.74
       to 1.80) at every corner.
   * - FC-10
     - At ff, 1.08 V and 85 C the LSB branch was 38.6 mV short of 5 UT.
     - minor
     - The ladder's gate bias VGL tracks process and temperature.
     - Project rows ladder_headroom_low_supply and
       ladder_dump_headroom_low_supply (ff_hot at 1.08 V), and the crossing
       runs of ``make crossings``.
   * - FC-11
     - No mismatch run of the detector threshold, comparator offset at tt
       only, no current with EN low, and a dead copy of the crystal in the
       top bench.
     - minor
     - 40-sample threshold runs at tt and ss_cold, the offset at ss_cold
       too, the EN-low current, the dead copy removed.
     - Project rows threshold_mismatch and comparator_offset (tt and
       ss_cold) and idd_disabled (at most 2 uA at every corner).
   * - FC-12
     - At ff, 1.08 V and 85 C the gate's trough reached -424 mV.
     - minor
     - The higher gate DC of FC-1 lifts the trough.
     - Project row core_gate_trough (XI above -300 mV at codes bounding the
       searched code) at every corner.

3 Second review of the plan
===========================

Three further cases were found by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Case
     - Failing case
     - Result
   * - 1
     - A slow servo lets the amplitude hunt at 1 to 2 kHz, and no row would
       show it.
     - Fixed, as FC-4.
   * - 2
     - EN dropped without a reset leaves READY high with no clock, and EN
       rising again runs no kick.
     - Fixed. EN low returns the logic to its reset state and clears
       READY, and EN rising runs the kick and samples LOAD and CODE_IN.
       Row logic_bench covers it (EN cycled with RST_N high, EN low in the
       middle of a search).
   * - 3
     - The servo's phase margin at code 0 is lower than at the largest
       code.
     - Fixed, as FC-3.

4 Review of the built specification
===================================

The whole specification was built and reviewed again, with held-out runs
of its benches' numerics, and a second review read the plan's fixes before
work began. Each finding is covered as the table gives.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 25 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - BR-1
     - A 1 MHz PULSE clock puts four breakpoints a microsecond into the
       crystal runs, each a backward-Euler step that damps the crystal, and
       at 5 ns this looked like a slow envelope mode. The model's search
       landed 11.3 to 22.0 LSB above its best code.
     - critical
     - Every run that holds the crystal drives its clocks from a
       behavioural source without breakpoints and uses trap at 1 ns (2 ns
       lengthened the envelope time constant by 0.85 %, over the 0.5 %
       allowed). The model's comparator reaches the logic without an analog
       bridge, whose every edge would be a breakpoint.
     - Row search_distance at every corner on the model; project rows
       envelope_time_constant (within 10 % of 2 L_m/ESR) and bridge_cost
       (the LOAD run with the logic against the crystal alone at the same
       code, within 0.5 %) in the model bench. The top bench's crystal and
       logic runs use the same clock source; make hunting has no clock.
   * - BR-2
     - The trial drive was calibrated with gear at 2 ns and used with trap
       at 5 ns, so the trials sat at 419.6 mV in place of 415 mV.
     - major
     - The drive is calibrated by the trials' own method and step, by a
       secant until the gate amplitude lies within 0.2 % of its aim, and
       the model's comparator switches where its detector reads the
       crystal's balance at the best code in a run with the logic.
     - Project row trial_aim (trial amplitude at the best code within 1 %
       of the threshold) in the short model bench, and trial_amp_mv
       printed beside best_code in both model benches.
   * - BR-3
     - CI took 68 minutes idle, and with other simulations on the machine
       the top and model benches ran past their time-outs.
     - major
     - Independent ngspice runs of the top and model benches go side by
       side in workers, the model's start-up is the model bench and its
       fits, trials and balance a short bench of their own, and the faults
       aim at short benches.
     - README's table of CPU minutes a bench and corner and the wall time
       of the idle clean-clone CI run; each command bench prints its
       ngspice CPU and wall time.
   * - BR-4
     - Core transistor source strap at the kit's current density.
     - major
     - Belongs to the drawing of the remaining cells, not built yet.
     - Listed in signoff/pending (layout-straps).
   * - BR-5
     - Layout matching and isolation details of the ladder and mirror.
     - minor
     - Belongs to the drawing of the remaining cells, not built yet.
     - Listed in signoff/pending (layout-matching).
   * - BR-6
     - A recovered "singular matrix" warning stopped the top bench at VREF
       0.82 V with no figures.
     - minor
     - A run fails when ngspice exits non-zero, an analysis is aborted or
       stops on its time step, a vector or model is missing, or a figure
       has no value, and not on a recovered warning.
     - The library's tests on a recorded log with a recovered warning
       (tests/cases), and the VREF runs of REMXO corner crossings.
   * - BR-7
     - The datasheet gave IREF as 10 uA with no range, while at ss_cold the
       search would need most of the ladder at 0.8 times IREF.
     - major
     - The datasheet states the IREF and VREF ranges over which the search
       lands inside the ladder and every row holds.
     - The IREF and VREF runs of the top bench recorded in REMXO corner
       crossings (make reference-range).
   * - S9-1
     - A single early reading decides on the detector's sawtooth and the
       comparator's noise, and a noiseless model clocked at 1 MHz would not
       show it.
     - major
     - Trials decide on votes of 32 readings, which span the ripple, and
       end early only on two consecutive votes beyond the threshold after
       the floor count. The model's comparator carries noise sized from the
       comparator bench's estimate, as seeded tones without breakpoints,
       and the model's clock runs 0.3 % off 1 MHz.
     - Row search_distance on that model; logic-bench cases with a single
       stray reading and a single stray vote.
   * - S9-2
     - The CPU budget of the model's runs did not add up.
     - major
     - The start-up run ends 1 ms after READY's aim, the LOAD run starts
       from the best code beside it, and the 1 ns step stays where 2 ns
       did not agree within 0.5 %.
     - README's CPU table from the idle clean-clone CI run.
   * - S9-3
     - Once the start-up run is a bench of its own, the detector fault would
       rerun a long bench or move no model figure.
     - minor
     - The short model bench prints the model's balance amplitude at its
       own best code, with a project row of 320 to 480 mV.
     - Fault pkdet_divider_half fails row model_balance.
   * - BR-8
     - The squarer bench opened the self-bias loop with Y unloaded and read
       its margin 7 to 9 deg high.
     - major
     - Return ratio by double injection at the Y-F break.
     - Row squarer_stability and the loop test on a known stand-in.
