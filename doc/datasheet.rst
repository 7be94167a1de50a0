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
scaled by cap_scale, and every local net carries 0.15 fF times wire_scale.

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
     - 100
     - 1.2
   * - ff
     - 7nm_FF
     - 0.735
     - -20
     - 0.8

3. Analog ports
===============

The analog top ``kitspan_core`` has the ports below. The logic that drives
hold, en, band and ratio is not built yet.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ref
     - in
     - 250 MHz CMOS reference, through a kit inverter (INVx2)
   * - hold
     - in
     - pulls vctrl to vdd/2 while high
   * - en
     - in
     - enables both pumps
   * - band2..band0
     - in
     - band code, higher code is higher frequency
   * - ratio4..ratio0
     - in
     - divide ratio N = 2 P + S, P = ratio[4:1], S = ratio[0]
   * - clk_out
     - out
     - CMOS clock, 20 fF load
   * - fb
     - out
     - divided clock, also to the detector
   * - narrow
     - out
     - detector verdict: the last comparison's pulse was shorter than the window
   * - vdd, vss
     - supply
     - 0.7 V supply and ground

4. Blocks
=========

The blocks and their device counts are listed below with the figures that
their development benches (``bench/blocks/``) gave at tt. The sign-off
figures are in the README.

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - Figures at tt (schematic, development bench)
   * - kitspan_ring
     - 145
     - five Maneatis stages, 20-fin tails at about 5 uA a fin at vdd/2;
       seven graded segments of 3.85 to 1.50 fF, band steps 1.180 (ring.sp)
   * - kitspan_bias
     - 13
     - replica within 1 mV of vctrl at vdd/2; vbp pole 1.0 GHz and replica
       loop 0.5 GHz without the pump's load (bias.sp)
   * - kitspan_pump
     - 56
     - I1 one tail fin (4.2 uA), I2 24 fins (100 uA) at vdd/2; C1 9.0 to
       28.7 pF in 1.18 steps (pump.sp, loop bench pump_match)
   * - kitspan_pfd
     - 68
     - reset pulse 60 ps, window 170 ps (loop bench, runs pfd_late and
       pfd_early)
   * - kitspan_d2s
     - 24
     - 50% duty within 1% from 2.5 to 4.0 GHz (d2s.sp)
   * - kitspan_div
     - 121
     - counts every N to 13 GHz at tt and 14.8 GHz at ss; 9 uW at 4 GHz
       (div.sp)
   * - kitspan_startup
     - 9
     - pulls vctrl to vdd/2 while hold is high (startup.sp)

5. Plots
========

The tuning curves of every band at tt come from the ``vco`` bench, and the
lock transient from the closed run of the ``loop`` bench at tt, both on the
schematic. ``make plots`` makes both again.

.. image:: plots/tuning.png

.. image:: plots/lock.png
