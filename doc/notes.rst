.. ----------------------------------------------------------------------------
.. notes.rst    design failures met, with cause and fix
.. ----------------------------------------------------------------------------

====================
kitspan design notes
====================

Each entry is a failure met while the design was built, with its cause and its
fix. Figures name the run that made them and whether they come from the
schematic or a behavioural stand-in.

1. Closing the loop
===================

The loop was first closed in the loop bench (``bench/loop.sp``) with every
block replaced by the behavioural stand-ins of ``bench/dev/behavioural.sp``
(``make dev-loop STANDINS="pfd pump bias ring d2s div startup"``), then the
stand-ins were swapped for transistor blocks one at a time.

1.1 Detector out of step with the reference
-------------------------------------------

The first closed run started 615 ps late instead of 100 ps and slipped a
cycle. The divider's first edge after power-up reached the detector before any
reference edge and left dn set, so from then on every fb edge was taken as
leading the next reference by 3.9 ns, and dn was on when the pumps were
enabled. The loop deck now adds one extra reference edge a cycle and a quarter
before the aligned edge, between an fb edge and the next reference edge. From
either state the detector then leaves that cycle in step with the reference.
With all blocks behavioural the run then started at 100.3 ps and settled to
4.3 ps peak-to-peak over the last 20 cycles.

1.2 Repeated time points
------------------------

The waveform reader refused the behavioural runs because ngspice's event-driven
gates repeat a time point while they settle. A repeated time now keeps its last
row, and only time going backwards is refused.

1.3 Integration on transistors
------------------------------

The first whole transistor runs stopped with "timestep too small" at the bias
generator's replica tail node (``xbias.rep_tail``) one to three nanoseconds
into the run. The node is a 0.15 fF wire load between two large devices, and
the failure moved with the step limit rather than with any option tried
(rshunt, gmin, tolerances). Gear integration with a 3 ps step limit runs
every band, so the oscillator and loop decks use it. The phase detector deck
keeps trap.

The operating point of a deck with the ring or the pump fails at -20 C, and
that of the whole loop at every corner, because the compiled device models add
no gmin and the decoders' stacked inner nodes float between off devices. A
shunt of 1e10 Ohm on every node cured the blocks, but the whole loop at ss
with the top band and vctrl at 0.1 V still had no operating point (neither
more gmin or source steps nor more iterations helped). Every run therefore
carries ``rshunt=1e9`` (the ``[spice]`` options of the signoff configuration,
and the header that ``make hand`` writes). The shunt puts 0.35 nA on vctrl at
vdd/2, about 0.31 ps of static phase error against pump 1's charge gain of
4.56 uA at tt (0.50 ps at ss and -20 C, section 4.5), and droops
a dynamic node of 1 fF by under 1.5 mV in the longest hold of the detector.

With pump 1 and the ring in the bias bench, the replica loop (vctrl to vbp)
showed a doublet near 20 MHz that took its -3 dB point below 50 MHz. The cause
was the pump's filter on its copy of vbn (a PMOS pass device into 500 fF),
which hung its capacitor on vbn below a few tens of megahertz. The pump's
current sources now take vbn directly.

The pump's match window reaches vctrl = 0.15 V, where the ring still runs but
the bias generator has run out of range (vbn at the rail, vbp no longer
following vctrl, replica gain 0.09). A point now counts as full swing only
when the ring's low level is within 25 mV of vctrl as well as its swing being
80% of vdd - vctrl, and the oscillator bench bisects each window edge between
the pump's limit and vdd/2 on bands 0 and 7.

1.4 Underdamped first lock
--------------------------

The first closed transistor run at tt (pump 1 of 2 fins, pump 2 of 8 fins,
I2/I1 = 4) started at 100.5 ps, overshot to -47 ps and rang at about 5.7 MHz,
so the last 20 cycles still moved by 20.8 ps, over the 20 ps row. The damping
was about 0.24. The cause is the proportional path: pump 2 moves vbp alone,
and the ring's gain from vbp with vbn held is only 0.32 of its gain from vctrl
(9.3 against 28.8 GHz/V in the N = 16 band), so the effective resistor is a
third of (I2/I1)/gm. Equation 3 of "A Low Jitter PLL in a 90nm CMOS Digital
Process" with that gain gives 0.28, close to what was seen. Damping times
natural frequency goes with I2 alone, and the natural frequency with the
square root of I1/C1, so pump 1 was halved to one tail fin (about 4.2 uA at
tt) and pump 2 made three times stronger (24 fins, about 100 uA), for a
damping near 1 at a natural frequency near 4.6 MHz. The pump's replica and the
complement loads followed pump 2. The pumps still match within 10% from
vdd/2 - 80 mV upwards at every corner (pump bench, 0.25 V at ss and 0.27 V at
ff).

1.5 Stalled transients
----------------------

The first sign-off run on a clean clone stopped at ff in the oscillator bench:
band 0 at vctrl = 0.27 V stalled 34 ps into the run at the replica tail node,
with the 3 ps step limit that had served at tt. The same deck ran with 2 ps.
The bench program now runs a stalled transient once more with two thirds of
its step limit, and says so on its error output. The same run showed that the
loop bench's netlist lacked the kit inverter, because signoff only brings kit
cells that a listed cell places; the inverter is now a listed cell with the
kit's own netlist.

The stall was looked into on one deck, the oscillator point of band 4 at
vdd/2 at ff with a 3 ps limit (development runs, not committed). It stops at
111.84 ps, and every variant stopped at a whole number of 3 ps steps plus
0.84 ps, so the failing step is a full 3 ps one. Ten times the wire load on
the replica tail node, a stricter or looser relative or truncation
tolerance, first-order gear, trap, and the ff models at 25 C all stalled as
well; with the bias generator replaced by fixed vbn and vbp the trouble node
became the ring's first tail node. Removing both d2s made the run finish,
and removing either one only moved the stall, so the d2s edges take part. A
charge tolerance of 1e-18 C also finished, at four times the run time of a
2 ps limit. The root cause in the compiled device model is not found, and
the bench keeps the retry at two thirds of the step.

1.6 Run time of the loop bench
------------------------------

In the sign-off run on a clean clone, the transistor runs of the loop bench
took 1664 s of one core at tt (closed run 1203 s) and 1602 s at ss (closed run
1142 s), inside the 30 minutes that a corner may take. At ff the closed run
stalled at the replica tail node with the 3 ps step limit and ran again with
2 ps, as did both trim runs. Its finished runs took 2229 s of one core
(closed run 1580 s), and the stalled attempts more, so the ff corner is over
the 30 minutes. The two-run fallback (behavioural settling run and ten cycles
on transistors) is not built; the item stands in ``signoff/pending``.

The next whole ``.ci/run`` on a clean clone, with the finer-step retry, met
every row at every corner and gave the README's figures at tt, ss and ff; it
took 2986 s on this machine, over the 45-minute ceiling, because the ff loop
bench ran its 25 transistor runs one after another (about 2500 s of wall
time, closed run 1447 s of one core). The bench program now runs what does
not wait on each other side by side, each ngspice on one thread: the control
window and the detector's runs beside the band search, and the vbp poles,
the gain from vbp and the runaway run beside the trim and the closed run.
The decks and figures are unchanged. The loop bench alone at ff (``signoff
sim``, same figures to the last digit printed) then took 1894 s of wall time;
its finished runs still took 2105 s of one core (closed run 1441 s) and the
stalled attempts more, so loop_time_ff stays open.

1.7 Open against the plan
-------------------------

