.. ----------------------------------------------------------------------------
.. design_review.rst    findings against the plan and what covers each
.. ----------------------------------------------------------------------------

==========================
kitspan plan review record
==========================

1. First review
===============

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan. The findings below were each worked as a concrete
failing case, the plan was fixed, and no requirement was eased. The last column
names the run in this project that covers the finding, or says plainly which
part will.

.. list-table::
   :header-rows: 1
   :widths: 5 9 36 25 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - A tt span of 1.8 to 5.6 GHz scaled by inverter-ring corner factors
       misses 4.0 GHz at ss, and capacitor scaling lifts band 0 above
       2.5 GHz at ff.
     - Span of at least 1.5 to 6.0 GHz at the window edges at tt, corner
       factors taken from the oscillator bench itself, the pump's match
       defines the window.
     - ``vco`` bench, rows range_low and range_high at tt, ss and ff. The
       ss at -20 C crossing is run outside CI (section 3).
   * - R2
     - serious
     - A binary band bank steps from 1.09 to 1.21, so the top pair overlaps
       by less than 10% at ss.
     - Seven graded unary segments with steps near 1.18, C1 switched the
       same way.
     - ``vco`` bench, row band_overlap at every corner.
   * - R3
     - serious
     - At ff with N = 10 the search ends on a band with a count of 73 and
       releases a loop that can never lock.
     - Final count accepted only from 58 to 70, acquisition time-out of
       512 cycles, both set cal_fail.
     - Not built yet: the logic bench (pending). The transistor side is
       held by the project row search_count (``vco`` bench).
   * - R4
     - serious
     - Faults rerun after all benches push CI past its ceiling.
     - Separate model and jitter benches, circuit faults aimed at short
       benches, the loop bench measures only the N = 16 band.
     - ``.ci/run`` prints its own run time. The one fault so far aims at
       the ``vco`` bench.
   * - R5
     - serious
     - An overdamped loop with a slow tail turns a small preset error into
       a large residual in a 60-cycle run.
     - The loop bench trims the preset open loop on the same transistor
       deck with a secant step to 0.05%.
     - ``loop`` bench prints trim_runs and trim_residual_pct. The model
       side (step_response) is not built yet (pending).
   * - R6
     - major
     - The replica loop of the bias generator sits in the integral path
       with no budget and adds peaking.
     - The vbp pole and the replica loop each at least 5 times the loop
       bandwidth at every corner and both window edges.
     - ``loop`` bench prints vbp_pole_mhz and replica_bw_mhz (lower of the
       two window edges). The peaking row needs the model (pending).
   * - R7
     - major
     - Gate delay spreads 1.96 times from ff to ss, so fixed upper limits on
       the reset pulse and the window fail at ss.
     - Reset pulse and window stated as minima at ff, their ss values
       carried into the budgets.
     - ``loop`` bench prints reset_pulse_ps and window_ps at every corner.
   * - R8
     - major
     - A ratio write while locked needs a frequency beyond the band, and
       asynchronous ratio bits can corrupt one fb period.
     - A ratio write restarts the sequence. The divider takes a new ratio
       only at its terminal count, retimed in its own clock.
     - The divider's development bench (ratio change mid-run). The logic
       case is not built yet (pending).
   * - R9
     - major
     - STATUS.lost cleared on read is missed by a slow host.
     - lost and write_error are write-1-to-clear.
     - Not built yet: logic bench (pending).
   * - R10
     - minor
     - A lock_count of 8 or less gives false lock and relock loops.
     - lock_count below 32 is refused.
     - Not built yet: logic bench (pending).
   * - R11
     - minor
     - The static phase error budget left out the ss reset pulse and the
       settling residual.
     - Budget restated as 47 ps against 60 ps.
     - ``loop`` bench, row phase_error at every corner.

2. Second review
================

A second reading of the plan and the specification gave four more cases. Each
was run on the shortest simulation that shows it, and the table gives the
outcome. The rows named in the last column are the project's own rows in the
signoff configuration.

.. list-table::
   :header-rows: 1
   :widths: 5 9 36 25 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - At ss with N = 16 the top band runs fast when hold falls, and with up
       held on the ring can outrun the buffer and divider. Dropped edges make
       fb look slow, so up stays on and start-up ends in cal_fail.
     - The buffer and divider must count correctly with the top band and
       vctrl where up held on leaves it, at every corner.
     - Row runaway_count (``loop`` bench, run ``runaway``: ring periods per
       fb period with band 7 and vctrl at 0.1 V, below the bias generator's
       range). The figure at each corner is in the results table.
   * - S2
     - serious
     - If narrow simply follows the window, the flops see it set in all but
       one cycle per slip and a loop stuck 1% slow shows lock; if it is a
       short pulse, lock never rises.
     - The detector latches one verdict per comparison and holds it through
       the next rising reference edge; it falls as soon as a pulse outlasts
       the window, so an absent fb clears it.
     - Row narrow_verdicts (``loop`` bench, runs ``pfd_late``, ``pfd_early``
       and ``pfd_absent``): verdicts sampled at rising reference edges with fb
       slipping late, slipping early and absent.
   * - S3
     - serious
     - A span set only at the window edges can leave no band near the
       target at vdd/2, so the search fails for some N at some corner.
     - The span is judged at vdd/2: for every N from 10 to 16 the band that
       the search picks must end with a count of 58 to 70.
     - Row search_count (``vco`` bench) at every corner. lock_time from cold
       start at all seven ratios needs the model (pending).
   * - S4
     - major
     - The model's gain comes from vctrl, which moves vbn and vbp together,
       while pump 2 moves vbp alone. A 1.7 times error in that gain hides in
       a 20% step-response bar.
     - Measure the ring's gain from vbp with vctrl held and use it for pump
       2; compare fitted bandwidth and damping as well as the step.
     - The ``loop`` bench prints kvbp_ghz_per_v beside kvco_ghz_per_v for
       the N = 16 band. Its use in the model and the fitted comparison wait
       for the model (pending).
