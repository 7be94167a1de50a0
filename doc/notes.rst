.. ----------------------------------------------------------------------------
.. notes.rst    design failures met, with cause and fix
.. ----------------------------------------------------------------------------

====================
kitspan design notes
====================

Each note is a failure met while the design was built, with its cause, its
fix and the run that showed it, named by bench, corner and commit where
known. The measured tables are in the datasheet.

1. Closing the loop
===================

1.1 Detector out of step with the reference
-------------------------------------------

The first closed run, on the behavioural stand-ins (``make dev-loop``),
started 615 ps late instead of 100 ps and slipped a cycle, because the
divider's first edge reached the detector before any reference edge and
left dn set. The loop deck now adds a reference edge a cycle and a quarter
before the aligned one, and the run started at 100.3 ps and settled to
4.3 ps peak-to-peak over the last 20 cycles.

1.2 Repeated time points
------------------------

The waveform reader refused the behavioural runs, whose event-driven gates
repeat a time point. A repeated time now keeps its last row, and only time
going backwards is refused.

1.3 Transients that stop at the replica tail node
-------------------------------------------------

Transistor runs stopped with "timestep too small" at the replica tail node
(``xbias.rep_tail``, 0.15 fF between two large devices), whatever option was
tried. The oscillator and loop decks use gear with a 3 ps step limit, since
limits of 4 to 40 ps stalled at tt (the loop deck at 4 ps at 9.57 ns), and a
stalled run repeats at a finer limit (section 15.4), since the oscillator
bench at ff also stopped at 2 ps (band 0, 0.27 V, 34 ps into the run).
Removing both d2s cured a stall on band 4 at ff, and the root cause in the
compiled model is not found.

1.4 Operating points without gmin
---------------------------------

Operating points with the ring or the pump failed at -20 C, and the whole
loop's at every corner, because the compiled models add no gmin and the
decoders' inner nodes float. Every run carries ``rshunt=1e9``, whose
0.35 nA on vctrl is 0.31 ps of static error at tt (pump 1 at 4.56 uA) and
0.50 ps at ss and -20 C (2.64 uA), not the 0.1 ps of an earlier record,
computed against a 10 uA pump 1.

1.5 Bias generator's replica loop and range
-------------------------------------------

A doublet near 20 MHz took the replica loop's -3 dB point below 50 MHz,
because the pump's filter on its copy of vbn (a PMOS pass device into
500 fF) hung on vbn, and the pump's sources now take vbn directly. At vctrl
= 0.15 V the ring runs but vbn sits at the rail and vbp no longer follows
vctrl (replica gain 0.09), so full swing now needs the ring's low level
within 25 mV of vctrl and a swing of 80% of vdd - vctrl, and the window's
edges are bisected between the pump's limit and vdd/2.

1.6 Underdamped first lock
--------------------------

The first closed run at tt (pump 1 of 2 fins, pump 2 of 8, I2/I1 = 4)
overshot from 100.5 to -47 ps and rang at about 5.7 MHz (20.8 ps over the
last 20 cycles), a damping of about 0.24, since the gain from vbp is 0.32 of
that from vctrl (9.3 against 28.8 GHz/V). Pump 1 went to one tail fin (about
4.2 uA) and pump 2 to 24 fins (about 100 uA).

1.7 Damping under the plan
--------------------------

The measured gains gave a damping near 1.04 at N = 16 and up to 1.75 dB of
peaking at ff with C1 at 0.8 (computed, finding T4). C1 alone was raised, to
1.82 pF a fF of stage load (damping 1.40 at tt), as more I2/I1 or 1/gm also
widens the bandwidth. Before commit bd34a99 the model bench gave 1.55 dB and
0.93 at cap_scale 0.8. With gate-capacitance band loads the damping fell to
1.335 (``make model-params``), and C1 rose by 5% (about 1.37). C1 must be
fitted again whenever the ring's loads change.

1.8 Figures read off an unsettled tail
--------------------------------------

The first closed run at tt fell from 103 to 4.5 ps in ten cycles and drifted
to 5.8 ps at cycle 59, so lock_pp_ps (0.21 ps) came off an unsettled tail.
The slow root wn (zeta - sqrt(zeta^2 - 1)) with the resized C1 (1.40,
2.11e7 rad/s) is 8.9e6 rad/s, 28 cycles. Run B (commit f6c513b) undershot
to -4.98 ps at cycle 22 and ended at -3.55 ps, moving 0.011 ps a cycle.

2. Ring and band plan
=====================

2.1 Uneven band steps
---------------------

Segments in a plain geometric series gave band steps from 1.154 at the top
to 1.193 at the bottom, because the stage's own delay adds a fixed part to
the period. The segments are trimmed from a measured line of period against
segment fins.

2.2 An output load that followed cap_scale
------------------------------------------

A fixed 2.25 fF capacitor on each stage output scaled with cap_scale and
moved band 7 by 0.77 times at ss and 1.39 times at ff. It was removed and
the input pair enlarged.

2.3 vbn without a start-up device
---------------------------------

vbn rose on leakage alone (0.29 V after 20 ns at tt). A weak device gated by
vbp now pulls vbn up until the buffer runs.

2.4 No band plan at the ring's own corners
------------------------------------------

The corners were first chosen from a ring of kit inverters, slowest hot,
while the starved ring is slowest cold. Band 7 ran at 3.20 GHz at ss and
-20 C (51.2 for N = 16) and band 0 at 2.98 GHz at ff and 100 C (76.3 for
N = 10), a spread of 3.46 for band 0, whose ideal capacitors carried
cap_scale (development deck, schematic). The corners moved to the ring's
extremes, the segments became nmos_slvt gates, whose capacitance is largest
where the ring is fastest, and the input pair went from 60 to 32 fins when
band 7 still ran at 3.23 GHz. The search bench then gave band 0 a spread of
1.83 against the bound P/1.37 = 2.16, and every count inside 58 to 70.

2.5 Slow and settling rings near the window's upper edge
--------------------------------------------------------

A ring with fewer than three edges in its run was read as stopped, so the
window's upper edge at ss came out at 0.374 V, then 0.432 V, instead of
0.465 V (band 0 at 0.148 GHz). Runs are now planned from the ring's period
and repeated until a third edge, and a drifting ring, which bisected the
edge to 0.4568 V (vco bench at ss, commit 5ed6ba1), is read again from the
same run (commit 65ccf55, 0.465 V). Band 7 at 0.49 V at tt ran periods from
684 to 697 ps over 6 ns and read 0.5% fast from 1.5 ns, so a ring whose last
period is 0.2% off its first runs again with 1.5 ns more, at most twice.

2.6 Operating point of the oscillator deck
------------------------------------------

The vco bench at ff stopped on band 7 at vdd/2, because the operating point
failed at ``xbias.rep_tail`` from vbn guessed at 0.63 of vdd (0.55, 0.60
and 0.70 converged), and at ``xpump.pbias`` at cap_scale 1.2. A failed run
is now tried again from 0.55 and then 0.70 of vdd.

2.7 Frequencies and curves read from too few points
---------------------------------------------------

Band 7 at 0.255 V at tt ran at 10.222, 10.267 and 10.308 GHz with steps of
1.66, 1.22 and 0.6 ps (by hand), about 1% low at 60 points a cycle. A step
of about 80 points a cycle moved range_high by 0.46%, beyond its tolerance,
so the step rule (the deck's limit while that gives 50 points a cycle, a
sixtieth of the period otherwise) is kept exact. The tuning plot drew each
band from three points as two lines, and ``make plots`` now runs the vco
bench with seven points a curve.

2.8 Band 7 with doubled wire loads
----------------------------------

With wire_scale 2 band 7 ran at 3.377 GHz at ss and -20 C, and the search
ended on 54.02 for N = 16 (search bench, commit c119aa5). Each of its seven
off segments left a floating channel node whose wire load sits in series
with the segment, worth about 1.7 fins of segment at wire_scale 1 and 3.2
at wire_scale 2 (finding U4), and a driven hold would load band 7 with the
segments' overlap (finding V5). Four segments a node in decoded
combinations leave band 7 four floating nodes, and it then ran at 4.351 and
3.854 GHz at the two wire scales (search bench, commit de108f8).

2.9 A band step hidden between the two temperature ends
-------------------------------------------------------

The first four-segment trim (12, 28, 44 and 51 fins, commit 147eab3) met
search_count, but its band 5 to 6 step was 1.213 at ss and -20 C and 1.222
with cap_scale 0.8, and N = 14 counted 58.07 at ss and -10 C and 58.01 with
cap_scale 0.8. Segments of 14, 27, 43 and 48 fins (commit de108f8) bring
that step under 1.18.

2.10 No junction capacitance on any device
------------------------------------------

No device line carried ASEJ, ADEJ, PSEJ or PDEJ, which the kit's BSIM-CMG
cards leave at 0, so every run up to commit 75ecaea had no junction
capacitance at all, and every row was met on that schematic. With one
source and one drain region of 7 by 34 nm a fin on every device (commit
c805a2a, about 0.037 fF a fin and terminal at vdd/2), the search bench at ss
put every ratio in band 7 with counts of 50.8 (N = 10) down to 31.7 (N = 16)
at -20 C and a worst of 41.6 at 100 C. Band 7 at vdd/2 ran 1.983 GHz at
-20 C against 4.8 GHz before, and band 0 1.376 GHz, because each ring node
carries the drains of 156 fins of its own stage and every off segment's
floating channel node ties the segment's gate to ground through its
junctions. A unit test now fails on any design device without junction
geometry. The fix shares every drain region on a ring node (each input
device drawn as two fingers around its drain, each diode abutting its bias
load) and puts every band segment behind a ring-side p-type switch, so an
off segment leaves only the switch's small drain on the node. Band 7 at ss,
-20 C and vdd/2 then ran 3.816 GHz and every count fell within 60.06 to
68.14 at both temperature ends of every corner (search bench, commit
72dd888).

2.11 Operating point of seventy switches in band 0
--------------------------------------------------

The first bank with p-type switches had seven unary segments. In band 0 at
tt with vctrl at 0.65 V the oscillator deck found no operating point
("timestep too small", a singular matrix in the segment devices), so the vco
bench gave no range at tt (commit 393b76c), while ss and ff passed. The
failure needed all seventy switches on, and it stayed with other switch
sizes, thresholds and lengths, without junctions and with a 1 MOhm path to
vdd on each segment node. Four segments switched in combinations, as in the
bank before, converge there, and the vco bench then met its rows at tt
(commit 72dd888).

2.12 Band 0's spread with n-type segments
-----------------------------------------

