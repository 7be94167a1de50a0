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

6. Blocks
=========

The blocks and their device counts are listed below with figures from their
benches on the schematic. The sign-off figures are in the README.

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - Figures (schematic)
   * - kitspan_ring
     - 215
     - five stages with 32-fin input pairs and symmetric loads; seven graded
       band segments of nmos_slvt gate capacitance, 33 to 13 fins (about
       3.4 to 1.3 fF at tt), band steps 1.17 to 1.19 at tt (search bench)
   * - kitspan_bias
     - 13
     - replica and vbp buffer scaled to the 32-fin input pair; vbp node
       951 Ohm, vbp pole 832 MHz and replica loop 356 MHz at tt (model bench,
       development run at cap_scale 0.8)
   * - kitspan_pump
     - 59
     - I1 about 3.7 to 3.9 uA at vdd/2 from a stacked 16-fin sink (5 mV
       sigma), I2 24 times I1; match window 0.255 to 0.490 V at tt
       (pump.sp); C1 in proportion to the ring's band load, 16.6 pF
       fixed and 7.4 to 2.9 pF segments, band 0's C1 3.02 times band 7's
       at tt and ss and 2.90 times at ff (c1 bench)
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

7. Loop parameters
==================

The loop's parameters at each corner are listed below, measured by the
``model`` bench at the corner's own cap_scale on the schematic, with the
linear figures of the loop model at N = 16 in the band that the search
picks.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
   * - N = 16 band (search at vdd/2)
     - 5
     - 7
     - 3
   * - band frequency at vdd/2 (GHz)
     - 4.251
     - 3.961
     - 4.161
   * - gain from vctrl (GHz/V)
     - 30.1
     - 36.3
     - 21.6
   * - gain from vbp alone (GHz/V)
     - 9.13
     - 10.7
     - 6.28
   * - pump 1 charge gain, I1 (uA)
     - 4.56
     - 2.64
     - 7.63
   * - pump 2 charge gain, I2 (uA)
     - 105.8
     - 62.1
     - 174.7
   * - C1 in the N = 16 band (pF)
     - 22.8
     - 20.0
     - 25.2
   * - C1 from band 7 to band 0 (pF, at the corner's cap_scale)
     - 16.6 to 50.3
     - 20.0 to 60.3
     - 13.9 to 40.2
   * - vbp node's 1/gm (Ohm)
     - 951
     - 1277
     - 734
   * - vbp pole (MHz)
     - 1059
     - 668
     - 1585
   * - replica loop bandwidth (MHz)
     - 422
     - 266
     - 596
   * - natural frequency at N = 16 (MHz)
     - 2.95
     - 2.80
     - 3.15
   * - damping at N = 16
     - 1.40
     - 1.46
     - 1.21
   * - fref over bandwidth at N = 16
     - 23.7
     - 23.8
     - 25.1

The band, gains, C1, 1/gm and poles come from the loop bench's measurement
runs in the N = 16 band, and the charge gains from its detector run, in the
clean-clone sign-off run of commit 94e2141 (schematic, the same figures in the run of 63a0f3e). The natural
frequency, damping and bandwidth are the loop model's linear figures at the
corner's own cap_scale, from the model bench in the same run for ss (1.2)
and ff (0.8) and from ``make model-params`` for tt (1.0), whose plant has
the same design. C1 from band 7 to band 0 comes from the ``c1`` bench in
the same run. At ff band 7's C1 is 4% above the tt set scaled by 0.8,
because the gate loads on vctrl (0.57 pF at ff and 100 C) do not scale with
cap_scale.


8. Loop model
=============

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

9. Plots
========

The tuning curves of every band at tt come from the ``vco`` bench, and the
lock transient from the closed run of the ``loop`` bench at tt, both on the
schematic. ``make plots`` makes both again.

.. image:: plots/tuning.png

.. image:: plots/lock.png