These figures miss a budget of the plan, though no locked row: the detector's
window is 130 ps at ff against the plan's minimum of 150 ps (170 ps at tt); the
control window reaches only vdd/2 + 53 mV at ss against the plan's 60 mV, at
its upper edge where the ring loses full swing; and at ss and -20 C (a
crossing, run once on the ring's development bench) band 7 runs at 3.19 to
3.20 GHz at vdd/2, so the search would end on a count of 51.1 for N = 16,
outside 58 to 70 (corrected in section 3.7; the earlier 3.47 GHz and 55.5
were wrong). The detector's window and the ss band 7 frequency are mended in
sections 3 and 4.

1.8 A planted fault that its row could not see
-----------------------------------------------

The first planted fault (band segment switches written with the p-type model)
was meant to fail range_low, and the sign-off run on a clean clone showed that
it did not: with every segment floating the ring runs close to the top band,
the control window's upper edge moves from 0.42 to 0.50 V at tt, and band 0
still falls to 1.09 GHz (tt), 1.41 GHz (ss) and 1.00 GHz (ff) there, from the
faults run of ``signoff run --only faults`` on the schematic. Each band tunes
about fivefold over the window, so no slip in the band segments moves the
range or overlap rows. The same run gave search counts of 124 (tt), 108 (ss)
and 153 (ff), against 58 to 70, so the fault now names the search_count row,
which sees a band plan that no ratio can start from.

1.9 Read-through of the netlists and waveforms
----------------------------------------------

Device comments were read against measured figures, and levels at the slow
corner were taken from the oscillator deck run by hand at ss (bands 0 and 7
at both window edges, 5 ns, 3 ps limit) and from single-device sweeps of the
ss, tt and ff headers (development runs, not committed).

- The replica amplifier's tail in the pump claimed 10 to 25 uA for one ring
  tail fin. vbn spans 0.37 to 0.55 V over the window and corners, where one
  fin carries 2 to 16 uA at 0.2 V drain; the comment now says so. No size
  changed.
- At ss and the window's lower edge (vctrl 0.25 V, vbn 0.51 V) the ring's
  tail node falls to 0.21 V over each cycle, where a 20-fin tail gives 131
  uA against 147 uA at 0.35 V: the tails sit at the knee, so the ring's
  supply and common-mode rejection are lowest there. The buffer and jitter
  benches, not built yet, must cover that edge. Outputs swing from within
  10 mV of vctrl to within 40 mV of vdd at both edges, and both d2s outputs reach the rails.
- The lock transient at tt settles from 103 ps to 4.5 ps in ten cycles with
  no overshoot (least 4.49 ps at cycle 11), and then drifts up, by 0.03 ps
  a cycle at first and 0.008 ps a cycle at the end, to 5.8 ps at cycle 59.
  lock_pp_ps (0.21 ps) is therefore the drift of a static error that has
  not finished settling, not ripple, and phase_error_ps is its mean over
  the last 20 cycles. The model must carry this slow tail.
- The committed tuning plot had come from the sign-off run's three points a
  curve, which drew each band as two straight lines. It is now drawn from
  seven points a curve, as ``make plots`` runs the bench.

2. Blocks
=========

2.1 Ring and bias generator
---------------------------

Segments sized as a plain geometric series gave band steps from 1.154 at the
top to 1.193 at the bottom, because the stage's own delay adds a fixed part to
the period. The segments were trimmed from a measured period-against-load
curve to steps of 1.180 to 1.181 at tt.

A fixed 2.25 fF capacitor on each stage output, scaled with cap_scale, moved
band 7 by 0.77 times at ss and 1.39 times at ff. It was removed and the input
pair enlarged to 60 fins, giving 0.86 and 1.25 times.

Without a start-up device, vbn rose on leakage alone (0.29 V after 20 ns at
tt). A weak device gated by vbp now pulls vbn up until the buffer runs.

The dummy loads on stages 1, 2 and 4 were first a stand-in (18-fin nmos and
pmos gates). They are now one 36-fin nmos gate each, the two 18-fin input
gates that a d2s input pin drives.

2.2 Pumps
---------

The pump amplifier's nmos pair left saturation above vctrl = 0.45 V because
its rvt diode load sat at 0.28 V. slvt loads lifted that node to 0.45 V and the
match window top with it.

Gating the pumps' shared bias nodes to the rails made the replica loop settle
again for over 20 ns after every enable. The enable now switches a series
device in each branch and the replica keeps running.

Simultaneous 60 ps up and dn pulses first left a net charge worth -3.4 ps at
tt, because the 20 nm nmos switch turned on at a lower gate voltage than the
pmos switch. The nmos switch and enable devices moved to 40 nm, giving -0.7 ps.

The band decoder built of NAND and NOR stacks had no operating point at ss and
-20 C, since inner stack nodes floated between off devices. A pass-gate
multiplexer decoder, with every node driven, converges at all eight codes.

Open: a switched-off C1 segment's bottom plate floats and leaks back towards
vdd at hot corners (time constant about 2.3 us at ss). There is no DC leakage
into vctrl, but acquisition gets a slow tail (a linear estimate gives about
13 ps at 1 us for a 1% frequency step). The loop model must carry it.

2.3 Divider
-----------

The first cut counted correctly at 4 GHz but not at 1 GHz at tt. With the clock
at the top of each TSPC flop's second stage, and q2 above swallow in the q1
stack, stack nodes shared charge onto held nodes (q1_a rose to 0.28 V), which
then leaked through the 500 ps clock phase and flipped q1. The clock moved to
the foot of every second stage and swallow above q2; held nodes now stay above
0.667 V and below 0.04 V at 1 GHz. Keepers were tried first and removed: a
1-fin keeper fought the 1-fin series stack and stopped counter bit 1.

ngspice stalled with "timestep too small" at the divider's clock node with
steps of 10 to 20 ps at 1 GHz, and at ff with plain trap. The divider benches
cap the step at 5 ps, use ``xmu=0.3`` and give the clock net its wire load.

3. Corners and the band plan
============================

3.1 Ring speed at vdd/2 over the corners
----------------------------------------

The sign-off corners are the ring's own extremes, ss at 0.665 V and -20 C with
cap_scale 1.2 and ff at 0.735 V and 100 C with cap_scale 0.8. The first ring
could not start at either. On a development deck (bias generator, ring and
both d2s, vctrl from a source at vdd/2, schematic, not committed) band 7 ran
at 3.20 GHz at ss, so the search would end on 51.2 for N = 16, and band 0 ran
at 2.98 GHz at ff, so N = 10 would end on 76.3. Band 0 spread 3.46 times
between the two ends (0.862 to 2.98 GHz) and band 7 2.24 times. The band
segments were ideal capacitors, which carry cap_scale, 1.2 at the slow end and
0.8 at the fast one. Band 0, whose load is mostly segments, therefore spread
1.5 times more than the stages' own load, and the band steps followed the
same share (1.21 on average at ss against 1.13 at ff).

3.2 Band loads of gate capacitance
----------------------------------

Each segment is now the gate of an nmos_slvt device (l = 40 nm) whose source
and drain the band switch ties to ground. The gate sits at vctrl or above, in
inversion, where its capacitance changes by under 20% over the swing. The
kit's gate capacitance is largest at ff and hot, as the table below shows
(single-device ac runs at 1 GHz with the gate at 0.5 V, schematic), so the
band load is heaviest where the stage is strongest and the spread partly
cancels instead of adding.

.. list-table::
   :header-rows: 1

   * - Condition
     - Gate capacitance, nmos_slvt, l = 40 nm (fF a fin)
   * - ss, -20 C
     - 0.086
   * - tt, 25 C
     - 0.103
   * - ff, 100 C
     - 0.129

With the 60-fin input pair, band 0 then spread 1.91 times, but band 7 still ran
at only 3.23 GHz at ss and -20 C. The input pair, whose gates were most of the
stage's own load, was cut to 32 fins, and the replica and vbp buffer of the
bias generator follow it. Band 7 then runs at 3.97 GHz there. The ring's
current is set by its loads and did not change. The segments were sized from
a measured line of period against segment fins at tt and trimmed once, to 33,
28, 24, 20, 17, 15 and 13 fins, each with a switch of a third of its fins.

3.3 Band search with the start-up pull
--------------------------------------

The search bench (``bench/search.sp``) runs the pumps disabled, the start-up
pull with hold high, the bias generator, the ring, both d2s and the divider on
the tap buffer, as the analog top places them. vctrl has no source. Each band
runs from the operating point with hold high, which is the settled hold level,
and ends after 4 ns with at least 50 time points a ring cycle. The counts
come from ``search_band``, the search as the sequencer runs it. The band
frequencies at vdd/2 and the worst count are listed below (search bench,
schematic, ``signoff sim`` at each corner, row search_count at both
temperature ends).

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - Band 0 (GHz)
     - Band 7 (GHz)
     - Largest step
     - Worst count (N)
   * - ss
     - -20
     - 1.344
     - 3.968
     - 1.177
     - 68.59 (11)
   * - ss
     - 100
     - 1.852
     - 5.136
     - 1.171
     - 68.61 (11)
   * - tt
     - -20
     - 1.675
     - 5.465
     - 1.186
     - 59.55 (12)
   * - tt
     - 100
     - 2.185
     - 6.676
     - 1.180
     - 59.79 (13)
   * - ff
     - -20
     - 1.976
     - 7.262
     - 1.220
     - 69.56 (15)
   * - ff
     - 100
     - 2.464
     - 8.465
     - 1.197
     - 68.78 (13)

Band 0 spreads 1.83 times between ss at -20 C and ff at 100 C and band 7
2.13 times. The bound of band 0's spread is P/1.37 = 2.16, with P = 2.95 the
product of the steps at ss and -20 C. At ff and -20 C the two top steps are
1.214 and 1.220, over the 1.207 that a count between two bands needs, but
they lie between 4.90 and 7.26 GHz, above the highest target (4.0 GHz). The
count nearest a limit is 69.56, for N = 15 at ff and -20 C, where band 4
runs 1.200 times faster than band 3. The start-up pull leaves vctrl within
0.01 mV of vdd/2 in every run.

3.4 Oscillator rows at the new corners
--------------------------------------

The oscillator bench now loads the tap buffer with the divider, and a run
with fewer than 50 time points a cycle runs again with a step of a sixtieth
of its period. A run whose ring gave fewer than three edges also runs again
for longer. Without that, band 0 at ss and -20 C near the window's upper edge
(0.73 GHz at vctrl = 0.382 V) was taken as stopped, and the control window
came out at 0.230 to 0.374 V instead of 0.230 to 0.432 V. The rows are listed
below (vco bench, schematic, ``signoff sim``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - control window (V)
     - 0.255 to 0.429
     - 0.230 to 0.432
     - not measured
   * - range_low, at most 2.5 GHz
     - 0.871
     - 0.304
     - not measured
   * - range_high, at least 4.0 GHz
     - 10.22
     - 8.42
     - not measured
   * - band_overlap, at least 10%
     - 92.5
     - 97.8
     - not measured
   * - range_low_wire2 (GHz)
     - 0.866
     - 0.301
     - not measured
   * - range_high_wire2 (GHz)
     - 8.98
     - 7.20
     - not measured
   * - band_overlap_wire2 (%)
     - 93.9
     - 98.1
     - not measured

The tt column comes from a run made before the longer runs of slow rings, so
its control window's upper edge is held low by the effect described above. At ff the bench stopped,
because the operating point of band 2 and band 3 at the window's upper edge
(vctrl = 0.525 V) failed at the bias generator's replica tail node
(xbias.rep_tail), which no finer step cures. A run at tt with seven points a
curve stopped the same way (band 0 at 0.443 V, band 3 at 0.490 V) after it had
found the window at 0.255 to 0.490 V. The oscillator deck now gives the
operating point a first guess on vbn and vbp, with which the failing decks of
ff (band 2) and tt (band 0) start and run (0.2 ns runs, not committed). The
whole bench has not been run again since.

The ss column, too, is held low by the run length. The bench of section 11.1,
which runs a slow ring until its third edge, puts the window's upper edge at
ss at 0.465 V, the pumps' own edge, with band 0 running at 0.148 GHz there,
so range_low at ss is 0.148 GHz (0.147 GHz at wire_scale 2) and
band_overlap 99.0% (99.1%).

With doubled wire loads band 7 runs at 3.37 GHz at vdd/2 at ss and -20 C, so
the search would end on a count of 53.9 for N = 16. No row holds the search
at wire_scale 2, but an extracted ring will need the band plan moved up.

3.5 Crossings
-------------

The search bench was run once, outside sign-off, at the crossings that the
three corners leave out. The results are listed below (schematic, ``signoff
sim`` with ``--at``).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Worst count (N)
     - Result
   * - tt, -20 C
     - 59.55 (12)
     - met
   * - tt, 100 C
     - 59.79 (13)
     - met
   * - ff, 0.665 V, 100 C
     - 69.13 (13)
     - met (section 3.8)
   * - ss, cap_scale 0.8, -20 C
     - 67.93 (16)
     - met (section 3.8)
   * - ss, cap_scale 0.8, 100 C
     - 59.17 (13)
     - met (section 3.8)
   * - ff, cap_scale 1.2, -20 C
     - 68.20 (15)
     - met (section 3.8)
   * - ff, cap_scale 1.2, 100 C
     - 59.09 (15)
     - met (section 3.8)

cap_scale now reaches the ring only through its 0.15 fF wire loads, and the
bias generator's decoupling and C1 only through settling, which the search
bench does not see.

3.6 Band capacitance
--------------------

C1 in the pump is switched in proportion to the ring's band capacitance. The
gate capacitance connected on each ring stage output in every band is listed
below, counted in fins and converted at the tt figure of section 3.2 (0.103 fF
a fin). At tt it is 0.88 of the old ideal segments in every band, so the
ratio of C1's graded parts to the ring's band load holds to within 2%. The
ring's band load no longer follows cap_scale, while C1 does.

.. list-table::
   :header-rows: 1

   * - Band
     - Segment fins on a node
     - Band capacitance at tt (fF)
     - Old ideal segments (fF times cap_scale)
   * - 0
     - 150
     - 15.5
     - 17.61
   * - 1
     - 117
     - 12.1
     - 13.76
   * - 2
     - 89
     - 9.2
     - 10.48
   * - 3
     - 65
     - 6.7
     - 7.68
   * - 4
     - 45
     - 4.6
     - 5.29
   * - 5
     - 28
     - 2.9
     - 3.25
   * - 6
     - 13
     - 1.3
     - 1.50
   * - 7
     - 0
     - 0
     - 0

3.7 Corrected records
---------------------

Section 1.7 gives band 7 at 3.47 GHz at vdd/2 at ss and -20 C, and a count of
55.5 for N = 16. The first ring ran at 3.19 GHz there in the review of the
first transistor loop and at 3.20 GHz on the development deck of section 3.1,
so the count was 51.1 to 51.2.

3.8 Crossings
-------------

The crossings that section 3.5 lists as not run were each run once with the
search bench, outside sign-off, on the schematic. Each run is ``signoff sim``
of the search bench at the corner named, with ``--at`` setting the
temperature and the overridden vdd or cap_scale. Every transient reached its
4 ns stop, and the start-up pull held vctrl within 0.012 mV of vdd/2. The
waveforms read (bands 0 and 7, and the retried bands below with their
neighbours) show clk_out at both rails and the ring swinging from vctrl to
near vdd. The figures are listed below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Temp (C)
     - Band 0 (GHz)
     - Band 7 (GHz)
     - Largest step
     - Worst count (N)
     - Result
   * - ff, vdd 0.665 V, cap_scale 0.8
     - 100
     - 2.069
     - 7.203
     - 1.203
     - 69.13 (13)
     - met
   * - ss, vdd 0.665 V, cap_scale 0.8
     - -20
     - 1.347
     - 4.246
     - 1.182
     - 67.93 (16)
     - met
   * - ss, vdd 0.665 V, cap_scale 0.8
     - 100
     - 1.858
     - 5.480
     - 1.176
     - 59.17 (13)
     - met
   * - ff, vdd 0.735 V, cap_scale 1.2
     - -20
     - 1.973
     - 6.873
     - 1.202
     - 68.20 (15)
     - met
   * - ff, vdd 0.735 V, cap_scale 1.2
     - 100
     - 2.459
     - 8.024
     - 1.188
     - 59.09 (15)
     - met

The count nearest a limit is 69.13, for N = 13 at ff, 0.665 V and 100 C,
where band 3 (3.51 GHz) is picked against a target of 3.25 GHz. The lowest
is 59.09, for N = 15 at ff with cap_scale 1.2 and 100 C. Against the
sign-off rows of section 3.3 at the same corner and temperature, the other
cap_scale moves band 7 by 5.5 to 7.0% and band 0 by under 0.4%, because band
7 carries no segments and its wire loads are a larger share of its load.

The first runs of both ff crossings at cap_scale 1.2 stopped, because the
operating point failed at the pump's replica amplifier (xpump.pbias) with vbn
guessed at 0.63 vdd, for band 4 at -20 C and band 2 at 100 C, also with two
thirds of the step. The figures above come from the runs made after the bench
gained its retry from other guesses on vbn, in which both bands converged
from 0.55 vdd and lie a step of 1.19 from either neighbour. The other three
crossings ran before that change and needed no retry.

4. Detector and pumps
=====================

The detector's outputs drive the pump switch gates directly. Each output
stage is an 8-fin inverter, and the complements carry loads made of the same
devices as the switch gates they copy (50 fins of nmos_lvt at 40 nm on upb,
50 fins of pmos_lvt at 20 nm on dn). Pump 2's switches and enables are 48
fins, the replica's switch devices 24 fins, and pump 1's switches and enables
2 fins, a 24th of pump 2. Pump 1's sink is a stack of four 4-fin devices and
its source a stack of two 20-fin devices, with each switch placed below the
first device of its stack. C1 is 1.82 pF for each fF of a ring stage's load.

4.1 Detector bench
------------------

The detector bench (``bench/detector.sp``, bench ``detector``) feeds the
reference and fb through 200 Ohm and the kit inverter, and loads the detector
with both pumps and the bias generator, enabled. vctrl is held at vdd/2 and
pump 2's output where the bias generator puts vbp at that vctrl, and the
charge per reference cycle is the integral of the holding sources' current
over one period centred on each compared reference edge. It includes the
shunt's leak on those nodes. fb starts 60 ps early and slips 4 ps a cycle. The
gain is the least-squares slope over errors within 12 ps of zero, and the
gate swing is the lowest pulse peak at up, dn, upb and dnb in the cycles
within 5 ps of zero error. The narrow verdicts are judged on three runs. fb
late and fb early slip 20 ps a cycle to 360 ps and then take 440 and 520 ps,
and fb absent runs five cycles (section 11.2). The curve goes to
``charge.csv`` in the run folder, and the model bench reads it through
``measure_charge``.

The results below come from ``signoff sim`` of the detector bench at each
corner and both temperature ends, on the schematic, with the window loads of
section 4.4. Phase error is positive for fb late, and both pumps then draw
charge from their nodes, so the gains are negative. A swing over 100% is the
gate's overshoot through the switches' own capacitance. Between pulses the
pumps leak a few nA into vctrl (5.2 nA at ss and 100 C), and that leak is
part of pump 1's charge per cycle and of its null.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Reset pulse (ps)
     - Window (ps)
     - Wrong verdicts
     - Gate swing (%)
     - Pump 1 gain (fC/ps)
     - Pump 2 gain (fC/ps)
     - Pump 1 null (ps)
     - Pump 2 charge at zero (fC)
   * - tt
     - -20
     - 59.6
     - 190
     - 0
     - 100.5
     - -0.00426
     - -0.0991
     - -2.30
     - -0.144
   * - tt
     - 25
     - 63.6
     - 210
     - 0
     - 100.4
     - -0.00456
     - -0.1058
     - -2.03
     - -0.124
   * - tt
     - 100
     - 68.8
     - 230
     - 0
     - 100.2
     - -0.00504
     - -0.1156
     - +0.56
     - +0.151
   * - ss
     - -20
     - 84.5
     - 230
     - 0
     - 100.8
     - -0.00264
     - -0.0621
     - -2.42
     - -0.062
   * - ss
     - 100
     - 96.5
     - 290
     - 0
     - 100.6
     - -0.00336
     - -0.0773
     - +1.36
     - +0.173
   * - ff
     - -20
     - 43.3
     - 170
     - 0
     - 99.5
     - -0.00656
     - -0.1521
     - -2.41
     - -0.307
   * - ff
     - 100
     - 50.2
     - 210
     - 0
     - 99.1
     - -0.00763
     - -0.1747
     - -0.26
     - +0.060

The window is read to the 20 ps step of the slipping runs.

4.2 Pulses short of the switch gates
------------------------------------

With 72-fin switches and enables in pump 2 (4.4 fF on up) and 2-fin detector
outputs sized for 1 fF, the pumps conducted only partly on the reset pulses.
Cutting pump 2's switches to 48 fins was not enough: the first run of the
detector bench with the real pumps (by hand, 2-fin outputs) gave up a peak of
74% of vdd at zero phase error at ff and -20 C and 85% at ss and 100 C. The
output inverters went to 8 fins, the transmission gates to 2 fins and the
inverters on upint and dnint to 3 fins, and every switch gate now reaches
vdd (table above).

Pump 2's switches were first cut to 24 fins. Their drop of 39 mV at tt (up
held on, vctrl at vdd/2) degenerated the 24-fin sink, and I2 fell from 94 to
69 uA in the pump bench at tt. 48 fins drop 12 mV each at the same point and
cost 8% of I2. The replica's switch devices keep half of pump 2's fins, so up
and down still match.

4.3 Pump 1 mismatch and its charge null
---------------------------------------

With I1 from one sink fin, 20 mV of offset on it moved I1 by 21 to 23%. The sink is now a
4 x 4-fin stack (16 fins, 5 mV sigma) and the source a 2 x 20-fin stack (40
fins, 3.2 mV sigma). Single-device sweeps at ss and ff at both temperature
ends gave the sink stack 0.91 to 1.08 times one fin's current over vbn of
0.38 to 0.60 V, and the source stack 0.94 to 0.97 times ten fins, so I1 stays
near one tail fin's current. The 20-seed run of the pumps is not part of this
work.

With the switches at the rail ends of the stacks, pump 1's charge null moved
to -8.9 ps at ff and -20 C (detector bench) and -12 ps at ss and 100 C (by
hand), against -1.9 ps with the single-fin sink in a development run of the
same deck. While the pump was off, the stack's inner nodes charged from vctrl
and gave that charge to the rail at the next pulse. Each switch now sits
below the first device of its stack, so one inner node on each side moves,
and the null came back to -2.4 ps at ff and -20 C and +1.4 ps at ss and
100 C (table above).

The pump bench (``bench/pump.sp``, by hand) gives the match window and
pump 1's DC mismatch at vdd/2 below. The window's lower edge is within 5 mV
of the earlier design at tt, ss and -20 C, and ff and 100 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Match window (V)
     - Pump 1 sink at vdd/2 (uA)
     - Pump 1 source at vdd/2 (uA)
     - Pump 1 mismatch (%)
   * - tt
     - -20
     - 0.245 to 0.475
     - 3.48
     - 3.64
     - -4.4
   * - tt
     - 25
     - 0.255 to 0.490
     - 3.73
     - 3.87
     - -3.5
   * - tt
     - 100
     - 0.265 to 0.510
     - 4.16
     - 4.25
     - -2.3
   * - ss
     - -20
     - 0.230 to 0.465
     - 2.32
     - 2.42
     - -4.4
   * - ss
     - 100
     - 0.250 to 0.500
     - 2.90
     - 2.97
     - -2.4
   * - ff
     - -20
     - 0.265 to 0.500
     - 5.45
     - 5.68
     - -4.2
   * - ff
     - 100
     - 0.280 to 0.530
     - 6.17
     - 6.30
     - -2.1

4.4 Narrow window
-----------------

The window was 130 ps at ff and -20 C, under the plan's 150 ps (section 1.7),
while the reset pulse there is 43 ps. The gate loads of the two slow stages
went from 33 and 16 fins to 44 and 22 fins. A development run of the fb_late
case with 40 and 20 fins gave 150 ps at ff and -20 C and 250 ps at ss and
100 C, and the chosen loads give the table's figures. The widest window, at
ss and 100 C, stays clear of the 400 ps beyond which a high verdict counts
as wrong.

4.5 Loop gains
--------------

The figures are for tt, 25 C, N = 16 in band 6 with nominal capacitors. The
charge gains come from the detector bench at that temperature
(``signoff sim ... detector --corner tt --at temp=25``). The oscillator gains
come from ``bench/vco.sp`` by hand on the committed ring (the ring file as of
commit 96a21af), band 6, 4.5 ns with a 2 ps step: 4.165 GHz at vdd/2, 29.0
GHz/V from vctrl (vdd/2 and +30 mV) and 9.39 GHz/V from vbp alone (vbp_shift
of 20 mV). The loop bench's own run at tt gave 28.8 and 9.33 GHz/V. The vbp
node's 1/gm is the impedance of ``bench/bias.sp`` at 100 kHz, by hand, band 6,
vctrl at vdd/2: 951 Ohm.

The proportional gain is pump 2's charge gain into the vbp node, through the
gain from vbp::

    K = G2 R Kvbp / N = 105.8 uA x 951 Ohm x 9.39 GHz/V / 16 = 5.90e7 rad/s

which is the plan's I1 Reff of 32.5 mV (G2 R Kvbp / Kvco), inside the 43 mV
bound. The integral path gives wn^2 = G1 Kvco / (N C1) with G1 = 4.56 uA. With
the earlier C1 of 10.62 pF in band 6, wn is 2.79e7 rad/s and damping
K / (2 wn) is 1.06, near the 1.04 computed in the review of the first
transistor loop. Damping of 1.40 needs wn =
2.11e7 rad/s and C1 = 18.6 pF, and the -3 dB bandwidth is then 3.15 wn =
6.65e7 rad/s, 10.6 MHz or fref/23.6. Since K does not depend on C1, the
bandwidth moves only with damping.

C1 follows the ring's band load. A fit of the eight band frequencies at
vdd/2 (same runs) to f = A / (Cd0 + segments connected) gives Cd0 = 8.70 fF
with 0.28% spread. At 1.82 pF per fF, C1 is 15.83 pF fixed and 7.007 to
2.730 pF in its segments, 18.56 pF in band 6 (damping 1.40) and 48.2 pF in
band 0. At the capacitor extremes damping becomes 1.25 (C1 at 0.8) and 1.53
(at 1.2), and the bandwidth 10.9 and 10.4 MHz, from these equations with the
oscillator gain held. The other ratios and corners are left to the model
bench, which reads the measured charge curves. C1 must be fitted again
whenever the ring's band loads or its own stage load change.

4.6 Corrected records
---------------------

The detector's output comment gave the pump switch gate as 1 fF, and the
complement load on upb was a 20 nm device standing for 40 nm switches. Both
netlists now state the real loads. The detector's comments also gave its
window as 175 ps at ff and its outputs as crossing within 1.5 ps. They now
give the window that the bench measures, and up to 11 ps between the true
and complement crossings, read from the charge runs at tt and 100 C, ss at
both ends, and ff and -20 C. Only up and dnb reach switches, so the
complements' lag loads nothing but their dummies.

Section 1.3's shunt figure was computed against a 10 uA pump 1. The shunt
puts 0.35 nA on vctrl at vdd/2, which against pump 1's charge gain of 4.56 uA
at tt is 0.31 ps of static phase error (0.50 ps at ss and -20 C, where pump 1
gives 2.64 uA), not 0.1 ps.

5. Divider and start-up pull
============================

The divider bench (``bench/divider.sp``, mode ``divider`` of the bench
program) places the analog top with the pumps off and hold low, presets
vctrl, and counts ring periods between fb edges at N = 16. The tap buffer
clocks the divider and fb drives the detector, as in the IP. The runaway
case is band 7 with vctrl at the floor of the pump window, where pump 1's up
current has fallen to a tenth of its value at vdd/2, and the count reported
is the fb period farthest from 16. A runaway run with fewer than 50 time
points a ring period is repeated with a finer step. The divider's delay is
taken from a rising edge of the divider's clock to the fb edge that it
launches, at N = 16 with vctrl at vdd/2, in the band that the search picks
for N = 16 on the same deck. In its second mode the deck holds the start-up
pull on vctrl, with the pump and C1 of band 0 (every C1 segment connected)
and the bias generator as the loads.

5.1 Ratio register
------------------

The first cut loaded ratio[3:0] into the program counter and the swallow
register straight from the ports, so a write from the reference domain could
land on a load edge and mix old and new bits in one count. The divider now
samples ratio[3:0] on every counter clock into four TSPC flops, clocked
through a buffer of their own so that pclk carries one more gate pair, and
the counter and swallow register load only these copies at the terminal
count. A sample that goes metastable has a whole counter period to resolve
before it is loaded. ratio4 is not used, because P = ratio[4:1] is 5 to 8
for N = 10 to 16 and a 3-bit count of 0 is 8.

The ratio development bench (``bench/blocks/div_ratio.sp``) was run once at
tt, 25 C, with this divider and a 4 GHz clock. The bits change together at
eight phases of an output period for each of the changes 16 to 10, 10 to
16, 11 to 16 and 16 to 13. In all 32 runs every output period was the old N
or the new N, old before new. A change that lands within about two clock
periods after an fb edge is taken in that output period, and a later one in
the next. The 16 power-up states of the same bench (N = 16 and 11) all
counted exactly N from the third output period.

5.2 Runaway count and delay
---------------------------

The figures below come from ``signoff sim`` of the divider bench on the
schematic, at both temperature ends of every corner. vctrl sits at 0.10 V in
every run, the bottom of the pump bench's sweep, because pump 1's up current
stays above a tenth down to there. The ring and divider were those of the
current tree in every run. The ss and ff runs came before the changes to C1
and the start-up pull of 5.6, which do not enter these figures, since the
pumps are off and vctrl is preset.

======  ========  ==========  =====  ===============  ==========  ==========
Corner  Temp (C)  Ring (GHz)  Count  Points a period  Delay band  Delay (ps)
======  ========  ==========  =====  ===============  ==========  ==========
tt      -20       14.01       16     71.6             5           14.7
tt      100       12.65       16     79.3             4           15.8
ss      -20       11.12       16     90.2             7           20.2
ss      100       10.13       16     99.0             5           21.6
ff      -20       16.95       16     59.2             4           11.1
ff      100       15.24       16     65.8             3           12.2
======  ========  ==========  =====  ===============  ==========  ==========

At ss and 100 C the plan expected band 7 near 5.9 GHz at the window edge. At
the bias generator's limit the ring runs at 10.1 GHz there, and the divider
counts 16 at every corner up to 16.95 GHz (ff, -20 C). The divider's clock
reaches both rails in every ring period of these runs. Its lowest high level
is 0.70 V (ss, 100 C) and its highest low level -0.03 V.

5.3 Divider speed
-----------------

The divider's development bench (``bench/blocks/div.sp``) was run at tt and
25 C from 8 GHz upwards, in its coarse steps of 1.2 and then steps of 4%,
without its 1 GHz and 4 GHz checks. The retimed divider counted every N from
10 to 16 at every step up to 23.9 GHz and failed at 28.7 GHz (N = 10) and
at 24.8 GHz (N = 16), so its figure at tt is 23.9 GHz. The bench takes 30 time points a clock period and drives the clock
through a 3-fin inverter from a source with 10 ps edges at these rates, so
these figures bound the counter logic rather than the clock path. The same
sweep at ss and -20 C counted every N up to 17.25 GHz and failed at
17.94 GHz (N = 16). The divider bench's runs at ss counted 16 on
the top band at 11.1 GHz (-20 C) and 10.1 GHz (100 C), the fastest that the
ring reaches there.

5.4 Start-up pull
-----------------

The settling time runs from the rise of hold to the last entry of vctrl into
vdd/2 +/- 2 mV, and the slower of the two starts (vctrl at 0 and at vdd) is
reported against 64 reference cycles (256 ns). The level is vctrl at the end
of a 600 ns run, which must move by less than 0.1 mV over its last fifth.
The slowest case is ss at -20 C with 186.5 ns, and every level lies within
0.01 mV of vdd/2.

The start-up figures below come from the pull mode of the same deck run by
hand with the start-up pull of 40 fins (5.6) and the current C1.

======  ========  ==========  ===========  ===========
Corner  Temp (C)  Level (V)   From 0 (ns)  From vdd (ns)
======  ========  ==========  ===========  ===========
ss      -20       0.33251     186.0        186.5
ss      100       0.33250     131.2        131.2
tt      -20       0.35000     78.4         78.4
tt      100       0.35000     68.1         68.0
ff      -20       0.36750     37.5         37.4
ff      100       0.36750     37.0         36.9
======  ========  ==========  ===========  ===========

The table predates the 5% rise of C1 (section 10.3). The divider bench on the
design with the raised C1 gave 82.4 ns at tt and -20 C, 71.5 ns at tt and
100 C, 195.8 ns at ss and -20 C and 137.8 ns at ss and 100 C (section 11.2).

5.5 Crossings
-------------

The crossing at ff, 100 C and 0.665 V was run once with ``signoff sim``
(``--at vdd=0.665``) outside the configuration's rows. The ring ran at
13.87 GHz on the top band with 72 time points a period and the divider
counted 16 in every fb period. The delay was 13.8 ps in band 4. The start-up
pull, run by hand there with 40 fins, settled in 48.7 ns to 0.33250 V. The
tt crossings at -20 C and 100 C are the tt rows of the tables above. The
capacitor extremes against the other process extreme were not run.

5.6 Failures met
----------------

The first run of the ratio bench on the first-cut divider reported missing
fb edges after a change from 16 to 10 at the fourth phase. The transient had
stopped with a time step too small, and the bench read the missing edges as
a stopped divider. The bench now repeats a stalled run at a 2 ps step, as
the count bench does, and no run of the retimed divider stalled.

The pump's C1 grew to 47.9 pF in band 0 (57.5 pF at ss), and the start-up
pull of 24 fins then settled in 310 ns at ss and -20 C, over the 256 ns of
64 reference cycles (hand run of the pull mode). Both pull devices went to 40
fins, which settle in 186.5 ns there. With topgate driven to vss while hold
was low, the larger pair sank 11.6 nA from vctrl at ff and 100 C (operating
point of the block alone, vctrl at vdd/2), because the lower device sits at
a gate-source voltage of zero and the upper one far below. topgate is now
parked at vctrl while hold is low, so both off devices sit at zero and leak
alike. The net leakage at ff and 100 C is then 0.24 nA at vdd/2, 4.4 nA
into vctrl at 0.15 V and 3.2 nA out of it at 0.55 V, and under 0.25 nA at
every vctrl at ss and -20 C, tt and 25 C, and ff and -20 C.

The operating point of the whole analog top failed at -20 C for some bands
with vctrl preset at vdd/2: bands 5 and 6 at tt (trouble at node ref and in
the reference inverter) and band 4 at ss, also at a two-thirds step. The
oscillator deck failed the same way for band 4 at tt and -20 C (node
xbias.rep_tail). A deck that failed converged with vctrl 3 mV to either side
of its preset, and an ngspice optran with 10 ps or 1 ns steps did not help.
The bench therefore searches the band on its own deck and repeats a failed
run 3 mV either side before it fails. uic was tried and dropped: with C1
returned to vdd, vctrl follows the supply's step at the first time point and
starts near 1.05 V.

6. Control logic
================

kitspan_ctrl (``rtl/kitspan_ctrl.sv``) runs on the reference. Its clock port
is ``ref_clk`` because ``ref`` is a SystemVerilog keyword. rst_n clears every
flop at once and is released through two flops in each clock domain, so the
register port takes its first write on the third reference edge after rst_n
rises. The feedback counter is a 10-bit Gray count clocked by fb. It crosses
into the reference domain through two flops and is decoded there, and narrow
crosses through two flops as well. A count is the difference of two decoded
samples taken 64 reference edges apart, so it is exact to one fb edge and
the counter may wrap. reg_rdata is registered and shows the register that
reg_addr selected at the previous reference edge.

6.1 Registers
-------------

The registers are listed below. A refused write leaves the register as it
was and sets write_error.

====  ======  =====================================================  =====================
Addr  Name    Bits                                                   Reset
====  ======  =====================================================  =====================
0     CTRL    [0] enable, [1] band_force, [4:2] band_value,          0
              [5] relock
1     RATIO   [4:0] N, 10 to 16; any other byte is refused           16
2     STATUS  [0] lock, [1] search_done, [2] cal_fail, [5:3] band    0
              (read only); [6] lost, [7] write_error (write 1 to
              clear, and an event in the same cycle wins)
3     CFG     [7:0] lock_count, 32 to 255; a smaller value is        64
              refused
====  ======  =====================================================  =====================

6.2 Sequence
------------

Setting enable starts the sequence on the next edge. hold stays high and
the pumps stay off for 64 cycles. The search then tries bands 4, then 2 or
6, then the odd band between, each after 8 cycles of settling with a count
over 64 cycles, and keeps a bit when the count is below 64. The upper
neighbour of the result is always the last trial that was refused, so its
count is kept, and the fourth count measures the chosen band itself. The
band whose count lies nearer 64 is kept (the lower one on a tie). A final
count outside 58 to 70, or an empty count at any step, ends the search with
cal_fail. Otherwise hold falls and the pumps are enabled, and lock rises
when narrow has been seen for lock_count consecutive cycles. The times below
count reference edges from the edge that writes enable.

===========================================  ===============================
Event                                        Edge
===========================================  ===============================
Sequence starts, hold counted                w + 1
First trial (band 4) applied                 w + 65
Release (hold low, en high)                  w + 353
Release with band_force                      w + 65
lock rises                                   2 after the lock_count-th
                                             consecutive narrow sample
Acquisition time-out (cal_fail, hold high)   release + 512
lock falls                                   2 after the 4th consecutive
                                             sample without narrow
Release after a restart at hold              restart + 352
===========================================  ===============================

The two edges of delay in lock and loss are the narrow synchroniser. The
time-out applies only to the acquisition that follows a release.

6.3 Special cases
-----------------

With band_force set when the hold step ends, band_value is applied and the
loop is released without a search, so search_done stays low. A failed search
or acquisition sets cal_fail, keeps hold high and lock low, and waits for
enable to be cleared. cal_fail is cleared when the next sequence starts. A
RATIO write that changes N while the sequence runs or the loop is locked
restarts at hold on the edge of the write, and a write of the same N changes
nothing. A loss of lock sets lost. With relock set the sequence restarts at
hold on the same edge, otherwise the loop stays released and lock rises
again after lock_count narrow cycles, with no time-out. Clearing enable
raises hold and drops en and lock on the next edge.

6.4 Checks
----------

Verilator 5.046 (``--lint-only -Wall``) reports nothing. Yosys 0.69
(``read_slang``, ``synth``, ``check -assert``) maps 132 flops and no latch.
Its two messages are expected: ABC's remark that a network is combinational
refers to the logic cones it is handed, and the note on a constant
asynchronous load is the reset value of write_error being mapped to a reset
flop.

The Icarus reset test (``tests/logic/reset_test.sv``) holds rst_n low for
four reference cycles with fb running, releases it, reads every register and
counts the output bits that are ever x or z (reset_unknowns). The bench
program ``kitspan-logic`` runs the compiled test from beside itself, so both
always come from the same RTL. Removing the reset of band gave 6 unknown
bits, so the test sees a missing reset.

The logic bench wraps the Verilated RTL as the loop model's controller and
runs each case on the tt parameter file of the model bench. Plants that
can't serve are made in the bench from that file: every band slowed so
that band 7 counts 52 at N = 16, every band sped up so that band 0 counts 73
at N = 10, pumps off with the chosen band 5% slow, fb cut off, and the
detector's narrow output held low for 8 cycles to break lock. The band the
search may pick is worked out from the tuning curves at the start-up level,
allowing each count to round either way, and each lock and loss edge is
worked out from the narrow samples that the logic was handed. Every check
is exact to the edge.

Run on the loop model's linear test plant (``kitspan-logic
tests/cases/model_linear.params``, a model run with no measured figure), the
bench ran 17 cases with no failure and the reset test found no unknown bit.

