.. ----------------------------------------------------------------------------
.. notes.rst    design failures met, with cause and fix
.. ----------------------------------------------------------------------------

====================
kitspan design notes
====================

Each note is a failure met while the design was built, with its cause, its
fix and the run that showed it. A run is named by its bench, corner and
commit where these are known, and as schematic or behavioural. Development
decks run by hand were not committed. The design as it stands and its
measured tables are in the datasheet, and the review findings with the runs
that cover them are in the plan review record.

1. Closing the loop
===================

The loop was first closed in the loop bench with every block replaced by the
behavioural stand-ins of ``bench/dev/behavioural.sp`` (``make dev-loop``),
and the stand-ins were then swapped for transistor blocks one at a time.

1.1 Detector out of step with the reference
-------------------------------------------

The first closed run started 615 ps late instead of 100 ps and slipped a
cycle. The divider's first edge after power-up reached the detector before
any reference edge and left dn set, so every later fb edge was taken as
leading the next reference by 3.9 ns. The loop deck now adds one reference
edge a cycle and a quarter before the aligned edge, which puts the detector
in step from either state. With all blocks behavioural the run then started
at 100.3 ps and settled to 4.3 ps peak-to-peak over the last 20 cycles.

1.2 Repeated time points
------------------------

The waveform reader refused the behavioural runs, because ngspice's
event-driven gates repeat a time point while they settle. A repeated time
now keeps its last row, and only time going backwards is refused.

1.3 Transients that stop at the replica tail node
-------------------------------------------------

The first whole transistor runs stopped with "timestep too small" at the
bias generator's replica tail node (``xbias.rep_tail``), a 0.15 fF wire load
between two large devices. The failure moved with the step limit and with no
option tried (rshunt, gmin, tolerances), so the oscillator and loop decks
use gear with a 3 ps step limit and the detector deck keeps trap.

The first sign-off run on a clean clone then stopped at ff in the oscillator
bench (band 0, vctrl = 0.27 V, 34 ps into the run), which ran with 2 ps. A
stalled transient is now run once more at two thirds of its step limit, and
the bench says so on its error output. On band 4 at vdd/2 at ff (development
runs) every variant stopped on a full 3 ps step, whatever the wire load,
tolerances, integration method or temperature, and removing both d2s let it
finish, so the d2s edges take part. The root cause in the compiled device
model is not found. The limit cannot grow either: the oscillator deck at tt
stalled with limits of 4 to 40 ps, and the loop deck with 4 ps at 9.57 ns.

1.4 Operating points without gmin
---------------------------------

The operating point of a deck with the ring or the pump failed at -20 C, and
that of the whole loop at every corner, because the compiled device models
add no gmin and the decoders' stacked inner nodes float between off devices.
Every run therefore carries ``rshunt=1e9`` (the ``[spice]`` options of the
sign-off configuration, and ``make hand``). The shunt puts 0.35 nA on vctrl
at vdd/2, which against pump 1's charge gain of 4.56 uA at tt is 0.31 ps of
static phase error (0.50 ps at ss and -20 C, where pump 1 gives 2.64 uA). An
earlier record gave 0.1 ps, computed against a 10 uA pump 1.

1.5 Doublet in the replica loop
-------------------------------

With pump 1 and the ring in the bias bench, the replica loop showed a
doublet near 20 MHz that took its -3 dB point below 50 MHz. The pump's
filter on its copy of vbn (a PMOS pass device into 500 fF) hung its
capacitor on vbn. The pump's current sources now take vbn directly.

1.6 Bias generator out of range at the window's foot
----------------------------------------------------

The pump's match window reaches vctrl = 0.15 V, where the ring still runs but
vbn sits at the rail and vbp no longer follows vctrl (replica gain 0.09). A
point now counts as full swing only when the ring's low level lies within
25 mV of vctrl and its swing is 80% of vdd - vctrl, and the oscillator bench
bisects each window edge between the pump's limit and vdd/2.

1.7 Underdamped first lock
--------------------------

The first closed transistor run at tt (pump 1 of 2 fins, pump 2 of 8 fins,
I2/I1 = 4) overshot from 100.5 ps to -47 ps and rang at about 5.7 MHz, and
its last 20 cycles moved by 20.8 ps. The damping was about 0.24, because
pump 2 moves vbp alone and the ring's gain from vbp is only 0.32 of its gain
from vctrl (9.3 against 28.8 GHz/V). Pump 1 was cut to one tail fin (about
4.2 uA at tt) and pump 2 raised to 24 fins (about 100 uA), with the replica
and complement loads following pump 2.

1.8 Damping under the plan
--------------------------

With the measured gains the loop at N = 16 had a damping near 1.04 and up to
1.75 dB of peaking at ff with C1 at 0.8 (computed, the review of the first
transistor loop, finding T4). Raising I2/I1 or the vbp node's 1/gm would have
widened the bandwidth with the damping, so C1 alone was raised, to 1.82 pF
for each fF of a ring stage's load (damping 1.40 at N = 16, tt, nominal
capacitors). The model bench on the design before commit bd34a99
(schematic, tt, both capacitor extremes) gave 1.55 dB of peaking with a
damping of 0.93 at N = 16 and cap_scale 0.8.

When the band loads became gate capacitance, C1 was not fitted again, and
``make model-params`` at tt gave a damping of 1.335 at N = 16. Every part of
C1 was raised by 5%, for about 1.37, which leaves the proportional gain and
the bandwidth alone. C1 must be fitted again whenever the ring's band loads
or its stage load change.

1.9 Figures read off an unsettled tail
--------------------------------------

The first closed run at tt fell from 103 ps to 4.5 ps in ten cycles and then
drifted up to 5.8 ps at cycle 59, so lock_pp_ps (0.21 ps) and phase_error_ps
were read off a tail that had not settled. In a loop with an integral path
the error passes its final value and returns at the slow root
wn (zeta - sqrt(zeta^2 - 1)). With the resized C1 (damping 1.40, wn 2.11e7
rad/s) that root is 8.9e6 rad/s, 28 reference cycles. The closed run of
commit f6c513b at tt (run B, schematic) undershot to -4.98 ps at cycle 22
and returned to -3.55 ps at cycle 59, moving 0.011 ps a cycle at the end.

2. Ring and band plan
=====================

2.1 Uneven band steps
---------------------

Segments sized as a plain geometric series gave band steps from 1.154 at the
top to 1.193 at the bottom, because the stage's own delay adds a fixed part to
the period. The segments are trimmed from a measured line of period against
segment fins.

2.2 An output load that followed cap_scale
------------------------------------------

A fixed 2.25 fF capacitor on each stage output moved band 7 by 0.77 times at
ss and 1.39 times at ff, since it scaled with cap_scale. It was removed and
the input pair enlarged (later cut again, section 2.4).

2.3 vbn without a start-up device
---------------------------------

vbn rose on leakage alone (0.29 V after 20 ns at tt). A weak device gated by
vbp now pulls vbn up until the buffer runs.

2.4 No band plan at the ring's own corners
------------------------------------------

