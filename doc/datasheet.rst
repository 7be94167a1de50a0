.. ----------------------------------------------------------------------------
.. datasheet.rst    kitspan datasheet, pre-layout
.. ----------------------------------------------------------------------------

=================
kitspan datasheet
=================

1. Description
==============

kitspan is a self-biased charge-pump PLL on the ASAP7 predictive kit. It
multiplies a 250 MHz reference by N = 10 to 16 to give 2.5 to 4.0 GHz for the
transmitter of a half-rate serial link. A replica bias generator sets the
ring's buffer current from vctrl, and both charge pumps mirror that current,
so damping and the ratio of bandwidth to reference follow process and band.
Every figure here is from the schematic (no layout exists) and names its run.

2. Conditions
=============

The corners that sign-off runs are listed below. Capacitors are ideal and
scaled by cap_scale, and every local net carries 0.15 fF times wire_scale
times cap_scale.

.. list-table::
   :header-rows: 1

   * - Corner
     - Models
     - vdd (V)
     - Temperature (C)
     - cap_scale
   * - tt
     - 7nm_TT
     - 0.700
     - 25
     - 1.0
   * - ss
     - 7nm_SS
     - 0.665
     - -20
     - 1.2
   * - ff
     - 7nm_FF
     - 0.735
     - 100
     - 0.8

These are the ring's own extremes. Its loads sit near threshold at vdd/2, so
it runs slowest cold and fastest hot, while full-swing gates are slowest at
ss and 100 C and fastest at ff and -20 C. The band search, the detector and
the divider are therefore also run at the other temperature end of each
corner.

3. Ports
========

The IP's ports are listed below. The register port is synchronous to the
reference.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ref
     - in
     - 250 MHz CMOS reference, through a kit inverter (INVx2)
   * - rst_n
     - in
     - asynchronous reset, active low, released synchronously
   * - clk_out
     - out
     - 2.5 to 4.0 GHz CMOS clock, 20 fF load
   * - lock
     - out
     - high while the loop is locked
   * - reg_addr[1:0], reg_wdata[7:0], reg_we
     - in
     - register write port
   * - reg_rdata[7:0]
     - out
     - register read data, registered (shows the register addressed at the
       previous reference edge)
   * - vdd, vss
     - supply
     - 0.7 V supply and ground

The control logic ``kitspan_ctrl`` drives the analog top ``kitspan_core``
through hold, en, band[2:0] and ratio[4:0], and reads narrow and fb. Its
clock port is named ref_clk, since ref is a SystemVerilog keyword.

4. Registers
============

The four registers are listed below. A write of a ratio outside 10 to 16 or
of a lock_count below 32 is refused, the old value is kept and write_error
is set. lost and write_error are cleared by writing 1 to them, and an event
in the same cycle wins over the clear.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
   * - 0
     - CTRL
     - [0] enable, [1] band_force, [4:2] band_value, [5] relock
     - 0
   * - 1
     - RATIO
     - [4:0] N, 10 to 16
     - 16
   * - 2
     - STATUS
     - [0] lock, [1] search_done, [2] cal_fail, [5:3] band (read only);
       [6] lost, [7] write_error (write 1 to clear)
     - 0
   * - 3
     - CFG
     - [7:0] lock_count, 32 to 255
     - 64

5. Start-up sequence
====================

Setting CTRL.enable starts the sequence. hold pulls vctrl to vdd/2 for 64
reference cycles with the pumps off. A binary search then sets the band one
bit at a time from the top bit: each trial settles for 8 cycles and counts
fb over 64 cycles, and a bit is kept when the count is below 64. A fourth
count measures the chosen band, and of it and its upper neighbour the band
whose count lies nearer 64 is kept. A final count outside 58 to 70, or a
count with no fb edge, sets cal_fail. Otherwise hold falls, the pumps are
enabled, and lock rises after CFG.lock_count consecutive cycles with narrow
set. lock falls after 4 cycles without it, which sets STATUS.lost and, with
CTRL.relock set, restarts the sequence. An acquisition that has not locked
512 cycles after release sets cal_fail. On cal_fail hold stays high and lock
low until enable is cleared. A RATIO write that changes N while enabled
restarts the sequence, and the divider takes the new ratio only at its
terminal count, from a register clocked by its own counter.

The timing of the sequence, counted in reference edges from the edge that
writes enable (w), is given below.

.. list-table::
   :header-rows: 1

   * - Event
     - Reference edge
   * - sequence starts, hold counted
     - w + 1
   * - first trial (band 4) applied
     - w + 65
   * - release (hold low, en high)
     - w + 353
   * - release with band_force
     - w + 65
   * - lock rises
     - 2 after the lock_count-th consecutive narrow sample
   * - lock falls
     - 2 after the fourth sample without narrow
   * - acquisition time-out (cal_fail)
     - release + 512
   * - release after a restart at hold
     - restart + 352

The two edges of delay on lock are the narrow synchroniser. Writes are taken
from the third reference edge after rst_n rises.

6. Control logic
================

kitspan_ctrl (``rtl/kitspan_ctrl.sv``) runs on the reference. rst_n clears
every flop at once and is released through two flops in each clock domain.
The feedback counter is a 10-bit Gray count clocked by fb, which crosses
into the reference domain through two flops and is decoded there. A count is
the difference of two decoded samples taken 64 reference edges apart, so it
is exact to one fb edge and the counter may wrap. narrow also crosses through
two flops.

The checks made on the logic are listed below.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - Verilator 5.046, ``--lint-only -Wall``
     - no message
   * - Yosys 0.69, ``read_slang``, ``synth``, ``check -assert``
     - 132 flops, no latch
   * - reset test (``tests/logic/reset_test.sv``, Icarus), rst_n low for four
       reference cycles with fb running
     - no output bit x or z after release (6 with the reset of band removed)
   * - logic bench on the loop model's linear test plant
       (``tests/cases/model_linear.params``)
     - 17 cases, no failure

