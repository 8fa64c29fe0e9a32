.. ---------------------------------------------------------------------------
.. design_review.rst    review findings against the plan
.. ---------------------------------------------------------------------------

=====================
lcvco design review
=====================

Each section records one review as it was made. Its failing cases and the
figures of its fixes belong to the design of that time, and the present
figures are those of the datasheet. Where a later change moved a fix, its row
says so.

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
     - tune.vstress_v at every corner, in the datasheet. Open: the varactor
       sees 1.92 to 2.09 V from gate to well (CI run of commit 630e133), above
       the 1.95 V up to which the kit's pfet_01v8 model holds, until the
       amplitude loop bounds the swing.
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
     - One two-flop synchroniser per counter on its own edge, read after
       the counters stop. Since finding E12 the counters stop two clk_div
       periods after the window and the sum is read four cycles after it
       (185 cycles in all, 1.48 us), because the read path needs 8.5 ns
       after the counters stop (design notes, section 6.5).
     - logic bench synchroniser lag cases, flow_setup at ss_100C_1v60 and
       ss_n40C_1v60 with the crossing bounded in the SDC.
   * - R7
     - The search threshold assumes an even tuning split about 0.9 V, so
       reach_low fails at slow_cold.
     - medium
     - C-V centred on 0.9 V at typical, both halves reported. The target
       now sits two counts under the served frequency, and the dense sweep
       judges every band it can keep (finding E9).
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
     - model bench: model_agreement at 0.9 V and the project's model_ends
       row at 0.4 and 1.4 V, at every corner.
   * - S2
     - Whole-circuit rows judged only on schematics can pass while the drawn
       blocks add more capacitance than the spare.
     - high
     - Every whole-circuit bench takes each leaf from the configuration's cell
       list, so a drawn leaf enters extracted under the top level.
     - every whole-circuit bench, with lcvco_core, lcvco_band and lcvco_var
       extracted.

3. Review of the first whole circuit
====================================

The first whole circuit was read again after it ran at the three corners,
together with its sign-off run. The table below gives each finding in the
project's terms, with its fix and the run that now covers it. Figures are from
the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Kvco was taken on 0.1 V chords, so the window ends 0.5 and 1.3 V were
       never judged. Taken at the points themselves the ratio was 3.74 at
       slow_cold (band 15) and 3.21 at fast_hot (band 0), not 2.63 and 2.82.
     - high
     - Kvco at every tuning point from its neighbours on both sides, with
       0.05 V steps next to both window ends. The varactor was redesigned so
       that two AC-coupled slices follow the pfet threshold (section 4).
     - kvco_ratio row of the tune bench at every corner; measurement tests
       with a curve whose gain at the ends is known.
   * - T2
     - The slice gate bias nodes were not stiff, so slice 2 kept only 0.81 of
       its DC tuning gain at 10 MHz.
     - high
     - Coupling MIMs of about 16 times the slice, so a vtune change reaches a
       gate by at most about 6 % at any frequency.
     - var_ac bench, row var_gain (within 10 % at 1, 3 and 10 MHz, bands 0
       and 15, every corner).
   * - T3
     - At slow_cold bands 1 to 15 rose by 0.14 to 0.60 MHz from 0.3 to
       0.4 V, because slices biased above vtune accumulate there.
     - high
     - The slice bias line rests near 0 V at slow_cold.
     - kvco_sign row of the tune bench (no step of the wrong sign over 0.3
       to 1.5 V, every band and corner).
   * - T4
     - Start-up was timed with a 1 pC kick, which put a third of the final
       swing on the tank at once.
     - high
     - The cal bench seeds the tank with 1 fC and times from the seed to 90 %
       of the final envelope. Benches that measure a settled tank keep the
       larger kick. The power-up ramp runs at every corner.
     - startup row at every corner; ``make ramp`` (recorded in the
       datasheet).
   * - T5
     - The slice bias filters returned to vdd, so supply ripple above about
       25 MHz reached the slice gates unattenuated (-13.8 dB at 50 MHz).
     - medium
     - The bias line and its filter capacitor return to vss.
     - var_ac bench, supply_gate_db at every corner.
   * - T6
     - The phase noise estimate left out the slice bias noise and used a
       long-channel gamma.
     - medium
     - gamma of 1.5, and the bias noise times each slice's measured share of
       Kvco added as an FM term.
     - phase_noise stretch row, pn_bias figure.
   * - T7
     - The tank envelope fell to 15 to 19 % of its steady value during band
       changes.
     - medium
     - Printed at every corner. The search still passes.
     - search_envelope figure of the cal bench.
   * - T8
     - The varactor gate-to-well voltage reached 2.14 V at the tuning ends,
       above the 1.8 V rating.
     - medium
     - Kept at or below 2.14 V by the redesign. The later amplitude loop
       bounds it.
     - stress figure of the tune bench at every corner. Open: 1.92 to 2.09 V
       in the CI run of commit 630e133, until the amplitude loop.
   * - T9
     - The division ratio was shown in band 4 only.
     - low
     - The span bench runs the highest and the lowest frequency of the IP.
     - div_ratio_top and div_ratio_bottom rows at every corner.