Behind p-type switches, n-type gate segments left band 0's spread between
ss at -20 C and ff at 100 C at 1.92 to 1.95, too wide for band steps of
1.15. A p-type gate returned to vdd sits near the loads' own threshold, so
it loses capacitance at the slow corner as the loads lose current, and the
spread fell to 1.69 to 1.71 (development deck at vdd/2). The gain from vbp
rose with it, from 15.2 to 18.0 GHz/V at ss (jitter bench, commit 3b1a26f).

3. Detector and pumps
=====================

3.1 Pump amplifier out of saturation
------------------------------------

The pump amplifier's nmos pair left saturation above vctrl = 0.45 V, because
its rvt diode load sat at 0.28 V. slvt loads lift that node to 0.45 V and
the match window's top with it.

3.2 Replica loop upset by the enable
------------------------------------

Gating the pumps' bias nodes to the rails made the replica loop settle for
over 20 ns after every enable. The enable now switches a series device in
each branch.

3.3 Net charge of equal pulses
------------------------------

Equal 60 ps up and dn pulses left a net charge worth -3.4 ps at tt, because
the 20 nm nmos switch turned on earlier than the pmos one. The nmos switch
and enable went to 40 nm (-0.7 ps).

3.4 Band decoder without an operating point
-------------------------------------------

A band decoder of NAND and NOR stacks had no operating point at ss and
-20 C, its inner nodes floating. A pass-gate multiplexer, every node
driven, converges at all eight codes.

3.5 Pulses short of the switch gates
------------------------------------

Pump 2's 72-fin switches (4.4 fF on up) loaded the detector's 2-fin
outputs, so the pumps conducted partly and the detector gain changed about
3.5 times across lock, unseen by the 1 fF detector bench and the ideally
driven pump bench. At 48 fins up still peaked at 74% of vdd at ff and -20 C
and 85% at ss and 100 C (by hand). The outputs went to 8 fins, the
transmission gates to 2 and the upint and dnint inverters to 3, and every
switch gate now reaches vdd (row gate_swing).

3.6 Pump 2's switches degenerating its sink
-------------------------------------------

At 24 fins pump 2's switches dropped 39 mV at tt and cut I2 from 94 to
69 uA (pump bench). 48 fins drop 12 mV and cost 8% of I2.

3.7 Pump 1 mismatch
-------------------

I1 from one sink fin moved by 21 to 23% for 20 mV, about 24% sigma of up
against down. A 4 x 4-fin sink (5 mV, 0.91 to 1.08 times one fin's current
at ss and ff) and a 2 x 20-fin source (3.2 mV) followed, but in weak
inversion 3.2 mV is 6 to 10% of I1 (computed, finding U3, section 3.11).

3.8 Charge null moved by the stacks
-----------------------------------

With the switches at the stacks' rail ends, pump 1's charge null moved to
-8.9 ps at ff and -20 C (detector bench) and -12 ps at ss and 100 C (by
hand), the inner nodes charging from vctrl while off. Each switch now sits
below its stack's first device (-2.4 and +1.4 ps).

3.9 Narrow window at ff
-----------------------

The window was 130 ps at ff and -20 C, under the plan's 150 ps. The two slow
stages' gate loads went from 33 and 16 fins to 44 and 22, for 170 ps there
and 290 ps at ss and 100 C, clear of the 400 ps at which a high verdict is
wrong (detector bench).

3.10 Stale comments
-------------------

The detector's comments gave the switch gate as 1 fF, the window at ff as
175 ps and the outputs as crossing within 1.5 ps (measured up to 11 ps),
and its complement load on upb was a 20 nm device for 40 nm switches. The
pump's amplifier tail claimed 10 to 25 uA, where vbn of 0.37 to 0.55 V gives
2 to 16 uA. The netlists now state the measured figures. No size changed.

3.11 Pump sources in weak inversion
-----------------------------------

At about 0.4 uA a fin, with the rvt sinks at a gm/Id of 13 to 15 per volt,
pump 1's 4 x 4 sink and 2 x 20 source gave 9.3% sigma of the difference of
the two pumps' up/down mismatch at tt and 11.8% at ss and -20 C
(single-device offset decks, commit c119aa5), which sets pump 2's net charge
and the spur (finding U3). Pump 1 now has a 10 x 9 sink and a 5 x 43
source, and pump 2 and the replica 3-high sinks, which gives 5.5% at ss and
-20 C, just over the 5% aimed at (commit be96a5d, datasheet section 9).

3.12 Stacks below and above a switch
------------------------------------

A stack below its switch collapses while off and recharges in every pulse.
A 12 x 12 sink moved pump 1's null by -49 ps, and with a 6 x 60 source
raised its charge gain by 37% (detector bench deck, tt), so the stacks keep
that gain within 4% of the earlier stack's at tt and ss and 10% at ff. A
stack above its switch floats up while off and starts each pulse late.
Pump 2's 3 x 72 sink cut its gain by 8%, and a 2 x 480 source moved its net
charge at the null from 0.15 to 0.96 fC, so its source stays one device, a
ninth larger than the replica's, for 104.5 uA at tt (105.8 uA before).

3.13 Bias generator noise over the jitter budget
------------------------------------------------

The bias generator alone gave 7.01 ps at ss (jitter bench, commit c0b5b9d,
estimate, finding U1), 5.8 ps of it from the amplifier on 3 tail fins. A
device's noise falls as the square root of its current, so the replica and
the amplifier were scaled (19 and 75 times, datasheet section 11.1) and the
vbp buffer, the loop's resistor, stays one stage (finding V3).

3.14 The jitter bench's loop gains
----------------------------------