6.5 Failures met
----------------

The first register writes that the model handed in were lost, since the
reset synchronisers still held the logic for two edges after rst_n rose.
The Verilated wrapper now gives both clocks those two edges before the model
starts.

The expected band first allowed 1.5 counts of error on every comparison,
which made N = 15 on the linear test plant look as if it could fail (band 3
counts 57.9 and band 4 68.3). Rounding each count to the integers on either
side and following the logic's own comparisons removed the false verdict.

Twenty-six slips of the RTL were each built and run on the linear test plant
of the loop model, and the bench failed on 22 of them. Two need a count
that lands exactly on a threshold (a bit kept at a count of 64, and the
upper neighbour kept on a tie), which no plant gives reliably. A clear of
write_error cannot meet a refused write in the same cycle, since both need
the one write port. A time-out in the tracking state is a behaviour the
design does not define.

7. Loop model
=============

The loop model (``src/model``) is event driven. Its events are the
reference edges, the fb edges, the divider's terminal counts and the end of
each reset pulse. Between two events every drive is constant, and C1's
voltage, the replica loop, the vbp node and the ring's phase are advanced in
closed form. It takes every figure from one parameter file of the model
bench, and it asks the control logic for hold, enable, band and ratio at
every reference and fb edge. The same figures give the linear analysis, so
the two agree on gain by construction.

The symbols are e = t_fb - t_ref (fb late positive), T the reference
period, N the ratio, and for the band in use F(v) its tuning curve, kvbp its
gain from vbp alone and C1 its capacitance.

7.1 Blocks
----------

Each block is one equation, listed below with its parameters.

======================  ===========================================================================
Block                   Equation
======================  ===========================================================================
Detector and pumps      The pumps run from the first edge of a pair until t_rst after the second.
                        The pair delivers s1(vr) Q1(e) into C1 and s2(vr) Q2(e) into the vbp node,
                        with Q1 and Q2 the measured charge per cycle (charge_c1, charge_vbp).
Pump bias               s(v) = I(v) / I(vdd/2), I the mean of the up and dn DC currents of that
                        pump (pump1_up and so on), held at the ends of the sweep.
C1                      C1 dvc/dt = i1 + I_leak, plus C1 (V_su - vc) / tau while hold is high.
Start-up pull           tau = t_su / ln(max(V_su, vdd - V_su) / 2 mV) times C1 over the largest C1,
                        with t_su taken from the farther rail to within 2 mV of V_su.
Replica loop            dvr/dt = 2 pi f_rep (vc - vr).
vbp node                Cb dx/dt = i2 - x / R, with Cb = 1 / (2 pi f_vbp R).
Ring                    dtheta/dt = F(vr) - kvbp x, in cycles. F is a natural cubic spline through
                        the band's samples, linearised at the start of each interval.
Divider                 An fb edge t_div after theta passes each multiple of N. N is read at each
                        terminal count, as the divider takes a new ratio.
Window                  narrow is set when ``|e| < t_win`` and is sampled at the next reference edge.
                        t_win is the phase error at which the verdict changes, as the detector bench
                        measures it. A reference edge that finds no fb edge since the last one sees
                        narrow low.
======================  ===========================================================================

Both pump currents depend on vr because the pumps are mirrored from vbn, so
the charge measured at vdd/2 is scaled to the present bias. This carries the
self-biased scaling of the gain with band and ratio (equations 4 to 9 of "A
Low Jitter PLL in a 90nm CMOS Digital Process", section 2). The vbp node's
1/gm is taken at the single bias where the model bench measures it.

The error of a pair is known only at its second edge. When fb is late the
model therefore runs the ring ahead to its next count with the pair's own
current (three passes), drives the pumps from the first edge with the charge
for that predicted error, and delivers the rest of the charge for the actual
error during the reset pulse. The charge of every pair is exact, and the
proportional path moves the ring during the pulse, before the fb edge that
ends it. In the linear test loop with no vbp pole,
a 100 ps step with fb late is first seen as 86.5 ps for that reason.

7.2 Linear analysis
-------------------

The loop locks at the error e0 where s1 Q1(e0) + I_leak T = 0 and at the
vctrl v0 where F(v0) = N fref + kvbp R s2 Q2(e0) fref. The charge slopes Q1'
and Q2' are least-squares lines through the samples within 10 ps of e0 (a
chord when fewer than three lie there), scaled to v0. Then

* K = -kvbp R Q2' / N (1/s), the proportional gain,
* Ki = F'(v0) Q1' / (N C1) (1/s^2), the integral gain,
* wn = sqrt(Ki) and zeta = K / (2 wn),
* G(s) = [Ki / s^2 * wr / (s + wr) + K / s * wb / (s + wb)] exp(-s (T/2 + t_div)),
  with wr = 2 pi f_rep and wb = 2 pi f_vbp,
* H(s) = G / (1 + G), from reference phase to fb phase.

The bandwidth is the lowest frequency where ``|H|`` falls to -3 dB, and the
peaking is the largest ``|H|``. Written with the pump current I1 = -Q1' and
Kvco = 2 pi ``|F'|``, wn and zeta are equations 2 and 3 of that paper with an
effective resistor R (Q2' / Q1') (kvbp / ``|F'|``); the last factor is the ratio
of the ring's gains K2/K1 in its equation 11.

The delay of T/2 stands for the detector's sampling. It was checked against
the event model in the linear test loop (tests/cases/model_linear.params,
damping 1.5, fn 3.5 MHz at N = 16): after a 2 ps step either way the event
model's fitted bandwidth was 13.44 and 13.55 MHz against 13.54 MHz from H,
and the plain second-order loop gives 11.66 MHz. A large step with fb late is
answered faster than H predicts, because the pulse acts on its own edge
(11.70 MHz fitted after 100 ps late, 13.55 MHz after 100 ps early). These are
development runs of the model, not of the schematic.

The same check was made on the parameter set that a development run of the
model bench measured on the schematic at tt with cap_scale 0.8. At N = 16 in
band 5, the event model settled at the lock error that the linear analysis
gives (-5.49 ps, set by 3.7 nA of C1 leakage), and a 2 ps reference step
then gave a fitted bandwidth of 11.74 MHz against 12.01 MHz from H, with
damping 0.92 against 0.93. Steps of 100 ps either way gave 10.7 MHz, since
the charge per cycle is not straight over that range.

7.3 Step fit
------------

The step fit takes a per-cycle phase-error list whose first entry is the
cycle of the step and fits e_k = A h(kT) + c by least squares, where
h(t) = (r1 exp(r1 t) - r2 exp(r2 t)) / (r1 - r2) is the error left by a unit
phase step in the loop s^2 + 2 zeta wn s + wn^2, r1 and r2 its roots. A and c
are solved exactly for every (wn, zeta), and (wn, zeta) by a grid and a
simplex on their logarithms. The bandwidth is then
fn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1)).

7.4 Limits of the model
-----------------------

* vctrl is held inside the band's sampled curve widened by a quarter of its
  span on each side (and inside the rails), and every reference edge at which
  it met that limit is counted (``saturated_edges``). The pumps' loss of
  headroom beyond it is not modelled.
* The leakage of switched-off C1 segments is the constant net current that
  the model bench measures at vdd/2. The slow tail of section 2.2, where a
  floating bottom plate drifts with a time constant of about 2.3 us, is not
  carried as a time course.
* A band change keeps vctrl and changes C1, with no charge sharing from the
  segments switched in.
* A pair whose first edge came with the pumps disabled delivers no charge,
  and pumps disabled during a pair drop the rest of its charge.
* An edge that arrives during the reset pulse is ignored.
* The charge curves are extended past the sweep with their end slopes, the
  pumps' full current.

8. Model bench
==============

The model bench (``kitspan-bench model``) measures every figure that the
loop model takes, at the corner in hand and at both capacitor extremes,
writes one parameter file for each extreme, and then runs the loop model
with the Verilated kitspan_ctrl on each file. Each figure comes from a short
deck of its own with the blocks as they are placed in the analog top, and
runs that do not wait on each other go side by side.

8.1 Parameters and their decks
------------------------------

The parameters and the runs that give them are listed below. Every level is
taken from the corner's own vdd.

==================================  ================  ===========================================================
Parameter                           Deck              Run
==================================  ================  ===========================================================
charge_c1, charge_vbp               detector.sp       charge per reference cycle into C1 and into the vbp node,
                                                      fb slipping from 60 ps early to 56 ps late in 4 ps steps
pump1_up, pump1_dn, pump2_up,       pump.sp           DC current with up or dn held on, vctrl from 0.1 V to
pump2_dn                                              vdd - 50 mV in 5 mV steps
bandK_c1_f                          c1.sp             capacitance at vctrl at 1 MHz, pumps enabled with both
                                                      switches off, start-up pull released
c1_leak_a                           c1.sp             current into vctrl at the operating point at vdd/2, the
                                                      largest of the eight bands (positive charges vctrl),
                                                      less the pump's leakage that the charge per cycle holds
vbp_resistance_ohm                  bias.sp           magnitude of the vbp node's impedance at 100 kHz, vctrl at
                                                      vdd/2
vbp_pole_hz, replica_bw_hz          bias.sp           -3 dB points, the lowest of vdd/2 and vdd/2 +/- 60 mV
bandK_vctrl_v, bandK_frequency_hz   vco.sp            clk_out frequency at vdd/2 and vdd/2 +/- 50 mV
bandK_kvbp_hz_per_v                 vco.sp            change of that frequency at vdd/2 with the ring's load
                                                      gates alone moved 20 mV above vbp
reset_pulse_s, narrow_window_s      detector.sp       dn's width while fb lags by under 100 ps, and the pulse
                                                      at which narrow changes its verdict, fb slipping later by
                                                      20 ps a cycle
divider_delay_s                     divider.sp        divider clock edge to fb edge at N = 16, in the band that
                                                      the search picks for N = 16 at vdd/2
startup_level_v, startup_time_s     startup pull      level where hold leaves vctrl, and the time to within
                                                      2 mV of it from the farther rail, with the largest C1
==================================  ================  ===========================================================

The C1 deck holds eight copies of the vctrl node, one for each band, each
with its own bias generator, pump and start-up pull, and reads the
admittance that the source on vctrl sees. C1 is therefore the whole node,
with the gate loads of the bias generator and the pump's amplifier. A
switched-off segment reaches vdd only through its floating plate, so it
shows as a conductance rather than a capacitance (42 nS in band 7 at tt
against 57 uS of susceptance at 1 MHz).

The other extreme's runs use a copy of the corner's header whose
``.param cap_scale`` line is rewritten, so every ideal capacitor and wire
load of every deck scales with it. The bench says so on its error output.
The extremes are listed below. ``KITSPAN_MODEL_CAP_SCALES`` (a comma list)
replaces them, which ``make model-params`` uses for the nominal set at tt.

======  ==================  ===========
Corner  Corner's cap_scale  Other
======  ==================  ===========
tt      0.8                 1.2
ss      1.2                 0.8
ff      0.8                 1.2
======  ==================  ===========

The files are written to ``$SIGNOFF_DIR/model_CORNER_capX.params``.
``KITSPAN_MODEL_JOBS`` sets how many ngspice runs go at once (8 unless
set). The first extreme takes 42 runs and the second 17 (section 11.3).

8.2 Loop figures
----------------

Each parameter file is run at every ratio from 10 to 16. A cold start
resets the Verilated kitspan_ctrl, writes RATIO and then CTRL.enable, and
starts the model with C1 discharged, so the hold must also pull vctrl in.
The lock time runs from the reference edge at which the enable write lands
to the edge at which lock rises. A cold start that ends in cal_fail, or
without lock after 2500 reference cycles (10 us), is printed as 10 us, so
the row fails, and is named with its ratio and extreme on the error output
(``lock_failures`` = 1).

Bandwidth and peaking come from the model's linear analysis in the band
that the logic settled on (the band that the search would pick from the
curves at vdd/2 when the cold start failed). ``ref_over_bw`` is the case
closest to an edge of the window of 15 to 40, or farthest outside it,
measured as the log of its ratio to the nearer edge so that both edges weigh
alike. The least and the greatest are printed beside it, and every figure
names its ratio and extreme (``ref_over_bw_ratio``, ``peaking_cap_scale``
and so on). ``peaking_db`` is the greatest case.

8.3 Area estimate
-----------------

``analog_area_um2`` is an estimate from the netlists of the analog top. A
fin takes one gate pitch of 54 nm by a sixth of the 270 nm cell row
(0.00243 um2), as the kit's INVx2 and INVx4 layouts differ by 12 fins in
two pitches. A device of 40 nm takes two pitches a fin. Drawn capacitors
(the ideal ones that scale with cap_scale) are taken at an assumed
10 fF/um2, since the kit has no capacitor device. Wire loads and the kit
cells' parasitics are left out. No layout exists, so routing and spacing are
not counted.

8.4 Results
-----------

The loop figures below come from the model bench on the schematic at tt,
run on two cores with the design of the commit named. The ratio and
extreme of each worst case are given in parentheses.

==========================================  =========  ====================  ============  ================
Design                                      cap_scale  fref/bw               Peaking (dB)  Lock time (us)
==========================================  =========  ====================  ============  ================
before bd34a99, C1 not yet resized          0.8, 1.2   20.8 (16, 0.8) to     1.55          2.00
                                                       24.5 (10, 1.2)        (16, 0.8)     (10, 1.2)
f6c513b with pump 2's sink at 2 fins        0.8        29.5 (16) to          1.61 (16)     2.15 (11)
                                                       32.8 (10)
eca9286 with C1's fixed part unconnected    0.8        18.9 (16) to          2.09 (15)     1.90 (10)
                                                       23.4 (10)
==========================================  =========  ====================  ============  ================

The first row misses the peaking limit with a damping of 0.93 at N = 16
and cap_scale 0.8 (1.12 at 1.2), which the resize of C1 in the next commit
addresses. The run of eca9286 without a fault stopped when the oscillator
deck stalled at band 7 and vctrl = 0.30 V at both extremes, so the design
with the resized C1 has no clean figures from this bench yet. Outer tuning
points that stall are now taken once more at half the offset.

The block figures at tt and cap_scale 0.8 are listed below, from the run of
f6c513b (the sink fault touches none of them).

==============================  ===========================================
Figure                          Value
==============================  ===========================================
C1, band 0 to band 7            38.3, 32.7, 27.9, 23.9, 20.4, 17.4, 14.9,
                                12.7 pF
Gain from vctrl at vdd/2        14.4 (band 0) to 42.7 (band 7) GHz/V
Gain from vbp alone             3.80 (band 0) to 13.0 (band 7) GHz/V
vbp node's 1/gm                 951 Ohm
vbp pole, replica loop          832 MHz, 356 MHz
Leakage into vctrl              -3.7 nA
Reset pulse, narrow window      59 ps, 150 ps
Divider delay                   14 ps
Start-up level and settling     0.350 V, 98 ns
Charge slope into C1 at zero    -4.7 aC/ps
==============================  ===========================================