The sign-off corners were first chosen from a ring of kit inverters, which is
slowest hot. The starved ring is slowest cold. On a development deck (bias
generator, ring and both d2s, vctrl at vdd/2, schematic) band 7 ran at
3.20 GHz at ss and -20 C, a count of 51.2 for N = 16, and band 0 at 2.98 GHz
at ff and 100 C, a count of 76.3 for N = 10. Band 0 spread 3.46 times between
the two ends, because its ideal segment capacitors carried cap_scale (1.2 at
the slow end, 0.8 at the fast one).

The corners moved to the ring's own extremes, and each segment became the
gate of an nmos_slvt device, whose capacitance is largest at ff and hot, so
the band load is heaviest where the stage is strongest. Band 7 then ran at
only 3.23 GHz at ss and -20 C, and the 60-fin input pair, most of the stage's
own load, was cut to 32 fins, with the bias generator's replica and buffer
following it. The search bench then gave band 0 a spread of 1.83 against the
bound of 2.16 (P/1.37 with P the product of the steps at ss and -20 C), and
every count inside 58 to 70 at both temperature ends of every corner.

2.5 Slow rings taken as stopped
-------------------------------

A ring that gives fewer than three edges in its run was read as stopped. At
ss the control window's upper edge came out at 0.374 V instead of 0.432 V,
and later at 0.432 V instead of 0.465 V (band 0 runs at 0.148 GHz there). A
run is now planned from an estimate of the ring's period and runs again long
enough for its third edge.

A drifting ring was then run again with 2.5 ns of settling and too short a
stop. In the vco bench at ss (commit 5ed6ba1) band 7 at 0.465 V gave two edges
after the settling time and was returned as stopped, though it runs with full
swing there, and the window was bisected down to 0.4568 V. The loop bench's
window at ss showed the same artefact. A drifting ring is now read again from
the same run when that holds three edges after the longer settling, and a
repeated run is long enough for them (commit 65ccf55, vco bench at ss, window
0.465 V at both wire scales).

2.6 Rings still settling near the window's upper edge
-----------------------------------------------------

Band 7 at 0.49 V at tt ran periods from 684 ps to 697 ps over 6 ns, so a
bench that measured from 1.5 ns read it 0.5% fast. A ring whose last period
differs from its first by more than 0.2% now runs again with 1.5 ns more
settling, at most twice, and the bench fails after that.

2.7 Operating point of the oscillator deck
------------------------------------------

The vco bench at ff stopped on band 7 at vdd/2, because the operating point
failed at ``xbias.rep_tail`` from the deck's first guess on vbn of 0.63 of
vdd. It converged from 0.55, 0.60 or 0.70 of vdd. The oscillator and search
decks take vbn_guess as a parameter, and a run that fails is tried again from
0.55 and then 0.70 of vdd. The ff crossings at cap_scale 1.2 failed at the
pump's replica amplifier (``xpump.pbias``) from 0.63 and converged from 0.55.

2.8 Frequencies that move with the step
---------------------------------------

Band 7 at 0.255 V at tt ran at 10.222 GHz with a 1.66 ps step (60 points a
cycle), 10.267 GHz with 1.22 ps and 10.308 GHz with 0.6 ps (oscillator deck
by hand). A figure at 60 points a cycle therefore reads about 1% low at
10 GHz. In the loop deck a 1.5 ps step ran the ring about 0.4% faster than
the 3 ps step at which the preset was trimmed (section 7.2). A first planned
step of about 80 points a cycle moved range_high by 0.46% at tt, beyond its
tolerance, so the step rule (the deck's limit while that gives 50 points a
cycle, a sixtieth of the period otherwise) is kept exact.

2.9 Tuning plot drawn from three points
---------------------------------------

The committed tuning plot came from the sign-off run's three points a curve
and drew each band as two straight lines. ``make plots`` now runs the bench
with seven points a curve.

2.10 Band 7 with doubled wire loads
-----------------------------------

With wire_scale 2 band 7 ran at 3.377 GHz at vdd/2 at ss and -20 C, and the
search ended on 54.02 for N = 16 (search bench at ss with wire_scale 2,
commit c119aa5, schematic). Each of band 7's seven off segments left a
floating channel node whose wire load sits in series with the segment, and a
fit of period against fins switched in and floating nodes put one floating
node at about 1.7 fins of segment at wire_scale 1 and 3.2 fins at
wire_scale 2 (the review of the logic, the model and the true corners,
finding U4). Holding those nodes at a driven level is no cure, because the
segments' overlap capacitance would then load band 7 (the review of the
repairs, finding V5). The ring now carries four segments on each node,
switched in decoded combinations, so band 7 keeps four floating nodes
instead of seven. Band 7 then runs at 4.351 GHz at wire_scale 1 and
3.854 GHz at wire_scale 2 at ss and -20 C, and every count lies within 58 to
70 at both wire scales and both temperature ends of every corner (search
bench, commit de108f8, schematic; datasheet, section 8).

2.11 A band step hidden between the two temperature ends
--------------------------------------------------------

The first trim of the four segments (12, 28, 44 and 51 fins, commit
147eab3) met search_count at both temperature ends of every corner, but its
step from band 5 (segment b alone) to band 6 (segment a alone) was 1.213 at
ss and -20 C and 1.222 at ss with cap_scale 0.8, over the 1.207 that a count
between two bands allows. The search at ss at -10 C and with cap_scale 0.8
gave 58.07 and 58.01 for N = 14. Fins moved from segment d to segment a
(14, 27, 43 and 48 fins, commit de108f8) bring that step under 1.18.

3. Detector and pumps
=====================

3.1 Pump amplifier out of saturation
------------------------------------

The pump amplifier's nmos pair left saturation above vctrl = 0.45 V, because
its rvt diode load sat at 0.28 V. slvt loads lifted that node to 0.45 V and
the top of the match window with it.

3.2 Replica loop upset by the enable
------------------------------------

Gating the pumps' shared bias nodes to the rails made the replica loop settle
for over 20 ns after every enable. The enable now switches a series device in
each branch and the replica keeps running.

3.3 Net charge of equal pulses
------------------------------

Simultaneous 60 ps up and dn pulses left a net charge worth -3.4 ps at tt,
because the 20 nm nmos switch turned on at a lower gate voltage than the pmos
switch. The nmos switch and enable devices moved to 40 nm (-0.7 ps).

3.4 Band decoder without an operating point
-------------------------------------------

The band decoder built of NAND and NOR stacks had no operating point at ss
and -20 C, since inner stack nodes floated between off devices. A pass-gate
multiplexer, with every node driven, converges at all eight codes.

3.5 Pulses short of the switch gates
------------------------------------

Pump 2's 72-fin switches and enables (4.4 fF on up) loaded the detector's
2-fin outputs, so the pumps conducted only partly on the reset pulses and the
detector gain changed about 3.5 times across lock. The detector bench had
driven 1 fF and the pump bench ideal sources, so neither showed it. With the
switches at 48 fins the detector bench with the real pumps still gave up a
peak of 74% of vdd at ff and -20 C and 85% at ss and 100 C (by hand). The
output inverters went to 8 fins, the transmission gates to 2 fins and the
inverters on upint and dnint to 3 fins, and every switch gate now reaches
vdd (row gate_swing).

3.6 Pump 2's switches degenerating its sink
-------------------------------------------

Pump 2's switches were first cut to 24 fins. Their drop of 39 mV at tt
degenerated the 24-fin sink, and I2 fell from 94 to 69 uA (pump bench, tt).
48 fins drop 12 mV and cost 8% of I2.