The jitter bench's loop first took the pumps' DC currents as gains (fn
2.66 MHz, damping 1.37 at ss against the model's 2.80 MHz and 1.465), while
the charge per cycle near zero error is 14% (pump 1) and 17% (pump 2) above
them, and it now scales a short detector run's charge to the lock point
(commit c24b199). Its one-sided 20 mV step then gave 11.2 GHz/V from vbp at
ss, where the slope is 15.0 GHz/V (15.2 GHz/V from the loop bench's pulse),
and it now takes 10 mV either side (damping at ss from 1.49 to 2.01).

3.15 Jitter deck stops at ff and ss
-----------------------------------

At ff and 100 C the jitter deck's operating point fell back on a transient
of over 140 s of CPU, its pump copies having no first guess, and guesses on
every copy's vbn and vbp fixed it (commit 4befc49, 138 s for the bench). At
ss it stopped with an invalid expression, because its pump-2 group named
Nsnk2, which had become the stack Nsnk2a to Nsnk2c (commit edc540d).

3.16 Bias generator share over its budget on the four-segment ring
------------------------------------------------------------------

The four-segment ring put N = 16 at ss in band 7 (vctrl 0.341 V,
40.5 GHz/V), and the share rose to 1.515 ps. A replica and amplifier 1.3
times larger fixed the share (datasheet section 11.1), but the loop deck
then found no operating point at tt ("timestep too small" at the trim's
first time point, at 3 and 2 ps, clean-clone run of c83bf5f), so the sizes
went back (commit 4bb7ffe). On the scaled ring N = 16 at ss moved to band 6,
and the share of 1.427 ps meets the row by 5% (section 15). A first guess on
vbn in the loop deck is the next attempt.

3.17 Reset pulse a third longer with junctions
----------------------------------------------

With junctions on every device the detector's reset pulse grew from 84.5 to
112.2 ps at ss and -20 C (detector bench, commit c805a2a), and pump 2's
charge in it moved the worst seed's spur toward the limit. Both reset delay
inverters at 20 nm in place of 40 nm bring it to 91.5 ps there and 44.35 ps
at ff and -20 C, 4 ps over the 40 ps floor (commit 8264d7f).

3.18 Pump 1's null moved with temperature
-----------------------------------------

Pump 1's charge null sat at -22 ps at ss and -20 C and +26 ps at ss and
100 C against pump 2's -5 and -2 ps, and the worst seed's spur reached
-29.87 and -28.36 dBc (pumps bench, commit c805a2a). The 45 fin regions on
p1_top charge in each pulse and drain into vctrl through the top source
device until the next one, more slowly when cold. Sharing the stacks'
inner regions on pump 1 alone moved the null further, to -22 ps from
-15 ps. Drawing the top source as two fingers around p1_top, with pump 1's
switches at 40 nm and the n-type one rvt, brings the null to -5.1 and
+4.5 ps and the worst spur to -34.17 dBc at ss and -20 C (commit 8264d7f).

4. Divider and start-up pull
============================

4.1 Charge sharing in the TSPC flops
------------------------------------

The first divider counted at 4 GHz but not at 1 GHz at tt, because stack
nodes shared charge onto held nodes (q1_a rose to 0.28 V) and flipped q1
during the 500 ps clock phase. The clock moved to the foot of every second
stage and swallow above q2, and held nodes stay above 0.667 V and below
0.04 V at 1 GHz. A 1-fin keeper, tried first, stopped counter bit 1.

4.2 Stalls in the divider's runs
--------------------------------

ngspice stalled at the divider's clock node with steps of 10 to 20 ps at
1 GHz, and at ff with plain trap, so the divider benches cap the step at
5 ps, use ``xmu=0.3`` and give the clock net its wire load. The ratio bench
reported missing fb edges after a change from 16 to 10 where the transient
had stopped on a time step too small, and a stalled run now repeats at 2 ps.

4.3 Ratio bits taken asynchronously
-----------------------------------

ratio[3:0] went to the counters straight from the ports, so a write could
mix old and new bits in one count. Four TSPC flops now sample the ratio on
every counter clock, and the counters load these copies at the terminal
count. On ``bench/blocks/div_ratio.sp`` (tt, 4 GHz, eight phases for each
of four changes) every output period was the old N or the new N, in order.

4.4 Start-up pull too slow for the larger C1
--------------------------------------------

With C1 at 47.9 pF in band 0 (57.5 pF at ss) the 24-fin pull settled in
310 ns at ss and -20 C, over 256 ns, so both pull devices went to 40 fins
(186.5 ns, 195.8 ns after C1's 5% rise). The pair then sank 11.6 nA from
vctrl at ff and 100 C with hold low, and topgate is now parked at vctrl
instead of vss, so both devices leak alike (0.24 nA at vdd/2).

4.5 Operating point of the analog top at -20 C
----------------------------------------------

The analog top had no operating point at -20 C in some bands with vctrl at
vdd/2 (bands 5 and 6 at tt, band 4 at ss), and had one 3 mV to either side.
The divider bench searches the band on its own deck and repeats a failed
run 3 mV either side. uic was not used, since it starts vctrl near 1.05 V.

4.6 Stop times printed to twelve digits
---------------------------------------

A run stopped at a time printed to twelve digits ended a fraction of a
femtosecond short, and the mean of vctrl failed at ss and 100 C. Stop times
are now whole picoseconds.

4.7 Divider speed with junctions
--------------------------------

With junctions the divider stopped counting between 11 and 12 GHz at
N = 15 and 16 at ss and 100 C, while the prescaler still toggled to 20 GHz
(development deck with the real tap d2s, commit c805a2a). The one-fin
counter flops were too slow, so the count after the terminal state reached
the fb flop's decode after q2's next high phase had begun, and fb fired
never or twice. Sizing one stage at a time moved the failure to the next.
The counters, q2 and the fb flop at 3 fins, the pclk buffer at 6 and the q1
flop doubled count to 16 GHz there (commit e84260f), against a top band
that runs away at 8.5 GHz at ss and 100 C and 13.7 GHz at ff and -20 C.

4.8 Operating point of the resized divider
------------------------------------------

With the resized divider the runaway pilot's operating point failed at ff
and 100 C for every vctrl nudge ("timestep too small" at the first time
point), because its dynamic nodes gave the solve no consistent state. The
divider deck now sets one power-up state on the divider's storage nodes,
and the count is 16 there (divider bench, commit 288d175). Every other deck
that holds the divider then failed the same way at ff and 100 C (the buffer
bench in band 4 and the model bench's tuning run in band 7, with trouble
reported at xbias.rep_tail), so the power-up state moved into the divider's
netlist as initial conditions, and the buffer bench met its row at ff
(commit e8a02f7).

4.9 Edge-noise operating point at ff with the resized divider
-------------------------------------------------------------

The jitter bench's edge-noise deck holds two dividers with their outputs
forced, and at ff and 100 C its operating point on the resized divider fell
to dynamic gmin stepping on xdivb's counter nodes, aborted a noise run and
did not end within the bench's 30 minutes, so random_jitter and bias_jitter
gave no figure at ff in the clean-clone run of 02c28ed. The divider's
power-up state in its netlist reaches transients only. The rows stand in
the open list until the deck's operating point is mended, for example with
a first guess on the divider's storage nodes.

5. Control logic
================

5.1 Writes lost after reset
---------------------------

The loop model's first register writes were lost, since the reset
synchronisers held the logic for two edges after rst_n rose. The Verilated
wrapper now gives both clocks those two edges first.

5.2 A false verdict from the count tolerance
--------------------------------------------

The logic bench allowed 1.5 counts of error on every comparison, which made
N = 15 on the linear plant look as if it could fail (band 3 counts 57.9 and
band 4 68.3). Counts are now rounded both ways and the logic's comparisons
followed.

5.3 Slips that the logic bench misses
-------------------------------------

The bench failed on 22 of 26 slips of the RTL. Two need a count exactly on
64 or a tie, which no plant gives reliably, a clear of write_error cannot
meet a refused write in one cycle, and a time-out while tracking is
undefined.

6. Loop model and model bench
=============================

6.1 Leakage counted twice
-------------------------

In the loop bench at tt (run A, C1 of 10.6 pF) the model settled about 5 ps
off the transistors, because the C1 deck's leakage (6.1 nA, 5.8 ps) counted
again what the detector deck's charge per cycle holds. The model now takes
each band's leakage less that of a ninth vctrl copy loaded as in the
detector bench (-4.93 less -2.11 nA at tt, so -2.82 nA, commits 93bf018 and
0d27e2c).

6.2 Model bench runs that stopped
---------------------------------

On two loaded cores the bench stopped at its 20-minute time-out with 64 of
84 runs done, so the points at vdd/2 now go first and the time-out is 30
minutes, since a planted fault reruns the bench on two cores. On commit
eca9286 it stopped on a stall at band 7 and 0.30 V at both extremes, and a
stalled outer tuning point is now taken again at half the offset.

6.3 Negative 1/gm in the cold start
-----------------------------------

1/gm extrapolated at its end slope went negative at vctrl = 0 V in the cold
start ("vbp resistance: none left at vctrl 0 V", model bench at tt). The
model holds the end values outside the measured levels (commit ef5b604).

7. Loop bench
=============

7.1 Model and transistors apart on the proportional path
--------------------------------------------------------

Run T (closed run at tt, commit c4a128b) fitted 12.19 MHz and damping 2.56
against the model's 8.96 MHz and 1.42, and step_error_pct passed with the
model 35 to 40% off (finding U2), because the model took kvbp and 1/gm away
from the lock point (datasheet section 13.2). Both now come from the lock
point (commit e65c8e3), and the loop bench compares both gains with the
model. The gain stays about 1.3 times the plan's, a damping near 1.9 and
fref/17 at tt, and pump 2 at about 18 times I1 would give about fref/22 and
1.45.

7.2 Half-step and preset-off runs
---------------------------------

Run B at half the step (1.5 ps, 30 cycles, by hand) started at 54.8 ps
against 107.2 ps and fell to -56.6 ps at cycle 14, because the ring runs
about 0.4% faster at the finer step than at the trim's 3 ps, so a half-step
check needs its own trim. With vctrl preset 15 mV high the first fb edge
came 1478 ps late, and in 60 cycles the loop pulled vctrl down 8.88 mV,
about 60% of the move, to 655 ps without a slip, so an integral-gain run
must read vctrl's step per cycle against the error.

7.3 Closed run over a corner's 30 minutes
-----------------------------------------

The closed run took 1203 s of one core at tt (clean-clone run), 1580 s at
ff after stalled attempts, and 2103 s at tt with KLU on a loaded machine
(run T). Every corner therefore takes the two-run fallback in a whole run,
and ``make loop`` runs the closed loop at tt.

7.4 The fallback's fit and its environment
------------------------------------------

A whole run stopped at ss with "the two open runs give the same vbn", two
trims a fraction of a millivolt apart giving no slope for the stand-ins, so
the fit takes its own open run 10 mV away when the trims span less than
5 mV (commit f3dcca8). The settling run set SIGNOFF_NETLIST with setenv,
unsafe while another thread starts ngspice, and now runs a copy of the
session on the fitted netlist (``Session::with_netlist``, commit 4dd2f78).

7.5 The stand-in divider's 3 ps edges
-------------------------------------

The stand-in divider's adc_bridge sees a crossing only at an accepted time
point, so an fb edge can carry one 3 ps step of delay. A change of the fit
by one part in 10^8 moved the settling figures at ss by up to 5% (runs S and
S2, commit c4a128b), and a few parts in 10^5 moved lock_pp at tt from 4.48
to 3.45 ps, so these figures repeat only to a few picoseconds.

7.6 The integral run started a cycle off
----------------------------------------

The first integral-gain run placed the reference on the fb edge, so up was
pending at enable and the loop started a cycle off (integral gain -93.5
against 211.4 per us^2, step_error_pct 144%, loop bench at tt, commit
ef5b604). The reference now starts one slip ahead (commit bdb1557), and the
run fell steadily from 315 to 881 ps with vctrl moving 0.88 mV, 2% from the
model (by hand).

7.7 Loop gain doubled by the refitted ring
------------------------------------------

With junctions and the p-type band segments, the ring's gain from vbp rose
to 0.55 of its gain from vctrl (18.5 against 33.6 GHz/V in band 7 at ss),
against about 0.3 before, so the proportional gain doubled. The model bench
at tt gave a worst fref/bw of 7.94 against its limit of 15, with damping
2.52 at N = 16 (commit bce8df7). Pump 2 at 0.475 of its size and C1 1.25
times larger gave a worst fref/bw of 20.43 at tt and 20.28 at ss, and
peaking of 0.84 and 1.03 dB (model bench, commit edcffe0).

7.8 vbp buffer noise over the bias generator's share
----------------------------------------------------

The narrower loop passed more of the vbp buffer's noise, which reaches the
ring at the raised gain from vbp, and bias_jitter at ss rose to 1.997 ps
against 1.5 ps, the buffer alone giving 1.737 ps (jitter bench, commit
180dde3). The buffer is now a whole ring stage, three times its first cut,
and pump 2 follows it at 1.425 times its first size, which keeps the
proportional gain and leaves the diode over twice pump 2's current. bias_jitter at ss is then 1.380 ps, with the buffer
at 0.984 ps (jitter bench, commit b8d0329).

7.9 Pump 1's current through a long pulse
-----------------------------------------

In the ten-cycle run with vctrl preset 10 mV off, pump 1's sink gives
2.66 uA as a pulse starts and settles at 1.96 uA after about 300 ps, because
the stack below its switch recharges first. The model's charge curve ends
at 56 ps and is extended with its end slope of 2.33 uA, so the 375 to
1640 ps pulses of that run integrated 18.8% less than the model (loop bench
at ss, commit edcffe0).

7.10 Duty cycle low at ss with junctions
----------------------------------------

With junctions the d2s's nominal duty fell to 48.92% at ss and 4.0 GHz, and
the worst seed reached 46.81% against the 47% limit (buffer bench, commit
b8d0329), while tt gave 47.52 to 51.34% and ff 48.25 to 51.85%. Restore
inverters of 4/5 fins overshot to 52.94% at ss. Restore inverters of 4/4
fins in place of 6/4 centre it at 49.99%, and every seed lies within 47.88
to 52.47% at ss, 48.40 to 52.21% at tt and 49.04 to 52.38% at ff (buffer
bench on b8d0329 with that change).

8. Sign-off runs and run time
=============================

8.1 A kit cell missing from the loop netlist
--------------------------------------------

The first sign-off run on a clean clone showed that the loop bench's netlist
lacked the kit inverter, because signoff brings only the kit cells that a
listed cell places. The inverter is now a listed cell with the kit's own
netlist.

8.2 A planted fault that its row could not see
----------------------------------------------

The band switches written with the p-type model were meant to fail
range_low, and the faults run on the schematic showed that they did not:
every segment floats, and band 0 still falls to 1.09 GHz (tt), 1.41 GHz (ss)
and 1.00 GHz (ff) at the window's upper edge. The search counts were 124
(tt), 108 (ss) and 153 (ff), so the fault now names row search_count.

8.3 The C1 fault and the model bench
------------------------------------

A first candidate fault, pump 2's sink at 2 fins, cut the proportional charge
for fb late only and gave 1.61 dB of peaking at tt, too close to the limit,
so it was not kept. C1's fixed part unconnected failed the peaking row at
every corner (2.03 dB at tt, 4.33 dB at ss, 1.85 dB at ff, model bench on
patched copies), but it reran the whole model bench at every corner, 1516 to
2046 s of CPU each, and set the faults phase (860 s in the run of f3dcca8).
The fault now aims at row c1_span on the c1 bench (commit b8a15a4), which it
fails at every corner in 9 to 11 s of CPU a corner.

8.4 Power judged in the wrong unit
----------------------------------

signoff did not judge power in the fallback at ss (run S), because 0.506 mW
is a fortieth of the 20 mW limit and it took the figure for one in the
wrong unit. The configuration now lists power_mw as printed.

8.5 Every bench at once
-----------------------

A whole sign-off run on a clean clone of commit 84232f7, with each bench
running four to eight ngspice, loaded the machine to 35, so the closed runs
of 2000 s of one core would have taken about two hours. It was stopped after
36 minutes. The number of ngspice that each bench runs at once in a whole
run is now set in the configuration.

8.6 Whole run over the 45-minute ceiling
----------------------------------------

The whole ``.ci/run`` on a clean clone took longer than the 30-minute target
up to commit a2566e2. The runs are listed in datasheet section 23.1, with
the planted faults caught where the run counted them.


The cuts between them, each checked against the bench's own figures before
the change, were the following.

* The oscillator and search decks plan every run's step and stop from an
  estimate of the ring's period (vco job at tt from 1324 s to 786 s of CPU).
* The detector's slipping runs take three pulse sources and stop at 520 ps,
  and the divider's runs are planned from a short run (divider job at tt
  and -20 C from 983 s to 486 s).
* The model bench runs again at its second capacitor extreme only the decks
  that cap_scale moves beyond tolerance, with three bands at vdd/2 and a
  short charge and fb late run (4301 s to 1774 s at tt, then 1918 s to
  1652 s).
* The loop bench runs its decks with KLU (closed run 7% less CPU), and its
  fallback's runs wait only for the runs whose results they use (run S3 to
  run S4 at ss, 1892 s to 1392 s of wall time, every output file the same).
* The control window runs each band at the pumps' edges and vdd/2 once
  (vco job at ss from 1675.8 s to 845.8 s).
* The C1 fault moved to the c1 bench (section 8.3), and the search bench runs
  four wide in a whole run.

In the run of 63a0f3e the benches' runs took 22,300 s of CPU (datasheet,
section 14). In the run of a2566e2 they took 17,887 s (loop 6451, vco 3644,
model 3628, detector 1717, divider 984, search 888, jitter 540, c1 34), with
the new jitter bench and the loop bench's preset10 run (about 300 s a
corner) paid for by the cuts of section 8.7, and the whole run ended 7 s
inside the ceiling, with one settled-step run of ``make steps`` beside it.

