.. ---------------------------------------------------------------------------
.. design_review.rst    review findings against the plan
.. ---------------------------------------------------------------------------

=====================
lcvco design review
=====================

1. Findings
===========

The plan was reviewed before design work by reading and hand calculation. No
circuit was simulated in the review. The table below lists each finding with
the fix taken and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Gates at 0 V put the varactor step at the slice threshold, so the ratio
       exceeds 10 in the lowest band at typical and the 0.5 V end never
       inverts at slow_cold.
     - high
     - Three slices, two AC-coupled with gate biases near 0.3 and 0.6 V from
       ibias-derived currents.
     - var_cv bench at three corners (``make var-cv``), kvco_ratio row at
       every corner.
   * - R2
     - One tail current cannot give the bottom-band swing and keep the top
       band's switch and varactor stress under 1.8 V.
     - high
     - Flat-Q inductor model, band-tracking tail units, off switch gates at a
       0.9 V tap.
     - tune.vstress_v at every corner, in the datasheet.
   * - R3
     - A start-up margin of 3 needs 1.5 to 2.1 pF of core capacitance, which
       loses 1.35 GHz.
     - high
     - Margin of 2 in the worst band at fast_hot, about 0.6 pF.
     - startup and coverage_high rows at every corner.
   * - R4
     - Standard-Vt level shifter has no overdrive at slow_cold, so the
       divider gets no edges.
     - high
     - Low-Vt inverter in lcvco_lvl, 0.5 V CML swing at slow_cold.
     - function_corners (div_ratio) at slow_cold.
   * - R5
     - A silent or late oscillator ends the search in band 0 with done and no
       flag.
     - high
     - Tail filter bypassed in reset, count floor with retries and fail,
       benches fail on a transient operating point.
     - cal bench floor wait (first_trial_ns), logic test without a clock,
       ``make ramp`` (recorded in the datasheet).
   * - R6
     - The count window is read before the synchronised counters stop.
     - high
     - One two-flop synchroniser per counter on its own edge, read two cycles
       after the window. Trials take 41 cycles (179 in all, 1.43 us), because
       a cleared band bit needs about 50 ns to settle.
     - synchroniser structure in the RTL, RTL testbench in tests/logic; the
       logic bench row is pending.
   * - R7
     - The search threshold assumes an even tuning split about 0.9 V, so
       reach_low fails at slow_cold.
     - medium
     - C-V centred on 0.9 V at typical, both halves reported, target from the
       worst split.
     - tune bench split figures, reach_low and reach_high at every corner.
   * - R8
     - Switching tail units in their gates kicks the shared bias for about
       20 us.
     - medium
     - Drain-switched units and a separate CML tap.
     - tail_step bench (bias_step_mv) at every corner.
   * - R9
     - A stepped sweep misreads the AC-coupled slices.
     - medium
     - Gate bias corner above 20 MHz, every tuning point from its own
       operating point.
     - tune.step_error_mhz (stepped against settled point).

2. Second review
================

Two more cases were found later by reading the plan. They were not simulated
in that review.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A model that averages C(v) plainly over the cycle halves the slope at
       a steep C-V edge and overstates upward reach by about 50 %.
     - high
     - The model must weight C(v) by 2 sin^2 of the phase, and be compared
       with the transistors at 0.4 and 1.4 V as well as 0.9 V.
     - model bench, not built yet (listed as pending).
   * - S2
     - Whole-circuit rows judged only on schematics can pass while the drawn
       blocks add more capacitance than the spare.
     - high
     - Every whole-circuit bench takes each leaf from the configuration's cell
       list, so a drawn leaf enters extracted under the top level.
     - tune, push, cal and power benches; layouts are not drawn yet (pending).