3.7 Pump 1 mismatch
-------------------

I1 came from one sink fin, and 20 mV of offset on it moved I1 by 21 to 23%,
about 24% sigma of up against down. The sink became a 4 x 4-fin stack (5 mV
sigma) and the source a 2 x 20-fin stack (3.2 mV sigma). Single-device
sweeps at ss and ff put the sink stack at 0.91 to 1.08 times one fin's
current. The pump sources still run in weak inversion, where 3.2 mV is 6 to 10% of I1
(computed, the review of the logic, the model and the true corners, finding
U3), and the 20-seed pumps bench is not built (section 9).

3.8 Charge null moved by the stacks
-----------------------------------

With the switches at the rail ends of the stacks, pump 1's charge null moved
to -8.9 ps at ff and -20 C (detector bench) and -12 ps at ss and 100 C (by
hand). The stacks' inner nodes charged from vctrl while the pump was off and
gave the charge to the rail at the next pulse. Each switch now sits below the
first device of its stack, and the null came back to -2.4 ps at ff and
-20 C and +1.4 ps at ss and 100 C.

3.9 Narrow window at ff
-----------------------

The window was 130 ps at ff and -20 C, under the plan's minimum of 150 ps,
while the reset pulse there is 43 ps. The gate loads of the two slow stages
went from 33 and 16 fins to 44 and 22 fins, which gives 170 ps there and
290 ps at ss and 100 C, clear of the 400 ps beyond which a high verdict
counts as wrong (detector bench).

3.10 Stale comments
-------------------

The detector's comments gave the pump switch gate as 1 fF, its window as
175 ps at ff and its outputs as crossing within 1.5 ps, and the complement
load on upb was a 20 nm device standing for 40 nm switches. The pump's
replica amplifier tail claimed 10 to 25 uA for one ring tail fin, where
vbn of 0.37 to 0.55 V gives 2 to 16 uA. Each netlist now states the measured
figure, among them up to 11 ps between the true and complement crossings. No
size changed.

3.11 Pump sources in weak inversion
-----------------------------------

The pumps' sources ran at about 0.4 uA a fin, and the rvt sinks at vbn have
a gm/Id of 13 to 15 per volt, so the 4 x 4 sink and 2 x 20 source of pump 1
gave 9.3% sigma of the difference of the two pumps' up/down mismatch at tt
and 11.8% at ss and -20 C (single-device offset decks with the bias
generator attached and vctrl at vdd/2, commit c119aa5, not committed). That
difference sets pump 2's net charge per cycle in lock and with it the
reference spur (the review of the logic, the model and the true corners,
finding U3). Pump 1 now has a 10 x 9 sink and a 5 x 43 source, and pump 2
and the pump's replica 3-high sinks, which gives 4.4% at tt, 5.5% at ss and
-20 C, 3.8% at ss and 100 C and 3.3% at ff (the same decks, commit
be96a5d). The replica's offsets move both pumps' sources together and drop
out of the difference.

3.12 Long stacks below a switch
-------------------------------

The inner nodes of a stack below its switch collapse while the pump is off
and are charged again through the top device in every pulse, so each pulse
delivers more than I1 times its width. A 12 x 12 sink alone moved pump 1's
charge null by -49 ps, and with a 6 x 60 source it raised pump 1's charge
gain by 37% (detector bench deck on development sizes, tt, schematic). The
stacks are held where pump 1's charge gain stays within 4% of the earlier
stack's at tt and ss and within 10% at ff.

3.13 Stacks above a switch
--------------------------

The inner nodes of a stack above its switch float up while the pump is off,
so each pulse starts late. Pump 2's 3 x 72 sink cut its charge gain by 8%,
and a 2 x 480 source stack took pump 2's net charge at the charge null from
0.15 to 0.96 fC (detector bench deck, tt, schematic). Pump 2's source stays
one device, and pump 2 is a ninth larger than the replica, which brings its
charge gain back to 104.5 uA at tt (105.8 uA before).

3.14 Bias generator noise over the jitter budget
------------------------------------------------

The bias generator alone gave 7.01 ps rms at ss and 5.59 ps at tt through
the loop's 1 - H (jitter bench, commit c0b5b9d, schematic, estimate), over
the specification's 4 ps for the whole loop (the review of the logic, the
model and the true corners, finding U1). At 3 tail fins the amplifier gave
5.8 of the 7.0 ps at ss, and a device's noise falls as the square root of
its current, so cutting the amplifier's share costs the least current. The
replica is now 19 ring half-buffers and the amplifier 75 copies of its first
size, with 2 pF on vbn, for 1.94 mW at tt. The vbp buffer stays at one ring
stage, since its 1/gm is the loop's resistor (the review of the repairs,
finding V3). The share is 1.425 ps at ss, 1.130 ps at tt and 0.856 ps at ff
(jitter bench, commits 5844b80 and 4befc49), and the buffer is now its
largest term. Three sizings were run at ss and -20 C before this one
(replica 20 and amplifier 80 times with 8 pF, 1.517 ps; replica 24 and
amplifier 96 times, 1.453 ps at 2.45 mW; the committed sizing with the
pumps' DC currents as the loop's gains, 1.539 ps).

3.15 Loop gains from DC currents
--------------------------------

The jitter bench's first loop took the pumps' DC currents as their gains and
gave fn 2.66 MHz and damping 1.37 at ss, against 2.80 MHz and 1.465 from the
model bench. The detector's charge per cycle near zero error is 14% (pump 1)
and 17% (pump 2) above the DC currents, as the model takes it. The bench now
runs a short detector run for the charge per cycle and scales it to the lock
point by the pumps' DC currents (commit c24b199), which moved the share at
ss from 1.539 to 1.425 ps.

3.16 Jitter deck's operating point at ff
----------------------------------------

At ff and 100 C the jitter deck's operating point fell back on a transient
that ran past 140 s of CPU, because the deck's copies of the pumps on their
own bias lines had no first guess. First guesses on every copy's vbn and vbp
let it converge directly (commit 4befc49, 138 s of CPU for the whole bench).

3.17 A noise group that named a renamed device
----------------------------------------------

On the merged design the jitter bench stopped at ss with an invalid
expression, because its pump-2 noise group named the single sink Nsnk2,
which had become the stack Nsnk2a to Nsnk2c. The group now names the stack
(commit edc540d).

3.18 Bias generator share over its budget on the four-segment ring
------------------------------------------------------------------

With the four-segment ring the search puts N = 16 at ss in band 7, at vctrl
0.341 V with a gain from vctrl of 40.5 GHz/V (37.3 GHz/V in band 6 on the
first four-segment trim), and the bias generator's share rose to 1.515 ps
against its 1.5 ps (jitter bench at ss, commit edc540d, schematic,
estimate). Raising the replica and the amplifier 1.3 times (25 ring
half-buffers, 98 amplifier copies, vbn's decoupling and the start-up device
in proportion) gave 1.417 ps at ss, 0.957 ps at tt and 0.814 ps at ff at
2.9 mW at tt (jitter bench, commit c83bf5f), but the loop deck then found
no operating point at tt ("timestep too small" at the initial time point, in
the trim's first run, at 3 ps and 2 ps step limits; the sign-off run on a
clean clone of c83bf5f, repeated by hand). The same deck with the earlier
sizes starts. The sizes went back to 19 and 75 (commit 4bb7ffe), and row
bias_jitter stands open at ss. A first guess on vbn in the loop deck, as the
oscillator deck has, or doubling the vbp buffer with pump 2, are the next
attempts.