8.7 Runs in CI that no row read
-------------------------------

The detector bench's 30-cycle charge run (122 ns) served its rows only
through the three cycles within 5 ps of zero error, and the divider bench's
band probes and delay run gave figures that no row reads, since the model and
loop benches measure the delay themselves (the review of the logic, the model
and the true corners, finding U5). A 22 ns gate-swing run from 12 ps early
now gives the gate swing, and the whole charge run and the divider's delay
runs run only with KITSPAN_DETECTOR_CHARGE=1 and KITSPAN_DIVIDER_DELAY=1
(commits f6202e8 and edc7dbb). Over tt, ss and ff at -20 and 100 C the two
benches took 4172 s of CPU before and 2365 s after, and every figure that
they still print is unchanged but one, gate_swing at ff and 100 C (99.1079
to 99.1078%) (detector and divider benches, c119aa5 against edc7dbb,
schematic, load average 5 to 10).

8.8 Levers found closed
-----------------------

These were tried and would have moved figures or stopped runs.

* A larger step limit stalls every transistor deck (section 1.3), and in the
  detector's charge run gear at 4 ps moved pump 1's gain by -6.8%.
* KLU on the oscillator deck stalled at its first runs, and on the
  detector's charge run it moved an edge (up to 0.69 V on the switch gates).
* 60 time points a ring period in the divider's runaway run moved
  runaway_ghz by -0.23% at tt and -20 C, since gear slows the ring as its
  step grows, so it keeps 72.
* The model bench's charge curve at the second extreme as a multiple of the
  first extreme's left points 3.6% off their own runs at tt, so the first
  curve is shifted to meet a short run of its own instead.

8.9 Control window searched for the trims alone
------------------------------------------------

The loop bench searched the control window's edges at every corner, although
it used them only to clamp its trims, which land within a few millivolts of
vdd/2. At tt the search took 23 runs and 470 s of CPU, a fifth of the bench,
much of it band 7 run again with longer settling near the window's upper
edge. The bench now checks the trims' span directly: both ends must lie
inside the pumps' match window, and bands 0 and 7 must run with full swing at
both ends. The edge search runs only when the check fails, and the model's
third tuning point no longer waits for it (commits 884b339 and fbd3bab). At
tt the check took 6 runs and 54 s, and every figure that the bench prints
other than the window's edges and its CPU was unchanged (loop bench with the
fallback at tt, d7434c9 against 884b339, schematic). bench_cpu_s fell from
2227.5 s to 1925.8 s, less than the 416 s of runs removed, because the same
runs took more CPU on the busier machine (settle 417.3 s and then 491.0 s).
At ss, where bands 0 and 7 keep full swing at the pumps' edges, the loop
bench's edge search took 6 runs and 120 s and the check 5 runs and 42 s
(d7434c9 against d2e9f0b, loop bench with the fallback by the bench
program). At ff the same edge search took 20 runs and 200 s in the vco bench
(d7434c9), so the check should save about 160 s there. The loop bench was
not run at ff.

8.10 Operating point of the oscillator deck
-------------------------------------------

Every run of the oscillator deck at tt failed the direct Newton solve of its
operating point and went on to dynamic gmin stepping, after about 4.6 s of
CPU. The deck now starts with gmin stepping (noopiter, commit d2e9f0b). By
hand, band 0 at 0.35 V took 15.4 s instead of 20.2 s with the same 987 time
points, the clk_out edges equal to 1 fs and every output within 2.4 uV. The
deck serves the vco, model, loop and jitter benches. At ss and -20 C the
same runs took 5 to 8 s before the change, so nothing was gained there.

The operating point that gmin stepping reaches alone differs by less than a
nanovolt, and that moves which runs stall at the replica's tail node.
Band 2 at 0.509 V at tt and band 0 at 0.225 V at ss stalled at both step
limits and ran from vbn guessed at 0.55 vdd (run_guessed), where the runs
without the change had not stalled. Stalls occur without it as well (band 0
at 0.280 V at ff, vco bench, d7434c9). These repeats took 95 s at tt and
21 s at ss and are included below.

The benches before and after are listed in datasheet section 23.2
(schematic, load average 8 to 12). The vco bench ran its wire_scale 1 job
with one ngspice at a time, and the model and loop benches ran two at a
time.


In the model bench, band6_mid_ghz fell by 0.023% at both capacitor
extremes because its run took other neighbours for its plan (1.68 ns against
1.59 ns), as the order in which the runs end decides. peaking_db went from
0.710648 to 0.71064 dB, and ref_over_bw, lock_time_us and analog_area_um2
did not move. Every other change was below 1e-4 %.

In the loop bench every transistor figure stayed within 1e-5 of its value,
and step_error_pct and power_mw did not move. The settling run's figures
moved: lock_pp_ps from 3.002 to 3.392 ps, phase_error_ps from 16.342 to
16.054 ps, spur_dbc from -42.856 to -42.868 dBc and initial_error_ps from
97.85 to 101.67 ps. At ss the transistor figures again stayed within 1e-5,
and lock_pp_ps went from 4.576 to 4.105 ps, phase_error_ps from 25.106 to
24.997 ps and spur_dbc from -36.215 to -35.965 dBc (d7434c9 against
d2e9f0b, bench_cpu_s 1296.4 and 1238.6 s). At tt the fitted stand-ins
differed by 1e-9 (beh_ring_f0) to 5e-6 (beh_ring_kvbp), and that moved the
first fb edge of the open run on the stand-ins by 1.4 ps, because the
behavioural divider's input bridge puts each edge on an analog time point
(up to 3 ps apart). Every edge of that run therefore carries up to one time
step of numerical noise. The moves of lock_pp_ps and phase_error_ps lie
inside it, and spur_dbc, read from the same edges, moved by 0.01 dB at tt
and 0.25 dB at ss. The loop bench's total at tt fell mostly with the
machine's load, since lock10 took 303.8, 310.7 and 165.0 s in three runs of
the same deck.

Counted from the runs, the operating point saves about 4.6 s for each
oscillator deck run at tt, less the repeats of stalled runs: 140 s in the
vco job (measured) and 200 to 316 s in the model bench. At ss it saves
nothing. At ff it saved 0.1 to 1.6 s a run in three pairs by hand (band 0 at
0.368 V stopped at 0.2 ns, 3.1 to 3.8 s without it), with the outputs within
1 nV, and no ff bench was run.

8.11 Levers found closed
------------------------

These were measured by hand on the decks of the loop bench's runs at tt,
with and without noopiter, stopped at 0.3 to 0.5 ns so that the operating
point took most of the CPU. The CPU of one run varied by up to five times
with the machine's load, so each pair ran three times where it mattered.

* On the loop deck the direct solve fails at its first iteration under KLU,
  so noopiter has nothing to save (4.3 s without it and 8.4 s with it).
* On the search deck noopiter was slower in two pairs of three (medians
  4.3 s without it and 6.9 s with it).
* On the divider deck it saved 0.8 to 0.9 s of 3.6 to 5.0 s in each of
  three pairs. That is a few seconds a bench, too little to carry without a
  run of the divider bench, which was not made.
* On the detector deck the detector's flip-flops started in another state
  with noopiter, so one output differed by 0.70 V.

The fallback's settling run (417 s at tt) spends 36,000 of its 124,000 time
points in bursts of steps near 30 fs after each edge that the behavioural
divider's input bridge sees, eight a nanosecond. A divider stand-in that
needs no event at every ring edge could save about a quarter of that run,
but it changes the stand-ins that lock_pp_ps, phase_error_ps and spur_dbc
come from, and it was not tried.

8.12 Points at vdd/2 in the vco bench
-------------------------------------

The vco bench ran every band at the control window's edges and at vdd/2,
although the range and overlap rows read only the edges and no row or
report read the points at vdd/2 (band*_mid_ghz, band*_down_pct,
band*_up_pct and the bench's own search_count_worst, which the search bench
measures with the start-up pull for its row). A whole run now takes the
edges alone, and ``KITSPAN_TUNING_POINTS`` (2 by default, or an odd count of
3 or more, 7 for ``make plots``) brings the points back. Bands 0 and 7 still
run at vdd/2 where the window's edge search needs them. Each job of the vco
bench runs six oscillator decks fewer: 32.9 s of CPU in the wire_scale 1
job at tt and 32.6 s in the wire_scale 2 job (vco bench at tt,
``KITSPAN_VCO_JOBS=1``, dda43f0 against 70b9f6a, schematic). fmin_ghz,
fmax_ghz, overlap_pct, both window edges, every band's gain and
swing_least_pct printed the same values in both runs, since the runs at the
edges took the same plans from the same neighbours. In a clean-clone
sign-off run of 2c81b2b that did not finish, the six points took 45.4 s at
ss and 40.0 s at ff, so a whole run saves about 200 to 270 s over its six
vco jobs.

