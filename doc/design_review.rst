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
       ss at -20 C crossing became the ss corner (design notes, section 2.4).
   * - R2
     - serious
     - A binary band bank steps from 1.09 to 1.21, so the top pair overlaps
       by less than 10% at ss.
     - Graded segments decoded from the band code with steps near 1.18,
       C1 switched the same way. The ring carries four segments on each
       node in decoded combinations (design notes, section 2.8).
     - ``vco`` bench, row band_overlap at every corner.
   * - R3
     - serious
     - At ff with N = 10 the search ends on a band with a count of 73 and
       releases a loop that can never lock.
     - Final count accepted only from 58 to 70, acquisition time-out of
       512 cycles, both set cal_fail.
     - ``logic`` bench cases for a band plan that no band can serve and for
       an acquisition time-out. The transistor side is held by the row
       search_count (``search`` bench).
   * - R4
     - serious
     - Faults rerun after all benches push CI past its ceiling.
     - Separate model and jitter benches, circuit faults aimed at short
       benches, the loop bench measures only the N = 16 band.
     - ``.ci/run`` prints its own run time. The circuit faults aim at the
       ``search`` bench (band switch of the wrong type, row search_count)
       and the ``c1`` bench (C1's fixed part unconnected, row c1_span,
       a slip that also fails the peaking row at every corner, design
       notes, section 8.3), the logic fault at the ``logic`` bench, and
       the place-and-route fault at the ``flow`` bench (fb's period
       written in ns in the SDC, row setup_slack, design notes, section
       16.4).
   * - R5
     - serious
     - An overdamped loop with a slow tail turns a small preset error into
       a large residual in a 60-cycle run.
     - The loop bench trims the preset open loop on the same transistor
       deck with a secant step to 0.05%.
     - ``loop`` bench prints trim_runs and trim_residual_pct, and starts the
       model from the measured residual for row step_response.
   * - R6
     - major
     - The replica loop of the bias generator sits in the integral path
       with no budget and adds peaking.
     - The vbp pole and the replica loop each at least 5 times the loop
       bandwidth at every corner and both window edges.
     - ``model`` bench measures both poles and hands them to the model,
       row peaking at every ratio and capacitor extreme.
   * - R7
     - major
     - Gate delay spreads 1.96 times from ff to ss, so fixed upper limits on
       the reset pulse and the window fail at ss.
     - Reset pulse and window stated as minima at ff, their ss values
       carried into the budgets.
     - ``detector`` bench prints reset_pulse_ps and window_ps at both
       temperature ends of every corner.
   * - R8
     - major
     - A ratio write while locked needs a frequency beyond the band, and
       asynchronous ratio bits can corrupt one fb period.
     - A ratio write restarts the sequence. The divider takes a new ratio
       only at its terminal count, retimed in its own clock.
     - The divider's development bench (32 ratio changes mid-run at tt,
       outside CI) and the ``logic`` bench case for a ratio write while
       locked.
   * - R9
     - major
     - STATUS.lost cleared on read is missed by a slow host.
     - lost and write_error are write-1-to-clear.
     - ``logic`` bench case for a loss of lock read by a host that polls
       every 32 cycles.
   * - R10
     - minor
     - A lock_count of 8 or less gives false lock and relock loops.
     - lock_count below 32 is refused.
     - ``logic`` bench register case.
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
     - Row runaway_count (``divider`` bench: ring periods per fb period
       with band 7 and vctrl at the bottom of the pump sweep, below the
       bias generator's range) at both temperature ends of every corner.
   * - S2
     - serious
     - If narrow simply follows the window, the flops see it set in all but
       one cycle per slip, and a loop stuck 1% slow shows lock. If it is a
       short pulse, lock never rises.
     - The detector latches one verdict per comparison and holds it through
       the next rising reference edge. It falls as soon as a pulse outlasts
       the window, so an absent fb clears it.
     - Row narrow_verdicts (``detector`` bench, fb slipping late, slipping
       early and absent, with the real pumps as load) at both temperature
       ends of every corner.
   * - S3
     - serious
     - A span set only at the window edges can leave no band near the
       target at vdd/2, so the search fails for some N at some corner.
     - The span is judged at vdd/2: for every N from 10 to 16 the band that
       the search picks must end with a count of 58 to 70.
     - Row search_count (``search`` bench) at both temperature ends of
       every corner, and lock_time from cold start at all seven ratios
       (``model`` bench).
   * - S4
     - major
     - The model's gain comes from vctrl, which moves vbn and vbp together,
       while pump 2 moves vbp alone. A 1.7 times error in that gain hides in
       a 20% step-response bar.
     - Measure the ring's gain from vbp with vctrl held and use it for pump
       2, and compare fitted bandwidth and damping as well as the step.
     - The model drives the ring from the vbp node through the gain from
       vbp measured in every band (``model`` bench) and in the N = 16 band
       (``loop`` bench), and the loop bench prints the bandwidth and
       damping fitted to both step responses.

3. Review of the first transistor loop
======================================

The first transistor loop was reviewed once it had landed: its netlists and
benches were read against their comments and budgets, its closed run at tt
was repeated, and single-block runs were made at the temperature ends. The
findings, their fixes and the runs that now cover them are listed below.
The rows named are signoff rows, and those that are not met yet stand in
``signoff/pending`` with their figures.

.. list-table::
   :header-rows: 1
   :widths: 5 9 36 25 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - serious
     - Pump 2's 72-fin switches loaded the 2-fin detector outputs, whose
       pulses reached only 0.46 V at the switch gates, so the detector gain
       changed 3.5 times across lock. The detector bench drove 1 fF.
     - Pump 2's switches and enables at 48 fins, detector outputs at 8
       fins, complement loads of the switches' own devices. The detector is
       benched with the real pumps as its load.
     - ``detector`` bench: row gate_swing (at least 90% of vdd at zero
       phase error) at both temperature ends of every corner, and the
       charge per cycle against phase error that the model bench and the
       loop bench hand to the model.
   * - T2
     - serious
     - I1 from one sink fin gave about 24% sigma of up and down mismatch
       and a 3-sigma static error near 60 ps at ss.
     - Pump 1's sink a stack of ten 9-fin devices and its source five
       43-fin devices, after a first 4 x 4 sink and 2 x 20 source left the
       sources in weak inversion (U3, design notes, sections 3.7 and 3.11).
     - ``pumps`` bench, rows pump_seed_phase_error and pump_seed_spur for
       the worst of 20 seeds at both temperature ends of every corner
       (datasheet, section 17, commit 836b292): worst static error 14.6 to
       40.6 ps and worst spur -45.1 to -31.2 dBc over the six jobs, the
       spur row missed at ss and -20 C. With pump 1's rvt sink switch
       (design notes, section 11.7) the clean-clone run of commit afd1db1
       met both rows at every job: worst static error 10.0 to 31.4 ps and
       worst spur -41.7 to -34.7 dBc.
   * - T3
     - serious
     - The ring is slowest cold and fastest hot, so band 7 ran 3.19 GHz at
       ss and -20 C and band 0 2.98 GHz at ff and 100 C, and the search
       failed at both ends.
     - Sign-off corners moved to ss at -20 C and ff at 100 C. Band
       segments are gate capacitance, which is largest where the ring is
       fastest, and the input pair was cut to 32 fins (96 fins since the
       ring was scaled by three), so band 0 spread 1.83 times against the
       bound of 2.16 on the seven-segment ring.
     - ``search`` bench: row search_count at both temperature ends of
       every corner, with the start-up pull holding vctrl. lock_time at
       every ratio from the ``model`` bench.
   * - T4
     - serious
     - Damping near 1.04 at N = 16 and peaking up to 1.75 dB at ff with C1
       at 0.8, computed from the measured gains.
     - C1 raised for damping 1.40 at N = 16 with nominal capacitors (1.82
       pF for each fF of a ring stage's load), the proportional path left
       as it was (I1 Reff 32.5 mV).
     - ``model`` bench: rows bandwidth and peaking at every ratio and
       capacitor extreme.
   * - T5
     - major
     - The ring's 0.35 mW gives 2.1 to 5.3 ps rms of random jitter,
       computed, against 4 ps.
     - The jitter estimate at the loop's measured bandwidth, with the ring's
       current raised if it misses or leaves under 25% margin.
     - ``jitter`` bench, row random_jitter (rj_ps with every block's
       share, estimates, datasheet section 19). On commit 630f34f it gave
       3.000 ps at tt, 4.125 ps at ss and 3.000 ps at ff, with the ring's
       share at 3.807 ps at ss. The ring and the d2s input stage were then
       scaled by three (commit ab2da33, design notes, section 15). rj_ps
       is now 2.050, 2.524 and 1.723 ps at tt, ss and ff (``signoff sim``
       of the jitter bench at each corner on commit dda43f0, as in the
       clean-clone sign-off run of commit e495e8c), 37% under 4 ps at ss,
       with the ring's share at 1.517 to 2.053 ps (datasheet, section
       18.3).
   * - T6
     - major
     - The d2s mirrors dominate its duty-cycle mismatch, about 1.2% sigma.
     - Mirror devices sized for mismatch, the buffer bench carrying the
       ring's own mismatch.
     - ``buffer`` bench, row duty_cycle over 20 seeds at 4.0 and 2.5 GHz
       (schematic). With the d2s mirrors resized (commit 6246a3b) it was
       met at tt and missed at ss and ff, because the ring's own mismatch
       was the larger share (design notes, section 10.3). The ring and the
       d2s input stage were then scaled by three (commit ab2da33, design
       notes, section 15), and the row is met at every corner: 48.36 to
       51.59% at tt, 47.75 to 51.77% at ss and -20 C (sigma 0.91%), 48.90
       to 52.36% at ff and 100 C, and 48.09 to 51.43% at ss and 100 C
       outside CI.
   * - T7
     - major
     - Benches hid loads (1 fF on the detector, ideal switch drive, one
       temperature a corner) and ran 23 steps a cycle.
     - Every new bench uses its block's real neighbours, the oscillator
       decks rerun any ring with fewer than 50 time points a cycle, and
       the short benches run at both temperature ends.
     - ``search``, ``detector``, ``divider`` and ``pumps`` benches, rows
       with an at key on temperature, the detector bench loaded with the
       real pumps and bias generator. The development decks under
       ``bench/blocks/`` drive the real neighbouring cells (design notes,
       section 17) and feed no row.
   * - T8
     - minor
     - Stale records of the shunt's static error, the ss and -20 C band 7
       frequency, the divider's speed and the detector's load.
     - Corrected with the blocks (design notes, sections 1.4, 2.4 and
       3.10, and the datasheet, sections 7 and 10).
     - Reading.
   * - T9
     - serious
     - The closed run was overdamped with a fast pole near fref/14.5 and a
       70 ns tail still moving at cycle 59, and up and dn reached only
       0.49 and 0.44 V.
     - Full-swing pulses (T1) and the gains reset from the measured charge
       per cycle (T4). The closed run at tt now ends settled.
     - ``loop`` bench: row step_response and the fitted bandwidth and
       damping of model and transistors. The half-step and preset-off runs
       were made once outside CI (design notes, section 7.2). The
       half-step run started from a preset trimmed at the coarser step and
       did not reproduce the closed run, and it was not repeated with a
       trim of its own, so the half-step check is still open.
   * - T10
     - minor
     - ``make loop`` showed no progress and ended in an error, and
       ``make plots`` read a folder that no run writes.
     - The loop target shows the bench's log and ends with the verdict on
       the loop rows, and the plot target reads the folder of
       ``signoff sim``.
     - ``make loop`` and ``make plots``. ``make loop`` was last run before
       commit 4dd2f78 (datasheet, section 13).

4. Review of the changed plan
=============================

The plan's changes after T1 to T10 were reviewed once more. The findings
and the runs that cover them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 9 36 25 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - serious
     - With steps of 1.18 the search bound holds only if band 0 spreads
       under P/1.37, and the 2 mV left by the hold costs 1.4% at each end.
     - Band 0's spread brought to 1.83 against P/1.37 = 2.16, and the
       count measured with the start-up pull holding vctrl.
     - ``search`` bench, row search_count at both temperature ends.
   * - P2
     - serious
     - Damping raised through I2/I1 or the vbp node's 1/gm widens the
       bandwidth with it.
     - Damping set with C1 alone, I1 Reff kept at 32.5 mV.
     - ``model`` bench, rows bandwidth and peaking.
   * - P3
     - major
     - The ring's jitter at the final bandwidth is 1.26 times the figure
       computed at fref/14.5.
     - The estimate is made at the measured bandwidth.
     - ``jitter`` bench: every share is shaped by the loop that the bench
       measures at its corner (natural frequency 2.99, 2.74 and 3.36 MHz,
       damping 1.75, 2.03 and 1.29 at tt, ss and ff, ``signoff sim`` at
       each corner on commit dda43f0, schematic, datasheet sections 18.3
       and 19).
   * - P4
     - major
     - At ss and 100 C the divider must count the top band where gates are
       slowest.
     - The divider counts band 7 with vctrl at the bias generator's limit
       at both temperature ends. It also takes a new ratio only at its
       terminal count, from a register clocked by its own counter.
     - ``divider`` bench, row runaway_count at both temperature ends.
   * - P5
     - major
     - The detector's shortest and longest pulses lie off the sign-off
       corners.
     - The detector-into-pumps sweep runs at both temperature ends.
     - ``detector`` bench, rows gate_swing and narrow_verdicts at both
       temperature ends. ``pumps`` bench, rows pump_seed_phase_error and
       pump_seed_spur at both temperature ends of every corner. At ss and
       100 C, the longest pulse, the worst seed gives 25.8 ps and
       -37.2 dBc (datasheet, section 17, commit 836b292).
   * - P6
     - major
     - A 27 to 40 minute loop bench leaves little of the 45-minute CI
       ceiling for the faulted benches.
     - Every bench prints its own time, and a corner named in the loop
       bench's fallback setting takes the two-run fallback. tt's closed
       run took 2103 s of CPU on a loaded machine, so all three corners
       take the fallback in a whole run, and the main job (``make loop``)
       runs the closed loop at tt. The benches were shortened (design
       notes, section 8.6). The clean-clone ``.ci/run`` of commit a2566e2
       took 2693 s, and that of commit e495e8c 1710 s but stopped in the
       loop bench at ff (design notes, section 15.4), so the CI time stays
       open.
     - ``.ci/run`` prints its time, and every bench prints bench_cpu_s and
       bench_wall_s, the loop bench closed_cpu_s or the fallback's
       settle_cpu_s and lock10_cpu_s.

5. Review of the logic, the model and the true corners
======================================================

The landed design (control logic, loop model, model bench, band plan at the
ring's own extremes, detector and pump repair) was reviewed once it had
landed. Its netlists and benches were read, a whole ``.ci/run`` was repeated
on a clean clone, and one ``.noise`` run of the bias generator was made at
tt (schematic, development deck). Figures marked computed come from the
linear loop equations with the measured block figures. The findings, their
fixes and the runs that cover them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 9 36 25 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - U1
     - serious
     - The bias generator's own devices set the random jitter. Its
       ``.noise`` at tt, referred to vctrl, is 109 uV rms from 10 kHz to
       125 MHz, which gives about 4.7 ps rms at tt and 6.3 ps at ss from
       the bias generator alone (computed), against 4 ps for the whole IP.
     - The replica and the amplifier scaled in fins and current, sized from
       a ``.noise`` run at ss and -20 C, until the bias generator's share is
       about 1.5 ps. The vbp buffer grows by 2 at most (V3). Each device's
       noise is taken at the gain of the node it moves (V4).
     - ``jitter`` bench, row bias_jitter (the bias generator's share, an
       estimate from ``.noise``, at most 1.5 ps) at tt, ss and ff: 1.060,
       1.427 and 0.767 ps on the scaled ring (``signoff sim`` at each corner
       on commit dda43f0), after 1.425 ps at ss on the seven-segment ring and
       1.515 ps on the four-segment ring (design notes, sections 3.13 and
       3.16, datasheet section 11.1). The same bench prints row
       random_jitter with each block's share.
   * - U2
     - serious
     - The model and the transistors disagree on the proportional path. The
       closed run at tt fits 12.19 MHz and damping 2.56 against the model's
       8.96 MHz and 1.42 (design notes, section 7.1). step_response compares
       ten cycles after a 30 ps step, where a proportional gain 1.36 times
       the model's moves the error by 10.6% of the step, so the row passes
       with the model 35 to 40% off.
     - Both gains measured on transistors in short runs, the proportional
       gain from the error's decay after the phase step and the integral
       gain from a ten-cycle run with vctrl preset about 10 mV off, each
       held within 20% of the model. step_error_pct is the worst of those
       and the step comparison.
     - The model's kvbp and 1/gm taken at the lock point (design notes,
       section 7.1). ``loop`` bench, row step_response on the strengthened
       comparison (lock10 and preset10 against the model) at every corner.
       ``make steps``: the settled phase steps at tt, ss and ff on the
       design of commit c119aa5 (the transistors' bandwidth 1.8%, 12.8%
       and 6.2% above the model's), and the settled frequency step at tt
       on the design of commit edc540d, which fits 20.9% below the model's
       bandwidth (datasheet, section 13.1). The frequency steps at ss and ff
       were not run. ``model`` bench rows bandwidth and peaking measured
       again in every sign-off run.
   * - U3
     - major
     - The pump sources run in weak inversion, where 3.2 mV of sigma is 6 to
       10% of I1, so the two pumps' difference is about 9 to 13% sigma and
       the worst of 20 seeds at ss leaves no margin on the -32 dBc spur
       row (computed).
     - Pump sources and sinks sized out of weak inversion for about 5% sigma
       of the two pumps' difference.
     - Single-device offset runs of the pumps' sources and sinks: 4.4%
       sigma at tt, 5.5% at ss and -20 C (design notes, section 3.11). The
       ``pumps`` bench gives each of 20 seeds' spur from pump 2's charge at
       fref at the seed's static error, at both temperature ends of every
       corner, with rows pump_seed_spur and pump_seed_phase_error. The worst
       seed's spur was -31.18 dBc at ss and -20 C, over the -32 dBc row
       (design notes, section 11.4), and -35.9 to -45.1 dBc in the other
       five jobs (datasheet, section 17, commit 836b292). Pump 1's rvt sink
       switch (section 11.7) brought it to -34.7 dBc there, and every job
       meets the row in the clean-clone run of commit afd1db1.
   * - U4
     - major
     - With wire_scale 2 band 7 runs 3.37 GHz at vdd/2 at ss and -20 C, so
       the search ends on 53.9 for N = 16 and about 57.5 for N = 15, and
       no row shows it.
     - The band plan keeps the search window with wire loads doubled at
       both temperature ends of every corner (a DC-only hold of the off
       segments' channel nodes, fewer floating nodes, or a plan that
       budgets band 7's drop, but no driven hold, V5).
     - Four segments on each ring node, so band 7 keeps four floating nodes.
       ``make wire2`` runs the ``search``, ``model``, ``jitter`` and ``loop``
       benches at wire_scale 2 at tt, ss and ff outside CI, the search at
       both temperature ends of every corner, and records every figure and
       exit status in ``doc/wire2.csv``. On commit d7434c9 the worst counts
       were 59.05 to 67.81 (datasheet, section 20), and on the scaled ring
       of commit ab2da33 the search bench at wire_scale 2 gave 68.94 at ss
       and -20 C and 58.52 and 69.53 at ff at -20 C and 100 C (datasheet,
       section 8). Rows search_count and range_high hold at wire_scale 1 in
       CI, and the vco bench's stretch rows at wire_scale 2.
   * - U5
     - major
     - The spec check took 22,300 s of CPU (3259 s on 8 cores), and the
       buffer, pumps and jitter benches still to come add more, so CI passes
       its 45-minute ceiling further.
     - Every new bench comes with an equal cut elsewhere, and figures that
       no row or report uses are not simulated in CI.
     - The detector's charge run and the divider's delay runs left the CI
       path, 1807 s of CPU less over the corners and temperature ends
       (design notes, section 8.7), against the new ``jitter`` bench and the
       loop bench's preset10 run. The clean-clone run of commit a2566e2
       took 2693 s and 17,887 s of bench CPU, against 3259 s and 22,300 s
       for commit 63a0f3e (design notes, section 8.6). The buffer, pumps
       and ring-noise runs came with the control window check at the trims
       and the oscillator deck's noopiter (sections 8.9 and 8.10), about
       1,300 to 1,450 s of CPU less, short of the new runs. The spec check
       of the clean-clone run of commit e495e8c took 1507 s on 8 cores,
       where the loop bench at ff stopped early (design notes, section
       15.4), so that run does not show the whole check's time. The
       ``flow`` bench (about 250 s of CPU, and its planted fault as much
       again) came with cuts in the vco, search, buffer and loop benches of
       about 630 s (design notes, sections 8.12 to 8.17). The clean-clone
       run of commit afd1db1, with the flow and four faults, took 1689 s on
       8 cores (spec 1464 s, faults 184 s) and ended SIGNOFF PASS, inside
       the 30-minute target.
   * - U6
     - minor
     - The design notes had grown to 3500 lines, most of them run-time
       trials, so a failure and its fix could not be found.
     - Each failure keeps a short note with its cause, fix and run, grouped
       by block. Measured tables moved to the datasheet, and trials that
       changed nothing were dropped.
     - Reading of the design notes, which hold one short note a failure
       with its cause, fix and run, their measured tables moved to the
       datasheet.

6. Review of the repairs
========================

The fixes of U1 to U6 were reviewed once more by reading and arithmetic,
against the netlists and the datasheet's figures. The fixes above already
carry these findings, and no requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 9 36 25 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - serious
     - A settled step cannot run on transistors within a corner's 30
       minutes (a frequency step needs 113 to 159 cycles at 19 to 35 s of
       CPU a cycle), and the fallback's stand-ins are fitted to the same
       figures as the model, so an error in kvbp cancels.
     - Both gains from ten-cycle transistor runs (phase step, vctrl preset
       off), each within 20% of the model, and the settled steps as a
       recorded make target.
     - As U2: ``loop`` bench row step_response, and ``make steps`` (phase
       steps run at three corners, the frequency step at tt only).
   * - V2
     - major
     - Scaling the bias generator by 10 leaves it at 1.7 ps at tt and at
       least 2.0 ps at ss, over its 1.5 ps share. ss needs about 18 times.
     - Sized from a ``.noise`` run at ss and -20 C.
     - ``jitter`` bench, row bias_jitter at tt, ss and ff, with the bias
       generator sized at ss and -20 C (design notes, section 3.13): 1.427 ps
       at ss on commit dda43f0.
   * - V3
     - serious
     - A vbp buffer ten times larger needs I2 ten times larger and pump 2's
       switches near 480 fins (29 fF on up and dnb), which the detector's
       8-fin outputs cannot drive in a 43 ps pulse.
     - The buffer grows by 2 at most, and the replica and the amplifier
       carry the scaling.
     - The vbp buffer kept at one ring stage. ``detector`` bench, row
       gate_swing at both temperature ends of every corner, and ``model``
       bench rows bandwidth and peaking, on the resized bias generator.
   * - V4
     - major
     - The vbp buffer's noise moves vbp alone, whose gain is 0.29 to 0.30 of
       the gain from vctrl, so counting it at the full gain overcounts it 11
       to 12 times.
     - Each device's noise referred to the node it moves, at that node's
       gain.
     - ``jitter`` bench, row bias_jitter at tt, ss and ff, with the share
       of each group of devices printed, the buffer and pump 2 taken at the
       gain from vbp.
   * - V5
     - serious
     - Holding an off segment's channel node at a driven level puts 3.4 fF
       of overlap on each ring node in band 7, which then falls from 3.96
       to about 2.7 GHz at ss and -20 C, a count of 43 for N = 16.
     - U4's driven hold struck. A DC-only hold, fewer floating nodes, or a
       band plan that budgets band 7's drop.
     - No driven hold: the off segments' channel nodes float, four on each
       ring node in band 7. ``search`` bench at wire_scale 2 at both
       temperature ends of every corner, recorded, and rows search_count and
       range_high at wire_scale 1.

7. Review of the signed-off design
==================================

The signed-off design was reviewed once it had landed. Its finding on
junction capacitance is given below.

.. list-table::
   :header-rows: 1
   :widths: 5 9 36 25 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W1
     - serious
     - No device had junction geometry. With it, every ratio at ss fell in
       band 7, counting 31.7 to 50.8.
     - One rule on every device; shared drains, p-type band switches.
     - Unit test; search_count at every corner.