3.19 The jitter bench's gain from vbp taken one-sided
-----------------------------------------------------

When the model's gain from vbp moved to a central difference (section 7.1),
the jitter bench kept its one-sided 20 mV step, so its loop and its referral
of the buffer's noise used 11.2 GHz/V at ss where the slope is 15.0 GHz/V
(the loop bench's charge pulse gives 15.2 GHz/V there). The bench now takes
the central difference of 10 mV shifts either side of the lock point, as the
model bench does. The damping of its loop at ss rose from 1.49 to 2.01 and
the share from 1.515 to 1.548 ps, the buffer's term growing more than the
vctrl terms fall (jitter bench at ss, run by hand on that change,
schematic, estimate).

4. Divider and start-up pull
============================

4.1 Charge sharing in the TSPC flops
------------------------------------

The first divider counted at 4 GHz but not at 1 GHz at tt. With the clock at
the top of each flop's second stage and q2 above swallow in the q1 stack,
stack nodes shared charge onto held nodes (q1_a rose to 0.28 V), which leaked
through the 500 ps clock phase and flipped q1. The clock moved to the foot of
every second stage and swallow above q2, and held nodes stay above 0.667 V
and below 0.04 V at 1 GHz. A 1-fin keeper, tried first, fought the 1-fin
series stack and stopped counter bit 1.

4.2 Timestep at the divider's clock node
----------------------------------------

ngspice stalled at the divider's clock node with steps of 10 to 20 ps at
1 GHz, and at ff with plain trap. The divider benches cap the step at 5 ps,
use ``xmu=0.3`` and give the clock net its wire load.

4.3 Ratio bits taken asynchronously
-----------------------------------

The first divider loaded ratio[3:0] into its counters straight from the
ports, so a write from the reference domain could mix old and new bits in one
count. The divider now samples the ratio on every counter clock into four
TSPC flops and loads only these copies at its terminal count. The ratio
development bench (``bench/blocks/div_ratio.sp``, tt, 4 GHz) changed the bits
at eight phases for each of four ratio changes, and every output period was
the old N or the new N, old before new.

4.4 A stalled run read as a stopped divider
-------------------------------------------

The ratio bench on the first divider reported missing fb edges after a change
from 16 to 10. The transient had stopped on a time step too small. The bench
now repeats a stalled run at a 2 ps step.

4.5 Start-up pull too slow for the larger C1
--------------------------------------------

With C1 grown to 47.9 pF in band 0 (57.5 pF at ss) the 24-fin start-up pull
settled in 310 ns at ss and -20 C, over the 256 ns of 64 reference cycles
(pull mode of the divider deck, by hand). Both pull devices went to 40 fins
(186.5 ns there, 195.8 ns after the 5% rise of C1).

The larger pair then sank 11.6 nA from vctrl at ff and 100 C while hold was
low, because topgate was driven to vss, which left the lower device at zero
gate-source voltage and the upper one far below. topgate is now parked at
vctrl while hold is low, so both off devices leak alike: 0.24 nA at vdd/2 at
ff and 100 C.

4.6 Operating point of the analog top at -20 C
----------------------------------------------

The operating point of the whole analog top failed at -20 C for some bands
with vctrl preset at vdd/2 (bands 5 and 6 at tt, band 4 at ss), and converged
with vctrl 3 mV to either side. The divider bench searches the band on its
own deck and repeats a failed run 3 mV either side before it fails. uic
starts vctrl near 1.05 V, because C1 returns to vdd, so it was not used.

4.7 Stop times printed to twelve digits
---------------------------------------

A planned count run stopped at a time printed to twelve digits, its record
ended a fraction of a femtosecond short, and the mean of vctrl failed at ss
and 100 C. Stop times are now whole picoseconds and the mean runs to the end
of the record.

5. Control logic
================

5.1 Writes lost after reset
---------------------------

The first register writes that the loop model handed in were lost, since the
reset synchronisers held the logic for two edges after rst_n rose. The
Verilated wrapper now gives both clocks those two edges before the model
starts.

5.2 A false verdict from the count tolerance
--------------------------------------------

The logic bench's expected band first allowed 1.5 counts of error on every
comparison, which made N = 15 on the linear test plant look as if it could
fail (band 3 counts 57.9 and band 4 68.3). Each count is now rounded to the
integers on either side and the logic's own comparisons are followed.

5.3 Slips that the logic bench misses
-------------------------------------

Twenty-six slips of the RTL were each run on the linear test plant, and the
bench failed on 22. Two need a count exactly on a threshold (a bit kept at a
count of 64, the upper neighbour kept on a tie), which no plant gives
reliably. A clear of write_error cannot meet a refused write in the same
cycle, since both need the one write port, and a time-out while tracking is
not defined by the design.

6. Loop model and model bench
=============================

6.1 Leakage counted twice
-------------------------

In the loop bench at tt (run A, C1 of 10.6 pF, schematic) the model settled
about 5 ps away from the transistors. The detector deck integrates pump 1's
current over whole cycles, so its charge per cycle already holds the pumps'
leakage between pulses, and the C1 deck's leakage (6.1 nA, worth 5.8 ps)
held it again. The C1 deck now holds a ninth copy of the vctrl node with the
pump as the detector bench holds it, and the model takes each band's leakage
less that copy's (at tt -4.93 nA less -2.11 nA, so -2.82 nA, commits 93bf018
and 0d27e2c).

6.2 Model bench time-out on a loaded machine
--------------------------------------------

The first runs on two cores of a loaded machine stopped at the bench's
20-minute time-out with 64 of 84 runs done, and the divider delay, which
waits for the band that N = 16 picks, ran last and alone. The points at
vdd/2 now go first, and the time-out is 30 minutes because a planted fault
reruns the bench on two cores.

6.3 Outer tuning points that stall
----------------------------------

The model bench on commit eca9286 stopped when the oscillator deck stalled at
band 7 and vctrl = 0.30 V at both extremes. An outer tuning point that stalls
is now taken once more at half the offset.

6.4 Negative 1/gm in the cold start
-----------------------------------

With 1/gm a curve against vctrl, extrapolating its end slope reached vctrl =
0 V in the cold start, and the model bench at tt stopped with "vbp
resistance: none left at vctrl 0 V". The model holds the end values outside
the measured levels (commit ef5b604).

7. Loop bench
=============

7.1 Model and transistors apart on the proportional path
--------------------------------------------------------