8.13 Search bands that no ratio reads
-------------------------------------

The search bench ran all eight bands at the hold level, while the search
for N = 10 to 16 reads five or six of them at a corner (bands 2 to 6 at tt
and -20 C). Bands 2, 4 and 6 now run first side by side, since band 4 is
always read and band 2 or 6 next, and each later round runs the bands that
the searches may read next. An unknown band is guessed from its run
neighbours, and where a guess lies within 5% of a target both outcomes of
that comparison are run. The rounds end only when every ratio's search
reads run bands alone, so the counts are those of the search over all
eight. The band frequencies, the largest step and the hold offset, which
only the wire-load report reads, come from every band with
``KITSPAN_SEARCH_ALL_BANDS=1``, which ``make wire2`` sets.

At tt and -20 C the bench ran five decks instead of eight and took 42.1 s
of CPU instead of 67.7 s (search bench with ``--at temp=-20``,
``KITSPAN_SEARCH_JOBS=1``, dda43f0 against 974b8cb, schematic).
search_count_worst stayed at 58.4701, and count_n10 moved from 63.9653 to
63.9565 (0.014%), because band 2, run first, took a longer plan (3.15 ns)
and read 2.4983 instead of 2.4986 GHz. Band 6 moved by 0.013% for the same
reason, and every other figure was unchanged. With the band-switch fault
applied to a copy, the same bench at the same point ran bands 2, 4, 6, 0
and 1 and ended on 161.872 against 161.876 over all eight bands, so row
search_count still fails, and it took 40.8 s of CPU instead of 62.2 s
(dda43f0 against 974b8cb). The faults phase reruns this bench at all six
jobs, so the cut counts in both phases, about 20 to 25 s a job in each.

8.14 Band searches repeated in the buffer bench
-----------------------------------------------

The buffer bench searched the lock points of 4.0 and 2.5 GHz side by side,
each with its own band runs at vdd/2, so band 4 ran twice at every corner
and band 2 a second time at ff, with the same deck and settings. The two
searches now share their runs at vdd/2. At ff the bench ran 52 decks
instead of 54 and took 193.0 s of CPU instead of 203.9 s, and every figure
was unchanged, all 40 duty_pct values included (buffer bench at ff,
``KITSPAN_BUFFER_JOBS=1``, dda43f0 against 974b8cb, schematic).

The secant of the lock point ran two levels under one label at ss
(n10_lock1_326mV and n10_lock2_326mV) and at ff (n16_lock1_352mV and
n16_lock2_352mV). These were not one level run twice: the decks hold
0.3263 and 0.3260 V, and 0.3521 and 0.3516 V, and the first of each pair
missed the 0.2% tolerance, so neither run can go (the unfinished
clean-clone run of 2c81b2b).

8.15 The pulse pair's plain run and the trim check
--------------------------------------------------

The pulse pair that gives the gain from vbp ran a plain run of the loop
deck to 6.3 ns at the same vctrl as the first trim, whose deck differs only
in its stop. ngspice took the same 2126 time points to 6.3 ns on both, with
equal values on every vector (loop bench at tt, the unfinished clean-clone
run of 2c81b2b), so the pulse gain now reads the first trim up to the
pulsed run's end, and makes its own plain run only when the first trim did
not run at the guess. The divider delay now runs before the pulse, so that
the gain waits on the first trim no longer than the fit already did.

The trim check ran bands 0 and 7 at both ends of the trims' span, 0.1 mV
apart at tt and 1.2 mV apart at ff. Full swing is lost once on the way out
from vdd/2, so a span on one side of vdd/2 is now checked at its end
farther out alone, and a span across vdd/2 at both ends.

At ff the loop bench ran 24 decks instead of 27: pulse_plain (26.0 s of CPU
and a stalled attempt at 3 ps) and bands 0 and 7 at 0.3520 V (14.2 s) are
gone, and bench_cpu_s fell from 1534.3 to 1466.7 s, of which about 45 s are
the runs removed and the rest the machine's load (the settling run took
272.2 and 265.7 s). Every other figure that the bench printed was
unchanged, kvbp_ghz_per_v, vbp_ohm, lock_pp_ps, phase_error_ps, spur_dbc,
power_mw and step_error_pct included, because at ff the first trim and the
pulsed run stall at different step limits and the pair runs again at
1.8 ps, as before (loop bench with the fallback at ff,
``KITSPAN_NGSPICE_AT_ONCE=2``, 6eb9dc8 against abb6c7f, schematic).

At tt, where neither run of the pair stalls, the gain now comes from the
first trim itself. The bench ran 22 decks instead of 25, without
pulse_plain (20.5 s) and bands 0 and 7 at 0.3460 V (12.3 s), and
bench_cpu_s fell from 1056.2 to 1003.5 s (same runs and commits as at ff).
pulse_advance_ps and kvbp_ghz_per_v were unchanged, and vbp_ohm moved from
923.420 to 923.426 Ohm (6e-4 %), since the vbp area now ends on the first
trim's time points instead of the plain run's last steps before its stop.
That moved the fitted stand-ins by a few parts in a million, and the
settling run's figures moved as section 8.10 describes for such changes,
because every edge of that run carries up to one time step (3 ps) of
numerical noise: lock_pp_ps from 3.870 to 4.081 ps, phase_error_ps from
16.984 to 17.094 ps and spur_dbc from -42.062 to -42.133 dBc. The
tolerance taken for these figures is that noise (0.5 ps for lock_pp_ps
and phase_error_ps, 0.3 dB for spur_dbc), and every row kept its margin.
power_mw, step_error_pct and every lock10 and preset10 figure were
unchanged. ss was not run, and there the cut is the plain run alone
(about 21 s in the unfinished clean-clone run of 2c81b2b), since its
single trim needs one level anyway.

8.16 Runs at once
-----------------

The loop bench runs three or four ngspice at once whatever its job widths
(section 14.1). ``KITSPAN_NGSPICE_AT_ONCE`` now bounds the runs of any
bench. Every run takes a place before it forks and gives it back once it
has been reaped, so parts that wait on each other never hold a place while
they wait. Unset, as in a whole run, nothing is bounded, since the loop bench's
settling run would otherwise wait behind lock10 and preset10 on the
longest path of the run.

8.17 Leads measured and not taken
---------------------------------

* The loop bench at ff spends about 13% of its CPU in transients that stall
  at 3 ps and are run again at 2 ps (1534.3 s of bench_cpu_s against
  1327.1 s in the runs that finished, the run before of section 8.15, and
  1566.5 s against 1344.8 s on commit 1c40418, section 15.4). Starting its
  loop decks at 2 ps would also move the trim_fit and settling runs, which
  finish at 3 ps, and with them every settling figure, so it was not tried.
* Running band 4 alone first in the search bench, and then only the bands
  that the searches read, would also save band 6 where no ratio reads it
  (ff), but it puts three or four rounds on each job of the faults phase
  instead of two, so it was not taken.
* The model bench runs the tuning points 50 mV either side of vdd/2 and the
  gain from vbp in all eight bands, four runs of about 8 s a band, although
  the cold starts of N = 10 to 16 at tt lock in bands 1 to 4 alone at both
  capacitor extremes (the unfinished clean-clone run of 2c81b2b). Its
  parameter files hold every band, and the logic bench's committed file
  comes from this bench, so the bands that no cold start uses were not
  left out and no run was made.


8.18 A crawl that outlasted the jitter bench
-------------------------------------------

In the clean-clone sign-off run of commit c7430c2 the jitter bench at ff
ran its gain-from-vbp run 10 mV below (gain_vbp_below, band 2, vbn guessed
at 0.63 vdd) for over 25 minutes, and the bench ran into its
30-minute limit. The same deck by hand crawled at about 8 time points a
second (1200 points in 148 s), and with a step limit of 2 or 1.8 ps it
crawled as well, while vbn guessed at 0.58 or 0.68 vdd, or the direct
Newton solve left in, finished in 5 to 6.5 s. The deck's guard of twenty
times the planned points would have stopped the crawl only after about
25 minutes. Every run of the oscillator deck in that sign-off run took at
most 1.51 times its planned points (346 runs), so the guard is now three
times, which stops such a crawl in about four minutes and hands it to the
next guess on vbn. The jitter bench alone at ff on commit b66e00d (``signoff
sim``, schematic) stopped the crawl, finished the run from 0.55 vdd in
5.6 s and met its rows (rj_ps 1.722 ps, bias_jitter 0.767 ps), in 552 s of
CPU against 354 s in a run without the crawl.


9. Open against the plan
========================

* The detector, divider, model and vco benches miss their CPU targets
  (200 s and 250 s a job, 1000 s a corner and 500 s a job), and CI its
  ceiling (section 8.6). The levers left are the loop bench's fallback,
  which repeats the vco and model benches' work, the oscillator deck's
  operating point (4.6 s a run, and reaching it otherwise moved the
  waveform by up to 89 uV), and fewer ngspice at once.
* The C1 deck's operating point needs dynamic gmin stepping at tt and ss,
  and band 2 at 0.23 V at ss and band 7 at vdd/2 at ff stall twice before
  they finish from the other guess on vbn, for causes not looked into.

10. Output buffer
=================

10.1 The d2s share of duty sigma
--------------------------------

Single-device offset runs (10 mV on one device, the d2s driven by one
recorded ring cycle at tt and 4.0 GHz into 20 fF) gave the d2s 0.72% of duty
sigma with 6-fin mirrors, and 12 or 18 fins at 20 nm did no better, as the
mirror's duty per millivolt rose with its fins (Namd 0.028 to 0.052 %/mV,
Namo 0.049 to 0.060 %/mV), so the mirrors went to 40 nm and amplifier a's
tail to 6 fins. Amplifier a moved the duty two to three times as much as b
(Naip 0.070 against Nbip 0.018 %/mV), the 1-fin cross-coupled pair being too
weak for restb to share resta's edges, so it now takes three quarters of
the input fins (a stronger pair of 2 and 4 fins did not help), and the d2s
share fell to 0.63%.

10.2 The wider amplifier moved the duty up
------------------------------------------

The nominal duty at tt and 4.0 GHz rose to 50.58% (buffer bench just before
commit 6246a3b). Restore inverters of 6 n-type and 4 p-type fins bring it to
50.00% at tt, 50.07% at ss and 50.93% at ff.

10.3 The ring's own mismatch is the larger share
------------------------------------------------