The estimated area of the analog top is 4890 um2 with the resized C1 (48.6
pF of drawn capacitors and 9726 fin pitches), against 2960 um2 before it.

8.5 Planted fault
-----------------

The planted fault (``tests/faults/c1_fixed_unconnected.patch``) writes C1's
fixed part on a node of its own, so every band loses 15.8 pF of C1 at
cap_scale 1 (band 4 keeps 7.7 pF of 20.4 pF at 0.8). It was run at tt on a
patched copy of eca9286 with the set at cap_scale 0.8 alone (third row of
the table above), where the damping fell to 0.77 to 0.78 at N = 14 to 16
and the peaking row failed at 2.09 dB. It was not run at ss or ff. The
clean design of eca9286 has no run of its own here (see above); the
damping of the first row scaled by the square root of the C1 resize gives
about 1.26 at N = 16 and cap_scale 0.8 (computed).

A first candidate, pump 2's sink at 2 fins in place of 24, cut the
proportional charge for fb late only. The least-squares slope around lock
fell by less than half, and the run at tt gave 1.61 dB, too close to the
limit to count on at every corner, so it was not kept.

The fault is now in the configuration, aimed at the peaking row. On patched
copies of the shortened bench (section 11.3) the peaking row failed at
every corner: 2.03 dB at tt, 4.33 dB at ss and 1.85 dB at ff.

8.6 Failures met
----------------

The first runs on two cores of a loaded machine stopped at the bench's
20-minute time-out with 64 of 84 runs done. A tuning run that takes 10 s of
one core alone took 25 to 35 s there, and one extreme costs about 1150 s of
ngspice. The divider's delay, which waits for the band that N = 16 picks,
then ran last and alone for over two minutes. The points at vdd/2 now go
first and the delay starts as soon as they are in. The time-out is 30
minutes, because a planted fault reruns the bench on two cores.

The detector bench keeps its slipping run to itself, so the model bench
runs the same deck (``bench/detector.sp``, fb later by 20 ps a cycle) and
reads the window with the detector's own verdict code. The reset pulse is
read the same way as there.

The bench program does not link the Verilated logic yet. The cold starts
are built only where the build defines ``KITSPAN_BENCH_LOGIC`` and links
``kitspan_logic``; without both every cold start fails, so the lock_time
row fails rather than passing unseen.

9. Loop bench and step response
===============================

The loop bench (``bench/loop.sp``) runs the whole transistor loop at N = 16.
It picks the N = 16 band with the sequencer's search at vdd/2, finds the
control window beside it, trims the preset vctrl open loop to within 0.05%
of 250 MHz, and then closes the loop from that vctrl with fb 100 ps late for
60 reference cycles. Beside the trim it measures, in the same band and at
the same corner, every figure that the loop model reads when it starts in a
fixed band: three points of the band's tuning curve, the gain from vbp alone,
C1 and its leakage, the vbp node's 1/gm and pole, the replica loop's
bandwidth, the detector's charge per cycle into both pumps, the pumps' DC
currents and the divider's delay. The reset pulse is read off the closed run
itself. The model then starts in the same band with the closed run's first
phase error, at the vctrl where its own tuning curve gives the trim's
residual frequency error, and runs the same 60 cycles.

9.1 Step comparison
-------------------

step_error_pct is the largest difference between the per-cycle phase error
of the model and of the closed run, as a share of the run's first error.
Both responses are also fitted with a second-order step plus an offset,
which gives model_bw_mhz, model_damping, transistor_bw_mhz and
transistor_damping. The fit has two roots to find in a record that the
static error dominates after about 15 cycles, so its damping is loose.

The runs below are loop bench runs at tt (schematic, ``signoff sim`` of the
loop bench, development runs). Run A had C1 of 10.6 pF in the N = 16 band,
before C1 was resized for damping. Run B is the design of commit f6c513b,
with C1 resized (21.8 pF in band 5, which the search now picks).

=========================  ===========  ===========
Figure                     Run A        Run B
=========================  ===========  ===========
band                       6            5
c1_pf                      10.63        21.76
c1_leak_na                 -6.09        -3.73
trim_residual_pct          0.0014       0.0049
closed_cpu_s               1683         2022
initial_error_ps           103.1        107.2
lock_pp_ps                 0.39         0.45
phase_error_ps             13.93        3.72
spur_dbc                   -35.4        -49.3
power_mw                   0.808        0.787
step_error_pct             14.6         12.0
model_bw_mhz               9.17         9.11
model_damping              1.23         1.35
transistor_bw_mhz          12.3         12.4
transistor_damping         2.52         2.25
=========================  ===========  ===========

In run A the model follows the first cycles within a few picoseconds but
undershoots to -26 ps where the transistors reach -15 ps, and it settles
towards -19 ps against -13.8 ps. The largest difference lies in that
undershoot. The offset of about 5 ps in the final error matches the C1
leakage counted twice: the detector deck integrates pump 1's current over
whole cycles, so its charge per cycle already holds the pumps' leakage
between pulses, and the C1 deck's leakage (6.1 nA in run A, worth 5.8 ps)
holds it again. The bench passes both figures to the model as measured.

9.2 Settling of the closed run
------------------------------

After the fast part of the step the error does not stop at its final value.
In a loop with an integrating path the charge that pump 1 puts on C1 while
the step is corrected must be taken back, so the error passes its final
value and returns at the loop's slow root, wn (zeta - sqrt(zeta^2 - 1)). The
drift at the end of the run is that return. With the resized C1 (damping
1.40, wn 2.11e7 rad/s, section 4) the slow root is 8.9e6 rad/s, a time
constant of 28 reference cycles, against about 17 cycles before. The final
value is the error at which pump 1's charge per cycle, with its offset at
zero error, cancels the leakage into vctrl. The C1 deck gives 3.7 nA of
leakage at tt, worth about 3 ps against pump 1's 4.6 fC per ns of error.
In run B the
error undershoots to -4.98 ps at cycle 22 and returns to -3.55 ps at cycle
59, moving 0.011 ps a cycle at the end, so the last 20 cycles span 0.45 ps
and the run ends settled to well within its figures. The model's return is
larger and slower (-13.6 ps at cycle 24, -8.4 ps at cycle 59), which is where
run B's step_error_pct of 12.0% comes from.

9.3 Half step and preset off
----------------------------

Two closed runs were made once at tt from the deck of run B, outside the
bench (ngspice by hand on the bench's own header and cells). The first
halves the step limit to 1.5 ps and runs the first 30 cycles, since the whole
60 cycles at half the step do not fit in one session. The second presets
vctrl 15 mV above the trimmed level (the ring about 11% slow), so the
integral path must move vctrl back.

The run at half the step did not reproduce the full-step start. Its first
error was 54.8 ps against 107.2 ps, and it then fell to -56.6 ps at cycle 14
and was still returning (-40.3 ps at cycle 30, vctrl 0.18 mV up). The fb
edge that the alignment expects 11 ns into the run arrived 45 ps early, so
the ring runs about 0.4% faster with a 1.5 ps step than with the 3 ps step
at which the preset was trimmed, and the loop had to take out a 0.4%
frequency error, which moves a phase step by far more than the 20% of the
step response row. The frequency that the oscillator and loop decks give at a
3 ps step with gear is therefore not converged to 0.1%, and a half-step check
of the closed run needs its own trim at that step.

With vctrl preset 15 mV high the first compared fb edge came 1478 ps late,
and the loop pulled vctrl down by 8.88 mV over the 60 cycles, about
0.15 mV a cycle, with the error falling steadily to 655 ps (10 ps a cycle at
the end) and never slipping a cycle. The integral path moves vctrl the right
way at about the rate that pump 1 on C1 gives for pulses near 1.2 ns, but 60
cycles hold about 60% of the move, so this run ends far from lock. It takes
at least 40 more cycles to bring vctrl back at that rate, which falls as the error does.

The two runs are summarised below.

==========================  ================  ================
Figure                      Half step         Preset +15 mV
==========================  ================  ================
cycles run                  30                60
first error (ps)            54.8              1478
last error (ps)             -40.3             655
vctrl move (mV)             +0.18             -8.88
==========================  ================  ================

9.4 Run time and the two-run fallback
-------------------------------------

The bench prints its own wall time (bench_wall_s) and the CPU time of the
closed run (closed_cpu_s). On a machine shared with six other benches the
transistor runs took 2642 s of one core in run A (closed run 1683 s) and
3338 s in run B (closed run 2022 s), so at tt the closed run alone now
passes 30 minutes of one core there. The ff corner at 100 C was not run in
this session.

A corner named in ``KITSPAN_LOOP_FALLBACK`` (a list of corner names in the
loop bench's command) takes the two-run fallback instead of the closed run.
The ring, both d2s and the divider are replaced by the stand-ins of
``bench/dev/behavioural.sp``, fitted at that corner: the ring's frequency
against vbn and vbp from two open trim runs of the transistor deck, the gain
from vbp alone from its own oscillator run, and the divider's delay from the
divider bench's measurement. The settling run closes this loop for 60
cycles from the same preset and phase error (run settle), and gives
initial_error_ps, lock_pp_ps, phase_error_ps, vctrl_move_mv and spur_dbc.
A second run on transistors alone starts in lock with fb 30 ps late and runs
ten cycles (run lock10). It gives the worst ring count per fb period
(lock10_count_worst), the share of the error corrected
(lock10_correction_pct), the move of vctrl (lock10_vctrl_move_mv), power_mw,
and step_error_pct against the model over those ten cycles. Each figure's
run is named on the bench's error output.

The fallback was run once at tt with the resized C1 (run F, development run,
schematic). Its figures are listed below.

==========================  ==========  ================================
Figure                      Value       Run
==========================  ==========  ================================
settle_open_residual_pct    0.0030      settle_open, stand-ins
trim_residual_pct           0.0049      trim1, transistors
lock_pp_ps                  3.36        settle, stand-ins
phase_error_ps              9.19        settle, stand-ins
spur_dbc                    -43.6       settle, stand-ins
lock10_count_worst          16          lock10, transistors
lock10_correction_pct       96.3        lock10, transistors
lock10_vctrl_move_mv        -0.036      lock10, transistors
power_mw                    0.792       lock10, transistors
step_error_pct              8.8         lock10 against the model
==========================  ==========  ================================

The stand-ins reproduce the trimmed frequency within 0.002%, and fb late
moved vctrl down, which speeds the ring. The settling run took 618 s of one
core and its open run 69 s, against 2022 s for the closed run of run B on the
same design, but lock10 took 492 s, because the ring's start from its preset
dominates so short a run. The fallback therefore saves about 840 s, or 40%
of the closed run, at tt.

10. Sign-off runs
=================

10.1 Operating point of the oscillator deck at ff
-------------------------------------------------

The vco bench at ff stopped on band 7 at vctrl = vdd/2: the transient's
operating point failed at the replica's tail node (``xbias.rep_tail``), and
a finer step did not help, since the failure is in the operating point and
not in the transient. The same deck converged from a first guess on vbn of
0.55, 0.60 or 0.70 of vdd, but not from the deck's 0.63 (0.3 ns runs of the
committed deck by hand at ff). The oscillator and search decks now take
vbn_guess as a parameter, and a run that fails is tried again from 0.55 and
then 0.70 of vdd. The vco bench at ff then met every row (range_low 0.927
GHz, range_high 12.30 GHz, band_overlap 91.1%, window 0.280 to 0.525 V,
``signoff sim``), and the ring crossings at ff with cap_scale 1.2 converged
from 0.55 of vdd (section 3.8).

10.2 Run time of a whole sign-off run
-------------------------------------

A whole sign-off run on a clean clone of commit 84232f7 was stopped after 36
minutes, because it could not end within the time of this work. Its benches
had then used these amounts of ngspice CPU: the model bench 3785 s at tt and
3408 s at ss (both extremes), the vco bench about 1650 s a run at each
wire_scale, and the loop bench about 3300 s at tt. With every bench running
beside the others and each bench running four to eight ngspice, the machine's
load reached 35, so the loop's closed runs, which need 2000 s of one core,
would have taken about two hours of wall time. The whole run therefore keeps
each bench to one ngspice (two for the model bench), which leaves the
closed runs most of a core, and the estimated total is about 100 minutes of
8 cores, over the 45-minute ceiling. The planted fault of the model bench,
which reruns it at every corner, was taken out of the configuration for that
reason and stands on the open list. The model bench and the vco bench are
the first to make shorter: the model bench measures every band's tuning
curve at both capacitor extremes, although cap_scale now reaches the ring
only through its 0.15 fF wire loads.

10.3 Read-through of the netlists and waveforms
-----------------------------------------------

C1 had been fitted to the ring before its band loads became gate
capacitance (1.82 pF for each fF of a stage's load of 8.70 fF and ideal
segments), and its comment still gave that ring's figures. The model bench at
tt (``make model-params``, cap_scale 1.0) then gave a damping of 1.335 at
N = 16, under the 1.35 that the loop is set for. The present segments are
0.88 of the earlier ones in every band, so the proportion still holds, and
every part of C1 was raised by 5%, which moves the damping with the square
root of C1 to about 1.37 and leaves the proportional gain and the bandwidth
alone. The figures of the README and the datasheet that depend on C1 (the
model rows, C1, the loop bench at tt) were measured before this change.

At ss and -20 C with vctrl at the control window's lower edge (0.23 V, the
oscillator deck by hand, bands 0 and 7, schematic), the ring's tail node
swings between 0.155 and 0.236 V with vbn at 0.535 V, lower than the 0.21 V
of the ring with 60-fin input pairs, because the smaller pair needs more gate
drive. The tails leave saturation over part of each cycle there, so the
ring's supply and common-mode rejection are lowest at that edge. The outputs
swing from 0.225 V to within 19 mV of vdd and clk_out reaches both rails.
The buffer and jitter benches must cover that edge.

The lock transient at tt (``doc/plots/lock.png``, run B of section 9.1)
starts at 107 ps, settles by cycle 12 and spans 0.45 ps over its last 20
cycles around -3.7 ps, as the bench printed (lock_pp_ps 0.45, phase_error_ps
3.72). The tuning plot's band 0 at the window's upper edge (0.49 V) and band 7
at its lower edge (0.255 V) are the vco bench's range_low (0.409 GHz) and
range_high (10.22 GHz) at tt.

11. Run time of the benches
===========================

CI ran the design of section 10 on a clean clone and passed in
5815 s on 8 cores. The benches were shortened as follows, each against its
own figures before the change.

The shortened benches ran whole in ``.ci/run`` on a clean clone of commit
f3dcca8, which took 4387 s on 8 cores and ended SIGNOFF OPEN. The spec check took 3465 s of it
and the faults 860 s. With a load average of 10 to 19 on 8 cores in the
first half, the loop bench's fallback took 2346 s (tt), 2551 s (ss) and 2715 s
(ff) of wall time, the vco bench 1094 to 2090 s a job and the model bench
768 to 1045 s a corner.

11.1 Oscillator benches
-----------------------

Each clocked run of the oscillator and search decks now sets its step limit
and stop time before it starts, from an estimate of the ring's frequency. The
estimate comes from the points that the same bench has already measured on
the same deck, in this order: the same level in the nearest bands on either
side (geometric interpolation), the band's own two nearest levels
(log-linear), the nearest band at the same level stepped by 1.18 a band, and
for the first run 2.0 GHz times 1.18 a band at vdd/2. Each estimate carries a
spread, from 5% for a repeated point to a factor of 2 for the first guess. The
step is the deck's own limit (3 ps for the oscillator deck, 2 ps for the
search deck) while that gives 50 time points a cycle of the estimated ring,
and a sixtieth of the estimated period otherwise. The run ends 1 ns of
settling plus three periods of the slowest ring that the spread allows. A ring
slower than about 0.6 GHz gives its first rising edge at clk_out 0.62 to 0.68
of a period after the start, which is after the settling time, so its run ends
2.75 periods from the start. The vco bench runs bands 0 and 7 first at every
level and the search bench runs band 7 and then band 0, so that the bands
between them are interpolated.

A finished run is checked as follows, and runs again when a check fails:

* A run with fewer than 50 time points a cycle, or with a step below the
  deck's limit that lies more than 5% from a sixtieth of the period it showed,
  runs again at a sixtieth of that period.
* A ring with one or two edges after the settling time runs again long enough
  for its third edge, placed from the period of its first run.
* A ring whose last measured period differs from its first by more than 0.2%
  runs again with 1.5 ns more settling, at most twice, and the bench fails
  after that.

Both benches print bench_cpu_s, the CPU of every ngspice run that the bench
started, stalled and repeated runs included. The CPU of one job before and
after the change is listed below (``signoff sim`` with KITSPAN_VCO_JOBS=1 and
KITSPAN_SEARCH_JOBS=1, schematic). The earlier figures sum the runs that the
bench logged, which leaves out stalled runs. CPU times of the same run vary by
about 15% with the load of the machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Before (s)
     - After (s)
   * - vco
     - tt, wire_scale 1
     - 1324
     - 786
   * - vco
     - tt, wire_scale 2
     - 1337
     - 663
   * - vco
     - ss, wire_scale 1
     - 1450
     - 951
   * - vco
     - ss, wire_scale 2
     - 1757
     - 900
   * - vco
     - ff, wire_scale 1
     - 1665
     - 1187
   * - vco
     - ff, wire_scale 2
     - 1637
     - 1147
   * - search
     - tt, -20 C
     - 425
     - 204
   * - search
     - tt, 100 C
     - 404
     - 177
   * - search
     - ff, -20 C
     - 400
     - 235
   * - search
     - ff, 100 C
     - 381
     - 166

The earlier vco runs at tt and ss and the earlier search runs at ff are those
behind the README's results, and
the earlier search runs at tt were made with the committed bench for this
comparison. Two runs of the search bench at ff stalled at 2 ps and at 1.33 ps
(band 4 at -20 C, band 2 at 100 C) and finished from the other guess on vbn,
which the search runs behind section 3.3 had not needed. Their CPU is in the
figures above.

The figures of the rows moved as listed below (same runs). Every other figure
that the benches print stayed within its tolerance (frequencies 0.3%, counts
0.2, percentages 0.5 points, gains 2%).

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Before
     - After
   * - range_low (GHz)
     - tt
     - 0.4094
     - 0.4094
   * - range_high (GHz)
     - tt
     - 10.220
     - 10.226
   * - band_overlap (%)
     - tt
     - 96.73
     - 96.78
   * - range_low, range_high, band_overlap at wire_scale 2
     - tt
     - 0.4071, 8.976, 97.46
     - 0.4071, 8.979, 97.46
   * - range_low, range_high, band_overlap
     - ss
     - 0.304, 8.42, 97.8
     - 0.148, 8.43, 99.0
   * - range_low, range_high, band_overlap at wire_scale 2
     - ss
     - 0.301, 7.20, 98.1
     - 0.147, 7.20, 99.1
   * - search_count_worst, -20 / 100 C
     - tt
     - 59.548 / 59.794
     - 59.563 / 59.812
   * - search_count_worst, -20 / 100 C
     - ff
     - 69.564 / 68.775
     - 69.597 / 68.799

At ss the control window's upper edge moved from 0.432 V to 0.465 V, the
pumps' own edge, and with it range_low, band_overlap and every band's
down_pct (about 89% instead of 77%) and gain. Band 0 at 0.465 V runs at
0.148 GHz there (6.77 ns a period) with full swing: outp swings from 0.460 V
to vdd and clk_out reaches both rails (the run's waveform, read from 1 ns to
18.4 ns). The earlier bench, whose longest run was 9 ns, saw fewer than three
edges and took the ring as stopped, the effect that section 3.4 describes at
0.382 V, so its window edge was set by the run length and not by the ring.
The figures at vdd/2 and the window's lower edge at ss, and every figure at ff
(control window 0.280 to 0.525 V as before), stayed within their tolerances. Band 2 at 0.23 V stalled at 3 ps and 2 ps at ss and finished
from the other guess on vbn, as in section 10.1.

The largest moves at tt are the fast bands at vdd/2 (up to 0.12% faster, in
both benches), the least swing (0.24 points lower, read over fewer cycles) and
band 6's up_pct (0.21 points lower). The count nearest a limit, 69.60 for
N = 15 at ff and -20 C, is 0.03 above the earlier one and 0.40 under the
window's upper edge.

Frequencies read in these decks depend on the step. Band 7 at vctrl = 0.255 V
at tt ran at 10.222 GHz with a 1.66 ps step (60 points a cycle), 10.267 GHz
with 1.22 ps and 10.308 GHz with 0.6 ps (the oscillator deck by hand, 1 ns
settling). Extended to a zero step that is about 10.32 GHz, so a figure taken
at 60 points a cycle reads about 1% low at 10 GHz, and less for slower rings. A first version that shortened the step by
the estimate's spread (about 80 points a cycle) moved range_high by 0.46% and
band 7's up_pct by 0.6 points at tt, beyond their tolerances. The step rule of
the earlier bench was therefore kept and made exact, and the search deck keeps
its 2 ps limit, since 3 ps would give its fastest bands 40 to 60 points a
cycle. Band 4 at ff and -20 C, which sets the count nearest a limit, runs with
123 points a cycle. If its error falls with the square of the step from the
1% at 60 points a cycle, it reads about 0.2% low, and the count would be about
69.75 (an estimate, not a run).