The closed run at tt (run T, commit c4a128b, schematic) fits 12.19 MHz with
damping 2.56 against the model's 8.96 MHz and 1.42, and step_error_pct,
which compared only ten cycles after a 30 ps step, passed with the model 35
to 40% off (the review of the logic, the model and the true corners, finding
U2). Two of the model's figures were taken where the loop does not run. The
ring's frequency bends strongly with vbp, so the one-sided +20 mV step gave
kvbp 9.05 GHz/V against a slope of 11.0 GHz/V at the lock point (central
differences of 5 and 10 mV agree, and a 1.1 fC charge pulse drawn from vbp
gives 11.25 GHz/V at any phase of the ring). The vbp node's 1/gm is 951 Ohm
at vdd/2 but 994 Ohm at the lock point, and runs from 706 to 1414 Ohm over
0.29 to 0.41 V at tt. Together these make 1.30 to 1.33 times the old model's
gain (hand runs at tt, band 5, vctrl 0.358 V, schematic, not committed). The
model bench now takes kvbp from a central 10 mV difference and 1/gm as a
curve against vctrl, and the loop bench takes both from a 1 fC pulse at the
lock point (commit e65c8e3). Refitted against 80-cycle phase steps on
transistors (make steps on commit 0a84ba6, design of c119aa5), the
bandwidth differs by +1.8% at tt, +12.8% at ss and +6.2% at ff, against +32%,
+45% and +28% before. The loop bench now also compares the proportional
gain (lock10) and the integral gain (preset10) with the model.

7.2 A half-step check that did not reproduce
--------------------------------------------

The closed run of run B at half the step (1.5 ps, 30 cycles, by hand) started
at 54.8 ps against 107.2 ps and fell to -56.6 ps at cycle 14. The ring runs
about 0.4% faster at the finer step, so the preset trimmed at 3 ps left a
frequency error. A half-step check of the closed run needs its own trim at
that step.

7.3 Preset 15 mV off
--------------------

With vctrl preset 15 mV high (run B's deck, by hand) the first fb edge came
1478 ps late, and the loop pulled vctrl down by 8.88 mV in 60 cycles without
slipping a cycle, ending at 655 ps. The integral path moves vctrl the right
way at about the rate of pump 1 on C1, but 60 cycles hold about 60% of the
move. A run that measures the integral gain must therefore read vctrl's step
per cycle against the error, not wait for lock.

7.4 Closed run over a corner's 30 minutes
-----------------------------------------

The closed transistor run took 1203 s of one core at tt on a lightly loaded
machine (sign-off run on a clean clone), 1580 s at ff after stalled attempts,
and 2103 s at tt with KLU on a loaded machine (run T). A corner named in
``KITSPAN_LOOP_FALLBACK`` therefore takes the two-run fallback, a settling
run with behavioural ring, buffers and divider fitted at that corner and ten
cycles on transistors (lock10), and every corner takes it in a whole run.
``make loop`` still runs the closed loop at tt.

7.5 Two trims with the same vbn
-------------------------------

The first whole run with tt on the fallback stopped at ss with "the two open
runs give the same vbn": two trims a fraction of a millivolt apart gave no
tuning slope for the stand-ins. The fit now takes its own open run 10 mV away
whenever the trims span less than 5 mV (commit f3dcca8).

7.6 The settling run's environment
----------------------------------

The settling run's session was made by pointing SIGNOFF_NETLIST at the fitted
netlist with setenv, which is unsafe while another thread may be starting
ngspice. It is now a copy of the bench's session with the fitted netlist
(``Session::with_netlist``), and the environment is never changed (commit
4dd2f78). An order that started lock10 beside the model's runs was withdrawn
for this reason before the change.

7.7 The stand-in divider's 3 ps edges
-------------------------------------

The stand-in divider takes the ring through an XSPICE adc_bridge, which sees
a crossing only at an accepted time point, so an fb edge can carry up to one
3 ps step of delay. At ss a change of the fit by one part in 10^8 moved the
settling run's figures by up to 5% (runs S and S2, commit c4a128b), and at
tt a change of a few parts in 10^5 moved lock_pp from 4.48 to 3.45 ps. The
settling run's figures therefore repeat only to a few picoseconds and tenths
of a decibel, and lock_pp can hold one step that is not the loop's.

7.8 The integral run started a cycle off
----------------------------------------

The first integral-gain run placed the reference on the slow ring's fb edge,
so up was left pending when the pumps were enabled and the loop started a
cycle off (integral gain -93.5 against the model's 211.4 per us^2,
step_error_pct 144%, loop bench at tt, commit ef5b604). The reference now
starts one slip ahead of the fb edge (commit bdb1557), and the run at tt then
fell steadily from 315 to 881 ps with no slip and vctrl moving 0.88 mV, 2%
from the model (hand run of the preset10 deck, tt, schematic).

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

Every whole ``.ci/run`` on a clean clone has taken longer than the
45-minute ceiling. The runs are listed below, with the planted faults caught
where the run counted them.

=========  ======  ============  =============  ============
Commit     Time    Spec check    Faults         Result
=========  ======  ============  =============  ============
not named  5815 s  not recorded  not recorded   passed
f3dcca8    4387 s  3465 s        860 s          SIGNOFF OPEN
94e2141    4333 s  3493 s        760 s, 3 of 3  SIGNOFF OPEN
63a0f3e    3259 s  2911 s        250 s, 3 of 3  SIGNOFF OPEN
a2566e2    2693 s  2456 s        185 s, 3 of 3  SIGNOFF OPEN
=========  ======  ============  =============  ============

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

The benches before and after are listed below (schematic, load average 8 to
12). The vco bench ran its wire_scale 1 job with one ngspice at a time, and
the model and loop benches ran two at a time.

==============  ======  =================  =================  ==========================
Bench           Corner  Before (s of CPU)  After (s of CPU)   Figures that moved
==============  ======  =================  =================  ==========================
vco             tt      767.8 (d7434c9)    627.8 (d2e9f0b)    two, by 1e-4 %
vco             ss      314.6 (d7434c9)    342.3 (d2e9f0b)    one, by 1e-3 %
model           tt      1145.6 (d7434c9)   829.9 (d2e9f0b)    see below
loop, fallback  tt      1925.8 (884b339)   1363.1 (d2e9f0b)   settling figures, below
==============  ======  =================  =================  ==========================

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

9. Open against the plan
========================

* The search at wire_scale 2 is met on the search bench's runs (section
  2.10) but is not a row. Its margins are thin: 58.53 at tt and ss at -20 C
  and 69.53 at ff at -20 C, against 58 to 70.
* The transistors' proportional gain is about 1.3 times what the plan set,
  so the model now puts N = 16 at a damping near 1.9 and fref/17 at tt
  (section 7.1). Cutting pump 2's current to about 18 times I1 would bring
  the loop back to about fref/22 with damping near 1.45 set by C1.
* The difference of the two pumps' mismatch is 5.5% sigma at ss and -20 C,
  just over the 5% aimed at (section 3.11). Below that needs a steered pump
  or pump 2's sink stack below its switch.
* The bias generator's share of random jitter was 1.548 ps at ss against
  its 1.5 ps (section 3.19). On the scaled ring the search puts N = 16 at
  ss in band 6, whose gain from vctrl is lower, and the share is 1.427 ps
  (section 15), a margin of 5% that rests on the band choice. The vbp
  buffer is still the largest term (sections 3.14 and 3.18).
* The search at ss and -20 C now picks band 6 for N = 16 and at ff band 2,
  where the jitter bench's loop gives a damping of 1.21 (section 15).