Row duty_cycle was still missed at ss and ff (sigma 1.70% at ss and
-20 C), because the ring's stage devices gave 0.95% of duty sigma at tt,
more than the d2s (datasheet section 16). The ring and the d2s input stages
were scaled together (section 15).

10.4 Warm starts and step limits
--------------------------------

A cold start needs about 1 ns to settle the duty, twice the bench's budget
over 40 seeds, so each seed starts from the nominal run's state a tenth of
a period before a rising edge. Its first cycle was up to 0.32% off (seed 12,
tt) and the next two agreed within 0.025%, so the first is dropped. A warm
start stalls at the replica tail node with a 5 or 4 ps step limit at
4.0 GHz and 4.5 ps at 2.5 GHz, so every run keeps 3 ps (84 points a cycle).

10.5 CPU over the budget
------------------------

The bench took 305, 412 and 361 s of CPU at tt, ss and ff against 300 s,
and 195 s in a rerun at tt (commit cae9ab1). Its two lock point searches,
which share no runs, took 100 s at tt and 181 s at ss.

11. Pump mismatch
=================

11.1 Seeds without an operating point
-------------------------------------

The first pumps deck started its inputs high, as the detector bench does.
The detector's flip-flops then rest half way at the operating point (up and
dn at 0.65 V, both pumps half on), and 13 of the 20 seeds at tt found no
operating point with their offsets ("timestep too small" at the initial
time point, pumps bench at tt, commit 1e47a32). A nodeset on the outputs
left the half-way point in place. Both inputs now start low, where the
detector rests idle with up, dn and rst at 0, and rise at 50 ps to arm it.
Every seed then starts, and the first time point gives the leakage into
vctrl with the pumps idle.

11.2 Bench over its CPU budget
------------------------------

The first bench found the lock point by the band search and secant steps
and ran the pump deck for two periods at a 3 ps step. A job at tt spent
about 95 s of CPU in seven oscillator runs and 6 to 9 s in each of 23 pump
runs (commit 1e47a32), against a target of 150 s a job. Three changes
brought the jobs to 63 to 76 s (commit 836b292):

* The pump deck runs at a 4 ps step (charge per cycle within 0.5% of the
  2 ps figure) and reads the period right after one settling pulse (within
  0.15% of the next two periods, nominal deck at tt by gear, by hand).
* The gain from vbp is read in band 5 at vdd/2 and scaled to the carrier,
  which drops the search's runs. In proportion to the frequency the gain
  differs by 2.3% over bands 3 to 7 in the model bench's figures at tt, and
  band 5's lies 2.5% under band 7's at ss and -20 C (by hand), so the spur
  there reads 0.2 dB low. Band 4 came first, but its gain run at tt and
  100 C stalled twice before it started from another guess on vbn (163 s,
  commit 087fc2c). At ff every band stalls at 3 ps and finishes at 2 ps.
* Every run after the nominal one takes the nominal operating point as a
  nodeset, which skips about 0.9 s of gmin stepping a run at ff (same
  charges for seed 1 at ff and -20 C, by hand).

The CPU of the same runs moved by up to 1.8 times with the machine's load.

11.3 Net charge taken for the spur
----------------------------------

The spur was first taken from pump 2's net charge per cycle. Near balance
that charge is small, but pump 2's pulses and the stacks' tail of about
1 ns still carry charge at fref in quadrature. At tt with fb 10 ps early the
net charge is 0.15 fC and its component at fref 0.39 fC (nominal deck of
the first whole run, commit b4fac54, schematic, read by hand). The net
charge gave -49.3 dBc for the nominal seed at tt against -42.9 dBc from the
loop bench. The bench now takes the component at fref, which gives
-44.4 dBc (commit 836b292).

11.4 Worst seed's spur at ss and -20 C
--------------------------------------

At ss and -20 C seed 13 gives -31.18 dBc against the -32 dBc row, and the
other 19 seeds and the other five jobs meet it (pumps bench, commit
836b292, schematic). Its static error is -40.6 ps, and pump 2's charge at
fref at that error 1.68 fC. Pump 2 keeps charge in lock because the loop
settles where pump 1's charge and the leakage cancel, and pump 2 then
delivers its gain (-0.060 fC/ps) times the distance from its own balance
point. The nominal seed settles at -21.6 ps (7.0 ps of it from the -4.4 nA
of leakage into vctrl), while pump 2 alone balances at -11.2 ps, so pump 2
keeps 0.63 fC a cycle without any mismatch. Bringing the two pumps' balance
points together at ss and -20 C would move every seed's in-phase charge by
-0.63 fC and put seed 13 near -34.3 dBc (computed with the bench's gains,
its quadrature part taken as it stands). This was the first attempt,
the design as it stood; sections 11.6 and 11.7 give the second and third.

11.5 Ringing of the held sources' currents
------------------------------------------

With trap integration the currents of the sources that hold vctrl and
pump 2's output rang from one time point to the next after each pulse, up
to 1.5 uA on vctrl and 49 uA on vbp at ff and -20 C (commit 3721af9),
because the capacitance on a held node keeps its companion current and
flips its sign every step. The integral over a period then depended on
where the window ended, and pump 2's charge per cycle came out 13% under
the same deck's with gear (-1.13 against -1.31 fC, nominal deck at ff and
-20 C, by hand). The deck now integrates by gear. The detector deck holds
the same nodes with trap and was not checked for it.

11.6 Pump 2 with unequal sides
------------------------------

The loop settles where pump 1's charge and the leakage into vctrl cancel,
and at ss and -20 C that point lay 10.4 ps earlier than pump 2's own
balance (section 11.4). Pump 2's sink was first made 15% stronger than its
source at DC: the source went from 268 to 252 fins and the sink stack from
three 80-fin to three 89-fin devices. The difference moved pump 2's balance
earlier in proportion to the reset pulse, by 11.1 ps at ss, 7.2 and 7.6 ps
at tt and 5.4 and 6.0 ps at ff (-20 and 100 C), and the sum of both sides
held the charge gain G2 within 1.3% at every job.

The size was chosen by hand runs of the nominal pumps deck with eight
source and sink pairs at ss and -20 C, six of them also at ss and 100 C and
two at tt and ff. Each pair's change of pump 2's charge at fref was added to
the 20 seeds' charges of the run before the change (pumps bench, commit
dda43f0, schematic). A shift of about -11 ps at ss gave the lowest worst
spur over the six jobs. The nominal seed's in-phase charge vanishes with a
shift of 13 ps at ss and -20 C but of 2.2 ps at ss and 100 C, because the
leakage there is smaller against pump 1's gain, so no single shift serves
both ends. A weaker source alone cut G2 by 4 to 6%.

The pumps bench then met the row in every job (commit 366903d, schematic).
The worst seed gave -34.98 dBc at ss and -20 C (seed 13, was -31.34 dBc in
the run of commit dda43f0) and -34.84 dBc at ss and 100 C (seed 5, was
-37.35 dBc from seed 13). The other jobs gave -39.28 and -36.53 dBc at tt
and -41.23 and -40.18 dBc at ff (-20 and 100 C). The static phase errors
moved by under 0.05 ps.

The stronger sink had two costs. Its charge arrives later in the cycle,
which raised the quadrature part of the nominal seed's charge at fref from
0.28 to 0.41 fC at ss and -20 C and from 0.37 to 0.57 fC at ss and 100 C.
And at 100 C the loop then settled past pump 2's balance, so the nominal
seed's spur rose there (ss -46.6 to -40.1 dBc, tt -50.8 to -41.7 dBc, ff
-53.3 to -45.3 dBc) while it fell at -20 C (ss -37.3 to -42.8 dBc). The
alignment also rested on the leakage, which at -20 C is almost all the
simulator's node shunts (section 11.8).

The change was withdrawn, because it broke the plan's up and down match of
both pumps within 10% over the control window. The loop bench at ss stopped
before its first run with "the pumps do not match within 10% at vdd/2"
(commit 366903d). The message gives pump 1's currents (2.15 and 2.17 uA),
although pump 2 failed. The divider bench takes the same window and was not
run. Any pump 2 imbalance large enough to move its balance 11 ps would take
the whole 10%, and the plan asks for that match at 3 sigma of mismatch too.

11.7 Pump 1's sink switch opened late
-------------------------------------

Pump 1's NMOS switch is now nmos_rvt in place of nmos_lvt (l = 40 nm, two
fins). Its threshold lies above the PMOS switch's, so in each pulse the sink
opens later and closes sooner than the source, and pump 1 balances later.
The loop's settling point moves with it, by 9.2 ps at ss and -20 C (-21.6
to -12.4 ps for the nominal seed, against pump 2's own balance at -11.2 ps)
and by 11.0 ps at ss and 100 C. Pump 1's DC sink current at vdd/2 falls by
0.7 to 1.3% at both ends of every corner, and the lower edge of its match
window rises to 0.205 to 0.245 V, which still lies under pump 2's, so pump 2
keeps setting the window (pump match deck by hand, schematic). Pump 2, the
detector and C1 are unchanged.

This approach was taken because the hand runs of section 11.6 gave the
lowest worst spur for a move of about 10 ps between the two balance points,
the same at every job, and pump 1's switch gives it without a DC mismatch.
Switch thresholds in pump 2 were tried first by hand. A slvt sink switch
moved pump 2's balance 5.2 ps at ss and -20 C but 10.5 ps at 100 C, and an
rvt source switch 5.0 and 8.3 ps, the wrong way round for the leakage, which
needs the larger move cold. Pump 1's switch gives 9.2 and 11.0 ps, nearer
even, and left a computed worst spur of -34.7 dBc.

The pumps bench then meets the row in every job (commit 9c43a36,
schematic, datasheet section 17). The worst seed gives -34.68 dBc at ss
and -20 C (seed 13) and -35.08 dBc at ss and 100 C (seed 5), -40.30 and
-36.52 dBc at tt, -41.71 and -38.57 dBc at ff (-20 and 100 C), and
-40.27 dBc at tt and 25 C. The worst static phase error falls from 40.58 to
31.39 ps at ss and -20 C. Pump 2's quadrature charge is unchanged (0.28 fC
for the nominal seed at ss and -20 C). At 100 C the loop now settles 0.5 to
1.4 ps late, past pump 2's balance, so the nominal seed's spur there rises
by 6 to 10 dB and seed 5 holds the worst spur. Every pulse at the switch
gates reaches the rail (0.671 and 0.672 V at ss and -20 C) and every run
reaches its stop time.