The step limit itself cannot grow. Runs of the oscillator deck at tt with
limits of 4, 5, 6, 10 and 40 ps stalled at ``xbias.rep_tail`` (timestep too
small) between 0.07 and 1.03 ns, and the search deck with 7.6 ps at
``xpump.pbias`` at 0.21 ns, as in section 1.5. Slow rings
therefore take most of the CPU: band 0 at the window's upper edge (0.41 GHz at
tt, 0.30 GHz at ss) needs 2000 to 4000 time points of 3 ps for three edges.
The operating point of each run takes about 5 s (640 Newton iterations of
gmin stepping, with singular-matrix warnings at the internal nodes of the
band capacitors), which is about 160 s of a vco job.

Rings near the window's upper edge settle slowly. Band 7 at 0.49 V at tt ran
periods from 684 ps to 697 ps over 6 ns, so the earlier bench, which measured
from 1.5 ns, read it 0.5% fast (1.442 GHz against 1.435 GHz after 4 ns of
settling). The drift check now runs such points again, which costs two to
five more runs a vco job at tt. At vdd/2 band 7 reads about 0.1% faster after 1 ns
of settling than after 1.5 ns.

The vco bench therefore stays above the 500 s a job that was set for it, at
663 to 786 s at tt, 900 to 951 s at ss and 1147 to 1187 s at ff, where a job
repeated four to eight stalled runs and found the window's upper edge by
bisection on band 7. The search bench is at 166 to 235 s.
Three further cuts were left out. A larger step stalls, as above. Fewer than
three edges for the slow rings would loosen the check that a ring runs. A
staircase of vctrl levels in one transient would save only the operating point
of each level (about 5 s), since every level needs its own settling.

The KLU solver, which the loop deck takes (section 11.4), was tried once on
the oscillator deck (vco bench at tt, wire_scale 1). Its first runs stalled
(timestep too small) and the bench stopped, so the oscillator and search
decks keep the default solver.

11.2 Detector and divider benches

---------------------------------

Both benches keep their circuits, loads, integration methods and step
limits. The detector still drives both pumps and the bias generator from
the kit inverters through 200 Ohm, with trap and a 2 ps step limit, and the
divider is still clocked by the ring and the tap buffer of the whole analog
top, with gear. What changed is how many reference and ring cycles each run
carries and how long each run lasts.

The detector deck's fb source can now be three pulse sources in series,
each giving a set number of pulses, so that one transient slips fb by
different amounts in different ranges. The fb late and fb early runs step
20 ps a cycle up to 360 ps, past the widest window of any corner (290 ps at
ss and 100 C), and then take 440 and 520 ps, so a verdict on a pulse over
400 ps is still judged. They run 88 ns instead of 108 ns. Every cycle that
the reset pulse, the window or a verdict under 360 ps is read from carries
the same pulse as before and follows the same cycle. The run without
feedback lasts five reference cycles instead of eight. The charge run keeps
the committed single source, 4 ps steps and 30 cycles (section 11.2's list
of failures gives why).

The divider's runaway run is planned from a 1.5 ns run at a 2 ps step that
estimates the ring's period. The count run then takes a step of a 72nd of
that period and lasts 1 ns plus 5.5 fb periods, which holds five fb edges
after the start-up from any phase of the divider. Before, it ran 19 ns at a
1 ps step. The start-up before counting went from 3 ns to 1 ns, because in
the committed runaway run at tt and -20 C the ring was within 0.1% of its
final frequency after 0.75 ns, the first fb edge came at 0.63 ns after 9
ring periods, and every later fb period counted 16. The count run starts
from the preset vctrl that the short run took (section 5.6). The delay run
lasts 1 ns plus 1.6 fb periods at the band's measured frequency instead of
13 ns. The divider leaves its operating point with a count of 9, so its
second fb edge comes about 1.56 fb periods after the start. A run with fewer
than two fb edges after the start-up is repeated to 2.2 fb periods. The
model and loop benches call the delay without the band's frequency and get
a run planned for a band a fifth under 4 GHz (9 ns). The band probes run
3 ns and measure from 1 ns instead of 4.5 ns from 1.5 ns. The start-up pull
runs are unchanged.

The figures below come from ``signoff sim`` of the committed benches
(commit c4a128b, "before") and of the shortened ones ("after"), on the
schematic. Every figure stays within its tolerance (times and charges 2%,
frequencies 0.3%). runaway_steps_per_cycle is the run's own count of time
points a ring period, which the planned step sets near 72 and which must
stay at 50 or more. The divider's runs after the change at tt were made
before the count run took the short run's preset, and at -20 C also before
the stop times were rounded to a whole picosecond. Neither acts on a figure
at those corners.

The detector bench gave these figures at tt.

=========================  ============  ===========  ============  ===========
Figure                     -20 C before  -20 C after  100 C before  100 C after
=========================  ============  ===========  ============  ===========
reset_pulse_ps             59.6401       59.6401      68.8172       68.8172
window_ps                  190           190          230           230
window_early_ps            190           190          230           230
narrow_wrong               0             0            0             0
gate_swing_pct             100.497       100.497      100.188       100.188
charge_gain_c1_fc_per_ps   -0.00425602   -0.00425602  -0.00503835   -0.00503835
charge_gain_vbp_fc_per_ps  -0.0990707    -0.0990707   -0.115613     -0.115613
charge_zero_c1_fc          -0.0098023    -0.0098023   0.00279771    0.00279708
charge_zero_vbp_fc         -0.14424      -0.14424     0.151295      0.151295
charge_null_c1_ps          -2.30316      -2.30316     0.555282      0.555158
=========================  ============  ===========  ============  ===========

The divider bench gave these figures at tt.

=======================  ============  ===========  ============  ===========
Figure                   -20 C before  -20 C after  100 C before  100 C after
=======================  ============  ===========  ============  ===========
startup_level_v          0.350004      0.350004     0.349999      0.349999
startup_settle_ns        82.4225       82.4225      71.4933       71.4933
startup_from_low_ns      82.4103       82.4103      71.4933       71.4933
startup_from_high_ns     82.4225       82.4225      71.4543       71.4543
delay_band               5             5            4             4
divider_delay_ps         14.6831       14.6571      15.8132       15.7979
runaway_ratio            16            16           16            16
runaway_ghz              14.0104       14.0146      12.6446       12.6411
runaway_vctrl_v          0.0999957     0.099997     0.103002      0.103
runaway_steps_per_cycle  71.5797       71.0794      79.3037       71.4762
=======================  ============  ===========  ============  ===========

After the change, the detector gave these figures at its shortest pulse
(ff, -20 C) and its longest (ss, 100 C). Section 4.1 holds the same corners
before.

=========================  ===========  ===========
Figure                     ff, -20 C    ss, 100 C
=========================  ===========  ===========
reset_pulse_ps             43.2868      96.5193
window_ps                  170          290
window_early_ps            170          290
narrow_wrong               0            0
gate_swing_pct             99.507       100.592
charge_gain_c1_fc_per_ps   -0.00655586  -0.00336069
charge_gain_vbp_fc_per_ps  -0.152076    -0.0772628
charge_zero_c1_fc          -0.015814    0.00455541
charge_zero_vbp_fc         -0.3073      0.173294
charge_null_c1_ps          -2.4122      1.3555
=========================  ===========  ===========

The divider gave these at its slowest start-up (ss, -20 C) and its slowest
top band (ss, 100 C). Section 5.2 holds the top band before, and section 5.4
the start-up before C1 was raised.

=======================  =========  =========
Figure                   ss, -20 C  ss, 100 C
=======================  =========  =========
startup_level_v          0.332512   0.332501
startup_settle_ns        195.841    137.775
startup_from_low_ns      195.42     137.775
startup_from_high_ns     195.841    137.748
delay_band               7          5
divider_delay_ps         20.2412    21.5678
runaway_ratio            16         16
runaway_ghz              11.1004    10.1081
runaway_vctrl_v          0.099998   0.0999987
runaway_steps_per_cycle  71.7302    72.0635
=======================  =========  =========

The CPU time below is the sum over every ngspice run of a job, stalled runs
included, and the wall time is the job's own. The committed benches print
no such figures, so their CPU is the user and system time of ``signoff
sim`` (at tt and -20 C of the detector, the sum of its ngspice runs) and
their wall time the command's. The machine was shared with other benches
throughout, which moves these times by about a third. The same charge run
of the detector at tt and -20 C took 236 s of CPU in one run and 174 s and
212 s in two others. Counted in time points, which the load does not move,
a detector job went from 370 ns to 318 ns of transient at the 2 ps limit
(14% less), and the divider's runaway, delay and probe runs at tt and -20 C
from about 32,000 to about 16,500 time points.

The times of each job are given below in seconds.

========  =========  ==========  ===========  =========  ==========
Bench     Corner     CPU before  Wall before  CPU after  Wall after
========  =========  ==========  ===========  =========  ==========
detector  tt, -20 C  738         452          554        304
detector  tt, 100 C  477         290          445        243
detector  ff, -20 C  not run     not run      588        324
detector  ss, 100 C  not run     not run      530        301
divider   tt, -20 C  983         574          486        277
divider   tt, 100 C  806         460          668        379
divider   ss, -20 C  not run     not run      436        245
divider   ss, 100 C  not run     not run      421        239
========  =========  ==========  ===========  =========  ==========

At tt and 100 C the divider's short run, count run and band 2 probe each
stalled at their preset vctrl, at both step limits, and ran 3 mV above it,
as the committed count run did. Those stalled attempts took 133 s of the
run's 668 s of CPU. The count run now starts from the preset that its short
run took, which saves two of them. That change came after the runs at tt and
was not run at tt and 100 C. The runs at ss include it.

Neither bench meets its CPU target of 200 s (detector) and 250 s (divider)
a job. The detector's runs take the 2 ps step limit at every time point, and
its charge run alone is about a third of the bench. The divider's count run
needs its 72 time points a ring period, and its delay run and band probes
their 2 ps steps at vdd/2.

The following were tried and dropped.

* The detector's charge run with a larger step limit, by hand at tt and
  -20 C: trap at 10 ps and 20 ps and gear at 10 ps stalled at node ref
  (timestep too small) within 9.1 ns, and trap at 5 ps stalled at 69 ns.
  Gear at 4 ps and 3 ps ran in 127 s and 149 s of CPU against 236 s, but
  moved pump 1's gain by -6.8% and -1.9%, pump 2's gain by -7.0% and -1.2%,
  and pump 1's charge at zero error by -12% and -7%. The fb late run with
  trap at 5 ps ran in 93 s against 214 s and moved the reset pulse by 1.6%.
* KLU as the linear solver ran 8% faster on a 20 ns charge run, but its
  record differed from the default solver's at the same time points by up
  to 0.69 V on the switch gates, so an edge moved.
* 60 time points a ring period in the runaway run moved runaway_ghz from
  14.0104 to 13.9787 GHz (-0.23%) at tt and -20 C, because gear slows the
  ring as its step grows. 72 points gave 14.0146 GHz.
* The charge run was sampled every 10 ps beyond 16 ps of zero error and
  every 4 ps within, from three sources in series, which gave 16 points from
  -40 to 56 ps in 18 cycles and ran in 97 s at tt and 100 C with the same
  gains, null and gate swing to four digits. The charge was linear there
  within 0.5% of the 4 ps samples. At ss and 100 C it stalled (timestep too
  small, trouble at the vctrl holding source) at the 2 ps step limit and
  again at 1.33 ps, at 1 ns when it started 70 ps early and at 17 ns when it
  started 60 ps early. The single-source charge run ran at ss and 100 C
  without a stall after the change, so the charge run keeps it.
* The first planned count run stopped at a time printed to twelve digits,
  its record ended a fraction of a femtosecond short of the planned stop,
  and the mean of vctrl failed at ss and 100 C. Stop times are now whole
  picoseconds and the mean runs to the end of the record.

The model and loop benches call measure_charge, slipping_run for fb late,
startup_pull and divider_delay with unchanged signatures. Their fb late runs
and delay runs are shorter in the same way, and a second form,
divider_delay(session, band, ring_hz), plans the delay run from the band's
measured frequency at vdd/2.

11.3 Model bench
----------------

The model bench measures the first capacitor extreme of its list whole (the
corner's own extreme at ss and ff, 0.8 at tt). At the second extreme it runs
again every deck whose figures cap_scale moves beyond their tolerance, and
takes the rest from the first extreme. The parts of the second extreme are
listed below.

=========================================  ====================================================
Figures at the second extreme              Source
=========================================  ====================================================
C1 and its leakage, vbp node, replica      own runs, as at the first extreme
loop, charge per cycle, reset pulse and
window, divider delay, start-up pull
Every band's frequency at vdd/2            own runs, eight transients
Points at vdd/2 +/- 50 mV, gain from vbp   the first extreme's, scaled by the ratio of the
                                           band's two frequencies at vdd/2
Pumps' DC currents against vctrl           the first extreme's sweep, which holds no capacitor
=========================================  ====================================================

cap_scale reaches the ring only through its 0.15 fF wire loads, which load
every stage alike at every vctrl, so a band's curve keeps its shape and
moves by one factor. In the model bench run at tt before the change, with
both extremes measured whole, band 7 ran 5.8% slower at cap_scale 1.2 than
at 0.8 and band 0 0.23% slower. The 0.8 curves scaled by the ratio of the
points at vdd/2 gave every point of the 1.2 curves within 0.24% of its own
run, the gain from vctrl within 0.24% and the gain from vbp within 0.71%
(band 7 in each case). The decks that still run at both extremes moved
beyond tolerance between them in the same run: the reset pulse by +15%, the
divider delay by +15%, the charge slope into C1 by -3.4%, the vbp pole by
-30%, the replica loop by -31% and the start-up settling by +50%.

A free ngspice slot goes first to the points at vdd/2, because the divider
delay waits on the band that they pick, then to the long single runs
(charge per cycle, the slipping run and the divider delay), then to the
other tuning points and last to the short runs. The divider delay's run is
planned from the band's own frequency at vdd/2. The bench also takes the
oscillator and divider benches' run plans (step and length from an estimate
of the ring period) and the detector bench's shorter slipping run.

The CPU of the bench's ngspice runs at tt, before and after, is listed
below (``signoff sim`` of the model bench on the schematic,
KITSPAN_MODEL_JOBS=2, bench_cpu_s and bench_wall_s as printed, the groups
summed from the CPU that each run logs).

=======================================  =================  =================
Runs                                     Before (s, runs)   After (s, runs)
=======================================  =================  =================
tuning at vdd/2                          648, 16            309, 16
tuning at vdd/2 +/- 50 mV                1504, 36           366, 16
gain from vbp                            602, 16            154, 8
charge per cycle                         475, 2             376, 2
slipping run (reset pulse, window)       402, 2             271, 2
divider delay                            380, 2             203, 2
pumps, C1, bias and start-up pull        88, 14             54, 13
bench_cpu_s                              4301               1774
bench_wall_s                             2219               910
=======================================  =================  =================

A first run after the change, on the earlier oscillator runs, was stopped
once the oscillator and divider benches' run plans were committed, and the
figures here come from a run that takes them. The before run repeated band 6 at vdd/2 - 50 mV after the transient stalled
(timestep too small) at both extremes, first at a 2 ps step and then from
another first guess on vbn, which is why it holds 36 outer points. The CPU
target of 1000 s a corner is not met. Of the 1774 s, 850 s are the
detector's and the divider's single runs at both extremes, which cap_scale
moves too far to share, and 829 s are 40 oscillator transients, the fewest
that three points a band at one extreme, the gain from vbp and the band
pick at the other need while each point is its own transient.

The loop figures at tt before and after are listed below (both runs
``signoff sim`` on the schematic, loop model). The worst case names the
same ratio and extreme in both.

==========================  ====================  ====================
Figure                      Before                After
==========================  ====================  ====================
ref_over_bw (worst)         26.636 (10, 1.2)      26.604 (10, 1.2)
ref_over_bw_least           23.293 (13, 0.8)      23.289 (13, 0.8)
peaking_db                  0.9727 (16, 0.8)      0.9654 (16, 0.8)
lock_time_us                2.108 (11, 1.2)       2.120 (11, 1.2)
lock_failures               0                     0
analog_area_um2             5126.6                5126.6
==========================  ====================  ====================

Of the block figures, C1, the leakage, the vbp node, the replica loop, the
charge slopes, the reset pulse, the window and the start-up pull are
unchanged to 0.001%. Band frequencies at vdd/2 moved by at most 0.13%, the
gain from vctrl by at most 0.24%, the gain from vbp by at most 0.60% and the
divider delay by 1.0%. In the parameter files two points moved by more than
the 0.3% tolerance of a frequency, both at vdd/2 + 50 mV and cap_scale 1.2:
band 7's by 0.47% and band 6's by 0.30%. The oscillator runs' new step plan
moved the same points by 0.20% and 0.19% at 0.8, where both runs measure
them, and the scaling adds 0.24% and 0.12%. The gains from vctrl of both
bands are within 0.24%.

The planted fault (C1's fixed part unconnected) reruns this bench at every
corner, and now stands in the configuration with the peaking row. Each
corner was run once on a patched copy of the design (``signoff sim`` of the
model bench, KITSPAN_MODEL_JOBS=1), with the results below.

======  ==================  ======================  ===============  ============
Corner  peaking_db (worst)  ref_over_bw (worst)     lock_time_us     bench_cpu_s
======  ==================  ======================  ===============  ============
tt      2.03 (16, 1.2)      19.05 (16, 0.8)         1.96             1516
ss      4.33 (15, 0.8)      2.84 (16, 0.8)          10, cal_fail     1552
ff      1.85 (16, 0.8)      27.28 (10, 1.2)         2.00             2046
======  ==================  ======================  ===============  ============

The clean design passed at tt (the run after the change above) and at ss
(ref_over_bw 22.01 at N = 15 and cap_scale 0.8, peaking 0.988 dB at N = 16
and 0.8, lock time 2.156 us, bench_cpu_s 1774, KITSPAN_MODEL_JOBS=1, with
the leakage change below). The clean design at ff was not run after the
change. Band 7 keeps no C1 with the fault (0.022 pF at ss), so at ss, where N = 15
and 16 pick band 7, the sequencer ends in cal_fail and the bandwidth and
lock time rows fail as well.

The C1 deck also holds a ninth copy of the vctrl node with the pump as the
detector bench holds it (top band, pumps enabled, both switches off, no
start-up pull). The detector bench integrates pump 1's current over whole
cycles, so its charge per cycle already holds that copy's leakage, and the
model now takes each band's leakage less it. A switched-off segment draws
no DC current through its ideal capacitor, so what remains is the start-up
pull's leakage. At tt every band drew -4.93 nA, the copy -2.11 nA, and the
model takes -2.82 nA (the C1 deck by hand on the bench's header at
cap_scale 0.8, and the faulted tt run above, whose patch does not touch the
DC path). The bench prints the part left out as c1_leak_counted_na.

11.4 Loop bench
---------------

The loop bench's decks now run with ngspice's KLU solver (``.options klu``
in ``bench/loop.sp``) in place of the default Sparse solver. Neither the
integration method nor a tolerance changed. The bench also runs its first
trim as soon as the band search ends, without waiting for the control
window, and prints bench_cpu_s, the CPU of every ngspice run that it made,
stalled attempts included. The first trim is kept when its vctrl lies inside
the window and is run again at the window's edge when it does not, so the
trims are the runs that waiting for the window gave. At tt the window ends
before the band search, so this saves nothing there. At ss it ended 6.4
minutes after the band search in run S below, and the first trim waited for
it.

The runs below were made for this section, all on the design of commit
c4a128b (schematic, ``signoff sim`` of the loop bench unless said
otherwise).

* Run S, ss, the two-run fallback with the bench of commit c4a128b. Its
  first trim ran with Sparse. The deck was changed to KLU while the run was
  under way, and its trim_fit, settle_open, settle and lock10 runs read the
  changed deck, so they ran with KLU.
* Run T, tt, the closed run with the bench of this section (KLU).
* Run T0, the closed deck of run T run again by hand with Sparse, with the
  same preset, alignment and step, beside run T on the same loaded machine.

The closed run is compared below. Both solvers took the same 85539 time
points. The per-cycle phase error differs by at most 0.0004 ps, and the
largest difference of any saved node voltage over the whole run is 82 uV, at
the divider's clock edges. Run T0's figures were computed from its waveforms
with the bench's definitions (its spur, reset pulse and step error were not
recomputed, since clk_out, up and dn differ by at most 21 uV).