The logic bench wraps the Verilated RTL as the loop model's controller. Its
plants for the cases that can't start are made from the parameter file:
every band slowed until band 7 counts 52 at N = 16, every band sped up until
band 0 counts 73 at N = 10, pumps off with the chosen band 5% slow, fb cut
off, and narrow held low for 8 cycles. Every lock and loss edge is checked
exactly, from the narrow samples that the logic was handed.

7. Blocks
=========

The blocks and their device counts are listed below with figures from their
benches on the schematic. The sign-off figures are in the README.

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - Figures (schematic)
   * - kitspan_ring
     - 167
     - five stages with 32-fin input pairs and symmetric loads; four band
       segments of nmos_slvt gate capacitance on each node (14, 27, 43 and
       48 fins) switched in decoded combinations, band steps under 1.18 at
       ss (search bench)
   * - kitspan_bias
     - 13
     - replica of 19 ring half-buffers and amplifier of 75 copies of a
       3-fin amplifier, sized for noise; vbp buffer of one ring stage, whose
       1/gm is the loop's resistor (section 11)
   * - kitspan_pump
     - 72
     - I1 about 3.5 uA at vdd/2 from stacked sources and sinks sized for
       4.4% sigma of the two pumps' mismatch difference at tt (5.5% at ss
       and -20 C, single-device offset runs), I2 about 24 times I1; C1 in
       proportion to the ring's band load, 15.46 pF fixed and 5.9 to
       3.1 pF segments (c1 bench)
   * - kitspan_pfd
     - 68
     - reset pulse 43 to 97 ps and window 170 to 290 ps over the corners and
       both temperature ends, full-swing pulses at the pump switch gates
       (detector bench)
   * - kitspan_d2s
     - 24
     - 50% duty within 1% from 2.5 to 4.0 GHz (d2s.sp)
   * - kitspan_div
     - 169
     - counts every N to 23.9 GHz at tt and 17.3 GHz at ss and -20 C
       (div.sp, ideal-edged clock); counts the top band at the bias
       generator's limit up to 17.0 GHz (divider bench); takes a new ratio
       only at its terminal count; about 11 uW at 4 GHz
   * - kitspan_startup
     - 9
     - pulls vctrl within 2 mV of vdd/2 in 39 to 196 ns with band 0's C1
       over the corners and both temperature ends (divider bench)

8. Ring and band plan
=====================