The loop settles nearer zero error, where both pumps' charge curves are
steeper, which raises both loop gains by about 10% at ss. The rows at ss are
compared below with the same benches on commit dda43f0 (schematic). The loop
bench's fallback gives phase_error 19.01 ps (was 24.20), ref_spur -41.49 dBc
(was -37.25), lock_pp 4.95 ps (was 3.29) and step_response 17.00% (was
16.09%). That figure is now the integral gain's difference from the model
(17.0%, was 16.0%), while the proportional gain's fell from 16.1 to 15.1%.
The settling run's bandwidth rose from 11.29 to 12.38 MHz. The model bench
gives bandwidth at fref/16.09 (was fref/18.34, at least fref/15 allowed),
peaking 0.59 dB (was 0.62) and lock_time 2.204 us (was 2.196), with the
worst case at N = 15 and cap_scale 0.8 in both. At tt and ff the model bench
gives fref/17.37 and fref/20.20, peaking 0.66 and 0.90 dB and lock_time 2.24
and 2.32 us, against fref/19.33 and fref/20.63, 0.69 and 0.90 dB and 2.23
and 2.34 us in the clean-clone run of commit e495e8c, whose figures at ss
equal those of commit dda43f0. The detector bench's gate_swing (100.82 and
100.61%) and narrow_verdicts (0) and the jitter bench's rows (random_jitter
2.524 ps, pumps and C1 node 0.317 ps, bias_jitter 1.427 ps) agree within
0.002 ps and 0.02% with the clean-clone run of commit e495e8c. At tt and ff
the loop bench gives phase_error 11.86 and 3.27 ps, ref_spur -50.22 and
-45.85 dBc, lock_pp 4.52 and 2.97 ps and step_response 11.42 and 7.18%,
against 16.98 and 8.74 ps, -42.1 and -56.1 dBc, 3.87 and 2.09 ps and 10.69
and 8.16% in that run. Power at tt stays at 4.029 mW. Pump 2's in-phase
charge for the nominal seed at ff and 100 C went from -0.15 to -1.31 fC in
the pumps bench, which would account for the spur's rise, but the two were
not separated by a run.

With wire loads doubled (``--at wire_scale=2``, same commit) the worst
seed's spur is -35.01 and -37.86 dBc at tt and -30.21 and -37.17 dBc at ss
(-20 and 100 C), against -31.90 dBc at tt and -20 C on commit 836b292
(datasheet section 20, ss not run there). At ss and -20 C the nominal seed
then settles 24.1 ps early, 11.6 ps earlier than at wire_scale 1, almost
all of it from pump 1's own balance (its gain falls by 5.5%), so the
doubled wire load still misses -32 dBc there. The cause of that move was
not separated by a run.

11.8 Leakage into vctrl from the node shunts
--------------------------------------------

The leakage that the pumps bench reads into vctrl with the pumps idle
(-4.41 nA at ss and -20 C) is almost all the current of the 1 GOhm shunts
of the sign-off options, not device leakage. A shunt sits on every node,
the compiled devices' internal drain and source nodes included, so about
thirteen of them hang near vctrl's level: vctrl itself, the internal nodes
of every device with a terminal on vctrl, the start-up pull's topgate and
pump 1's floating inner nodes. The nominal deck's operating point at ss and
-20 C, with vctrl split into three metered branches (three shunts more),
gave -5.41, -1.77 and -0.49 nA with rshunt at 1e9, 3e9 and 1e10. These fit
0.06 nA of device leakage and -5.47 nA of shunt current within 0.02 nA
(schematic, by hand). Of the 21.6 ps static error there, the shunts give
about 7 ps. Section 1.4 gives the shunt as 0.35 nA, which is the vctrl
node's own.

At 100 C the devices leak more and the floating nodes' levels move with the
shunt, and the operating point fails at 1e10, so the split is uncertain
there. Two points (1e9 and 3e9) give +3.75 nA of device leakage into vctrl
at ss and 100 C, and a split by device at 1e9 gives -0.7 nA.

Without the shunts the loop would settle near pump 1's own balance, at
-5.5 ps at ss and -20 C with the rvt switch of section 11.7, which is 5.7 ps
after pump 2's balance, against 3.4 ps before it with the lvt switch. The
shunt is part of every sign-off run, and the operating points need it
(section 1.4), so the options were not changed.

11.9 Gain from vbp taken at two step limits
-------------------------------------------

At ff and 100 C the two oscillator runs that give the gain from vbp stall
at 3 ps and are taken again at 2 ps, each on its own. In the run of commit
366903d only one of them stalled, and the gain came out 5.93 GHz/V against
7.01 GHz/V in the run of commit dda43f0, where both ran at 2 ps. At ss and
tt the two runs' gains agree within 0.01%. The two frequencies differ by
about 1%, so a step error of a few parts in ten thousand in one of them
moves the gain by 15%, and the spur at ff and 100 C then read 1.4 dB low.
In the run of commit 9c43a36 both ran at 2 ps again (7.01 GHz/V). The fix is
to run both at the step of the one that stalled. It was not made, because
the oscillator runs are shared with the other benches.

11.10 Detector deck without an operating point at tt and 100 C
---------------------------------------------------------------

In the clean-clone sign-off run of commit c7430c2, the first with pump 1's
rvt sink switch at tt, the detector bench at tt and 100 C stopped: the
deck's operating point failed in gmin and source stepping (singular nodes in
the detector's flip-flops and pump 1's stack, nan on pump 1's sources), and
the failed step's "timestep too small" was taken for a stalled transient,
so the finer step limits were tried in vain. The detector bench had been
run at ss alone after the change. The deck now gives vbn and vbp a first
guess (0.63 vdd and vdd/2), as the oscillator deck does, and the operating
point converges at vbn 0.444 V (by hand, 3 ns of the same deck). The bench
at tt and 100 C on commit a138b73 then met both rows (gate_swing 100.19%,
narrow_verdicts 0, ``signoff sim``, schematic, 164 s of CPU).


12. Ring phase noise
====================

These were met in development runs of the estimate of datasheet section 18
mostly at tt on the first-cut ring (band 4, vctrl 0.3418 V, schematic).

12.1 Kicks that never ended or ended on a breakpoint
----------------------------------------------------

The first kicks were pulses of zero width, which ngspice reads as the whole
run, so a kick drove p1 to 0.96 V and stopped the ring, and the kicks are
now trapezoids with 1 ps edges and a 0.5 ps top. The first kicked run then
stopped with "timestep too small" at its stop time (a last step of
1.6e-24 s), which fell on the next kick's first breakpoint, and both
retries stalled there too, at about 150 s of CPU each. The trains now end
after a set number of kicks, and the run stops 0.3 cycle past a whole
cycle after the last one.

12.2 Kick pairs that did not agree
----------------------------------

Pairs of kicks two cycles apart (50 aC, then -100 aC) differed by 53% from a
linear response, though a single 200 aC kick settled within 3 fs by the
next clk_out edge. The pairs were placed by the carrier's 250 ps while the
ring ran at 249.3 ps, so the second kick landed 1.2 ps later, where the
sensitivity moves by about 4% of its peak a picosecond, and a cubic drift
from 1.5 ns left two unkicked instants at 18% and 44% of the rms shift. The
kicks now come in the two trains of datasheet section 18.1.

12.3 Noise deck without its transfers, and slow with the divider
----------------------------------------------------------------

The noise deck read the transfer runs back as ``ac1.transfer`` to
``ac3.transfer``, which did not exist, because the noise analysis numbers
its AC plots itself, and each transfer is now kept in a control variable.
With the divider in the deck a bias point took 12.6 s of CPU in gmin
stepping at its floating nodes, and the held ring nodes cut it off, so it is
left out (about 3 s a point). Every operating point still reports a singular
matrix at band segment c's drain on tapp (``ncapc_tapp``), not looked into.

12.4 Trains whose means differed
--------------------------------

The mean sensitivities of the 100 aC and -200 aC trains differed at every
corner (-0.0049 against 0.0154 rad/fC at tt, 0.0328 against 0.0490 at ss,
-0.0122 against 0.0106 at ff), because the response holds a part of either
sign that grows as the charge squared (about 7% of the linear part at tt
and 11% at ff), and flicker enters through the mean. The two sizes now
remove that part. At ff the trains' rms still differed by 10.4%, so the
check allows 20%, which still catches a kick of twice or half its charge.

12.5 One stage standing for five
--------------------------------

Stage 1 stood for all five stages, but stages 3 and 5 drive a d2s, and
their white noise differed (input pairs up to 26% higher, tails 12% lower,
loads 6% higher at tt). Stage 3 now gets transfer runs and stands for 3
and 5.

13. Random jitter and supply ripple
===================================

13.1 Supply gain with vctrl held to ground
------------------------------------------

The first supply runs held vctrl to ground while vdd moved 10 mV, so the
ring, whose swing is vdd less vctrl, followed vdd at its gain from vctrl
(27.0 GHz/V at tt) and ripple_jitter_pp_ps read 5.13 ps. C1 returns to vdd
and holds vctrl to it below the loop's bandwidth, so vctrl now moves with
the offset (-1.54 GHz/V and 0.29 ps at tt, commit b8a1167).

13.2 C1's band switches in the pump noise
-----------------------------------------

The first pump noise deck held vctrl under the conducting pumps alone, so
it also held C1's band switch noise (at tt in band 4 pump 1 read
1.1 pA/sqrt(Hz) up to 10 MHz and 3.5 at 100 MHz, of which idle pumps with
the pull give 3.4), gated by the pumps' conduction share of about 2%. An
idle pair on its own vctrl and vbp now carries that noise through C1's path
ungated, and the pumps' own noise is what the conducting pair adds.

13.3 Pump, edge and supply runs short of their output
-----------------------------------------------------

ngspice gave no ``.noise`` output in the pump and edge decks while their
input had no AC value ("ac input not found"), and vdd's source now has an
AC value of 1, which only names the run. The supply run's detector starts
with up set, so its first up pulse comes at 5.5 ns, not 1.5 ns, and the run
lasts 6.2 ns, with a missing edge failing the bench.

14. Wire loads doubled
======================

14.1 Runs of make wire2
-----------------------

With KITSPAN_VCO_JOBS=2 the loop bench at tt and wire_scale 2 ran three
ngspice at once, since only its window's edges follow the job width, so
``make wire2`` takes WIRE2_PIN, a command put before every ``signoff sim``
(``taskset -c 6,7`` for the runs of datasheet section 20). The jitter bench
exited 1 in those runs, since it did not yet print rj_ps or
ripple_jitter_pp_ps, and ``doc/wire2.csv`` keeps that status. It has
printed both since the ring's and the pumps' noise entered it.

14.2 A band step over 1.207 above the targets
---------------------------------------------

At ff and -20 C with wire_scale 2, band 7 ran 1.223 times as fast as band 6
(search bench, commit d7434c9, datasheet section 20). Both bands lie above
4.0 GHz, so no target falls between them, and the ring was left as it is.

14.3 Integral gain apart from the model at ss
---------------------------------------------