======================  ==============  ==============
Figure                  Run T0, Sparse  Run T, KLU
======================  ==============  ==============
closed run CPU (s)      2261            2103
initial_error_ps        107.222         107.221
lock_pp_ps              0.22256         0.22263
phase_error_ps          4.3792          4.3791
vctrl_move_mv           -0.07623        -0.07622
power_mw                0.79173         0.79173
======================  ==============  ==============

KLU therefore takes 7% less CPU on the closed run. On the first 5 ns of the
closed deck of run B (section 9.1), operating point included, it took 51 s
against 87 s with the same time points, so most of its gain lies in the
operating point, and the share saved is larger on the short runs (trims and
lock10), which were not compared on their own.

The figures of run T are listed below beside run B of section 9.1, which ran
with Sparse on the design before C1 was raised by 5% (section 10.3). The
figures that do not depend on C1 agree to at least four digits. The rows
that C1 moves (lock_pp_ps, phase_error_ps, spur_dbc and the model's damping)
changed with the design, not with the bench, as the comparison with run T0
shows. The trim's residual error moves by 0.00014%, which the larger
leakage of the new C1 can account for, since it lowers vctrl by about 1 uV
more over the open run. Every loop row is met at tt.

===========================  ===========  ===========
Figure                       Run B        Run T
===========================  ===========  ===========
band                         5            5
band_mid_ghz                 4.247        4.247
kvco_ghz_per_v               30.071       30.071
window_low_v, window_high_v  0.255, 0.49  0.255, 0.49
kvbp_ghz_per_v               9.0407       9.0408
c1_pf                        21.761       22.848
c1_leak_na                   -3.731       -4.930
vbp_ohm                      950.85       950.85
vbp_pole_mhz                 1059.2       1059.2
replica_bw_mhz               421.7        421.7
charge_gain_c1_fc_per_ps     -0.004557    -0.004557
charge_gain_vbp_fc_per_ps    -0.10579     -0.10579
divider_delay_ps             15.215       15.215
trim_runs                    2            2
trim_vctrl_v                 0.357939     0.357939
trim_residual_pct            0.00492      0.00506
closed_cpu_s                 2022         2103
initial_error_ps             107.22       107.22
lock_pp_ps                   0.453        0.223
phase_error_ps               3.720        4.379
vctrl_move_mv                -0.070       -0.076
spur_dbc                     -49.28       -47.69
power_mw                     0.7875       0.7917
reset_pulse_ps               70.04        70.55
model_vctrl_v                0.35803      0.35803
step_error_pct               11.97        11.95
model_bw_mhz                 9.108        8.956
model_damping                1.355        1.421
transistor_bw_mhz            12.45        12.19
transistor_damping           2.25         2.56
bench_cpu_s                  not printed  3258
bench_wall_s                 3833         2627
===========================  ===========  ===========

Run T's CPU went as follows, on a machine running about eight ngspice at
once. The control window took 255 s, the band search 137 s, the model's
figures 441 s, the two trims 162 s and 160 s, and the closed run 2103 s. Its
wall time was the band search (158 s), the trims (320 s) and the closed run
(2145 s), because the window and the model's runs went beside them. The
closed run therefore stays over the 30 minutes of one core that a corner's
closed run may take in CI, and over the 1200 s aimed at. Earlier closed runs
at tt took 1203 s (section 1.6, an earlier design, lightly loaded) to 2022 s
(run B) with Sparse, so even 7% less leaves tt without margin under 1800 s
on a loaded machine.

A step limit of 4 ps, which would still give 59 points a ring cycle, was
tried once on the first 30 ns of run T's closed deck. It stalled at 9.57 ns
with "timestep too small" at the reference input, where the bench would run
it again at 2.7 ps, so the 3 ps limit stays. A shorter first trim, or a trim
from fewer cycles, would save at most one trim (about 160 s) at tt and was
not tried, because it changes the trimmed vctrl and with it the figures that
the closed run gives.

The figures of run S at ss are listed below. The settling run's figures come
from the behavioural ring, buffers and divider fitted at ss, the lock10
figures from transistors. Every loop row is met. power was not judged by
signoff in run S, because 0.506 mW is a fortieth of the 20 mW limit and
signoff took it for a figure in the wrong unit. The supply current of lock10
over its last five cycles is 761 uA, which gives 0.506 mW at 0.665 V, and the
loop bench's entry in the configuration now lists power_mw as printed.

==============================  ============  ============================
Figure                          Run S         Run
==============================  ============  ============================
band                            7             band search, transistors
band_mid_ghz                    3.957         oscillator deck
kvco_ghz_per_v                  36.31         oscillator deck
window_low_v                    0.23          control window
window_high_v                   0.4319        control window
kvbp_ghz_per_v                  10.63         oscillator deck
c1_pf                           19.97         C1 deck
c1_leak_na                      -4.458        C1 deck
vbp_ohm                         1277          bias deck
vbp_pole_mhz                    668.3         bias deck
replica_bw_mhz                  266.1         bias deck
charge_gain_c1_fc_per_ps        -0.0026445    detector deck
charge_gain_vbp_fc_per_ps       -0.062125     detector deck
divider_delay_ps                20.18         divider deck
trim_runs                       1             trim0, transistors
trim_vctrl_v                    0.33131       trim0, transistors
trim_residual_pct               0.0164        trim0, transistors
fit_kvbn_ghz_per_v              44.86         trim0 and trim_fit
fit_gvbp                        -1.166        trim0 and trim_fit
settle_open_residual_pct        0.0010        settle_open, stand-ins
initial_error_ps                108.40        settle, stand-ins
lock_pp_ps                      3.98          settle, stand-ins
phase_error_ps                  12.61         settle, stand-ins
vctrl_move_mv                   -0.048        settle, stand-ins
spur_dbc                        -41.31        settle, stand-ins
settle_step_error_pct           3.27          settle against the model
settle_bw_mhz                   8.84          settle
settle_damping                  1.62          settle
lock10_count_worst              16            lock10, transistors
lock10_correction_pct           102.8         lock10, transistors
lock10_vctrl_move_mv            -0.030        lock10, transistors
power_mw                        0.506         lock10, transistors
reset_pulse_ps                  88.18         lock10, transistors
step_error_pct                  11.02         lock10 against the model
bench_wall_s                    2138
==============================  ============  ============================

The waveforms of run S were read. In lock10 up and dn peak at 0.671 and 0.672 V
over the last five cycles, clk_out swings from -8 mV to 0.674 V, and vctrl
moves from 0.33131 to 0.33127 V. In the settling run vctrl ends at 0.33126 V.
The settling run's error falls from 108.4 ps to 5.8 ps by cycle 9, undershoots
to about -15 ps by cycle 30 and returns slowly, ending near -12.5 ps against
the model's -11.0 ps. Over its last 20 cycles it scatters by about 1.5 ps from
one cycle to the next, and its last cycle jumps from -12.9 to -10.1 ps, which
sets most of lock_pp_ps. The stand-in divider takes the ring's output through
an XSPICE adc_bridge, which sees a crossing only at an accepted time point, so
each fb edge can carry up to one 3 ps step of delay that the transistor loop
does not have. The lock table of the ff fallback shows this as values repeated
to the last digit. lock_pp_ps of the fallback can therefore hold up to one step
that is not the loop's, and it still meets the 20 ps limit.

Run S's CPU went as follows. The control window took 814 s (seven of its points
were run twice), the band search 169 s, the model's figures 542 s, trim0 240 s
with Sparse, trim_fit 229 s, settle_open 69 s, settle 682 s and lock10 521 s,
all four with KLU, which is 3264 s in all. Its 2138 s of wall time were the
window (9.7 minutes), trim0, a wait of 5.2 minutes for the model's figures,
trim_fit and the two runs side by side. Starting the first trim after the band
search does not shorten the fallback, because its runs wait for the model's
figures, which follow the window. An order in which lock10 went beside the
model's runs was written and withdrawn before it was run, because the settling
run's session is made by changing the process environment while the other
thread may be starting ngspice.

The ss fallback was run once more with the bench of this section (run S2,
every run with KLU, first trim started after the band search). Its figures
are listed below beside run S. The lock10 figures agree to four digits. The
first trim's residual moved from 0.0164345% to 0.0164332%, and with it the
fit, by about one part in 10^8. The settling run's open run then gave a
residual of 0.0296% against 0.0010%, and its figures moved by up to 5%,
because the stand-in divider's edges sit on 3 ps time points (above), so a
small change of the fit can move an fb edge by a whole step. The settling
run's figures are therefore repeatable only to a few percent (lock_pp_ps
moved by 5% and settle_step_error_pct by 1.3 points), more than the
tolerances of a before-and-after comparison. Every loop row is met in both
runs.

==========================  ==========  ==========
Figure                      Run S       Run S2
==========================  ==========  ==========
trim0 CPU (s)               240.4       204.8
trim_residual_pct           0.0164345   0.0164332
settle_open_residual_pct    0.0010      0.0296
initial_error_ps            108.40      108.24
lock_pp_ps                  3.98        4.18
phase_error_ps              12.61       12.68
vctrl_move_mv               -0.0482     -0.0482
spur_dbc                    -41.31      -41.25
settle_step_error_pct       3.27        4.58
settle_model_bw_mhz         8.89        9.42
settle_model_damping        1.70        1.48
settle_bw_mhz               8.84        8.93
settle_damping              1.62        1.64
settle CPU (s)              681.7       597.3
lock10_count_worst          16          16
lock10_correction_pct       102.84      102.84
lock10_vctrl_move_mv        -0.0296     -0.0296
power_mw                    0.50599     0.50599
reset_pulse_ps              88.18       88.18
step_error_pct              11.02       11.02
lock10 CPU (s)              520.5       471.4
bench_cpu_s                 3264        2776
bench_wall_s                2138        1943
==========================  ==========  ==========

Run S's bench_cpu_s is the sum of its runs' CPU from its log, since that
bench did not print it.

With tt's closed run at 2103 s of CPU on a loaded machine, tt now takes the
two-run fallback in a whole run as ss and ff do (the fallback entry of the
configuration's vars). The main job, ``make loop``, still runs the closed
loop at tt. The loop bench runs its control window four edges wide in a
whole run, because its trims and the model's figures wait for the window.

The first whole run with tt on the fallback stopped at ss with "the two
open runs give the same vbn". With the control window's upper edge at
0.4568 V, ss took two trims (0.331 V), a fraction of a millivolt apart, and
the fallback fitted the stand-ins' tuning slope between them. The fit now
takes its own open run 10 mV away whenever the trims span less than 5 mV, as
it did when a single trim sufficed (run S).

A read of the change since commit c4a128b (oscillator.cpp, divider.cpp and
divider.h, loop.cpp, model.cpp and c1.sp) left two things for later. The
loop bench and the model bench each read the C1 deck's leakage and take the
counted part off it in their own code, which one reader in blocks.h could
serve. The loop bench starts the model's figures only after the control
window, so the fallback waits for them (about 5 minutes at ss, section
11.4). Neither changes a figure, and neither was mended here, since each
needs a run of the loop bench to show its figures unchanged.

The waveforms of the lock10 run at ss and -20 C in the clean-clone run of
f3dcca8 were read from 40 ns to the end: up and dn swing from -8 mV to 0.671
and 0.672 V (vdd 0.665 V), the ring's tap from 0.324 V to 0.659 V, clk_out
from -8 mV to 0.674 V, vctrl stays at 0.33129 V within 5 uV, 101 mV above the
control window's lower edge, and vbp ripples by 2.5 mV.


12. Run time, second pass
=========================

The clean-clone run of section 11 (commit f3dcca8) took 4387 s on 8 cores,
over the 45-minute ceiling, and the landing CI of the same work 3393 s. Its
spec phase was bound by the machine's cores throughout, and its faults
phase (860 s) by the planted C1 fault, which reran the whole model bench at
every corner. This is the second attempt at the ceiling. It aims that fault
at a short bench of its own, shortens the model bench's second capacitor
extreme, overlaps the loop bench's fallback runs and cuts the control
window's repeated and needless oscillator runs.

12.1 C1 bench
-------------

The C1 bench (``kitspan-bench c1``) runs the C1 deck (``bench/c1.sp``) once
at the corner's own cap_scale, an operating point and one ac point at 1 MHz
with vctrl at vdd/2. The deck holds one copy of the vctrl node for each band,
with its bias generator, its pump enabled and idle and the start-up pull
released, and a ninth copy that holds the pump as the detector bench does.
The bench reads the deck with ``measure_c1``, which now lives in
``src/bench/filter.h`` and ``filter.cpp`` with its ``Filter`` result and its
checks unchanged (one row of output, C1 between 0 and 1 nF in every band,
finite leakage). ``read_c1`` holds the checks on the deck's table, and the
unit test ``filter_test.cpp`` runs them on a made-up row. The figures are
listed below.

======================  ==========================================================
Figure                  Meaning
======================  ==========================================================
bandK_c1_pf             C1 seen from vctrl in band K, the whole node
bandK_leak_na           current into vctrl in band K at the operating point,
                        positive when it charges vctrl
c1_leak_counted_na      the same for the pump as the detector bench holds it
c1_leak_na              the largest band's leakage less the counted part, as the
                        loop model takes it
c1_span                 C1 in band 0 over C1 in band 7, the figure of row c1_span
bench_cpu_s             CPU of the bench's ngspice run
bench_wall_s            wall time of the bench
======================  ==========================================================

Row c1_span
~~~~~~~~~~~

C1 has a fixed part and seven graded parts switched with the band in
proportion to the ring's band load, so that damping, which goes as the square
root of C1 over a stage's load, holds from band to band. The plan puts C1's
span at about 3.6 to 1 and sets the damping at 1.35 at N = 16 with nominal
capacitors, with 1.1 the least that its peaking budget counts on. Whichever
end band is set at 1.35, the other stays at or above 1.1 while C1 against the
ring's load differs between them by at most (1.35/1.1)^2 = 1.51. The row
therefore holds the span between 3.6/1.51 = 2.39 and 3.6 x 1.51 = 5.42. Every
part of C1 scales with cap_scale, so one span serves every corner.

The span of the end bands was chosen over every band's C1 against the fixed
part. The plan states the span, and the end bands carry all of it. The fixed
part cannot be measured apart from the node's own gate loads, and a check of
each band against the ring's load in that band would need the ring's band
loads, which come from the oscillator runs and not from this deck.

The measured span is 3.02, below the plan's 3.6, because C1 was fitted to the
ring's measured load (section 4.5), whose own stage load of 8.70 fF is a
larger share of band 0's load than the plan took. At ff the span falls to
2.90, because the node's gate loads (bias generator and pump amplifier
inputs), which do not scale with cap_scale, reach 0.57 pF at ff and 100 C
against 0.023 pF at tt and 0.022 pF at ss (band 7 with the planted fault
below). The least margin to the lower limit is therefore 21%, at ff.

Clean runs
~~~~~~~~~~

The C1 bench was run at every corner on commit b8a15a4 (``signoff sim
signoff/kitspan.toml c1 --corner C``, schematic). Every band at a corner drew
the same leakage to within 0.001 nA, and the table gives band 0's. The CPU
and wall time are those of the first runs, made on 33605e0 with the same
bench program; the runs on b8a15a4 gave the same figures to every digit
printed and took 14.2 s (tt), 12.3 s (ss) and 9.9 s (ff) of CPU on a busier
machine.

==========================  ========  ========  ========
Figure                      tt        ss        ff
==========================  ========  ========  ========
band0_c1_pf                 50.277    60.332    40.223
band1_c1_pf                 42.923    51.507    34.395
band2_c1_pf                 36.657    43.987    29.428
band3_c1_pf                 31.309    37.568    25.189
band4_c1_pf                 26.743    32.088    21.570
band5_c1_pf                 22.848    27.413    18.564
band6_c1_pf                 19.507    23.403    15.985
band7_c1_pf                 16.643    19.966    13.869
bandK_leak_na (every band)  -4.929    -4.459    -1.457
c1_leak_counted_na          -2.111    -1.786    1.249
c1_leak_na                  -2.819    -2.673    -2.707
c1_span                     3.021     3.022     2.900
bench_cpu_s                 10.7      11.3      10.6
bench_wall_s                10.8      11.4      10.6
signoff sim wall (s)        12.4      13.0      12.3
==========================  ========  ========  ========

The figures agree with the model bench as follows.

- tt: C1 in every band and c1_leak_a of ``tests/cases/model_tt.params``
  (``make model-params``, model bench at tt and cap_scale 1.0) equal the
  deck's output to all eleven digits written (band 0 5.0277197466e-11 F,
  band 7 1.664344021e-11 F, leakage -2.8188651413e-09 A). The leakage of
  every band (-4.93 nA), the counted part (-2.11 nA) and what the model takes
  (-2.82 nA) are those of section 11.3, measured there at cap_scale 0.8.
- ss: the datasheet's C1 from band 7 to band 0 (20.0 to 60.3 pF, the tt set
  times 1.2) agrees to 0.2%. No model bench run at ss printed C1 here.
- ff: the model bench at ff on b8a15a4 (``signoff sim``, KITSPAN_MODEL_JOBS=1,
  schematic) printed, at cap_scale 0.8, every band's C1, c1_leak_na and
  c1_leak_counted_na equal to the C1 bench's to all six digits printed. The
  datasheet's 13.3 pF for band 7 at ff is the tt set times 0.8, and the
  measured 13.87 pF is 4.3% above it because of the node's gate loads.

The same model bench run gives the clean design's first figures at ff since
the changes of section 11.3: ref_over_bw 28.30 (N = 11, cap_scale 1.2), least
24.85 (15, 0.8), peaking 0.996 dB (16, 0.8, damping 1.21), lock time
2.16 us (11, 1.2), no failed cold start, bench_cpu_s 2142, bench_wall_s 2159.
Band 7 at vdd/2 stalled twice at each extreme (timestep too small) and ran on
the first guess of vbn, and band 4's tuning point at vdd/2 - 50 mV and its
gain from vbp each ran again at a 2 ps step.

Planted fault
~~~~~~~~~~~~~

The planted fault (C1's fixed part unconnected) is now aimed at row c1_span.
It was applied with ``git apply`` to a second worktree of b8a15a4 under the
worktree's build folder, and the C1 bench was run there at every corner
(``signoff sim ... c1 --corner C -D bin=...``, the same bench program, since
the patch changes only ``design/kitspan_pump.sp``). The netlist of every run
holds C1fixed on vctl. The row failed at every corner, as listed below.

==========================  ========  ========  ========
Figure                      tt        ss        ff
==========================  ========  ========  ========
band0_c1_pf                 33.657    40.388    26.927
band7_c1_pf                 0.0234    0.0222    0.573
c1_leak_na                  -2.819    -2.673    -2.707
c1_span                     1436      1823      47.0
row c1_span                 missed    missed    missed
bench_cpu_s                 9.3       10.6      11.0
==========================  ========  ========  ========

Every band lost 16.62 pF times cap_scale, and the leakage is unchanged,
since the patch does not touch the DC path. The same slip fails the peaking
row at every corner (section 11.3: 2.03 dB at tt, 4.33 dB at ss, 1.85 dB at
ff), which caught it in the clean-clone sign-off run of commit f3dcca8.

Run time
~~~~~~~~

Aimed at the peaking row, the fault reran the model bench at every corner,
1516 s (tt), 1552 s (ss) and 2046 s (ff) of ngspice CPU on patched copies
(section 11.3), and set the faults phase of the clean-clone run of f3dcca8
(860 s). Aimed at row c1_span, it reruns the C1 bench, 9 to 11 s of CPU a
corner. The clean C1 bench adds three jobs of about 11 s of CPU each to the
spec phase. No whole run was made, so the faults phase's new wall time is not
measured. It is now set by the other faults, among them the band-switch fault, whose
row holds the search bench at both temperature ends of every corner.

The C1 deck's operating point needs dynamic gmin stepping at tt and ss. The
singular matrix is reported at a node of one copy's start-up pull (holdb of
band 4's at tt, an inner node of band 7's lower device at ss), and at ff
there is none. The stepping completes and the run is accepted, as in the
model bench, which runs the same deck. The cause was not looked into.


12.2 Model bench, second pass
-----------------------------

The model bench still measures its first capacitor extreme whole. At the
second extreme three groups of runs are now shorter or fewer, and every
figure that they give stays within its tolerance of the runs that they
replace.

* The charge per cycle runs from 12 ps early to 12 ps late (seven compared
  cycles after the two settling cycles, 38 ns) instead of from -52 to 56 ps
  (122 ns), on the same deck, source and 4 ps slip. Beyond these points the
  curve is the first extreme's, shifted on each side to meet the outermost
  point of the short run.
* The fb late run stops one pulse after the first pulse that lies 10% past
  the first extreme's window, so it waits for the first extreme's run. Its
  cycles are those of the whole run with the same sources and step, so the
  reset pulse and the window are read from the same waveform. A window that
  the shorter run does not reach is taken from the whole run, and from a
  first window of 300 ps the whole run is made at once.