* ``make steps`` ran the phase steps at tt, ss and ff on the design of
  commit c119aa5, and the frequency step at tt alone on the merged design
  of commit edc540d (130 cycles, 0.51% step, 2815 s of CPU for the closed
  run, schematic). That frequency step fits 8.45 MHz with damping 1.27 on
  transistors against the model's 10.68 MHz and 1.76, a bandwidth 20.9%
  and a damping 27.6% apart, so on the integral path the model is now ahead
  of the transistors. The frequency steps at ss and ff were not run.
* A switched-off C1 segment's bottom plate floats and leaks back towards vdd
  at hot corners (time constant about 2.3 us at ss). There is no DC leakage
  into vctrl, but acquisition gets a slow tail (about 13 ps at 1 us after a
  1% frequency step, linear estimate), which the loop model does not carry.
* At ss and -20 C at the window's lower edge the ring's tail node swings
  between 0.155 and 0.236 V, so the tails leave saturation over part of each
  cycle and the ring's supply and common-mode rejection are lowest there.
  The buffer and jitter benches must cover that edge.
* C1's span between band 0 and band 7 is 3.02 against the plan's 3.6,
  because C1 was fitted to the ring's measured load, whose stage load is a
  larger share of band 0 than the plan took. Row c1_span keeps 21% margin at
  ff.
* The detector, divider, model and vco benches miss their CPU targets
  (200 s and 250 s a job, 1000 s a corner and 500 s a job). The CI ceiling is not met
  (section 8.6). The measured levers left are the loop bench's fallback,
  whose control window, model figures and trims repeat work of the vco and
  model benches, the oscillator deck's operating point (about 4.6 s of each
  run, though any change in how it is reached moved the waveform by up to
  89 uV in a hand run), and fewer ngspice at once in a whole run.
* Not run: the divider's capacitor extremes against the other process
  extreme, the model bench's fall-back from the short fb late run to the
  whole run, the vco bench at tt after commit 65ccf55, and ``make loop``
  after commit 4dd2f78. ``tests/cases/model_tt.params`` was compared with a
  run of commit 677ccda (within tolerance) and not regenerated.
* The C1 deck's operating point needs dynamic gmin stepping at tt and ss,
  and band 2 at 0.23 V at ss and band 7 at vdd/2 at ff stall twice before
  they finish from the other guess on vbn. Neither cause was looked into.

10. Output buffer
===



10.1 Wider mirrors alone did not cut the d2s share
--------------------------------------------------

Single-device offset runs (10 mV on one device, the d2s driven by one
recorded ring cycle at tt and 4.0 GHz, 20 fF load) gave the d2s 0.72% of
duty sigma with 6-fin mirrors. Doubling the mirrors to 12 fins at l=20n left
it at 0.72%, because the duty per millivolt of the mirror rose with its fins
(Namd 0.028 to 0.052 %/mV, Namo 0.049 to 0.060 %/mV), and 18 fins did no
better. The mirrors were therefore lengthened to 40 nm at 12 fins, and
amplifier a's tail was raised to 6 fins, which lowered Namd's duty per
millivolt.

10.2 Amplifier b hardly set the duty
------------------------------------

The same runs showed amplifier a's devices moving the duty two to three
times as much as amplifier b's (Naip 0.070 %/mV against Nbip 0.018 %/mV).
The cross-coupled pair at 1 fin is too weak for restb to share resta's
edges, so amplifier a sets both edges of clk_out. Amplifier a now takes 27
of the 36 input fins on each ring output and amplifier b 9, so the ring's
load and its dummy loads stay as they were. A stronger cross-coupled pair
(2 and 4 fins) spread the sensitivity over both amplifiers without lowering
the total, so it was not kept. With these changes the d2s share fell to
0.63%.

10.3 The wider amplifier moved the duty up
------------------------------------------

After the resize the nominal duty at tt and 4.0 GHz was 50.58% (buffer
bench on the working copy just before commit 6246a3b, schematic). Restore
inverters of 6 n-type and 4 p-type
fins bring it to 50.00% at tt, 50.07% at ss and 50.93% at ff.

10.4 The ring's own mismatch is the larger share
------------------------------------------------

Single-device offset runs on the ring's stage devices (the whole buffer
deck, tt, 4.0 GHz) gave 0.95% of duty sigma from the ring alone, mostly from
the 10-fin loads (0.19 to 0.26% each) and the 32-fin inputs (0.15 to 0.17%
each). The tails do not matter. A linear sum of these sensitivities and
those of the d2s of section 10.2 over the 20 seeds' own offsets matches the
buffer bench at tt within 0.6% on every seed and within 0.3% on 15 of them
(sigma 1.17% against 1.21% measured), with the ring at 0.99% and the d2s at
0.61%. The 20 fixed seeds happen to lean low
(mean 0.73% below nominal in the linear sum, 0.81% measured), so the seeds'
mean below nominal is a property of the draws and not of the circuit. At ss
and -20 C the sigma grows to 1.70%, and row duty_cycle is missed at ss and at
ff (datasheet, section 16). Meeting it at ss needs the ring's load and
input devices sized for mismatch, which is outside the d2s.

10.5 A warm start needs one cycle to settle
-------------------------------------------

A cold start needs about 1 ns for the duty to settle, which for 40 seeds
would have cost about twice the bench's CPU budget. Each seed therefore
starts from the node voltages of the nominal run a tenth of a period before
a rising edge of clk_out. In the bench's first run at tt the first whole
cycle after such a start was up to 0.32% off the later ones (seed 12),
while the second and third agreed within 0.025% on every seed, so the first
cycle is dropped and the next two are measured.

10.6 Step limits
----------------

A warm start with a 5 ps or 4 ps step limit stalls at the bias generator's
replica tail node at 4.0 GHz, and 4.5 ps stalls at 2.5 GHz, so every run
keeps the deck's 3 ps (84 time points a cycle at 4.0 GHz).

10.7 CPU over the budget
------------------------

The bench took 305 s of ngspice CPU at tt, 412 s at ss and 361 s at ff,
against 300 s. A rerun at tt with the same figures (commit cae9ab1) took
195 s, so the CPU of the same runs moves by a third with the machine's load.
The two lock point searches alone took 100 s at tt and 181 s at ss. They
share no runs, although both start from the bands' frequencies at vdd/2.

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
its quadrature part taken as it stands). The design was not changed, and
the row stands open.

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

12. Ring phase noise
====================

The ring's free-running phase noise is estimated from a kicked transient and
from ``.noise`` runs at bias points of the cycle (datasheet section 18). The
failures below were met while the method was brought up at tt on the N = 16
lock point (band 4, vctrl 0.3418 V), in development runs on the schematic.

12.1 A kick that never ended
----------------------------

The first kicks were triangles, written as pulses of zero width. ngspice
reads a pulse width of 0 as the whole run, so the first kick held its
current, drove p1 to 0.96 V and stopped the ring. The kicks are now
trapezoids with 1 ps edges and a 0.5 ps top.

12.2 A stop time on a kick's breakpoint
---------------------------------------

The first whole kicked run at tt stopped with "timestep too small" at exactly
its stop time, with a last step of 1.6e-24 s. The stop time fell on the
first breakpoint of the next kick of the pulse train. The session's retry at
two thirds of the step limit stalled too, and so did the retry from another
vbn guess, near the same stop time, so about 150 s of CPU was lost on each
of three attempts before the run was stopped. The trains now end after a
set number of kicks, and the run stops 0.3 cycle past a whole number of
cycles after the last one.