Each ring stage loads its output with four segments, the gates of
nmos_slvt devices (l = 40 nm) of 14, 27, 43 and 48 fins (a, b, c and d),
whose source and drain the band switch (a third of the segment's fins) ties
to ground. The decoder switches them in combinations, so that band 7 leaves
four channel nodes floating rather than seven, since each floating node's
wire load sits on the ring node in series with its segment. A segment's gate sits at vctrl or above, in inversion, where its
capacitance changes by under 20% over the swing. The kit's gate capacitance
is largest where the stage is strongest, 0.086 fF a fin at ss and -20 C,
0.103 fF at tt and 0.129 fF at ff and 100 C (single-device ac runs at 1 GHz,
gate at 0.5 V, schematic), so the band load partly cancels the ring's
spread. cap_scale reaches the ring only through its 0.15 fF wire loads.

The band load on each stage output is listed below, counted in fins and
taken at the tt figure.

.. list-table::
   :header-rows: 1

   * - Band
     - Segments on
     - Segment fins on a node
     - Band capacitance at tt (fF)
   * - 0
     - a, b, c, d
     - 132
     - 13.6
   * - 1
     - a, c, d
     - 105
     - 10.8
   * - 2
     - a, b, c
     - 84
     - 8.7
   * - 3
     - a, d
     - 62
     - 6.4
   * - 4
     - c
     - 43
     - 4.4
   * - 5
     - b
     - 27
     - 2.8
   * - 6
     - a
     - 14
     - 1.4
   * - 7
     - none
     - 0
     - 0

The worst search count of N = 10 to 16 at vdd/2, with the start-up pull
holding vctrl, is listed below at both wire scales (search bench, schematic,
``signoff sim`` at each corner with ``--at wire_scale=2`` for the second
column, commit de108f8, each run once). The window is 58 to 70.

.. list-table::
   :header-rows: 1

   * - Corner
     - wire_scale 1, -20 / 100 C
     - wire_scale 2, -20 / 100 C
   * - ss
     - 58.53 / 68.17
     - 67.80 / 60.43
   * - tt
     - 58.53 / 59.60
     - 59.92 / 61.02
   * - ff
     - 69.53 / 69.48
     - 59.05 / 69.17

Band 7 runs at 4.351 GHz at wire_scale 1 and 3.854 GHz at wire_scale 2 at ss
and -20 C, and band 0 at 2.714 GHz at ff and 100 C. The same bench gave
69.07 / 68.20 at ss with cap_scale 0.8, 68.82 / 69.33 at ff with cap_scale
1.2, and 68.67 and 59.82 at ss at -10 and 0 C. A target swept continuously
over 2.5 to 4.0 GHz on the measured bands stays within 58.41 to 69.73 at
every one of these points. The margins at the window's ends are 0.5 to 0.6
of a count, because eight bands with steps under 1.207 cover little more
than this corner spread. With the earlier seven-segment ring the search
ended on 54.02 for N = 16 at ss, -20 C and wire_scale 2 (commit c119aa5).

The control window, where both pumps match and the ring keeps full swing on
bands 0 and 7, is listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Control window (V)
     - Run
   * - tt
     - 0.255 to 0.490
     - loop bench at tt, commit c4a128b
   * - ss
     - 0.230 to 0.465
     - vco bench at ss, commit 65ccf55
   * - ff
     - 0.280 to 0.525
     - vco bench at ff

At ss and the window's lower edge the ring's tail node swings between 0.155
and 0.236 V with vbn at 0.535 V, so the tails leave saturation over part of
each cycle (oscillator deck by hand). Frequencies are read with gear at 50
to 60 time points a cycle, which reads about 1% low at 10 GHz (band 7 at
0.255 V at tt, 10.222 GHz at 60 points a cycle, about 10.32 GHz extended to
a zero step) and less for slower rings.

9. Detector and pumps
=====================

The detector's outputs drive the pump switch gates directly. Each output
stage is an 8-fin inverter, and the complements carry loads made of the
devices of the switch gates they copy (50 fins of nmos_lvt at 40 nm on upb,
50 fins of pmos_lvt at 20 nm on dn). Pump 2's switches and enables are 48
fins, the replica's switch devices 24 fins, and pump 1's switches and
enables 2 fins. Pump 1's sink is a stack of ten 9-fin devices and its
source a stack of five 43-fin devices, each switch placed below the first
device of its stack. Pump 2's sink and the replica's are stacks of three
80-fin and three 72-fin devices above the switch, and pump 2's source is one
268-fin device, a ninth larger than the replica's, which brings back the
charge that the stack's late start takes from each pulse.

The sigma of the difference of the two pumps' up/down mismatch, which sets
pump 2's net charge per cycle in lock and with it the reference spur, is
listed below (single-device offset runs of 20 mV/sqrt(fins) on each source
and sink, bias generator attached, vctrl at vdd/2, schematic, development
decks). The replica's own offsets move both pumps together and drop out.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pump 1 (%)
     - Pump 2 (%)
     - Difference (%)
   * - tt
     - 4.67
     - 3.29
     - 4.39
   * - ss, -20 C
     - 5.90
     - 4.23
     - 5.54
   * - ss, 100 C
     - 4.08
     - 2.67
     - 3.79
   * - ff
     - 3.58
     - 2.42
     - 3.34

The detector table below was measured on the earlier pumps (4 x 4 sink and
2 x 20 source of pump 1). On the stacked pumps the detector bench gave pump
1's charge gain as 4.72, 2.61 and 8.41 uA and its charge null at -7.2,
-13.2 and -3.0 ps at tt, ss and ff (detector bench deck, schematic).

The detector bench feeds the reference and fb through 200 Ohm and the kit
inverter into the detector, loaded with both pumps and the bias generator,
enabled. The charge per reference cycle is the integral of the holding
sources' current over one period, fb slipping from 60 ps early by 4 ps a
cycle. The gain is the least-squares slope within 12 ps of zero error. Phase
error is positive for fb late, and both pumps then draw charge, so the gains
are negative. The results are listed below (detector bench, schematic,
``signoff sim`` at each corner and both temperature ends). The window is
read to the 20 ps step of the slipping runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - Reset pulse (ps)
     - Window (ps)
     - Pump 1 gain (fC/ps)
     - Pump 2 gain (fC/ps)
     - Pump 1 null (ps)
     - Pump 2 charge at zero (fC)
   * - tt
     - -20
     - 59.6
     - 190
     - -0.00426
     - -0.0991
     - -2.30
     - -0.144
   * - tt
     - 25
     - 63.6
     - 210
     - -0.00456
     - -0.1058
     - -2.03
     - -0.124
   * - tt
     - 100
     - 68.8
     - 230
     - -0.00504
     - -0.1156
     - +0.56
     - +0.151
   * - ss
     - -20
     - 84.5
     - 230
     - -0.00264
     - -0.0621
     - -2.42
     - -0.062
   * - ss
     - 100
     - 96.5
     - 290
     - -0.00336
     - -0.0773
     - +1.36
     - +0.173
   * - ff
     - -20
     - 43.3
     - 170
     - -0.00656
     - -0.1521
     - -2.41
     - -0.307
   * - ff
     - 100
     - 50.2
     - 210
     - -0.00763
     - -0.1747
     - -0.26
     - +0.060

Between pulses the pumps leak a few nA into vctrl (5.2 nA at ss and 100 C),
and that leak is part of pump 1's charge per cycle and of its null.

The match window and pump 1's DC currents at vdd/2 are listed below (pump
bench ``bench/pump.sp``, by hand, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - Match window (V)
     - Pump 1 sink (uA)
     - Pump 1 source (uA)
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

The loop's gains were set at tt, 25 C, N = 16 in band 6 with nominal
capacitors, from the detector bench and from ``bench/vco.sp`` and
``bench/bias.sp`` by hand on the ring of commit 96a21af (29.0 GHz/V from
vctrl, 9.39 GHz/V from vbp alone, vbp node 951 Ohm). The proportional gain
is::

    K = G2 R Kvbp / N = 105.8 uA x 951 Ohm x 9.39 GHz/V / 16 = 5.90e7 rad/s

which is an I1 Reff of 32.5 mV, inside the plan's 43 mV. Damping is set by
C1 alone. A fit of the eight band frequencies to f = A / (Cd0 + segments)
gives a stage load Cd0 of 8.70 fF, and C1 is sized at 1.82 pF for each fF of
a stage's load, for a damping of 1.40. Every part was raised by 5% once the
model bench gave a damping of 1.335 at tt and N = 16 with the gate-load
segments. C1 is 16.62 pF fixed and 7.357 to 2.867 pF in its segments (steps
of 1.17 to 1.19, as the ring's bands).

10. Divider and start-up pull
=============================

The divider bench places the analog top with the pumps off and hold low,
and counts ring periods between fb edges at N = 16, clocked by the tap
buffer. The runaway case is band 7 with vctrl at 0.10 V, below the bias
generator's range, where pump 1's up current has fallen to a tenth. The
delay runs from a rising edge of the divider's clock to the fb edge that it
launches, with vctrl at vdd/2 in the band that the search picks for N = 16.
The results are listed below (divider bench, schematic, ``signoff sim`` at
both temperature ends of every corner).

======  ========  ==========  ===============  ==========  ==========
Corner  Temp (C)  Ring (GHz)  Points a period  Delay band  Delay (ps)
======  ========  ==========  ===============  ==========  ==========
tt      -20       14.01       71.6             5           14.7
tt      100       12.65       79.3             4           15.8
ss      -20       11.12       90.2             7           20.2
ss      100       10.13       99.0             5           21.6
ff      -20       16.95       59.2             4           11.1
ff      100       15.24       65.8             3           12.2
======  ========  ==========  ===============  ==========  ==========

The divider's clock reaches both rails in every ring period of these runs,
its lowest high level 0.70 V (ss, 100 C) and its highest low level
-0.03 V. On its development bench (``bench/blocks/div.sp``, 30 points a
clock period, 10 ps clock edges) the divider counted every N from 10 to 16
up to 23.9 GHz at tt and 25 C and up to 17.25 GHz at ss and -20 C. The 16
power-up states of the ratio development bench (N = 16 and 11, tt) all
counted exactly N from the third output period.

At ff, 0.665 V and 100 C (``signoff sim`` with ``--at vdd=0.665``, run once)
the ring ran at 13.87 GHz on the top band, the divider counted 16 in every
fb period and its delay was 13.8 ps in band 4.

The start-up pull's settling runs from the rise of hold to the last entry
of vctrl into vdd/2 +/- 2 mV, from vctrl at 0 and at vdd with band 0's C1,
and its level is vctrl at the end of a 600 ns run. The level lies within
0.01 mV of vdd/2 at every corner, and the sign-off settling times are in the
README. With hold low, the 40-fin pull leaks 0.24 nA at vdd/2 at ff and
100 C, 4.4 nA into vctrl at 0.15 V and 3.2 nA out of it at 0.55 V, and under
0.25 nA at every vctrl at ss and -20 C, tt and 25 C, and ff and -20 C
(operating point of the block alone).

11. Loop parameters
===================

The loop's parameters at each corner are listed below, in the band that
the search picks for N = 16.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
   * - N = 16 band (loop bench)
     - 4
     - 7
     - 3
   * - band frequency at vdd/2 (GHz)
     - 3.762
     - 4.338
     - 4.319
   * - gain from vctrl at the lock point (GHz/V)
     - 26.9
     - 39.6
     - 22.4
   * - gain from vbp alone, 1 fC pulse at the lock point (GHz/V)
     - 10.31
     - 15.22
     - 8.04
   * - pump 1 charge gain, I1 (uA)
     - 4.89
     - 2.70
     - 8.74
   * - pump 2 charge gain, I2 (uA)
     - 108.8
     - 63.4
     - 182.0
   * - C1 in the N = 16 band (pF)
     - 25.8
     - 18.6
     - 24.2
   * - C1 from band 7 to band 0 (pF, at the corner's cap_scale)
     - 15.5 to 45.7
     - 18.6 to 54.9
     - 13.0 to 36.6
   * - vbp node's 1/gm at the lock point (Ohm)
     - 900
     - 1345
     - 776
   * - vbp pole (MHz)
     - 1000
     - 631
     - 1585
   * - replica loop bandwidth (MHz)
     - 891
     - 562
     - 1413
   * - natural frequency at N = 16 (MHz, jitter bench's loop)
     - 3.02
     - 2.88
     - 3.36
   * - damping at N = 16 (jitter bench's loop)
     - 1.41
     - 1.49
     - 1.22
   * - bias generator's noise at vctrl, white (nV/sqrt(Hz), estimate)
     - 1.96
     - 2.06
     - 2.10
   * - bias generator's noise at vctrl, 10 kHz (nV/sqrt(Hz), estimate)
     - 15.0
     - 14.0
     - 13.1
   * - bias generator's share of random jitter (ps rms, estimate)
     - 1.021
     - 1.515
     - 0.868
   * - bias generator's supply power at the lock point (mW)
     - 2.24
     - 1.06
     - 3.31

The band, gains, C1, 1/gm, poles and charge gains come from the loop
bench's measurement runs in the N = 16 band, C1 from band 7 to band 0 from
the ``c1`` bench, and the natural frequency, damping and the bias
generator's noise, share and power from the ``jitter`` bench, whose loop
takes the detector's charge per cycle scaled to the lock point, all in the
clean-clone sign-off run of commit a2566e2 on the schematic. The noise
densities and the share are estimates from ``.noise``, referred to vctrl
with the buffer's and pump 2's part taken at the gain from vbp, and shaped by
the loop's 1 - H from 10 kHz to 125 MHz.

C1 seen from vctrl in every band is listed below (c1 bench, schematic,
``signoff sim`` at each corner on commit b8a15a4, each corner at its own
cap_scale). C1 there is the whole node, with the gate loads of the bias
generator and the pump's amplifier, which reach 0.57 pF at ff and 100 C and
do not scale with cap_scale. The leakage is the current into vctrl at vdd/2,
equal in every band to within 0.001 nA. The loop model takes it less the
part that the detector bench's charge per cycle already holds.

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
==========================  ========  ========  ========

Damping goes as the square root of C1 over a stage's load, so the span of C1
between the end bands sets how far damping moves from band to band. With one
end band at 1.35 the other stays at or above 1.1 while C1 against the ring's
load differs between them by at most (1.35/1.1)^2 = 1.51, so row c1_span
holds C1 in band 0 over C1 in band 7 between 3.6/1.51 = 2.39 and
3.6 x 1.51 = 5.42. The measured span (3.02, 2.90 at ff) lies below the
plan's 3.6, because the ring's own stage load is a larger share of band 0's
load than the plan took.

A switched-off segment reaches vdd only through its floating plate, so it
shows as a conductance rather than a capacitance (42 nS in band 7 at tt
against 57 uS of susceptance at 1 MHz, the model bench's C1 deck at tt).

12. Loop model
==============

The loop model (``src/model``) is event driven. Reference edges, fb edges,
the divider's terminal counts and the ends of the reset pulses are its
events, and between them C1's voltage, the replica loop, the vbp node and
the ring's phase are advanced in closed form. The Verilated kitspan_ctrl
runs at every reference and fb edge, so the model also gives cold start,
band search and lock time. Every figure it uses comes from a block bench at
the same corner. The equations are listed below, with e = t_fb - t_ref (fb
late positive), T the reference period and N the ratio.

.. list-table::
   :header-rows: 1

   * - Block
     - Equation
   * - detector and pumps
     - charge per pair s1(vr) Q1(e) into C1 and s2(vr) Q2(e) into the vbp
       node, Q1 and Q2 measured against phase error with the real detector
       driving the real pumps
   * - pump bias
     - s(v) = I(v) / I(vdd/2), from the pumps' DC currents
   * - C1
     - C1 dvc/dt = i1 + I_leak, plus the start-up pull while hold is high
   * - replica loop
     - dvr/dt = 2 pi f_rep (vc - vr)
   * - vbp node
     - Cb dx/dt = i2 - x / R, with Cb = 1 / (2 pi f_vbp R)
   * - ring
     - dtheta/dt = F(vr) - kvbp x, F the band's measured tuning curve
   * - divider
     - an fb edge t_div after theta passes each multiple of N
   * - window
     - narrow set when ``|e|`` is below the measured window
   * - proportional gain
     - K = -kvbp R Q2' / N
   * - integral gain
     - Ki = F'(v0) Q1' / (N C1)
   * - natural frequency and damping
     - wn = sqrt(Ki), zeta = K / (2 wn)
   * - open loop
     - G(s) = [Ki / s^2 wr / (s + wr) + K / s wb / (s + wb)]
       exp(-s (T/2 + t_div))
   * - closed loop
     - H(s) = G / (1 + G)

The bandwidth and peaking rows are the worst of H over N = 10 to 16 and both
capacitor extremes. Written with I1 = -Q1' and Kvco = 2 pi ``|F'|``, wn and
zeta are equations 2 and 3 of "A Low Jitter PLL in a 90nm CMOS Digital
Process" (section 2) with an effective resistor R (Q2'/Q1') (kvbp/``|F'|``).

When fb is late the error of a pair is known only at its second edge, so
the model runs the ring ahead to its next count with the pair's own current,
drives the pumps from the first edge with the charge for that predicted
error, and delivers the rest during the reset pulse. The charge of every
pair is exact, and the proportional path moves the ring before the fb edge
that ends the pulse.

The delay of T/2 in G stands for the detector's sampling. In the linear test
loop (``tests/cases/model_linear.params``, damping 1.5, fn 3.5 MHz at
N = 16) the event model's fitted bandwidth after a 2 ps step either way was
13.44 and 13.55 MHz against 13.54 MHz from H, where the plain second-order
loop gives 11.66 MHz. On a parameter set that a development run of the model
bench measured at tt with cap_scale 0.8, a 2 ps step gave 11.74 MHz against
12.01 MHz from H, with damping 0.92 against 0.93. These are runs of the
model alone.

Step responses are fitted with e_k = A h(kT) + c, where h is the error left
by a unit phase step in the loop s^2 + 2 zeta wn s + wn^2, and the bandwidth
is then fn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1)).

The model leaves out the following.

* The pumps' loss of headroom beyond the band's sampled curve widened by a
  quarter of its span on each side. Every reference edge at which vctrl met
  that limit is counted (``saturated_edges``).
* The slow drift of a switched-off C1 segment's floating plate. The leakage
  is the constant net current measured at vdd/2.
* Charge sharing from C1 segments switched in at a band change.
* Edges that arrive during the reset pulse.
* The charge curves past the sweep, which are extended with their end
  slopes.

12.1 Model bench
----------------

The model bench (``kitspan-bench model``) measures every figure that the
model takes at the corner in hand and at both capacitor extremes, each from
a short deck with the blocks placed as in the analog top, writes one
parameter file for each extreme, and runs the model with the Verilated
kitspan_ctrl on each. Every level is taken from the corner's own vdd. The
runs are listed below.

==================================  ===========  ===================================================
Parameter                           Deck         Run
==================================  ===========  ===================================================
charge_c1, charge_vbp               detector.sp  charge per reference cycle, fb slipping 4 ps a cycle
pump1_up, pump1_dn, pump2_up,       pump.sp      DC current with up or dn held on, vctrl from 0.1 V
pump2_dn                                         to vdd - 50 mV in 5 mV steps
bandK_c1_f, c1_leak_a               c1.sp        C1 at 1 MHz and the leakage at vdd/2, less the
                                                 counted part
vbp_resistance_ohm                  bias.sp      the vbp node's impedance at 100 kHz, vctrl at vdd/2
vbp_pole_hz, replica_bw_hz          bias.sp      -3 dB points, the lowest of vdd/2 and
                                                 vdd/2 +/- 60 mV
bandK_vctrl_v, bandK_frequency_hz   vco.sp       clk_out at vdd/2 and vdd/2 +/- 50 mV
bandK_kvbp_hz_per_v                 vco.sp       the ring's load gates alone moved 20 mV above vbp
reset_pulse_s, narrow_window_s      detector.sp  fb slipping later by 20 ps a cycle
divider_delay_s                     divider.sp   at N = 16, in the band that the search picks
startup_level_v, startup_time_s     divider.sp   from the farther rail to within 2 mV, largest C1
==================================  ===========  ===================================================

The capacitor extremes are 0.8 and 1.2. The first, measured whole, is the
corner's own at ss (1.2) and ff (0.8), and 0.8 at tt. At the second only the
decks that cap_scale moves beyond tolerance run again: C1, the vbp node, the
replica loop, the charge per cycle from 12 ps early to 12 ps late, the fb
late run up to 10% past the first extreme's window, the divider delay, the
start-up pull, and bands 0, 4 and 7 at vdd/2. The other bands at vdd/2 take
the first extreme's period plus a change that is quadratic in the band
number through those three. The points at vdd/2 +/- 50 mV and the gains from
vbp are the first extreme's, scaled by each band's change at vdd/2, the
pumps' DC sweep is shared, and the rest of the charge curve is the first
extreme's shifted to meet the short run. Each stays within its tolerance of
a whole run (frequencies 0.3%, gains, charges and times 2%).

Each parameter file is run at every ratio from 10 to 16 from a cold start,
with C1 discharged. The lock time runs from the edge at which the enable
write lands to the edge at which lock rises, and a cold start that ends in
cal_fail or without lock after 2500 reference cycles is printed as 10 us.
Bandwidth and peaking come from the linear analysis in the band that the
logic settled on. ``ref_over_bw`` is the case closest to an edge of 15 to 40
(or farthest outside), measured as the log of its ratio to the nearer edge.

``analog_area_um2`` (5126.6 um2 at tt, model bench on commits 9afc446 and
677ccda) is an estimate from the netlists. A fin takes one gate pitch of
54 nm by a sixth of the 270 nm cell row (0.00243 um2), a 40 nm device two
pitches a fin, and drawn capacitors an assumed 10 fF/um2, since the kit has
no capacitor device. Wire loads, the kit cells' parasitics, routing and
spacing are left out.

13. Loop bench
==============

The loop bench (``bench/loop.sp``) runs the whole transistor loop at
N = 16. It picks the band with the sequencer's search at vdd/2, finds the
control window, trims the preset vctrl open loop to within 0.05% of
250 MHz, and measures in the same band every figure that the loop model
reads. The closed run then starts from the trimmed vctrl with fb 100 ps
late and runs 60 reference cycles, and the model runs the same 60 cycles
from the closed run's first error. step_error_pct is the largest difference
of the two per-cycle errors as a share of the first error, and both
responses are fitted for bandwidth and damping.

A corner named in ``KITSPAN_LOOP_FALLBACK`` takes the two-run fallback
instead, as every corner does in a whole run. The ring, both d2s and the
divider are replaced by the stand-ins of ``bench/dev/behavioural.sp``,
fitted at that corner from two open trim runs, the gain from vbp and the
divider delay. The settling run closes this loop for 60 cycles and gives
lock_pp_ps, phase_error_ps and spur_dbc. A second run on transistors alone
(lock10) starts in lock with fb 30 ps late and runs ten cycles, and gives
power_mw and step_error_pct against the model over those cycles.

The figures of the closed run at tt (run T, commit c4a128b, ``signoff sim``
of the loop bench, schematic) and of the fallback at ss (run S4, commit
4dd2f78, ``signoff sim`` with the fallback, schematic) are listed below.
The fallback's settling figures come from the stand-ins and its lock10
figures from transistors. Run T came before the model took the C1 deck's
leakage less the part that the charge per cycle already holds, so its model
figures count that part twice.

===========================  ===========  ===========
Figure                       Run T, tt    Run S4, ss
===========================  ===========  ===========
band                         5            7
band_mid_ghz                 4.247        3.96083
kvco_ghz_per_v               30.071       36.3271
kvbp_ghz_per_v               9.0408       10.6731
c1_pf                        22.848       19.9662
c1_leak_na                   -4.930       -2.67299
vbp_ohm                      950.85       1277.34
charge_gain_c1_fc_per_ps     -0.004557    -0.0026445
divider_delay_ps             15.215       20.2412
trim_runs                    2            2
trim_vctrl_v                 0.357939     0.331326
trim_residual_pct            0.00506      0.00152607
initial_error_ps             107.22       107.38
lock_pp_ps                   0.223        4.44114
phase_error_ps               4.379        11.6606
vctrl_move_mv                -0.076       -0.0595493
spur_dbc                     -47.69       -41.7633
power_mw                     0.7917       0.505961
reset_pulse_ps               70.55        87.1243
step_error_pct               11.95        11.2048
model_bw_mhz                 8.956
model_damping                1.421
transistor_bw_mhz            12.19
transistor_damping           2.56
settle_bw_mhz                             8.62384
settle_damping                            1.69547
bench_cpu_s                  3258         3159
bench_wall_s                 2627         1392
===========================  ===========  ===========

Run T's closed run took 2103 s of CPU on a loaded machine. In lock at ss and
-20 C, up and dn peak at 0.671 and 0.672 V from about -8 mV (vdd 0.665 V),
clk_out swings from -8 mV to 0.674 V, vctrl holds at 0.33129 V within 6 uV,
101 mV above the window's lower edge, and vbp carries 3.1 mV of ripple (run
S3, whose waveforms equal run S4's).

14. Run time
============

The benches' CPU and wall time a job in the whole ``.ci/run`` on a clean
clone of commit 94e2141 are listed below, as the benches printed them
(bench_cpu_s) and as the run folders' times give them.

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

In the whole run of commit 63a0f3e (3259 s) the benches' runs took 22,300 s
of CPU: loop 6826 s, model 4547 s, vco 4520 s, detector 2809 s, divider
2301 s, search 1263 s and c1 25 s. CPU times of the same run vary by a
quarter to a third with the machine's load.

15. Plots
=========

The tuning curves of every band at tt come from the ``vco`` bench with seven
points a curve, and the lock transient from the settled phase step of ``make
steps`` at tt against the loop model, both on the schematic. ``make plots``
makes both again. The tuning plot was drawn on the seven-segment ring of
commit c119aa5 and the lock plot on the design of that commit with the loop
model of commit ef5b604, so neither shows the four-segment ring, the stacked
pumps or the resized bias generator yet.

.. image:: plots/tuning.png

.. image:: plots/lock.png

20. Wire loads doubled
======================

No analog block of kitspan is drawn, so the wire load on every local net is
doubled (wire_scale 2) to stand in for extraction, under which a ring of
this kit runs at 0.45 to 0.8 of its bare schematic. ``make wire2`` runs the
search, model, jitter and loop benches at tt, ss and ff with ``signoff sim
... --at wire_scale=2``. The extra condition combines with a row's own
temperature ends, so the search runs at -20 C and 100 C of every corner.
``make wire2-table`` then writes the figures, each run's exit status and
row verdicts, its commit and its run folder to ``doc/wire2.csv``, and a run
that failed or did not run stays in that table. The buffer and pumps benches
are named in the target but are not yet configured, so they fail there.

The wire_scale 1 figures come from the clean-clone sign-off run of commit
a2566e2, with the band and gains from its loop bench (section 11). The
wire_scale 2 figures come from ``make wire2`` on commits d7434c9 and
b554271, which differ only in the Makefile, and whose design files equal
those of a2566e2 but for one comment. The range ends and band overlap at
wire_scale 2 are the vco bench's stretch rows in the same a2566e2 run,
because ``make wire2`` does not run the vco bench. Rows marked "own runs"
take their wire_scale 1 figure from the jitter bench run at wire_scale 1 at
every corner (``signoff sim``, commit b554271), because that bench's gain
from vbp and its detector charge changed after a2566e2. Every figure is
from the schematic. Bandwidth, peaking and lock time come from the loop
model fed by the block benches at the same wire scale, and the bias
generator's share of jitter is an estimate from ``.noise``. The loop bench
takes the two-run fallback at every corner. Its peak-to-peak and static
phase error and its spur come from the settling run, whose ring, buffers and
divider are stand-ins fitted at that corner, and power and step_response
come from ten-cycle runs on transistors.

Each figure at both wire scales is listed below. The change is the
wire_scale 2 value less the wire_scale 1 value, and the margin is the
distance to the nearer limit at wire_scale 2, positive where the limit is
met. The search count is the worst of N = 10 to 16, whose ratio can differ
between the two columns.

==============================  ============  ======  ============  ============  ======  ======
Figure                          Limit         Corner  wire_scale 1  wire_scale 2  Change  Margin
==============================  ============  ======  ============  ============  ======  ======
range_low (GHz)                 at most 2.5   tt      0.392         0.389         -0.003  2.111
range_low (GHz)                               ss      0.201         0.200         -0.001  2.300
range_low (GHz)                               ff      1.028         1.024         -0.004  1.476
range_high (GHz)                at least 4.0  tt      11.24         10.24         -1.00   6.24
range_high (GHz)                              ss      9.47          8.41          -1.06   4.41
range_high (GHz)                              ff      12.99         12.11         -0.88   8.11
band_overlap (%)                at least 10   tt      96.8          97.4          +0.6    87.4
band_overlap (%)                              ss      98.5          98.8          +0.3    88.8
band_overlap (%)                              ff      89.9          91.2          +1.3    81.2
search_count, -20 C             58 to 70      tt      58.54         59.93         +1.39   1.93
search_count, -20 C                           ss      58.55         67.81         +9.26   2.19
search_count, -20 C                           ff      69.53         59.05         -10.48  1.05
search_count, 100 C             58 to 70      tt      59.60         61.02         +1.42   3.02
search_count, 100 C                           ss      68.17         60.43         -7.74   2.43
search_count, 100 C                           ff      69.49         69.17         -0.32   0.83
N = 16 band, loop                             tt      4             5             +1
N = 16 band, loop                             ss      7             7             +0
N = 16 band, loop                             ff      3             3             +0
kvco (GHz/V), loop                            tt      26.9          29.9          +3.0
kvco (GHz/V), loop                            ss      39.6          35.3          -4.3
kvco (GHz/V), loop                            ff      22.4          21.9          -0.5
kvbp (GHz/V), loop                            tt      10.31         11.75         +1.44
kvbp (GHz/V), loop                            ss      15.22         14.01         -1.21
kvbp (GHz/V), loop                            ff      8.04          7.90          -0.14
N = 16 band, jitter, own runs                 tt      4             5             +1
N = 16 band, jitter, own runs                 ss      7             7             +0
N = 16 band, jitter, own runs                 ff      3             3             +0
kvco (GHz/V), jitter, own runs                tt      28.5          30.4          +1.8
kvco (GHz/V), jitter, own runs                ss      40.5          37.5          -2.9
kvco (GHz/V), jitter, own runs                ff      22.5          22.1          -0.3
kvbp (GHz/V), jitter, own runs                tt      9.92          11.02         +1.10
kvbp (GHz/V), jitter, own runs                ss      15.02         13.80         -1.22
kvbp (GHz/V), jitter, own runs                ff      7.61          7.48          -0.14
bandwidth (fref / bw)           15 to 40      tt      19.77         19.92         +0.15   4.92
bandwidth (fref / bw)                         ss      18.05         18.85         +0.80   3.85
bandwidth (fref / bw)                         ff      19.96         22.30         +2.34   7.30
peaking (dB)                    at most 1.5   tt      0.71          0.70          -0.01   0.80
peaking (dB)                                  ss      0.66          0.65          -0.01   0.85
peaking (dB)                                  ff      0.82          0.86          +0.04   0.64
lock_time (us)                  at most 4     tt      2.22          2.26          +0.04   1.74
lock_time (us)                                ss      2.24          2.20          -0.04   1.80
lock_time (us)                                ff      2.35          2.34          -0.01   1.66
lock_pp (ps)                    at most 20    tt      3.00          3.15          +0.15   16.85
lock_pp (ps)                                  ss      4.58          4.28          -0.30   15.72
lock_pp (ps)                                  ff      4.25          4.64          +0.39   15.36
phase_error (ps)                at most 60    tt      16.34         24.19         +7.85   35.81
phase_error (ps)                              ss      25.11         32.87         +7.76   27.13
phase_error (ps)                              ff      12.04         16.11         +4.07   43.89
ref_spur (dBc)                  at most -32   tt      -42.9         -36.9         +6.0    4.9
ref_spur (dBc)                                ss      -36.2         -33.7         +2.5    1.7
ref_spur (dBc)                                ff      -47.1         -45.1         +2.0    13.1
power (mW)                      at most 20    tt      2.953         2.623         -0.330  17.377
step_response (%)               at most 20    tt      10.90         13.55         +2.65   6.45
step_response (%)                             ss      18.01         20.41         +2.40   -0.41
step_response (%)                             ff      5.64          6.14          +0.50   13.86
bias_jitter (ps)                at most 1.5   tt      1.021         1.168         +0.147  0.332
bias_jitter (ps)                              ss      1.515         1.451         -0.064  0.049
bias_jitter (ps)                              ff      0.868         0.884         +0.016  0.616
bias_jitter (ps), own runs      at most 1.5   tt      1.032         1.168         +0.136  0.332
bias_jitter (ps), own runs                    ss      1.548         1.451         -0.097  0.049
bias_jitter (ps), own runs                    ff      0.875         0.884         +0.009  0.616
duty_cycle (%)                  47 to 53      all     not run yet   not run yet
random_jitter (ps)              at most 4     all     not run yet   not run yet
==============================  ============  ======  ============  ============  ======  ======

The ring keeps its range and its search window at wire_scale 2. range_high
falls 7 to 11% and range_low under 1%, and every count of N = 10 to 16 lies
within 58 to 70 at both temperature ends of every corner, so the ring needs
no change. Band 7 runs at 3.855 GHz at ss and -20 C (a count of 61.67 for
N = 16), and band 0 at 2.702 GHz at ff and 100 C (69.17 for N = 10, the
thinnest margin). A target swept from 2.5 to 4.0 GHz over the measured band
frequencies in ``doc/wire2.csv`` stays within 58.64 to 69.17 (computed). The
largest step is 1.223, from band 6 to band 7 at ff and -20 C (5.849 to
7.151 GHz), over the 1.207 at which a count between two bands can leave the
window. No target lies there, because 4.0 GHz falls between bands 3 and 4
(3.460 and 4.093 GHz), and every other step is 1.200 or less.

The slower ring moves the N = 16 lock point at tt from band 4 to band 5,
which raises the gains from vctrl and vbp there by 11 to 14%. At ss the lock
point stays in band 7 and both gains fall by 8 to 11%, and at ff it stays in
band 3 and they fall by 2%. Bandwidth, peaking and lock time keep margins of
at least 3.85, 0.64 dB and 1.66 us, and fref over bandwidth moves most at ff
(19.96 to 22.30).

The static phase error rises by about 8 ps at tt and ss with wire_scale 2,
and the spur by 6.0 dB at tt and 2.5 dB at ss, which leaves the spur at ss
1.7 dB inside its limit. At ff they rise by 4.1 ps and 2.0 dB. At ss the
detector's reset pulse in lock grows from 96.5 to 130.0 ps (loop bench at ss
and wire_scale 1 on commit b554271, whose figures repeat those of a2566e2
there), and the phase error and spur grow about as the pulse does (1.31
times and 2.5 dB against 1.35 times and 2.6 dB). At tt the pulse grows
from 69.7 to 94.6 ps (1.36 times) while the phase error grows 1.48 times and
the spur 6.0 dB (loop bench at tt and wire_scale 1 on commit b554271, whose
figures also repeat those of a2566e2). The lock point there also moves from
band 4 to band 5, and the share of each cause in the rest was not traced.

step_response is the one binding margin that goes below zero at
wire_scale 2, at 20.41% against 20% at ss. It is the integral comparison:
the preset10 run on transistors gives 198.7 per us2 against the model's
249.6, with the gains from vctrl of the two within 0.7%, and at
wire_scale 1 the same comparison gives 18.01%. The model extrapolates the
detector's charge curve, measured from 60 ps early to 56 ps late, to the
preset run's errors of 390 to 933 ps (design notes, section 14.4). A charge
curve measured out to those errors is the fix proposed, and it was not run.
No margin of the ring goes below zero.

bias_jitter at ss is 1.451 ps at wire_scale 2 against 1.548 ps at
wire_scale 1 on the same commit, where it already misses its 1.5 ps. The
share falls about as the gain from vctrl in band 7 does (37.5 against
40.5 GHz/V), since the bias generator's noise reaches the ring through that
gain. The 1.515 ps of a2566e2 came before the jitter bench took
the gain from vbp by central difference. Duty cycle and random jitter are
not run yet at either wire scale, because the buffer bench and the ring's
and pumps' noise in the jitter bench are not in place.

The CPU time of each run at wire_scale 2, as the benches printed it
(bench_cpu_s), is listed below. The search bench's figure is given for
-20 C and 100 C.

======  =========  =========  =========
Bench   tt (s)     ss (s)     ff (s)
======  =========  =========  =========
search  162 / 149  157 / 132  136 / 131
jitter  200        202        180
model   1061       1044       682
loop    2355       1742       1401
======  =========  =========  =========