* Bands 0, 4 and 7 run at vdd/2. The other five bands take the first
  extreme's period plus a change of period that is a quadratic in the band
  number through the three bands that ran.

The charge curve does not keep its shape between the extremes, so it is
not scaled by one factor. At tt the second extreme's curve differs from the
first's by a near-constant charge on each side of zero error (-0.0020 fC
below and +0.0014 to +0.0021 fC above for C1, -0.054 and +0.023 to
+0.041 fC for vbp) and by a bump within 8 ps of zero. A factor fitted over
the points within 12 ps left points 3.6% off their own runs, and a factor
and an offset 2.6% to 2.8% (the before run at tt below), so the shift was
taken instead.

The points at vdd/2 of the first extreme now run in the order 7, 0, 6, 1,
5, 2, 4, 3, with band 7 alone first, and those of the second extreme in the
order 7, 0, 4. Band 0 and band 1 are so planned from a measured band and not
from the first guess of 2.0 GHz with a spread of a factor of 2. The whole extreme's points 50 mV either side go in the same
order, and the gains from vbp after them.

12.2.1 Runs and time
~~~~~~~~~~~~~~~~~~~~

Every run below is ``signoff sim signoff/kitspan.toml model`` with
KITSPAN_MODEL_JOBS=2 on the schematic, on a machine that other benches
loaded to 6 to 10 of its 8 cores. The before runs use the bench of commit
9afc446 and the after runs the bench of commit 677ccda (built in a folder of
its own and passed with ``-D bin``). CPU of one run varies by up to a
quarter with that load (the divider delay took 162 s and 205 s for
the same 7,080 time points), so the time points of each group are given as
well. They are the accepted points of the last attempt of each run, read
from its log, and leave out attempts that stalled.

The runs at tt gave the following.

=======================================  ======================  ======================
Runs at tt                               Before (s, runs, pts)   After (s, runs, pts)
=======================================  ======================  ======================
tuning at vdd/2                          356, 16, 13135          235, 11, 8102
tuning at vdd/2 +/- 50 mV                389, 16, 13315          372, 17, 12260
gain from vbp                            153, 8, 5418            152, 8, 5418
charge per cycle                         419, 2, 123456          292, 2, 80958
slipping run (reset pulse, window)       309, 2, 89066           263, 2, 74892
divider delay                            162, 2, 7080            205, 2, 7079
pumps, C1, bias and start-up pull        89, 13, 24074           93, 13, 24074
bench_cpu_s                              1918                    1652
bench_wall_s                             966                     833
=======================================  ======================  ======================

The runs at ss (cap_scale 1.2 first, then 0.8) gave the following.

=======================================  ======================  ======================
Runs at ss                               Before (s, runs, pts)   After (s, runs, pts)
=======================================  ======================  ======================
tuning at vdd/2                          402, 16, 14593          185, 11, 9756
tuning at vdd/2 +/- 50 mV                456, 16, 16554          435, 16, 15441
gain from vbp                            195, 8, 6569            184, 8, 6569
charge per cycle                         516, 2, 123456          216, 2, 80958
slipping run (reset pulse, window)       376, 2, 89066           259, 2, 76916
divider delay                            228, 2, 7318            148, 2, 7318
pumps, C1, bias and start-up pull        92, 13, 24074           96, 13, 24074
bench_cpu_s                              2265                    1522
bench_wall_s                             1161                    800
=======================================  ======================  ======================

Counted in time points, the bench went from 275,544 to 212,783 at tt (23%
fewer) and from 281,630 to 220,032 at ss (22% fewer). The ss runs were made
on a more heavily loaded machine before than after, so their CPU falls by
more than their time points. At tt the fb late run of the second extreme
ran to 60 ns (pulses to 260 ps) and at ss to 64 ns (280 ps), against 88 ns,
and neither fell back to the whole run, so that path has not run. A narrow
verdict after a wide one past the planned end would be missed, and the
whole runs of the before runs show none (at both extremes of tt and ss the
verdicts go narrow to the window and wide from there to 520 ps). The
shorter runs' verdicts were read at every reference edge (11 and 12 narrow,
then 3 wide), and the gates of both
runs and of the short charge runs swing rail to rail (16 mV below ground
to 12 mV above vdd at most).

Both tt runs repeated band 6 at vdd/2 - 50 mV, which stalled (timestep too
small) at its planned step and at two thirds of it and ran from the other
guess on vbn. The after run also ran band 7 at vdd/2 - 50 mV twice, because
its first plan came from band 7's own point at vdd/2 and gave 69 time points
a cycle, more than 5% from the 60 that a step below the deck's limit must
give. That is the 17th run of the outer group. Neither ss run repeated a
run.

The CPU target of 1000 s a corner is still not met. At the first extreme 32
oscillator transients take about 700 s at tt, the charge run and the fb late
run about 390 s and the divider delay about 100 s, which is about 1200 s
before the second extreme adds anything. From the same runs, an oscillator
run costs about 4.6 s plus 23 ms a time point (least squares over the 24
outer and vbp runs of the before run at tt), so the operating points of the
35 oscillator runs that a corner now needs take about 160 s.

12.2.2 Figures
~~~~~~~~~~~~~~

The figures of the runs at tt are compared below. The block figures are
held to 0.3% for frequencies, 2% for gains, charges and times and 0.001%
for the figures of decks whose runs did not change. The loop figures are
held to 1% for ref_over_bw, 2% for peaking_db and 2% for lock_time_us, whose
step is one reference cycle (0.19%).

==========================  ====================  ====================  ===========
Figure at tt                Before                After                 Difference
==========================  ====================  ====================  ===========
ref_over_bw (worst)         22.800 (15, 0.8)      22.745 (16, 0.8)      -0.24%
ref_over_bw_least           22.800 (15, 0.8)      22.745 (16, 0.8)      -0.24%
ref_over_bw_greatest        25.697 (10, 1.2)      25.697 (10, 1.2)      0.00%
peaking_db                  0.9308 (16, 0.8)      0.9265 (16, 0.8)      -0.46%
lock_time_us                2.120 (11, 1.2)       2.124 (11, 1.2)       +0.19%
lock_failures               0                     0
analog_area_um2             5126.6                5126.6                0
==========================  ====================  ====================  ===========

The same figures at ss are listed below.

==========================  ====================  ====================  ===========
Figure at ss                Before                After                 Difference
==========================  ====================  ====================  ===========
ref_over_bw (worst)         22.007 (15, 0.8)      22.006 (15, 0.8)      -0.003%
ref_over_bw_greatest        25.649 (10, 1.2)      25.649 (10, 1.2)      +0.002%
peaking_db                  0.9883 (16, 0.8)      0.9894 (16, 0.8)      +0.12%
lock_time_us                2.156 (11, 1.2)       2.156 (11, 1.2)       0
lock_failures               0                     0
==========================  ====================  ====================  ===========

At tt the worst ratio of ref_over_bw moved from N = 15 to N = 16, which
both read 22.80 at cap_scale 0.8 in the before run. N = 16 now reads 0.24%
lower.

The block figures at both extremes moved as listed below, the first
extreme of each corner first. The tuning curve points are those of the
parameter files. Every figure not listed is unchanged to the six digits
printed, among them C1 and its leakage, the vbp node, the replica loop,
the reset pulse, the window, the divider delay and the start-up pull at
both extremes.

=======================================  ==============  ==============  ==============  ==============
Figure (band)                            tt, 0.8         tt, 1.2         ss, 1.2         ss, 0.8
=======================================  ==============  ==============  ==============  ==============
band frequency at vdd/2, largest move    0.017% (6)      0.032% (6)      0.010% (3)      0.029% (5)
gain from vctrl, largest move            0.017% (3)      0.025% (3)      0.054% (7)      0.054% (7)
gain from vbp, largest move              0.40% (6)       0.42% (6)       0.19% (3)       0.19% (3)
charge slopes at zero error              0               0               0               0.001%
charge per cycle, largest point move     0               0.38%           0               0.59%
tuning curve points, largest move        0.035%          0.050%          0.039%          0.039%
=======================================  ==============  ==============  ==============  ==============

At cap_scale 1.2 the bands that did not run (1, 2, 3, 5 and 6) read within
0.032% of their own runs of the before run. On the before runs the same fit
gave at most 0.02% at tt and 0.029% at ss, where the second extreme is 0.8.
Through bands 3, 5 and 7 alone it gave 0.032% at tt and 0.065% at ss, and
a change of period linear in the first extreme's period through bands 0
and 7 gave 0.36% at tt, so bands 0, 4 and 7 were kept.

The seven own charge points at cap_scale 1.2 equal the whole run's at the
same errors to 1e-21 C, so the two settling cycles leave no memory of
where the run started. The shifted curve beyond them lies within 0.38% of
the whole run's points at tt (C1 and vbp alike) and within 0.59% at ss (the
before runs, 0.8 from 1.2). Own points to 16 ps would bring this to 0.27%
at two more cycles each side.

The gains from vbp move because the bench's oscillator runs now have other
plans. A band's frequency is the mean over the edges after the settling
time, so a run that is planned longer averages more cycles of a ring that
is still settling, and the point moves by up to about 0.03%. The gain from
vbp is the difference of two points 20 mV of vbp apart, about 4% apart in
frequency, so it moves about 25 times as far. The loop figures move with
it, through the gain from vbp of band 5 (N = 16) and band 4 (N = 15).

The committed tests/cases/model_tt.params was not regenerated. Its plant
comes from the whole extreme alone, where only the run order changed. The
bench was run as ``make model-params`` runs it (KITSPAN_MODEL_CAP_SCALES=1.0
at tt, commit 677ccda) without the copy into tests/cases, and its
parameter file was compared with the committed one. The band frequencies
moved by at most 0.050% (band 6) and the gains from vbp by at most 0.95%
(band 5), within the tolerances of 0.3% and 2%, and every other parameter
is unchanged. That run took 1470 s of CPU (bench_cpu_s) on the loaded
machine and repeated the same two runs as the after run at tt.

12.2.3 Tried and dropped
~~~~~~~~~~~~~~~~~~~~~~~~

The following were judged on the before runs at tt and ss and left out.

* The charge curve at the second extreme as the first extreme's times a
  factor (3.6% from the own runs at tt), or times a factor plus an offset
  fitted on the points within 12, 16 or 20 ps (2.8%, 2.4% and 2.0% beyond
  20 ps), at or past the 2% tolerance.
* Own charge points to 8 ps only: 0.67% (C1) and 0.84% (vbp) at tt and
  1.1% and 1.3% at ss, against 0.38% at tt and 0.59% at ss for 12 ps.
* The second extreme's bands from two runs. A change of period linear in
  the band number through bands 0 and 7 gave up to 0.08% at tt, four times
  the error of three bands for one run less (about 20 s), and a change
  linear in the first extreme's period gave 0.36% (bands 0 and 7) and
  0.65% (bands 4 and 7).

Not tried, because they lie outside the model bench's own code:

* The operating point of the oscillator deck takes about 4.6 s of each of 35
  runs. A node set of the ring's outputs and bias lines from the run of the
  same band at vdd/2 would save most of it.
* A cycle count for the detector bench's slipping_run and a range for its
  measure_charge would let the model bench call them instead of holding its
  own copies of the fb late run's reading and of the charge run's
  cycle selection.


12.3 Order of the loop bench's fallback
---------------------------------------

The loop bench's runs now wait only for the runs whose results they use.
The model's figures start as soon as the band search ends, kvbp and the
divider delay first, since the fallback's fit needs those two. Only the
tuning curve's third point still waits for the control window, because its
run takes its length from the oscillator deck's points measured so far, and
after the window it sees the same points as before. The trims run ahead of
the window without its clamp. Once the window is known, every trim up to the
first whose vctrl lies outside it is kept and the trim goes on from there,
clamped, so the sequence of trims is the one that waiting for the window
gives. The fit's own open run (trim_fit, 10 mV above the trim) starts beside
the second trim when that lies within 5 mV of the first, and is run again if
the second trim is not the last. lock10 starts as soon as the trims are
final, beside trim_fit, the fit and the settling run, and takes the model's
figures only for its step comparison at the end.

The settling run's session used to be made by pointing SIGNOFF_NETLIST at the
fitted netlist with setenv and back again, which is unsafe while another
thread may be reading the environment to start ngspice. It is now a copy of
the bench's session with the fitted netlist (``Session::with_netlist``), and
the environment is never changed. The fitted netlist is written from the
session's own netlist path.

No run was added, dropped or changed. Every deck is written with the same
parameters as before, so the gain is in wall time alone. Two runs can now
be thrown away in cases that did not arise in the runs below: a trim made
ahead of the window at a vctrl that the window leaves out, and a trim_fit
started beside a second trim that was not the last. The closed run of
``make loop`` takes the same order up to its trims, and it was not run with
this change.

Runs
~~~~

The runs below were made for this section with ``signoff sim`` of the loop
bench, on the schematic, with the two-run fallback. The configuration's
loop command sets KITSPAN_VCO_JOBS=4 ahead of ``$bin``, which overrides the
same variable in the caller's environment, so each run was given
``-D bin="env KITSPAN_VCO_JOBS=2 build/.../kitspan-bench"`` to run the
control window two edges wide, as in runs S and S2. The machine was shared
with other work at a load of 6 to 8 on 8 cores throughout. They ran one at a
time in the order S3, S4, T2, T1.

* Run S3, ss, the bench of commit 9afc446 (before the change).
* Run S4, ss, the bench of this section (commit 4dd2f78).
* Run T1, tt, the bench of commit 9afc446.
* Run T2, tt, the bench of this section.

Figures at ss
~~~~~~~~~~~~~

Every one of the 27 ngspice runs of S4 wrote the same output file as in S3,
byte for byte (the same time points and values), and so did the fitted
netlist and the lock table. Every figure that S4 printed therefore equals
S3's to the last printed digit, the settling run's included. The figures are
listed below beside run S2 (section 11.4, design of commit c4a128b) and the
clean-clone run of commit f3dcca8 (README results), whose design the runs of
this section share. Where section 11.4 lists a figure for run S alone, the
S2 column gives run S's. S2 differs where the design changed since (C1's
leakage, the window's upper edge, a second trim), not through the bench.

==========================  ==========  ==========  ==========  ===========
Figure                      Run S2      Run S3      Run S4      Clean clone
==========================  ==========  ==========  ==========  ===========
band                        7           7           7
band_mid_ghz                3.957       3.96083     3.96083
kvco_ghz_per_v              36.31       36.3271     36.3271
window_low_v                0.23        0.23        0.23
window_high_v               0.4319      0.4568      0.4568
kvbp_ghz_per_v              10.63       10.6731     10.6731
c1_pf                       19.97       19.9662     19.9662
c1_leak_na                  -4.458      -2.67299    -2.67299
vbp_ohm                     1277        1277.34     1277.34
charge_gain_c1_fc_per_ps    -0.0026445  -0.0026445  -0.0026445
divider_delay_ps            20.18       20.2412     20.2412
trim_runs                   1           2           2
trim_vctrl_v                0.33131     0.331326    0.331326
trim_residual_pct           0.0164332   0.00152607  0.00152607
fit_kvbn_ghz_per_v          44.86       44.8867     44.8867
fit_gvbp                    -1.166      -1.16633    -1.16633
settle_open_residual_pct    0.0296      0.018624    0.018624
initial_error_ps            108.24      107.38      107.38
lock_pp_ps                  4.18        4.44114     4.44114     4.44
phase_error_ps              12.68       11.6606     11.6606     11.66
vctrl_move_mv               -0.0482     -0.0595493  -0.0595493
spur_dbc                    -41.25      -41.7633    -41.7633    -41.8
settle_step_error_pct       4.58        4.27193     4.27193
settle_bw_mhz               8.93        8.62384     8.62384
settle_damping              1.64        1.69547     1.69547
lock10_count_worst          16          16          16
lock10_correction_pct       102.84      97.0034     97.0034
lock10_vctrl_move_mv        -0.0296     -0.0318821  -0.0318821
power_mw                    0.50599     0.505961    0.505961
reset_pulse_ps              88.18       87.1243     87.1243
step_error_pct              11.02       11.2048     11.2048     11.20
bench_cpu_s                 2776        3089        3159
bench_wall_s                1943        1892        1392        2551
==========================  ==========  ==========  ==========  ===========

The clean-clone run's wall time was taken with every bench of the whole run
beside it (section 11), so it is not a like-for-like comparison.

The parts of the two ss runs took the CPU and the spans below, in seconds
from the bench's start, read from each run's log and the times of its run
folders' files.

============  ========  ============  ========  ============
Part          S3 CPU    S3 span       S4 CPU    S4 span
============  ========  ============  ========  ============
band search   79        0 to 81       91        0 to 91
window        652       0 to 488      709       0 to 572
model         357       488 to 845    440       91 to 623
trim0         227       81 to 367     246       91 to 432
trim1         198       488 to 686    231       432 to 664
trim_fit      188       845 to 1033   221       432 to 655
settle_open   74        1034 to 1108  68        664 to 732
settle        772       1108 to 1891  659       732 to 1391
lock10        543       1034 to 1585  496       664 to 1161
all           3089      1892          3159      1392
============  ========  ============  ========  ============

Since S4 ran the very same time points as S3, the CPU of each run differs
only with the machine's load, by up to 20% either way (charge 205 s against
245 s, settle 772 s against 659 s). S4 ran up to five ngspice at once
(the window's two, the model's, trim1 and trim_fit) against S3's three, so
its earlier runs were slower and its later ones, which ran with fewer
beside them, faster.

In S3 the fallback waited 121 s for the window after trim0, then 159 s for
the model's figures after trim1, and ran trim_fit, lock10 and the settling
run one after the other. In S4 the path that sets the wall time is the band
search, trim0, trim1, settle_open and the settling run (91 + 341 + 232 + 68
+ 659 s). trim_fit and the model's figures end beside trim1, and lock10 ends
230 s before the settling run. The window ended 140 s after trim1 started and
kept both trims. The fallback took 1392 s against 1892 s, 26% less.

Control window at ss
~~~~~~~~~~~~~~~~~~~~

The control window is outside this change (it belongs to the oscillator
benches), but its runs are part of the loop bench's CPU. In S3 and S4 alike
its pump run and nine tuning points took 15 runs. Band 7 at 0.230 V was run
again with a step limit of 1.96 ps (114 time points a ring cycle), band 0 at
0.465 V was run again to 18.4 ns after two edges, band 7 at 0.465 V was run
again after two edges and once more after a period drift of 0.23%, and band
7 at 0.457 V was run again after a drift of 0.34%. The discarded first attempts
took 249 s of S3's 652 s.

Waveforms
~~~~~~~~~

The waveforms of S3 were read, and S4's are the same files. In lock10, over
the last 20 ns, up peaks at 0.671 V and dn at 0.672 V (vdd 0.665 V), both
from about -8 mV, clk_out swings from -8 mV to 0.674 V, and vctrl holds at
0.33129 V within 6 uV, 101 mV above the window's lower edge, with 3.1 mV of
ripple on vbp. In the settling run, over the same span, up and dn reach
0.670 and 0.672 V, the stand-in clk_out and fb sit at the rails, and vctrl
ends at 0.331262 V, steady within 1 uV.

Figures at tt
~~~~~~~~~~~~~

At tt the 22 runs of T2 also wrote the same output files as T1's, byte for
byte, with the same fitted netlist and lock table, so every figure agrees to
the last printed digit. The loop rows are listed below with the clean-clone
run's (README results).

==========================  ==========  ==========  ===========
Figure                      Run T1      Run T2      Clean clone
==========================  ==========  ==========  ===========
band                        5           5
trim_runs                   2           2
trim_vctrl_v                0.357935    0.357935
trim_residual_pct           0.00742498  0.00742498
fit_kvbn_ghz_per_v          36.1227     36.1227
lock_pp_ps                  4.47553     4.47553     4.48
phase_error_ps              9.68017     9.68017     9.68
spur_dbc                    -44.3125    -44.3125    -44.3
lock10_correction_pct       97.1101     97.1101
power_mw                    0.791731    0.791731    0.792
step_error_pct              8.47861     8.47861     8.48
bench_cpu_s                 2474        2693
bench_wall_s                1423        1405        2346
==========================  ==========  ==========  ===========

The parts of the two tt runs took the CPU and the spans below, in seconds
from the bench's start.

============  ========  ===========  ========  ===========
Part          T1 CPU    T1 span      T2 CPU    T2 span
============  ========  ===========  ========  ===========
band search   94        0 to 104     66        0 to 66
window        340       0 to 245     224       0 to 152
model         403       245 to 654   353       66 to 432
trim0         235       104 to 355   154       66 to 221
trim1         207       355 to 566   234       222 to 475
trim_fit      152       654 to 805   220       222 to 458
settle_open   40        806 to 846   74        475 to 560
settle        577       846 to 1423  808       560 to 1404
lock10        426       806 to 1232  561       475 to 1065
all           2474      1423         2693      1405
============  ========  ===========  ========  ===========