12.3 Kick pairs that did not agree
----------------------------------

The first sensitivity came from pairs of kicks two cycles apart, 50 aC and
then -100 aC at the same nominal phase, and the pairs differed by 53% from
a linear response. A single 200 aC kick against an unkicked run showed that
the shift has settled (within 3 fs) by the first clk_out edge after the
kick, so the disagreement was not a slow tail. The pairs were placed by the
carrier's period (250 ps), while the ring ran at 249.3 ps, so the second kick
of each pair landed 1.2 ps later in the cycle. Near p1's transitions the
sensitivity changes by about 4% of its peak a picosecond, as the first
run's neighbouring kicks showed. Beside this, the cubic drift fitted from
1.5 ns on did not follow the end of the start-up, and two unkicked instants
read 18% and 44% of the kicks' rms shift.

The kicks now come in two interleaved trains, 100 aC and -200 aC, each
spread evenly over the cycle. The trains are compared by their rms values
and by the correlation of the second with the first at the same phases, and
every kick's phase is read from the clk_out edges. The fit starts at 2 ns,
takes a fifth-order drift, and has six unkicked cycles before and after the
kicks, so the floor is read at both ends.

12.4 Transfers missing from the noise table
-------------------------------------------

The noise deck first read the transfer runs back as ``ac1.transfer`` to
``ac3.transfer``, which did not exist, because the noise analysis takes AC
plot numbers of its own. Each transfer is now carried from its run in a
control variable.

12.5 Divider in the noise deck
------------------------------

With the divider in the noise deck, each bias point took 12.6 s of CPU, as
every operating point went through gmin stepping at the divider's floating
nodes. The held ring nodes cut every path from the divider to the ring, so
the noise deck leaves it out, and a bias point takes about 3 s. Every
operating point still reports a singular matrix at the internal drain of
band segment c on tapp (``ncapc_tapp``) and goes through dynamic gmin
stepping. The cause was not looked into.

12.6 Trains whose means differed
--------------------------------

With the interleaved trains, the mean sensitivity of the 100 aC train and of
the -200 aC train differed at every corner: -0.0049 against 0.0154 rad/fC
at tt, 0.0328 against 0.0490 at ss and -0.0122 against 0.0106 at ff. Both
trains sample the cycle evenly, so the kicks' response holds a part of
either sign that grows as the charge squared, about 7% of the linear part
at 100 aC at tt and 11% at ff. It matters because flicker noise enters
through the mean. The two sizes now remove that part, taken as the same at
every phase, which leaves the sensitivity as the charge goes to zero, and
the bench reports its size. At ff the trains' rms values still differed by
10.4% after that, because the negative lobe of the sensitivity is narrow and
each train of 20 kicks samples it at other points. The check on the rms
values allows 20%, which still catches a kick of twice or half its charge.

12.7 One stage standing for five
--------------------------------

The first noise runs took the flicker signs from stage 1 alone and counted
its flicker five times. At tt the white noise of each stage's devices,
averaged over the cycle, came out up to 26% higher for the input pairs,
12% lower for the tails and 6% higher for the loads in stages 3 and 5 than
in stages 1, 2 and 4. Stages 3 and 5 drive a d2s, and the outputs of the
other stages carry dummy gates with source and drain grounded, so the two
kinds of output are loaded differently. Stage 3's tail and input
channels now get transfer runs of their own, and stage 1 stands for stages
1, 2 and 4 and stage 3 for stages 3 and 5.

13. Random jitter and supply ripple
===================================

13.1 Supply gain with vctrl held to ground
------------------------------------------

The first supply runs held vctrl on a source to ground while vdd moved
10 mV either side. The self-biased ring's swing is set by vdd less vctrl, so
the ring then followed vdd at its full gain from vctrl (27.0 GHz/V at tt),
and ripple_jitter_pp_ps read 5.13 ps. C1 is returned to vdd and holds vctrl
to it far below the loop's bandwidth, so the deck now moves vctrl with the
offset. The gain fell to -1.54 GHz/V and the figure to 0.29 ps at tt
(jitter bench at tt on the schematic, the first figure from a run before
commit b8a1167 and the second from that commit).

13.2 C1's band switches in the pump noise
-----------------------------------------

The first pump noise deck held vctrl under the conducting pumps alone, so
its current also held the noise of C1's band switches, which reaches vctrl
through their segments at all times and rises with frequency. At tt in band
4 pump 1 read 1.1 pA/sqrt(Hz) up to 10 MHz and 3.5 pA/sqrt(Hz) at 100 MHz,
of which a pair of idle pumps with the start-up pull gives 3.4 pA/sqrt(Hz).
That part was gated by the pumps' conduction share of about 2% as if it
flowed only while they conduct, and the vctrl source of the bias
generator's deck shorts it, so no share counted it in whole. The deck now
holds an idle pair on its own vctrl and vbp. The idle noise into vctrl goes
through C1's path ungated as the C1 node's share, and the pumps' conduction
noise is what the conducting pair adds to it, with its white level taken as
its floor between 10 MHz and 1 GHz.

13.3 Noise runs without an AC input
-----------------------------------

ngspice ran no ``.noise`` in the pump and edge decks while their input
source had no AC value ("ac input not found") and left no output, so the
bench failed on the missing table. Both decks give vdd's source an AC value
of 1. The output is the short-circuit current, so the input only names the
run.

13.4 First reference edge of the supply run
-------------------------------------------

The detector in the supply run starts from an operating point with up
already set, so the reference edge at 1.5 ns sets no up pulse and the first
one comes at 5.5 ns. The run is kept to 6.2 ns, long enough for one rising
edge of up and two of dn after the 1 ns settling time at every corner, and a
missing edge fails the bench.

14. Wire loads doubled
======================

14.1 Loop bench wider than its job width
----------------------------------------

With KITSPAN_VCO_JOBS=2 the loop bench at tt with wire_scale 2 still ran
three ngspice at once, because its control window, gains and trims, and the
fallback's lock10, preset10 and settling runs, go side by side on threads of
their own, and only the window's edges follow the job width. ``make wire2``
therefore takes WIRE2_PIN, a command put before every ``signoff sim``
(``taskset -c 6,7`` for the runs in the datasheet, section 20), so that a
run never takes more cores than it is given. Its wall time then grows, and
its CPU time does not.

14.2 Jitter bench runs that exit 1
----------------------------------

``signoff sim`` of the jitter bench exits 1 at every corner, at both wire
scales, because rows random_jitter and ripple_jitter get no figure (the bench
prints neither rj_ps nor ripple_jitter_pp_ps yet). The bench's own figures
are complete and are used. ``doc/wire2.csv`` keeps the exit status and the
two rows as not measured, and they stay so until the ring's and the pumps'
noise enter the bench.

14.3 A band step over 1.207 above the targets
---------------------------------------------

At ff and -20 C with wire_scale 2, band 7 runs 1.223 times as fast as band 6
(7.151 against 5.849 GHz, search bench, commit d7434c9, schematic), over the
1.207 at which a count between two bands can leave 58 to 70. Both bands lie
above 4.0 GHz, so no target falls between them and the search keeps its
window. The ring was left as it is, since every other step at every corner
and temperature end is 1.200 or less.

14.4 Integral gain apart from the model at ss
---------------------------------------------