At ss and wire_scale 2 the preset10 run's integral gain missed the model's
by 20.41% (loop bench, commit b554271, datasheet section 20), and by 18.01%
at wire_scale 1 (188.7 against 230.2 per us2). The gains from vctrl agree
within 0.7% (37.08 against 36.85 GHz/V), and the model extrapolates a charge
curve measured from 60 ps early to 56 ps late to errors of 390 to 933 ps. A
charge curve measured out to those errors is the fix proposed, not made.

15. Ring current for jitter and duty
====================================

The ring drew 0.38 mW at tt and 0.18 mW at ss, and two rows missed because
of it. Its phase noise gave 3.807 ps of the 4.125 ps of random jitter at ss
(jitter bench, commit 630f34f, estimate), and its stage devices 0.95% of
the 1.21% duty sigma at tt (section 10.3). At an equal figure of merit the
first falls as the square root of the ring's current and the second as that
of the devices' fins, so every device of the ring and of the d2s input
stages was scaled by three (commit ab2da33). Each ring node keeps its share
of fixed load, so the bands needed no retrim, and the replica copies the
ring's current density, so the bias generator, the pumps and C1 did not
change. The rows before and after are in the datasheet, section 21.

15.1 Band 7 ran 10% faster at ss and -20 C
------------------------------------------

The ring was expected to run 1 to 2% faster, as band 0 at ff and 100 C did
(2.714 to 2.720 GHz), but band 7 at ss and -20 C went from 4.351 to
4.791 GHz (search bench, commit ab2da33), because the wire loads of its four
floating channel nodes were a large part of its node capacitance and are now
a third of that part. The search picks band 6 for N = 16 there (a count of
62.42 at 4.0 GHz), so the step of 1.23 to band 7 is harmless.

15.2 Window-edge runs that never finished
-----------------------------------------

In the vco bench at ss, bands 2 and 5 at the window's lower edge (0.225 V)
with vbn guessed at 0.63 vdd ran 9 to 18 minutes of CPU each without end or
abort, and were ended by hand. From 0.55 vdd each finished in 7 to 14 s,
from the same operating point (vbn 0.542 V, vbp 0.227 V, ring nodes at
0.431 V). The bench's CPU at ss holds the hung runs (1624 s, and 2384 s at
wire_scale 2). The oscillator deck now stops a run at twenty times its
planned time points (commit ccd9092), so a crawling run is retried from the
next guess, and a run that ends gives the same output (by hand at tt).

15.3 Ring kicks too small for the scaled nodes
----------------------------------------------

The jitter bench at tt stopped with "the unkicked stretch shifts by 15.0% of
the kicks" against 10% (commit 7b8fc7c), because fixed 100 aC kicks moved
the scaled nodes a third as much while the stretch drifted as before (6.6%
at ss). Kicks of 300 aC give the first cut's voltage step, and moved the
estimate by under 2% (datasheet section 21). The bench's kicks became
300 aC in commit ccd9092.

15.4 The loop bench's charge pulse stalled at ff
------------------------------------------------

In the clean-clone run of commit 89b2049 the loop bench at ff (band 2) lost
the charge pulse run of its gain from vbp ("timestep too small" at 3 and
2 ps), and four rows got no figure at ff. A try at 1.33 ps (commit bedd2ac)
stalled on the reference's edge at 5 ns, on the 1 ps grid of its
breakpoints, while 2.5, 2.4 and 1.8 ps finished by hand, so a stall now
retries at 2 and then 1.8 ps. In the run of commit e495e8c the pulse then
ended at 1.8 ps and its plain twin at 2 ps, and the two differed before the
pulse, which the gain's check refuses. Both now run again at 1.8 ps then,
and the bench alone at ff on commit 1c40418 met every row there (lock_pp
2.09 ps, phase_error 8.74 ps, ref_spur -56.1 dBc, step_response 8.16%,
power 7.26 mW).


16. Logic place and route
=========================

The flow met every row at its first run through the bench, and again at
commit eb33362, so the notes below are tool traps and choices rather than
design changes.

16.1 Two Liberty releases in one STA session
--------------------------------------------

The first STA script read every asap7 Liberty file of a corner by pattern,
which took the fast SIMPLE library twice, from files dated 211120 and
250407 whose contents are the same (library asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407).
OpenSTA warned that the library already existed. The timing did not
change, but a pattern can as easily take two different releases, so the
script now takes its file lists from the flow's own variables (``make
print-SLOW_LIB_FILES``, ``FAST_LIB_FILES`` and ``TC_NLDM_LIB_FILES``), and
STA reads exactly the files that the flow repaired with.

The fast SIMPLE library is the newer release and the slow one the older, and
their half adder and XOR and XNOR cells differ in some timing arcs. The
flow loads both corners in one session for repair, and its synthesis log
warns (STA-1111) that those arcs of the fast cells are not found in the
slow ones. The bench's STA loads one corner a session, so it is not
affected.

16.2 Detailed routing sets the run time
---------------------------------------

Detailed routing took 69 to 74 s of wall time on two cores in every run,
against 165 s for the whole flow run by hand and 173 to 181 s for the
bench, and global routing another 15 to 17 s, most of it pin access.
The router starts with 181 violations on the placed design and clears them
in four passes. A denser floorplan (utilisation 50%, placement density
0.65) raised the start to 278 and the routing time to 84 s, and a sparser
one (25%, 0.35) gave 213 and 79 s, so the floorplan stays at 30% and 0.45.
These two runs were made by hand with ``flow/run.sh`` on copies of the
configuration and were not kept.

16.3 The Gray count's top flop is shared
----------------------------------------

Yosys merged the top bit of the Gray count with the top bit of the binary
count, which holds the same value, so gray_meta[9] samples fb_binary[9].
The crossing still leaves one flop for every bit and the count's value is
unchanged, so the SDC's bound on the crossing covers it as it stands.

16.4 Slips tried for the planted flow fault
-------------------------------------------

The bench's STA reads the same SDC and the same Liberty lists as the flow,
so a slip that loosens the SDC (a dropped exception, a smaller uncertainty
or derate) or names the wrong Liberty for a corner moves the judge with it.
Only a slip that the flow cannot repair, or that the STA sees differently
from repair, can fail a row. The slips of datasheet section 23.3 were run
through the flow bench on copies of commit 7292278 (``signoff sim``, routed
layout with extracted parasitics) and were not kept.


The clean run took 249.7 s of CPU. The design's worst hold slack before
any repair is small but positive (3.4 ps at the first repair after the
clock tree, both corners, estimated parasitics), and the dropped fast
corner still met hold_slack. A dropped hold margin was not run. With
both periods in ns the bus inputs' early delay falls to 0.2 ps as well, and
the routed block kept -161.6 ps of hold slack on the removal check of
rst_n's first flop. Repair added about 300 cells there, and detailed
routing took 136 s of wall time against 71 s clean. The planted fault is
therefore fb's period alone in ns, which fails setup_slack in about the
clean run's time.


17. Block development decks
===========================

The decks in ``bench/blocks/`` run by hand from the project root after
``make hand``, which writes the corner's header and the cells into
``build/hand/``, and they write their tables to ``build/blocks/``. Each was
run once at tt with ``SPICE_USERINIT_DIR=build/hand ngspice -b
bench/blocks/NAME.sp`` (schematic). The earlier figures below come from the
same decks with their old loads, run by hand at tt on the same cells. No
deck feeds a row.

17.1 Decks that ran on one machine alone
----------------------------------------

The decks included the kit's typical models and the design files by absolute
paths, and the PFD and start-up decks a copy of the kit inverter from their
working folder, so they did not run from another clone, and another corner
meant editing three lines. They now include the header and cells that ``make
hand`` writes, as the committed benches do, and the corner is chosen with
``make hand CORNER=ss``.

17.2 Detector outputs into 1 fF
-------------------------------

The PFD deck loaded up, upb, dn and dnb with 1 fF each, where the analog top
has the two pumps' switch gates and complement loads. With both pumps and
the bias generator in place (``pfd.sp``, commit a26be7f) every pulse still
reaches the rail, but up and dn are no longer alike. The figures at zero
phase error are listed in datasheet section 23.4, the earlier ones from the
deck's first section alone.


up and upb drive the 40 nm n-type switch gates and their copies, which are
heavier than the 20 nm p-type gates on dn and dnb, so up ends later. The net
width (area of up less that of dn, over vdd) is 5.8 ps at zero error, and
the widest pulse that leaves narrow high is 296 ps, first up edge to reset.
The charge that these pulses deliver is the detector bench's measure, so the
deck's figures describe the PFD alone.

17.3 Divider output into 1 fF
-----------------------------

The divider decks loaded fb with 1 fF, where the analog top has the
detector's fb input of four gate fins, which now takes its place (``div.sp``
and ``div_ratio.sp``, commit 982300e). The detector's ref input is held
idle, because no reference runs at the divided frequency there. At 4.0 GHz
the delay from clk to fb fell from 22.7 to 16.3 ps for every N from 10 to
16, and the divider's power at N = 16 from 13.2 to 13.1 uW, so 1 fF was the
heavier load. The divider counted every N up to 23.61 GHz, the last pass of
the 4% steps, and missed N = 16 at 24.56 GHz. The ratio deck counted the old
and then the new N in every one of its 32 ratio changes and exactly N from
the third output period in all 16 power-up states.

17.4 The tap buffer into 1 fF
-----------------------------

The d2s deck's 1 fF case stood for the tap buffer, whose real load is the
divider's clock input. Every case now runs a second d2s on its own source
resistors into the divider, with the ratio nearest the frequency over 250
MHz (``d2s.sp``, commit 87cd23b). At 4.0 GHz with the input swinging down to
0.35 V the tap's duty cycle was 49.94% (49.95% into 1 fF), its power 321.9
uW (322.8 uW) and its swing 111.4% of vdd (110.9%). Its output overshoots
both rails by about 40 mV, as it did into 1 fF.

17.5 Ring into gate stand-ins
-----------------------------

The ring deck loaded the two output pairs with 18-fin gate pairs in place of
the buffers, where each d2s input drives 108 n-type fins. With both d2s, the
20 fF clock load and the divider at N = 16 in their place, the transient
stalled at vbp_ring with a time step too small whenever ngspice chose the
step, in each run tried. The step is now held to 2 ps, and a run that stops
short is repeated once at two thirds of it (``ring.sp``, commit dadd241).
Every one of the 56 runs then reached its stop time. The frequency of each
band with vctrl at vdd/2 is listed in datasheet section 23.5, against the
deck with the stand-ins.


The ring's supply current did not change (4.49 to 4.50 mA). The tuning
curves of the datasheet come from the vco and search benches, which carry
the real buffers and divider, so they were not affected.