At tt the window ends during the first trim, so the trims never waited for
it. In T1 trim_fit waited 88 s for the model's figures after trim1, and the
settling run started at 846 s. In T2 it started at 560 s. T2's wall time
was nonetheless the same as T1's, because the machine was busier while it
ran: the same settling run took 808 s of CPU in T2 and 577 s in T1, and the
whole bench 9% more CPU for the same time points. The saving at tt is
therefore the 286 s by which the settling run starts earlier, and it did not
show in T2's wall time on this machine.

Dropped and not tried
~~~~~~~~~~~~~~~~~~~~~

A first version of this change started trim_fit only when the first trim
met the tolerance. It was replaced before it was run, because the first trim
at ss missed the tolerance in S3 (and in the clean-clone run), so it would
have saved nothing there. A trim_fit started beside the first trim whatever
its outcome, which would take one more trim off the path, was not tried,
since that run is thrown away whenever the first trim misses the tolerance,
as it did at ss and tt here. Starting lock10 ahead of the window was not tried either, since
it does not lie on the path that sets the wall time. The settling run (659
to 772 s) and the two trims before it now set the fallback's wall time.


12.4 Control window and oscillator runs
---------------------------------------

The control window's edges are still the levels on which bisecting between
vdd/2 and the pumps' own edge at 10 mV ends, for bands 0 and 7 at both
edges, and the window keeps the inner of the two bands' levels at each edge.
The search now runs bands 0 and 7 at the pumps' edges first, then vdd/2
once for each band that loses full swing at an edge, and then each edge over
the levels that bisection between vdd/2 and the pumps' edge can reach
(``bisection_levels``), halving the span of those levels
(``last_full_swing``). Where both bands lose full swing at an edge, the band
that by its swing margins at vdd/2 and at the pumps' edge loses it nearer
vdd/2 is searched first, and the other band is run only at the level found. It is searched further, over the same
levels inside that one, only when it fails there. Where full swing is lost
once along the levels, the window is exactly the one that the four separate
bisections gave, and the unit tests compare both searches at every edge
position on both sides of vdd/2. The level at which the second band is asked
is the window's edge, which the vco bench's tuning curves run anyway. vdd/2
is no longer run twice for a band whose two edges both bisect, as the four
side-by-side jobs could do before.

Three changes in the clocked runs remove repeated runs without moving a
figure beyond its tolerance:

* The estimate of a ring's frequency at another level of its own band is
  bridged by the speed that the pump sweep gives, pump 1's up current per
  volt of headroom (``RingSpeed``), instead of a fixed slope of -9 per volt.
  At ss and wire_scale 2 the frequency over that speed stays within 17% over
  the window (band 0 at 0.23, 0.3325 and 0.465 V) while the frequency
  itself falls by a factor of 20. The step rule, the spreads and the
  estimates from neighbouring bands at the same level are unchanged.
* A run whose step is refined to a sixtieth of the period it showed is also
  lengthened to 3.3 of those periods after the settling time, so that the
  finer run is not repeated once more for its third edge.
* A ring whose period drifts by more than 0.2% is read again from the same
  run with 1.5 ns more settling when that run already holds three edges
  after it, since a repeated run gives the same waveform. Otherwise it is run
  again long enough for three edges after the longer settling time, placed
  from the edges of the first run.

The last change also corrects a reading. In the vco bench at ss and
wire_scale 1 (KITSPAN_VCO_JOBS=2), band 7 at 0.465 V first gave two edges
after the settling time and was run again longer, then drifted by 0.23% and
was run again with 2.5 ns of settling and a stop only 1.5 ns later (7.29 ns).
Its edges in that run lie at 1.37, 3.47 and 5.58 ns (2.11 ns a period), so
only two fall after 2.5 ns, and because the run had already been lengthened
once, ``run_clocked`` returned it as a stopped ring. The ring runs with full
swing there (outp from 0.461 V to vdd, 0.205 V of swing against 0.16 V
needed), but the window took 0.465 V as failing and bisected band 7 down to
0.4568 V. The window's upper edge at ss therefore depended on the order and
length of the earlier runs, not on the ring. The README's ss figures from the
clean-clone run of commit f3dcca8 (KITSPAN_VCO_JOBS=1, range_low 0.148 GHz,
band_overlap 99.0%) are those of a window that ends at 0.465 V, so that run
did not meet the artefact (its log was not read). The loop bench's 0.4568 V
at ss (section 11.4) is the same artefact, as its run this morning shows
(below). The vco bench now gives 0.465 V at ss at both wire scales.

Runs
~~~~

Every run below is ``signoff sim signoff/kitspan.toml vco --corner ss -j 1``
with KITSPAN_VCO_JOBS=2 in the worktree of this change, on the schematic,
on a machine that other benches loaded to a load average of 6 to 9 on 8 cores.
The run before is commit 5ed6ba1 (the bench of commit 9afc446 with a log
line for the time points of each run), the run after is commit 65ccf55.
``-j 1`` runs the two wire scales one after the other, so that the bench
keeps to two ngspice at a time. Transients are counted from the run logs:
completed runs, and runs that stalled (timestep too small) and were started
again. Time points are those of the completed transients, from the
``time points`` log line, and do not depend on the load.

The run counts and times are listed below.

====================================  ===========  ===========  ===========  ===========
Figure                                ss, before   ss, after    ss ws2,      ss ws2,
                                                                before       after
====================================  ===========  ===========  ===========  ===========
completed transients                  37           25           28           25
stalled transients                    2            2            2            2
time points of completed transients   72513        46029        53931        48426
CPU of completed runs (s)             1625         804          1112         1007
bench_cpu_s                           1675.8       845.8        1164.0       1055.7
bench_wall_s                          988.0        461.1        668.9        564.5
====================================  ===========  ===========  ===========  ===========

The time points fall by 37% at wire_scale 1 and by 10% at wire_scale 2. The
CPU falls by more than that at wire_scale 1 (50%), because the machine was
less loaded during the run after (17.5 ms a time point against 22.4 ms).

The repeated runs of the run before, with their reasons from the log, are
listed below.

==============  ==========  ===========================================================
Run             Wire scale  Reason
==============  ==========  ===========================================================
band7_230mV     1 and 2     first guess of 16 GHz, step 1.04 ps; the ring ran at 8.4 GHz
                            (7.2 GHz at wire_scale 2), so again at a sixtieth of its
                            period; at wire_scale 2 once more for its third edge
band7_465mV     1 and 2     two edges after the settling time, again longer; at wire_scale 1
                            then a drift of 0.23%, again with 2.5 ns of settling, which
                            gave two edges and was read as stopped (above)
band0_465mV     1 and 2     planned from band 0 at 0.23 V and a slope of -9 per volt, for
                            a ring over twice as fast; two edges, again to 18.4 ns
                            (0.147 GHz)
band7_399mV     1           planned from 0.23 and 0.3325 V, since 0.465 V had been read as
                            stopped; two edges, again longer
band7_457mV     1           drift of 0.34%, again with 2.5 ns of settling
band1_457mV     1           one edge after the settling time, again 2.5 times as long
band6_457mV     1           drift of 0.21%, again with 2.5 ns of settling
band2_230mV     1 and 2     stalled at 3 ps and at 2 ps, then finished from the other
                            guess on vbn at 3 ps
==============  ==========  ===========================================================

Band 7 at 0.399, 0.432, 0.448 and 0.457 V and every band at 0.457 V at
wire_scale 1 were run only because 0.465 V was read as failing. In the run
after, the only repeated runs are band7_230mV (the first guess, refined at
both wire scales, 715 and 641 time points), band2_230mV (the same two stalls
at both wire scales) and one drift of band 7 at 0.465 V at wire_scale 1,
which was read again from its own run (8.86 ns long, three edges after 2.5 ns).

A run of the change without the re-reading of a drifting ring (ss,
wire_scale 1 alone, the same figures) took 49499 time points and 1266.5 s
of bench_cpu_s, since band 7 at 0.465 V was run again for its drift (3463
time points).

The figures at wire_scale 2 stayed within their tolerances (frequencies
0.3%, counts 0.2, percentages 0.5 points, gains 2%). The largest moves are
band 7 at vdd/2 (3.36878 to 3.36963 GHz, 0.025%) and with it band7_up_pct
(113.705 to 113.651) and search_count_worst (53.9005 to 53.9141), which come
from a different stop of the same point. Every other figure agrees to four
digits. At wire_scale 1 the figures that do not depend on the window's upper
edge stayed as close (window_low_v, every bandK_mid_ghz and bandK_up_pct,
search_count_worst 68.5355, swing_least_pct 95.9281, fmax_ghz 8.42581). The
figures that do depend on it moved with the edge, from 0.4568 V to 0.465 V,
as listed below.

======================  ===========  ===========  ===================
Figure                  ss, before   ss, after    clean-clone f3dcca8
======================  ===========  ===========  ===================
window_high_v           0.4568       0.465
fmin_ghz (range_low)    0.175316     0.147725     0.148
overlap_pct             98.7642      98.9681      99.0
band0_kvco_ghz_per_v    12.700       12.374
band0_down_pct          86.95        89.00
band7_kvco_ghz_per_v    34.681       33.839
band7_down_pct          85.85        88.04
======================  ===========  ===========  ===================

The gains of every band fall by 2.4% to 2.6% and every band's down_pct
rises by 2.1 to 2.6 points, the same move. The loop bench's control window
at ss takes the same code, so it should now also give 0.465 V in place of
0.4568 V (a whole run, section 11.4), which was not run here.

At ff
~~~~~

The same runs at ff (``--corner ff``, KITSPAN_VCO_JOBS=2, ``-j 1``) used
the bench of commit 5ed6ba1 before and of commit 65ccf55 after. At ff both
bands lose full swing at the pumps' upper edge of 0.53 V (the low level of
outp lies 27 to 28 mV above vctrl there, against 25 mV allowed). Before the
change both were bisected through 0.449, 0.489, 0.510, 0.520 and 0.525 V.
After it the band that by its margins loses full swing nearer vdd/2 was
bisected through the same levels (band 7 at wire_scale 1, band 0 at
wire_scale 2), and the other band was run at 0.525 V alone, a point of its
tuning curve. The counts and times are listed below.

====================================  ===========  ===========  ===========  ===========
Figure                                ff, before   ff, after    ff ws2,      ff ws2,
                                                                before       after
====================================  ===========  ===========  ===========  ===========
completed transients                  44           39           44           37
stalled transients                    8            8            4            4
time points of completed transients   47268        35308        46025        35027
CPU of completed runs (s)             1253         839          1315         885
bench_cpu_s                           1419.8       970.7        1425.4       975.5
bench_wall_s                          899.3        653.7        936.7        682.4
====================================  ===========  ===========  ===========  ===========

At wire_scale 1 every figure that the bench prints is unchanged to six
digits except band 7's, which moved by at most 0.004% (band7_mid_ghz 8.47732
to 8.47744 GHz, band7_up_pct 45.1747 to 45.1727). At wire_scale 2 every figure is unchanged
to six digits except band7_up_pct (45.7974 to 45.7970). The time points fall
by 25% at wire_scale 1 and by 24% at wire_scale 2. Most of the
remaining repeated runs at ff are drifts of the rings at 0.525 V (bands 3,
5, 6 and 7, and band 7 at 0.489, 0.520 and 0.530 V), whose runs of 2 to 4 ns
end before three edges fit after 2.5 ns of settling, so they cannot be read
again, and stalls at 0.28 V and at vdd/2, which finish at two thirds of the
step or from the other guess on vbn.

The loop bench at ss
~~~~~~~~~~~~~~~~~~~~

Run S itself could not be repeated, since it ran an earlier commit. The loop
bench's ss run S3 of section 12.3 (the window of commit 9afc446) repeated
band7_230mV (step off a sixtieth), band7_465mV (two
edges, then a drift of 0.23%, then read as stopped as above), band0_465mV
(two edges) and band7_457mV (a drift of 0.34%), and then bisected band 7
through 0.399, 0.432, 0.448 and 0.457 V, the same runs and causes as the vco
bench's run before at ss and wire_scale 1. Those are the causes of the
points that run S ran twice, read from its counterparts: one refined first
guess, two runs too short for their third edge and drifts near the upper
edge, and the upper edge itself found by bisection only because of the
stopped reading. With this change the window at ss takes the four edge runs,
one refinement of band 7 at 0.23 V and no bisection, as in the vco bench's
run after.

Tried and dropped
~~~~~~~~~~~~~~~~~

A false-position search over the same levels, each level placed from the
swing margins at the two ends of the span, was written and tried on made-up
margins (a scratch model of the search and a first version of the unit
test) before any bench run. It ended on the bisection's
level every time and asked 1.9 levels instead of 4 where the margin falls
linearly, but 4.8 on average and up to 7 where the margin falls steeply near
the edge (an exponential), and 4.9 where it is flat and then falls. At ff
the margin of band 0 (its low level against vctrl) falls from 18.7 mV at
vdd/2 to 1.4 mV at 0.525 V and -1.8 mV at 0.53 V, steepest near the edge,
which is the shape on which false position asks more. Plain halving was
kept, which never asks more levels than the bisection.

Not done
~~~~~~~~

* Band 2 at 0.23 V stalls at 3 ps and at 2 ps at ss at both wire scales,
  before and after, and finishes from the other guess on vbn. The two stalled
  runs cost about 50 s of CPU a job (bench_cpu_s less the completed runs).
  At ff the same happens to band 7 at vdd/2 at both wire scales. The stall
  comes and goes with the step and with the guess (section 11.1), so a
  guess taken from a neighbouring run's vbn may move it rather than remove
  it, and it was not tried. The retry at two thirds of the step lies in the session's own run,
  which this change does not touch.
* The first run at 0.23 V in band 7 is planned from the first guess or from
  band 0 by 1.18 a band, where ss has about 2.4, so it is refined once at
  ss and at ff. The first run costs 25 to 37 s a job.
* The vco bench at tt was not run before or after this change, and neither
  were the loop and model benches, which call ``tune``, ``control_window``
  and ``run_clocked`` with unchanged signatures.

Interfaces
~~~~~~~~~~

``tune``, ``tune_running``, ``control_window``, ``pump_window`` and
``run_clocked`` keep their signatures. ``TuningPoint`` gains ``lowest``, the
low level of outp after the settling time. ``estimate_frequency`` takes an
optional ``RingSpeed``, and ``pump_window`` keeps its sweep for the estimates
of the same session, so the loop bench's oscillator runs also take it once
the window's pump sweep has run. ``bisection_levels``, ``swing_margin`` and
``last_full_swing`` are new, with unit tests in ``search_test.cpp``.

12.5 Whole run
--------------

The design of this section ran whole in ``.ci/run`` on a clean clone of
commit 94e2141 with HOME empty. It ended SIGNOFF OPEN with exit 0 in 4333 s
on 8 cores, against 4387 s for commit f3dcca8. The spec check took 3493 s
(21 of 26 items passed, the five open being pending rows of later work) and
the faults 760 s (3 of 3 caught). Every row met before is still met. The
CPU and wall time of each bench's jobs are listed below, as the benches
printed them (bench_cpu_s) and as the run folders' times give them.

==========  ====  ============================  ============================
Bench       Jobs  CPU a job (s)                 Wall a job (s)
==========  ====  ============================  ============================
loop        3     2347 to 2710                  2074 to 2105
model       3     1511 to 1779                  693 to 1152
vco         6     558 to 963                    887 to 1982
search      6     199 to 301                    206 to 379
detector    6     562 to 639                    502 to 538
divider     6     540 to 731                    381 to 541
c1          3     10 to 14                      14 to 24
==========  ====  ============================  ============================

The benches' runs took about 26,000 s of CPU in all, so the spec check kept
7.4 of the 8 cores busy on average. The loop bench's fallback fell from
2346 to 2715 s of wall time to 2074 to 2105 s, and its CPU from about
3000 s to 2347 to 2710 s a corner. The spec check did not shorten, because
it is bound by the cores and every run's CPU rose with the load. The load
average stood at 13 to 19 for the first 40 minutes, since the loop bench
runs up to five ngspice at once and the model bench four, and under it the
model bench took 1764 s at tt against 1652 s at a load of 6 to 10 (section
12.2). The vco bench's job at tt took 770 s of CPU over 1703 s of wall time.

The faults check is now set by the band-switch fault, which reruns the
search bench at both temperature ends of every corner, two jobs at a time,
each running its eight hold points one at a time (KITSPAN_SEARCH_JOBS=1 in
the Makefile's signoff target). The C1 fault reran the c1 bench in 9 to
14 s a corner. In a later run of the faults alone on the same clone
(``signoff run --only faults`` with KITSPAN_SEARCH_JOBS=4), the band-switch
fault's six search jobs ended 364 s after they started, against about
760 s in the whole run. That run was stopped there, because ``--only
faults`` also runs a clean spec check of its own, two jobs at a time, and
its figures are not a whole run's.

The figures of the whole run agree with those of commit f3dcca8 except the
following. The model rows moved within their tolerances (bandwidth 22.75,
21.93 and 28.31, peaking 0.93, 0.99 and 0.99 dB, lock time 2.124, 2.156 and
2.160 us at tt, ss and ff), as section 12.2 lists for the change. The loop
bench's control window at ss now ends at 0.465 V, as the vco bench's does
(section 12.4). At tt the fallback's settling run gave lock_pp 3.45 ps
(4.48 ps before), phase error 9.69 ps (9.68 ps) and spur -43.4 dBc
(-44.3 dBc). The trim and the fit at tt moved by a few parts in 10^5
through the oscillator runs' new plans, and the settling run's stand-in
divider moves an fb edge by a whole 3 ps step for such a change (section
11.4), so these three repeat only to a few picoseconds and tenths of a
decibel. lock10 and step_response at every corner, and the settling run at
ss and ff, agree to four digits.

The search bench then ran four wide in a whole run (commit 63a0f3e, the
Makefile's signoff target). The whole ``.ci/run`` on a clean clone of that
commit ended SIGNOFF OPEN with exit 0 in 3259 s: the spec check took 2911 s
and the faults 250 s (3 of 3 caught). The benches' runs took 22,300 s of
CPU in all (loop 6826 s, model 4547 s, vco 4520 s, detector 2809 s,
divider 2301 s, search 1263 s, c1 25 s), less than the 26,000 s of the run
of 94e2141 for the same runs, because the load stayed lower. The loop
bench's fallback took 2007 to 2073 s of wall time. Every row gave the same
figure as in the run of 94e2141 except the search counts at 100 C, which
moved by at most 0.03% (68.80 to 68.78 at ff), since the search's oscillator
runs now plan their step from other neighbours.

12.6 Open against the ceiling
-----------------------------

This is the second recorded attempt at the 45-minute ceiling (the first is
section 11, from 5815 s to 4387 s), and it is not met: 3259 s. The spec
check alone took 2911 s, bound by the cores, so meeting the ceiling with the
faults check at 250 s and the build needs the benches' work cut by about a
fifth more. The measured levers left are the following.

* The detector and divider benches, 7200 s of CPU at both temperature ends
  in the run of 94e2141.
  The divider's band probes and delay run give no figure that its rows
  judge (the model and loop benches measure the delay at the corner
  themselves), and the detector's charge run serves its rows only through
  the gate swing at zero error.
* The loop bench's fallback, 7400 s of CPU in the run of 94e2141, of which the control window,
  the model's figures and the trims repeat work of the vco and model
  benches.
* The operating point of the oscillator deck, about 4.6 s of each run
  (section 12.2), which a node set from the same band's earlier run could
  shorten.
* Fewer ngspice at once in a whole run, since the load of 13 to 19 on 8
  cores raised every run's CPU.

A read of the change since commit 5ed6ba1 (c1.cpp, filter.h and filter.cpp,
the model bench's planned fb late run and charge run near zero, the loop
bench's overlapped fallback and the session copy it uses, and the control
window's search and run re-reading in oscillator.cpp) found the model
bench's planned fb late run reading the reset pulse from dn with a copy of
the detector bench's code. One function, reset_pulse in the detector's
code, now serves both. The same lines moved, so no figure changes.

The netlist and one waveform were read against the figures of the
clean-clone run of 63a0f3e. C1's fixed part (16.62 pF) and seven segments
(7.357 to 2.867 pF, steps of 1.17 to 1.19 as the ring's bands) sum to
50.275 pF, and the c1 bench gives 16.643 pF in band 7 and 50.277 pF in band
0 at tt, the difference being the node's gate loads. The run of band 7 at
the ss window's upper edge (0.465 V, -20 C, vco bench) swings the ring's
output from 0.461 to 0.666 V (0.205 V against the 0.160 V that full swing
needs, its low level 4 mV below vctrl), clk_out from -5 mV to 0.674 V, and
its last two periods read 2.1106 and 2.1125 ns after 2.5 ns of settling,
which gives the 0.4736 GHz of tuning.csv.