4. Review of the varactor redesign
==================================

The redesign of lcvco_var and the tail, with one threshold-tracking gate bias
shared by two AC-coupled slices and a steeper band-tracking step, was reviewed
by reading and hand calculation from its prototype figures and the present
runs. No circuit was simulated in this review. The table below lists each
failing case with the fix asked for and the run that must cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The nfet sink of bias1 (W 10 um, L 0.5 um) and its unfiltered nbias
       diode each put 9 to 13 pA/rtHz of flicker noise on bias1 at 1 MHz by
       the kit's noise parameters (noia 2.5e42, ef 0.84), four to five times
       their thermal noise. The node bias1 is about 1.8 kOhm at 1 MHz, so
       it carries 28 to 38 nV/rtHz, common to all four gates. Through the
       coupled slices' 100 to 150 MHz/V in band 4 this term alone gives -108
       to -114 dBc/Hz at 1 MHz, against the -115 dBc/Hz stretch row that is
       met today at -124.8.
     - medium
     - The sink and its diode were made L = 4 um (W 80 um), and nbias
       reaches the sink through 20 kOhm with 5 pF to vss. The bias term
       is then -117.6 dBc/Hz at tt and the estimate -117.1 dBc/Hz.
     - pn
   * - V2
     - Each gate settles in 90 to 125 ns, and the four gates together drain
       about 54 pF through about 3 kOhm at bias1 in 210 to 285 ns, so the
       gate bias corner is 0.6 to 1.8 MHz and not above 20 MHz as R9
       planned. The tune bench reads its step case 85 to 100 ns after the
       step, when the coupled gates still miss about 5 % of it. This gives
       about 0.3 MHz in band 7 at tt, against -0.04 to 0.04 MHz today.
     - low
     - The step case is read 1.5 us after the step. R9's corner above
       20 MHz is replaced by the var_gain row, which bounds the doublet's
       depth at every frequency.
     - tune (step_error_mhz), var_ac
   * - V3
     - With a step of 5 units a band, the swing rises with band code over the
       serving bands (at tt about 0.51 V in band 2 and 0.56 V in band 13,
       scaled from the present runs), where it fell before (0.51 and
       0.46 V). Kvco at 0.9 V falls about as 1/A, so the spread of 3.11,
       3.14 and 3.02 grows by about 1.2 to between 3.5 and 3.8, above the
       3.5 stretch row.
     - low
     - Shown: 3.42 at tt, 3.56 at slow_cold and 3.64 at fast_hot. The step
       of 5 units a band is kept, because it holds the kvco_ratio row at
       slow_cold (2.49) with margin, and the stretch row is printed as
       missed.
     - tune (kvco_spread)

No failing case was found in the Kvco ratio and sign at the three corners and
the four crossings (bias1 reaches about 0.57 V at ff_rc_high and 0 V at
ss_rc_low, which both move the coupled slices towards the weak end of the
range), the amplitude spread between bands (least swing at slow_cold about
0.555 V in band 2, within 2 % of band 0), matching of the p and n sides, the
headroom of the mirror units (0.8 V or more against about 0.6 V), the diode and
the sink (in triode at slow_cold as intended), the start-up of the bias line,
which has no loop, the stress of every slice, the diode, the sink and the
capacitors (slice 0 stays worst at 2.12 V and gains about 0.01 V at 1.89 V),
the tuning gain at 1, 3 and 10 MHz (worst about 0.92 of DC at fast_hot, where
the MIM is 11 % low and the coupling ratio is 10.9 rather than 13, with a
doublet of 7 to 8 % between 0.6 and 1.8 MHz), supply pushing (about 5 MHz/V
more in band 0), supply coupling to the gates at 50 MHz (about -75 dB), tank
loss from the gate resistors (3 to 6 % of Rp, less than today) and power
(about 16.6 mW at tt).

5. Review of the signed-off design
==================================