At ss with wire_scale 2 the preset10 run on transistors gave an integral
gain of 198.7 per us2 against the model's 249.6, 20.41% apart, so
step_response missed its 20% (loop bench at ss, commit b554271, schematic).
The gains from vctrl of the run and the model agree within 0.7% (37.08 and
36.85 GHz/V), so the difference lies in pump 1's charge per cycle or in C1,
not in the ring. The charge curve that the loop bench gives its model comes
from one detector run whose fb slips from 60 ps early to 56 ps late, while
the preset run's errors grow from 390 to 933 ps, so over the whole run the
model extrapolates the curve. At wire_scale 1 the same comparison gives
188.7 against 230.2 per us2, 18.01% apart (loop bench at ss, commit b554271,
which repeats the figures of the sign-off run of commit a2566e2 there), so
the doubled wire loads add 2.4 points to a difference that was already
present. A charge curve measured out to the errors that the preset run
reaches is the fix proposed. It was neither made nor run.

15. Ring current for jitter and duty
====================================

The ring drew 0.38 mW at tt and 0.18 mW at ss, and two rows missed because
of it. Its own phase noise gave 3.807 ps of the 4.125 ps of random jitter
at ss (jitter bench, commit 630f34f, estimate), and its stage devices gave
0.95% of the 1.21% duty sigma at tt (single-device offset runs on the
buffer deck). At equal figure of merit the first falls as the square root
of the ring's current and the second as the square root of the devices'
fins. Every device of the ring (tails, input pairs, loads, band segments
and their switches, dummy d2s loads) and of the d2s input stages (input
pairs, mirrors, tails) was therefore scaled by k = 3, so each ring node
keeps its share of fixed load and the bands keep their frequencies. The
d2s restore and output stages, the bias generator, the pumps and C1 were
not changed, because the replica copies the ring's current density and the
loop's gains do not depend on the ring's size. The band segments needed no
retrim.

The rows before and after the change are in the datasheet, section 21.

At 4.0 GHz the ring now draws 1.10 mW at tt (band 4), 0.61 mW at ss and
-20 C (band 6) and 2.08 mW at ff and 100 C (band 2). Its share of the
random jitter fell by 1.62, 1.81 and 1.86 times at tt, ss and ff, near the
square root of 3, and the ss share includes the move to band 6. The bias
generator's share at ss fell to 1.427 ps for the same reason, since band 6
has a gain from vctrl of 38.3 GHz/V against 40.5 GHz/V in band 7. The loop
bench was not run, so the loop's power at tt was not measured. The bias
generator (2.16 mW), the ring (1.10 mW) and both d2s (0.68 mW) add up to
3.94 mW at tt in their own benches, against the 12 mW stretch line. The
search now picks band 2 for N = 16 at ff, where the jitter bench's loop
gives a damping of 1.21 against 1.43 in band 3 before. The model bench was
not run on the scaled ring. With the band switch fault applied to a copy,
the search bench at tt and -20 C found every band at 6.32 to 6.34 GHz and
counted 161.88 for N = 10, so row search_count failed.

15.1 Band 7 ran 10% faster at ss and -20 C
------------------------------------------

Only the wire loads do not scale, so the ring was expected to run 1 to 2%
faster. Band 0 at ff and 100 C did (2.714 to 2.720 GHz), but band 7 at ss
and -20 C went from 4.351 to 4.791 GHz (search bench, commit ab2da33).
Band 7 carries no band load, and the wire loads of its four floating
channel nodes, which sit on each ring node in series with the segments,
were a large part of its node capacitance. After the change they are a
third of that part. The search now picks band 6 for N = 16 at ss and
-20 C. The step from band 6 to band 7 grew to 1.23 there, which is harmless
because band 6 reaches 4.0 GHz with a count of 62.42. Every count stayed
inside 58 to 70, so the segments were not retrimmed.

15.2 Window-edge runs that never finished
-----------------------------------------

In the vco bench at ss, at both wire scales, the runs of band 2 and band 5
at vctrl = 0.225 V (the window's lower edge) with vbn guessed at 0.63 vdd
ran for 9 to 18 minutes of CPU each without finishing and without the
"timestep too small" abort that ends a stalled run. Their ngspice processes
were ended by hand, and the bench's retry from 0.55 vdd finished each run in
7 to 14 s. The operating point is the same from both guesses (vbn
0.542 V, vbp 0.227 V, ring nodes at 0.431 V, by hand at ss), so the
difference lies in the transient's path. The bench's CPU at ss includes
the hung runs (1624 s, and 2384 s at wire_scale 2). In a whole run the vco
bench would wait on such a run until its 90-minute time-out. The
oscillator deck now stops a run at twenty times its planned time points
(``stop after`` in its control section, commit ccd9092), so a crawling run
fails and is retried from the next guess on vbn. A run that reaches its
stop time gives the same output as before (hand run at tt, byte for byte).

15.3 Ring kicks too small for the scaled nodes
----------------------------------------------

The jitter bench at tt stopped in its ring noise part with "the unkicked
stretch shifts by 15.0% of the kicks", over its 10% limit (commit 7b8fc7c).
Its kicks are a fixed 100 aC, so on nodes of three times the capacitance
they move the phase a third as much, while the unkicked stretch drifts as
before. At ss the same check gave 6.6% and passed. Kicks of 300 aC give
the scaled nodes the voltage step that 100 aC gave the first cut. The tt
figures of this section come from a scratch build of commit e7ded3b with
only the kick charge raised to 300 aC, run with ``signoff sim``, which
passed every check of the kicks (floor 3.3%, linearity -1.8%). The same
build gave 2.524 ps at ss and 1.737 ps at ff (floor 3.1 and 3.8%), against
2.570 and 1.738 ps with 100 aC kicks, so the larger kick moves the estimate
by under 2%. The bench's kick charge was then raised to 300 aC (commit
ccd9092).

15.4 The loop bench's charge pulse stalled at ff
------------------------------------------------

In the clean-clone sign-off run of commit 89b2049 the loop bench at ff,
which now locks N = 16 in band 2, lost its gain runs: the charge pulse run
that gives the gain from vbp stalled with "timestep too small" at 3 ps and
again at 2 ps, so the bench stopped and rows lock_corners, phase_error,
ref_spur and step_response got no figure at ff. Its plain twin and the
trims had stalled once and finished at 2 ps. A third try at 1.33 ps (two
thirds again, clean-clone run of commit bedd2ac) stalled on the reference's
edge at 5 ns, whose breakpoints lie on the grid of 1 ps multiples, while the
same deck finished at 2.5, 2.4 and 1.8 ps (by hand). A stalled transient is
now run at two thirds of its step limit and then at nine tenths of that
(3, 2 and 1.8 ps), which changes nothing for a run that finishes at its
first or second step limit. In the clean-clone run of commit e495e8c the
charge pulse then finished at 1.8 ps while its plain twin had finished at
2 ps, and the two runs differed before the pulse, which the gain's check
refuses. When that check fails, both runs of the pair now run again at
1.8 ps. The loop bench alone at ff on commit 1c40418 (``signoff sim``,
schematic) then met every row there: lock_pp 2.09 ps, phase_error 8.74 ps,
ref_spur -56.1 dBc, step_response 8.16% and 7.26 mW.
