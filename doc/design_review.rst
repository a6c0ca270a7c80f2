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
       agreement row comes with the Verilog-A model.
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
     - The RTL implements it. The logic bench (LOAD case, a comparator that
       never reads above) and the model bench's LOAD start come with the
       logic bench and the model, and are pending until then.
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