The whole circuit, signed off with the core, band array and varactor drawn
and extracted, was read again as a design review reads it: netlists,
extractions, layouts measured in the GDS, benches, the model, the search
logic, the flow's reports and the documents, with hand calculation and short
runs of one block at one corner. The table below gives each finding in the
project's terms, with the fix taken and the run that now covers it. Findings
E5, E7, E10 and E15 go with the amplitude loop, which changes the swing, the
varactor and the model, and are open.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Every gate finger of the core and varactor was 5 um wide with one
       contact, about 700 Ohm a finger. By the drawn geometry this added 6.8 %
       of the inductor's loss in the core and up to 24.5 % in the varactor at
       1.35 GHz, which no bench sees, because the extraction holds
       capacitance only and the MOS models have no gate resistance.
     - high
     - 2 um gates contacted at both ends in both blocks. The added loss is
       now at most 0.40 % (core) and 1.92 % (varactor) of the inductor's.
     - ``benches/series_res.py`` on each block, recorded with its command
       in the design notes (section 5.8). No bench simulates the
       resistors, and the notes say why.
   * - E2
     - The core's tail entered on a 0.6 um metal1 ring through 12 via1
       cuts that carried most of 7 to 9 mA, about twice the kit's limit.
     - high
     - Two 4.5 um metal4 straps with the port on one, feeding metal3
       columns at both row ends and the middle onto every tail rail.
     - Current-density record of the tail and tank paths at tail code
       3'b111 in band 15, at least 1.7 times at 105 C (design notes,
       section 5.9).
   * - E3
     - The band array's metal5 buses fed 3 strap columns on one side and 2
       on the other, 0.164 against 0.231 Ohm, 9 to 12 % of the inductor's
       loss in band 15.
     - medium
     - Point-symmetric metal5 combs, 19.3 mOhm a side.
     - band_res bench and row bus_loss of the band array's configuration at
       every corner.
   * - E4
     - The switch guard rings had no metal, the perimeter ring met vss
       through two cuts and shared it with the plate drivers, and the
       vtune wells' junction to the substrate was in no document.
     - medium
     - Metal ties on every ring, a driver ring that meets vss only at the
       pin, the well capacitance in the datasheet's vtune row.
     - Hand resistance network of the ties (design notes, section 5.11),
       drc and lvs of every drawn block.
   * - E5
     - The varactor is mostly coupling capacitor and space.
     - medium
     - With the amplitude loop.
     - With the amplitude loop.
   * - E6
     - Band 0 at 0.3 V ran only 38 MHz above 1.35 GHz at fast_hot while
       27.6 % of the range lay below 0.95 GHz, so a 10 % larger inductor
       lost coverage_high.
     - high
     - A 4.33 nH inductor model in place of 5 nH, set so that both ends hold
       with the inductor 10 % off either way. The redrawn blocks left the
       tank only 0.4 % more range than that needs at fast_hot.
     - span bench, rows coverage_high_long and coverage_low_short at every
       corner. At the crossings of passives against devices both cases miss
       (5.5 and 14 MHz), which ``make crossings`` prints.
   * - E7
     - The Kvco ratio and sign follow the swing, so inductor Q and ibias.
     - high
     - With the amplitude loop.
     - With the amplitude loop.
   * - E8
     - Magic adds the metal4-over-metal3 overlap under every MIM on top of
       the kit's device, so band 15 read 3.9 % high, and a design note put
       the array's off capacitance on that term.
     - medium
     - The term is taken out in the project's extraction of the band array,
       with a known-answer test. The varactor keeps it because signoff
       refuses an extraction holding under half of Magic's capacitance.
       Design note 5.5 corrected.
     - ``tests/test_fingers.py``; design notes, section 5.12.
   * - E9
     - The target sat three counts under the served frequency, so a count
       one high at slow_cold kept a band that missed 0.4 V reach by 6 MHz.
     - high
     - The sweep judges every band that a count one either way can keep.
       With the re-centred band plan offset 2 still missed target 120 by
       0.5 MHz at 0.4 V, so the offset is 1 (target 159).
     - Dense sweep in the model bench, row sweep_targets at every corner.
   * - E10
     - The model's span is 10 to 16 % wide of the transistors' at
       slow_cold, and Kvco is never compared.
     - medium
     - With the amplitude loop.
     - With the amplitude loop.
   * - E11
     - A target beyond band 0000 or band 1111, or a VCO at 600 MHz, ended
       with done and fail low.
     - medium
     - fail beyond 16/15 of band 0000's count and under 16/17 of band
       1111's.
     - Logic bench cases for both sides and a 600 MHz VCO; the sweep's two
       searches beyond the end bands.
   * - E12
     - Below a clk_div of about 137 MHz the count could be read while the
       counters still stepped.
     - medium
     - Counters stop two clk_div periods after the window, read after four
       cycles, safe down to 91 MHz; search in 185 cycles.
     - flow_setup with the 8.5 ns read bound in the SDC; search_time row.
   * - E13
     - manual_pipe and the sequencer were both released by the raw rst_n,
       so busy could pulse after a reset in manual mode.
     - low
     - manual released by the synchronised reset, the sequencer two cycles
       later.
     - Logic bench case on the sequencer's first edges.
   * - E14
     - Records no longer matched the design: the varactor C-V table, the
       ramp table, the crossings and review figures.
     - medium
     - Rerun and named by commit (var-cv 74d9053, ramp 5753b3f, crossings
       630e133, the rest in the CI run of 630e133). R2 and T8 are open
       again until the amplitude loop.
     - ``make var-cv``, ``make ramp``, ``make crossings`` (datasheet,
       sections 4.1 and 7).
   * - E15
     - What an integrator needs is missing from the datasheet.
     - medium
     - With the amplitude loop.
     - With the amplitude loop.
   * - E16
     - The phase noise estimate left out the flicker of the reference
       resistor behind bias1, whose model has none, and of the core pair.
     - medium
     - A hand estimate of both beside the estimate, which is not called a
       bound.
     - pn bench; datasheet, section 6.
   * - E17
     - A band searched at 105 C with fast transistors can miss 1.25 GHz
       within 0.3 to 1.5 V at -40 C.
     - low
     - Datasheet: search again after a large change of temperature.
     - No bench; datasheet, sections 3.1 and 4.3.
