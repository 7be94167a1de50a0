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
Every figure here names its run and comes from the schematic, the loop
model or, for the logic, the routed block (no analog layout exists).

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

Every device of the schematic carries its junction geometry, because the
kit's model cards leave the junction capacitances at their BSIM-CMG
defaults (CJS 5e-4 F/m2, CJSWS 5e-10 F/m) and a device line without ASEJ,
ADEJ, PSEJ and PDEJ has none. The geometry comes from one rule, taken from
the ASAP7 PDK Design Rule Manual (PDK Release 1p7), sections 3.3 and 3.4.
A fin is 7 nm wide (FIN.W.1), and a source or drain region of one fin runs
the 34 nm between two gates (GATE.S.1 pitch of 54 nm less the GATE.W.1 gate
of 20 nm), so each region has the area and perimeter given below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - area of one fin's region (ja)
     - 238e-18 m2 (7 nm by 34 nm)
   * - perimeter of one fin's region (jp)
     - 82 nm
   * - regions of a device of nfin fins and nf fingers
     - nfin times (nf + 1), alternating source and drain from a source
   * - a region shared by two device lines
     - counted once, half to each line

ASEJ and ADEJ are the device's source and drain regions times ja, and PSEJ
and PDEJ the same counts times jp, written on every device line as
{K*ja} and {K*jp}. A unit test fails on any design device without them.
The junction capacitance per fin and terminal, from the single-device
development deck bench/blocks/junction.sp (drain at vdd/2, ac at 1 GHz,
schematic, commit e39afaa), is given below beside a device's own drain
capacitance without junctions. The perimeter term carries nearly all of it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Junction, per fin and terminal (fF)
     - Drain without junctions, per fin (fF)
   * - tt, 25 C
     - 0.0372
     - 0.0113
   * - ss, -20 C
     - 0.0374
     - 0.0106
   * - ff, 100 C
     - 0.0371
     - 0.0120

The kit's own cell at the IP's edge, the reference inverter
INVx2_ASAP7_75t_R, is simulated as the kit's netlist gives it, without
junction geometry.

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

The checks made on the logic, each run again on commit dda43f0, are listed
below. The count with the reset of band removed was not run again.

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
   * - logic bench on the loop model with the model bench's tt figures
       (``tests/cases/model_tt.params``, ``signoff sim``)
     - 17 cases, no failure, no unknown output in the reset test

The logic bench wraps the Verilated RTL as the loop model's controller. Its
plants for the cases that can't start are made from the parameter file:
every band slowed until band 7 counts 52 at N = 16, every band sped up until
band 0 counts 73 at N = 10, pumps off with the chosen band 5% slow, fb cut
off, and narrow held low for 8 cycles. Every lock and loss edge is checked
exactly, from the narrow samples that the logic was handed. The parameter
file was compared with a model bench run of commit 677ccda (within
tolerance) and was not regenerated on the present design.

7. Blocks
=========

The blocks and their device counts are listed below, with figures from their
benches on the schematic. Every device carries its junction geometry
(section 2). The ring, the band bank and C1 are those of the ring refit
(commits 72dd888 and 3b1a26f), with C1 scaled by 1.25 (commit edcffe0).
The detector and pumps are those of commit 8264d7f, with pump 2 at 1.425
times its first size and the vbp buffer a whole ring stage (commit
b8d0329), and the divider that of commit e84260f.

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - Figures (schematic)
   * - kitspan_ring
     - 177
     - five stages with 60-fin tails, 96-fin input pairs drawn as two
       48-fin fingers and 30-fin symmetric loads, a fixed 48-fin segment of
       pmos_slvt gate on each node and four switched segments (44, 94, 152
       and 174 fins) in decoded combinations. Largest band step 1.142 to
       1.161 over the corners and both temperature ends (search bench,
       commit 72dd888)
   * - kitspan_bias
     - 13
     - replica of 6 1/3 ring half-buffers and an amplifier of 75 copies of
       a 3-fin amplifier, sized for noise (section 11.1), and a vbp buffer
       of a whole ring stage, whose 1/gm is the loop's resistor
   * - kitspan_pump
     - 72
     - pump 1 from a stack of ten 9-fin sinks and a stack of five sources,
       pump 2 at about 11 times pump 1's current, both slaved to the
       replica. C1 is 22.03 pF fixed and 7.841 to 3.310 pF in its
       segments (section 8.4)
   * - kitspan_pfd
     - 68
     - reset pulse 44.35 to 108.0 ps and window 170 to 290 ps over the
       corners and both temperature ends, pulse peaks of 96.93 to 100.46%
       of vdd at the pump switch gates (detector bench, commit 8264d7f)
   * - kitspan_d2s
     - 24
     - differential to single-ended buffers for clk_out and for the
       divider's tap (section 16)
   * - kitspan_div
     - 169
     - counts every edge at N = 15 and 16 up to 16 GHz at ss and 100 C
       (development deck, commit e84260f), takes a new ratio only at its
       terminal count, and draws 22.7 uW at 2.5 GHz, N = 16, ff and 100 C
   * - kitspan_startup
     - 9
     - pulls vctrl within 2 mV of vdd/2 in 35.33 to 178.03 ns with band
       0's C1 over the corners and both temperature ends (divider bench,
       commit 288d175, on the ring and C1 of commit c805a2a)

8. Ring and band plan
=====================

8.1 Stage
---------

Each ring stage has a 60-fin tail (nmos_rvt), a 96-fin input pair
(nmos_slvt) and 30-fin symmetric loads (pmos_slvt), all at l = 40 nm. The
ring's own drains are most of the top band's load, so every drain region on
a ring node is shared. Each input device is drawn as two fingers of 48 fins
around one drain (nf = 2), and each diode load abuts its bias load drain to
drain. Each node also carries 108 fins of d2s input gate or its dummy.

The load on one ring node, measured at ss, -20 C and vdd/2 on a development
deck (schematic, during the ring refit, commit not recorded), is listed
below.

.. list-table::
   :header-rows: 1

   * - Part of the node
     - Capacitance (fF)
   * - input pair drains, two fingers around one drain
     - 4.5
   * - next stage's input gates
     - 4.0
   * - d2s input gates or dummy
     - 5.4
   * - diode and bias loads, drains shared
     - about 3.7

On the same deck band 7 ran at 5.05 GHz with no bank on the nodes and at
4.63 GHz with the bank's switches all off. The fixed segment brings band 7
to about 3.8 GHz.

8.2 Band bank
-------------

Each segment is the gate of a pmos_slvt device (l = 40 nm) with source,
drain and bulk returned to vdd, placed behind a pmos_slvt switch (l = 20 nm)
of a fifth of its fins, drawn as two fingers around the ring-side drain. An
off switch leaves only its shared drain on the ring node. A select is high
to turn its segment off, so the decoder's outputs are inverted. The ring
node swings from vctrl up to vdd, so the segment sits near the loads' own
threshold and its capacitance falls at the slow corner as their current
does. Band 0 runs at 1.551 GHz at ss and -20 C and at 2.628 GHz at ff and
100 C, a spread of 1.69 (search bench, section 8.3). A fixed 48-fin segment
is always on and sets band 7. The segments are listed below.

.. list-table::
   :header-rows: 1

   * - Segment
     - Gate fins
     - Switch fins (two fingers)
   * - fixed
     - 48
     - none
   * - a
     - 44
     - 2 x 4
   * - b
     - 94
     - 2 x 9
   * - c
     - 152
     - 2 x 15
   * - d
     - 174
     - 2 x 17

The decoder switches the segments in combinations. The segments on in each
band and the gate fins on a node are listed below, as in the ring netlist.

.. list-table::
   :header-rows: 1

   * - Band
     - Segments on
     - Switched fins
     - Gate fins with the fixed segment
   * - 0
     - a, b, c, d
     - 464
     - 512
   * - 1
     - a, c, d
     - 370
     - 418
   * - 2
     - a, b, c
     - 290
     - 338
   * - 3
     - a, d
     - 218
     - 266
   * - 4
     - c
     - 152
     - 200
   * - 5
     - b
     - 94
     - 142
   * - 6
     - a
     - 44
     - 92
   * - 7
     - none
     - 0
     - 48

8.3 Band frequencies and search
-------------------------------

The search bench was run with every band measured
(``KITSPAN_SEARCH_ALL_BANDS=1``) at both temperature ends of every corner
(``signoff sim``, schematic, commit 72dd888). Band 0 and band 7 at vdd/2,
the search counts of N = 10 to 16 and the largest step between adjacent
bands are listed below. The window is 58 to 70.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - Band 0 (GHz)
     - Band 7 (GHz)
     - Counts, N = 10 to 16
     - Largest step
   * - tt
     - -20
     - 2.028
     - 5.051
     - 61.11 to 67.32
     - 1.142
   * - tt
     - 100
     - 2.188
     - 5.792
     - 60.23 to 66.75
     - 1.155
   * - ss
     - -20
     - 1.551
     - 3.816
     - 60.63 to 66.69
     - 1.142
   * - ss
     - 100
     - 1.771
     - 4.620
     - 60.06 to 67.97
     - 1.151
   * - ff
     - -20
     - 2.553
     - 6.467
     - 60.52 to 67.87
     - 1.147
   * - ff
     - 100
     - 2.628
     - 7.098
     - 61.15 to 68.14
     - 1.161

Every count lies within 60.06 to 68.14, which leaves 2.06 counts to the
window's lower end (ss, 100 C) and 1.86 to its upper end (ff, 100 C). The
step of 1.161 at ff and 100 C lies between bands 4 and 5, above 4.0 GHz,
where no target falls.

The tuning range and band overlap are listed below (vco bench, ``signoff
sim`` at each corner and its own temperature, schematic, commit 72dd888).

.. list-table::
   :header-rows: 1

   * - Corner
     - range_low (GHz)
     - range_high (GHz)
     - band_overlap (%)
   * - tt
     - 0.516
     - 8.95
     - 97.6
   * - ss
     - 0.262
     - 7.75
     - 98.7
   * - ff
     - 1.190
     - 9.97
     - 93.1

The control window, where both pumps match and the ring keeps full swing on
bands 0 and 7, has not been measured on the design with junctions.

8.4 C1
------

C1 is returned to vdd and goes as the ring's load in each band to the power
1.05, the load taken as the inverse of the band's frequency at vdd/2 and
tt. The power of 1.05 keeps the span clear of its lower limit at ff, where the rest
of vctrl's load weighs most. Segment k is connected while the band code is
below k. C1 is 22.03 pF fixed and 7.841, 6.538, 5.920, 5.252, 4.575, 3.829
and 3.310 pF in its seven segments. That is 1.25 times the fit of commit
3b1a26f, which holds the loop's damping at the gain from vbp that the
junctions raised (commit edcffe0).

c1_span on the fit of commit 3b1a26f, before the scaling by 1.25, is listed
below (c1 bench, ``signoff sim`` at each corner, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - c1_span
   * - tt
     - 2.675
   * - ss
     - 2.680
   * - ff
     - 2.563

9. Detector and pumps
=====================

The detector's outputs drive the pump switch gates directly. Each output
stage is an 8-fin inverter, and the complements carry loads made of the
devices of the switch gates they copy (71 fins of nmos_lvt at 40 nm on upb,
73 fins of pmos_lvt at 20 nm on dn). The two inverters of the reset delay
are 20 nm long and set the reset pulse.

Every series stack of equal fins shares its inner junctions, half to each
device line: the detector's arm, keeper and latch stacks, both reset NORs
with their drains abutting, pump 1's stacks below the switches, pump 2's
sink and its switch and enable pairs, and the replica's sink.

Pump 1's sink is a stack of ten 9-fin nmos_rvt devices and its source a
stack of five pmos_lvt devices. The first source device, Nsrc1a, is drawn as
two fingers of 22 fins around p1_top, which halves the junction on that
node, whose charge sets how far pump 1's charge null moves with
temperature. The other four
source devices have 43 fins. Each switch is 2 fins at l = 40 nm, placed
below the first device of its stack. The NMOS switch is rvt, with a
threshold above that of the PMOS switch, so pump 1's sink opens later and
closes sooner than its source in each pulse.

Pump 2's source is one 381-fin pmos_lvt device, its sink a stack of three
114-fin nmos_rvt devices above the switch, and its switches and enables
69 fins. The replica's source has 240 fins, its sink three 72-fin devices,
and its switch devices 24 fins.

The detector bench feeds the reference and fb through 200 Ohm and the kit
inverter into the detector, loaded with both pumps and the bias generator,
enabled. The charge per reference cycle is the integral of the holding
sources' current over one period, fb slipping from 60 ps early by 4 ps a
cycle. The window is read to the 20 ps step of the slipping runs. The
results are listed below (detector bench, ``signoff sim`` at both
temperature ends of every corner, schematic, commit 8264d7f). The gate
swing is the lowest pulse peak at the pump switch gates at zero phase
error, as a share of vdd. The wrong verdicts count the narrow samples at
rising reference edges that contradict the pulse, with fb late, early and
absent.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - Reset pulse (ps)
     - Window (ps)
     - Gate swing (%)
     - Wrong verdicts
   * - tt
     - -20
     - 62.8
     - 210
     - 99.82
     - 0
   * - tt
     - 100
     - 70.1
     - 250
     - 99.06
     - 0
   * - ss
     - -20
     - 91.5
     - 250
     - 100.46
     - 0
   * - ss
     - 100
     - 108.0
     - 290
     - 100.05
     - 0
   * - ff
     - -20
     - 44.35
     - 170
     - 98.01
     - 0
   * - ff
     - 100
     - 49.8
     - 210
     - 96.93
     - 0

The pumps' nulls, worst seeds, spur and match are given in section 17. The
match window of both pumps and the sigma of the two pumps' mismatch
difference have not been measured on the design with junctions.

10. Divider and start-up pull
=============================

The divider bench places the analog top with the pumps off and hold low,
and counts ring periods between fb edges at N = 16, clocked by the tap
buffer. The runaway case is band 7 with vctrl at 0.10 V, below the bias
generator's range, where pump 1's up current has fallen to a tenth. The
bench starts the divider from one consistent power-up state on its storage
nodes.

The divider is sized for the junction load as listed below.

.. list-table::
   :header-rows: 1

   * - Stage
     - Fins
   * - prescaler q1 flop
     - 4 and 2
   * - q1b inverter
     - 2
   * - pclk buffer
     - 6
   * - q2 flop
     - 3
   * - counter bits, all three
     - 3
   * - swallow flop
     - 2
   * - fb output flop
     - 3
   * - fb inverter
     - 4

The runaway count, the ring's frequency in the runaway case and the
start-up pull's settling are listed below (divider bench, ``signoff sim``
at both temperature ends of every corner, schematic, commit 288d175). The
divider branch carried the ring and C1 of commit c805a2a, before the refit
of section 8.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - Runaway count
     - Ring, runaway (GHz)
     - startup_settle (ns)
   * - tt
     - -20
     - 16
     - 6.9676
     - 74.93
   * - tt
     - 100
     - 16
     - 6.4353
     - 65.00
   * - ss
     - -20
     - 16
     - 5.5575
     - 178.03
   * - ss
     - 100
     - 16
     - 5.1902
     - 125.25
   * - ff
     - -20
     - 16
     - 8.4816
     - 35.78
   * - ff
     - 100
     - 16
     - 7.7641
     - 35.33

The start-up level in the same runs is 0.33251 V at ss, 0.35 V at tt and
0.3675 V at ff, which is vdd/2 at each corner.

The divider's top counting frequency was measured on a development deck
(schematic, commit e84260f). A sine pair at the ring tap's swing drives the
real tap d2s through 100 Ohm at 60 points a cycle, and a frequency passes
when every fb period after a skip of 3N counts N. The results are listed
below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - N
     - Passes (GHz)
     - Fails (GHz)
   * - ss
     - 100
     - 16
     - 16
     - 17
   * - ss
     - 100
     - 15
     - 16
     - not tried
   * - ff
     - 100
     - 15 and 16
     - 16 and 20
     - not tried
   * - ff
     - -20
     - 16
     - 8 and 18
     - not tried

The divider's clock reaches full swing up to 20 GHz at every corner of
these runs. On the refitted ring the runaway case runs at 8.51 GHz at ss and
100 C, where the divider's 16 GHz is 1.88 times that, and at 13.72 GHz at
ff and -20 C, where the divider counts to at least 18 GHz (hand estimate,
schematic, commit 7a65a5a). The divider draws 22.7 uW at ff, 100 C, 2.5 GHz
and N = 16 (development deck, schematic, commit e84260f).

11. Loop parameters
===================

The loop's parameters at each corner are listed below, in the band that
the search picks for N = 16 (loop bench, clean-clone sign-off run of commit
02c28ed, schematic, each corner at its own temperature). They come from the
bench's measurement runs in that band, before the loop is closed.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
   * - band at N = 16
     - 5
     - 7
     - 3
   * - band frequency at vdd/2 (GHz)
     - 4.080
     - 3.808
     - 3.975
   * - trimmed vctrl, 4.0 GHz (V)
     - 0.3531
     - 0.3271
     - 0.3661
   * - gain from vctrl (GHz/V)
     - 25.88
     - 33.60
     - 17.25
   * - gain from vbp, 1 fC pulse at the lock point (GHz/V)
     - 16.80
     - 19.69
     - 13.32
   * - C1 in the N = 16 band (pF)
     - 29.26
     - 26.54
     - 31.40
   * - leakage into vctrl (nA)
     - -2.82
     - -2.67
     - -2.71
   * - vbp node's 1/gm at the lock point (Ohm)
     - 320.6
     - 406.9
     - 242.0
   * - vbp pole (MHz)
     - 2239
     - 1496
     - 3162
   * - replica loop bandwidth (MHz)
     - 1496
     - 944
     - 2371
   * - charge gain into C1 (fC/ps)
     - -0.00629
     - -0.00340
     - -0.01163
   * - charge gain into vbp (fC/ps)
     - -0.1778
     - -0.1016
     - -0.3053
   * - divider delay (ps)
     - 14.01
     - 18.19
     - 11.35

The loop that the jitter bench measures at its own lock point, with the
detector's charge per cycle scaled to that point, and the bias generator's
noise and power there are listed below (jitter bench, same run, schematic).
The noise densities are estimates from ``.noise``, referred to vctrl with
the vbp buffer's and pump 2's part taken at the gain from vbp.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
   * - gain from vctrl at the lock point (GHz/V)
     - 26.30
     - 35.36
     - not measured
   * - gain from vbp at the lock point (GHz/V)
     - 15.73
     - 18.00
     - not measured
   * - pump 1 current at the lock point, mean of up and down (uA)
     - 3.36
     - 2.20
     - not measured
   * - pump 2 current at the lock point, mean of up and down (uA)
     - 124.5
     - 82.7
     - not measured
   * - charge gain into C1 (uA)
     - 5.99
     - 3.58
     - not measured
   * - charge gain into vbp (uA)
     - 170.5
     - 106.9
     - not measured
   * - natural frequency at N = 16 (MHz)
     - 2.92
     - 2.75
     - not measured
   * - damping at N = 16
     - 1.47
     - 1.43
     - not measured
   * - bias generator noise at vctrl, white (nV/sqrt(Hz))
     - 2.21
     - 2.05
     - not measured
   * - bias generator noise at vctrl, 10 kHz (nV/sqrt(Hz))
     - 16.2
     - 15.4
     - not measured
   * - bias generator power at the lock point (mW)
     - 2.17
     - 1.32
     - not measured

C1 seen from vctrl in the end bands at both capacitor extremes is listed
below (model bench, same run, schematic). c1_span is given in section 8.4.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band 7, cap_scale 0.8 (pF)
     - Band 0, cap_scale 0.8 (pF)
     - Band 7, cap_scale 1.2 (pF)
     - Band 0, cap_scale 1.2 (pF)
   * - tt
     - 17.74
     - 47.46
     - 26.55
     - 71.18
   * - ss
     - 17.73
     - 47.46
     - 26.54
     - 71.18
   * - ff
     - 18.23
     - 47.47
     - 26.89
     - 71.18

Damping goes as the square root of C1 over a stage's load, so the span of C1
between the end bands sets how far damping moves from band to band. With one
end band at 1.35 the other stays at or above 1.1 while C1 against the ring's
load differs between them by at most (1.35/1.1)^2 = 1.51, so row c1_span
holds C1 in band 0 over C1 in band 7 between 3.6/1.51 = 2.39 and
3.6 x 1.51 = 5.42.

11.1 Bias generator sizing
--------------------------

The replica carries the current of 6 1/3 ring half-buffers (380 tail fins)
and the amplifier is 75 copies of its first 3-fin size. Both are scaled in
current for the bias generator's share of random jitter (row bias_jitter,
at most 1.5 ps), because their noise reaches vbn at the full gain from
vctrl and falls as the square root of their current. vbn carries 2 pF. The
vbp buffer, whose 1/gm is the loop's resistor, is a whole ring stage (60-fin
tail, 96-fin input device, 60-fin diode load), and pump 2 is sized with it
(381-fin source, sinks of three 114-fin devices) to hold the proportional
gain.

The bias generator's share of random jitter by part is listed below (jitter
bench, clean-clone sign-off run of commit 02c28ed, schematic, estimates).
The whole share is the bias generator's line in section 19.2.

====================  ===========  ===========  ============
Part (ps rms)         tt           ss           ff
====================  ===========  ===========  ============
replica               0.536        0.765        not measured
amplifier             0.412        0.590        not measured
vbp buffer            0.810        0.984        not measured
start-up device       below 0.001  below 0.001  not measured
pump 2 at vbp         0.008        0.006        not measured
====================  ===========  ===========  ============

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
bench measured at tt with cap_scale 0.8 on a design before junctions, a 2 ps
step gave 11.74 MHz against 12.01 MHz from H, with damping 0.92 against
0.93. These are runs of the model alone.

Step responses are fitted with e_k = A h(kT) + c, where h is the error left
by a unit phase step in the loop s^2 + 2 zeta wn s + wn^2, and the bandwidth
is then fn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1)).

The model leaves out the following.

* The pumps' loss of headroom beyond the band's sampled curve widened by a
  quarter of its span on each side. Every reference edge at which vctrl met
  that limit is counted (``saturated_edges``).
* The slow drift of a switched-off C1 segment's floating plate, which leaks
  back towards vdd at hot corners. It puts no DC leakage into vctrl, but it
  gives acquisition a slow tail. Its time constant and the tail have not
  been measured on the design with junctions. The leakage is the constant
  net current measured at vdd/2.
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
bandK_kvbp_hz_per_v                 vco.sp       the ring's load gates alone 10 mV either side of vbp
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
extreme's shifted to meet the short run. Each was held within its tolerance
of a whole run (frequencies 0.3%, gains, charges and times 2%) on a design
before junctions, and that comparison has not been repeated on the design
with junctions. The bench's fall-back from the short fb late run to the
whole run has not been run.

Each parameter file is run at every ratio from 10 to 16 from a cold start,
with C1 discharged. The lock time runs from the edge at which the enable
write lands to the edge at which lock rises, and a cold start that ends in
cal_fail or without lock after 2500 reference cycles is printed as 10 us.
Bandwidth and peaking come from the linear analysis in the band that the
logic settled on. ``ref_over_bw`` is the case closest to an edge of 15 to 40
(or farthest outside), measured as the log of its ratio to the nearer edge.

The model bench's figures at each corner are listed below (clean-clone
sign-off run of commit 02c28ed, the loop model on parameters measured on the
schematic). The natural frequency and damping span every ratio and both
capacitor extremes.

=====================================  ===============  ===============  ===============
Figure                                 tt               ss               ff
=====================================  ===============  ===============  ===============
ref_over_bw, least (N, cap_scale)      20.02 (12, 0.8)  20.28 (10, 0.8)  20.02 (10, 0.8)
ref_over_bw, greatest (N, cap_scale)   23.31 (16, 1.2)  25.41 (16, 1.2)  23.79 (16, 1.2)
peaking, dB (N, cap_scale)             0.83 (16, 0.8)   1.02 (16, 0.8)   0.80 (16, 0.8)
natural frequency (MHz)                1.99 to 3.34     2.09 to 3.47     1.98 to 3.23
damping                                1.353 to 2.388   1.195 to 2.207   1.384 to 2.432
lock_time, us (N, cap_scale)           2.348 (10, 1.2)  2.188 (11, 1.2)  2.356 (11, 1.2)
lock failures                          0                0                0
=====================================  ===============  ===============  ===============

``analog_area_um2`` is an estimate from the netlists. A fin takes one gate
pitch of 54 nm by a sixth of the 270 nm cell row (0.00243 um2), a 40 nm
device two pitches a fin, and drawn capacitors an assumed 10 fF/um2, since
the kit has no capacitor device. Wire loads, the kit cells' parasitics,
routing and spacing are left out. The figure is given in section 19.4.

13. Loop bench
==============

The loop bench (``bench/loop.sp``) runs the whole transistor loop at
N = 16. It picks the band with the sequencer's search at vdd/2, trims the
preset vctrl open loop to within 0.05% of 250 MHz, checks that the trims
lie inside the pumps' match window with full swing on bands 0 and 7 (and
searches the window's edges only when they do not), and measures in the
same band every figure that the loop model reads. The closed run then
starts from the trimmed vctrl with fb 100 ps late and runs 60 reference
cycles, and the model runs the same 60 cycles from the closed run's first
error. step_error_pct is the largest difference of the two per-cycle
errors as a share of the first error, and both responses are fitted for
bandwidth and damping.

A corner named in ``KITSPAN_LOOP_FALLBACK`` takes the two-run fallback
instead, as every corner does in a whole run. The ring, both d2s and the
divider are replaced by the stand-ins of ``bench/dev/behavioural.sp``,
fitted at that corner from two open trim runs, the gain from vbp and the
divider delay. The settling run closes this loop for 60 cycles and gives
lock_pp_ps, phase_error_ps and spur_dbc. A second run on transistors alone
(lock10) starts in lock with fb 30 ps late and runs ten cycles, and gives
power_mw, the proportional gain from the error's decay per cycle and the
per-cycle error against the model. A third run on transistors (preset10)
starts ten cycles with vctrl preset 10 mV above the trim and gives the
integral gain from vctrl's step per cycle against the error.
step_error_pct is the worst of the three comparisons with the model.

The loop bench's figures at each corner are listed below (clean-clone
sign-off run of commit 02c28ed, the two-run fallback at every corner). The
trim, lock10 and preset10 figures come from transistors (schematic) and the
settling figures from the stand-ins, each against the loop model on the
bench's own measurements.

==============================  ========  ========  ========
Figure                          tt        ss        ff
==============================  ========  ========  ========
trim runs                       1         2         1
trim residual (%)               -0.0304   -0.0148   -0.0021
lock10_count_worst              16        16        16
power_mw                        4.000     2.471     7.027
reset pulse, lock10 (ps)        68.3      96.3      53.3
lock10_proportional_per_cycle   0.1814    0.2153    0.1928
model_proportional_per_cycle    0.1915    0.1881    0.2063
proportional_difference_pct     -5.30     14.46     -6.54
lock10_step_error_pct           1.39      7.16      3.05
preset10_integral_per_us2       158.1     147.2     183.7
model_integral_per_us2          195.9     183.1     215.2
integral_difference_pct         -19.28    -19.62    -14.64
initial_error_ps                100.33    99.88     99.17
lock_pp_ps                      2.10      4.76      3.48
phase_error_ps                  7.15      11.89     5.31
vctrl_move_mv                   -0.036    -0.017    0.023
spur_dbc                        -53.13    -45.14    -54.93
settle_bw_mhz                   9.56      9.70      10.53
settle_model_bw_mhz             9.55      9.56      10.20
settle_damping                  1.386     1.375     1.211
settle_model_damping            1.392     1.350     1.255
settle_step_error_pct           4.22      5.53      5.77
step_error_pct                  19.28     19.62     14.64
==============================  ========  ========  ========

lock10 counts 16 ring periods in every fb period at every corner.
step_error_pct, which row step_response holds to at most 20%, is set at
every corner by the integral comparison, where the transistors' integral
gain lies 14.6 to 19.6% below the model's. The settling run's bandwidth and
damping lie within 3.3% and 3.6% of the model's.

The closed run of ``make loop`` has not been run on the design with
junctions.

13.1 Settled steps
------------------

``make steps`` runs a phase step of 80 reference cycles and a frequency step
of 130 on transistors at each corner and fits the bandwidth and damping of
the transistors and of the model. It has not been run on the design with
junctions.

13.2 Gains at the lock point
----------------------------

The ring's frequency bends strongly with vbp, and the vbp node's 1/gm moves
with vctrl, so both gains are taken at the lock point rather than at vdd/2.
The model bench takes the gain from vbp from a central 10 mV difference and
1/gm as a curve against vctrl. The loop bench takes both from a 1 fC charge
pulse drawn from vbp at the lock point. The figures are in section 11.

14. Run time
============

The CPU of each bench's ngspice runs (bench_cpu_s) and the bench's wall time
(bench_wall_s) in the clean-clone sign-off run of commit 02c28ed are listed
below (``signoff run`` with 8 jobs, schematic). Every bench of that run
shared the machine's 8 cores with the others, so its wall time holds waits
for a core and its CPU time varies with the load. The loop bench ran the
two-run fallback at every corner, and the logic bench runs no ngspice.

========  =========  ===============  ================
Bench     Corner     bench_cpu_s (s)  bench_wall_s (s)
========  =========  ===============  ================
vco       tt         849              1774
vco       ss         899              1845
vco       ff         689              1400
search    tt, -20 C  136              71
search    tt, 100 C  201              143
search    ss, -20 C  148              96
search    ss, 100 C  118              101
search    ff, -20 C  190              173
search    ff, 100 C  144              95
detector  tt, -20 C  416              371
detector  tt, 100 C  416              377
detector  ss, -20 C  408              366
detector  ss, 100 C  409              349
detector  ff, -20 C  407              349
detector  ff, 100 C  341              259
divider   tt, -20 C  187              202
divider   tt, 100 C  178              193
divider   ss, -20 C  183              187
divider   ss, 100 C  184              185
divider   ff, -20 C  201              191
divider   ff, 100 C  205              186
c1        tt         14               14
c1        ss         14               15
c1        ff         12               12
model     tt         1571             949
model     ss         1770             995
model     ff         1631             823
loop      tt         2384             2298
loop      ss         2482             2292
loop      ff         2370             2267
jitter    tt         846              1089
jitter    ss         859              1029
buffer    tt         444              391
buffer    ss         430              370
buffer    ff         453              616
pumps     tt, -20 C  144              135
pumps     tt, 100 C  140              134
pumps     ss, -20 C  134              129
pumps     ss, 100 C  134              128
pumps     ff, 100 C  138              131
flow      tt         670              789
logic     tt         none             0.4
========  =========  ===============  ================

The times of the jitter bench at ff and the pumps bench at -20 C of ff in
that run are not given.

15. Plots
=========

The committed plots and the runs they were drawn from are listed below.
``make plots`` draws the first four again and ``make flow-plot`` the last.

.. list-table::
   :header-rows: 1

   * - Plot
     - Drawn from
     - On the design with junctions
   * - ``plots/tuning.png``
     - tuning curves of every band at tt, vco bench with seven points a
       curve (``KITSPAN_TUNING_POINTS=7``), commit dda43f0, schematic
     - not regenerated
   * - ``plots/lock.png``
     - settled phase step of ``make steps`` at tt against the loop model,
       design of commit c119aa5, schematic and model
     - not regenerated
   * - ``plots/duty.png``
     - duty of every mismatch seed at tt, ss and ff, buffer bench, commit
       ab2da33, schematic
     - not regenerated (the figures are in section 16.2)
   * - ``plots/phase_noise.png``
     - phase noise at clk_out by source at ss and N = 16, jitter bench,
       commit dda43f0, schematic, estimate
     - not regenerated
   * - ``plots/flow.png``
     - routed kitspan_ctrl from its GDS (section 22)
     - current, since the logic did not change

The tuning curves, the lock transient and the phase noise by source are
drawn below as committed, on designs before junctions.

.. image:: plots/tuning.png

.. image:: plots/lock.png

.. image:: plots/phase_noise.png

16. Output buffer and duty cycle
================================

Each ring output pair drives a d2s of two mirror-loaded pairs with swapped
inputs, a restore stage and an output driver. Amplifier a (ampa) sets both
edges of its output, because the cross-coupled pair that ties restb to
resta is weak, so amplifier a carries most of the input fins and amplifier b
only holds restb. The input stage is scaled by three with the ring, so each
ring output sees 108 fins of input gate, as the ring's dummy loads assume.
The sizes are listed below.

============  =====================  ======================================
Devices       Size                   Reason
============  =====================  ======================================
Naip, Nain    81 fins, 20 nm         set clk_out's edges
Nbip, Nbin    27 fins, 20 nm         hold restb, rest of the 108-fin load
Namo, Namd    36 fins, 40 nm         mirror of ampa
Nbmo, Nbmd    36 fins, 40 nm         mirror of ampb, as ampa's
Nat           18 fins, 20 nm         more current, less duty per mV of Namd
Nbt           12 fins, 20 nm         tail of ampb
Nran, Nrbn    4 fins, 20 nm          trip point centres the duty
Nrap, Nrbp    4 fins, 20 nm          as Nran and Nrbn
Ndan, Ndap    5 and 6 fins, 20 nm    fan-out 7 into the driver
Noutn, Noutp  16 and 20 fins, 20 nm  20 fF at full swing
============  =====================  ======================================

Each device's share of the duty sigma, from single-device offset runs, has
not been measured on the design with junctions.

16.1 Buffer bench
-----------------

The buffer bench (``bench/buffer.sp``) places the bias generator, the pumps
held off, the ring, both d2s on a supply of their own, the divider as the tap
d2s's load and 20 fF on clk_out. It finds the band and vctrl of 4.0 GHz
(N = 16) and of 2.5 GHz (N = 10) with the oscillator bench's lock point
search, then runs each lock point once nominal and once for each of the
corner's seeds 1 to 20. Every seed sets delvtrand on every device of the
ring and both d2s, drawn with sigma vt_sigma/sqrt(nfin) (vt_sigma 20 mV),
and the bias generator and pumps stay nominal. The d2s are placed as two
renamed copies, so the clk_out and tap buffers draw their own offsets, and
a seed draws the same offsets at every corner and frequency. The nominal
run starts cold, settles 1 ns and measures three cycles. Each seed starts
from the nominal run's node voltages a tenth of a period before a rising
edge of clk_out, drops one cycle and measures the next two. Every run has a
3 ps step limit (84 time points a cycle at 4.0 GHz). A run fails unless
clk_out comes within a tenth of vdd of both rails, and in the nominal runs
clk_div as well. The bench prints duty_pct once for each seed and
frequency, and row duty_cycle (47 to 53%) judges every one of them.

16.2 Results
------------

The figures of the buffer bench at each corner are listed below, from the
clean-clone sign-off run of commit 02c28ed (schematic, tt at 25 C, ss at
-20 C, ff at 100 C). The power is that of both d2s in the nominal run.

=========================  =======  =======  =======  =======  =======  =======
Figure                     tt       tt       ss       ss       ff       ff
                           4.0      2.5      4.0      2.5      4.0      2.5
=========================  =======  =======  =======  =======  =======  =======
band                       5        1        7        4        3        0
vctrl (V)                  0.3531   0.3424   0.3272   0.3371   0.3661   0.3789
nominal duty (%)           50.26    50.14    49.99    50.05    50.64    50.87
sigma of the seeds (%)     0.90     0.81     1.06     1.06     0.76     0.75
lowest seed (%)            48.40    48.48    47.88    47.93    49.04    49.27
highest seed (%)           52.21    51.91    52.27    52.47    52.13    52.38
seeds outside 47 to 53%    0        0        0        0        0        0
both d2s, nominal (mW)     0.703    0.643    0.447    0.416    1.066    1.049
=========================  =======  =======  =======  =======  =======  =======

Every seed lies within 47.88 to 52.47%, so row duty_cycle is met at every
corner with 0.88% to its lower limit (ss, 4.0 GHz, seed 6) and 0.53% to its
upper limit (ss, 2.5 GHz, seed 5). Seed 5 is the highest and seed 6 the
lowest at every corner and frequency. The nominal duty lies within 0.26% of
50% at tt and ss, and 0.64 and 0.87% high at ff (4.0 and 2.5 GHz). The ss
corner at 100 C has not been run on the design with junctions.

The duty of every seed is listed below in percent, with the nominal run
first (same runs).

====  =======  =======  =======  =======  =======  =======
Seed  tt       tt       ss       ss       ff       ff
      4.0      2.5      4.0      2.5      4.0      2.5
====  =======  =======  =======  =======  =======  =======
nom.  50.26    50.14    49.99    50.05    50.64    50.87
1     49.64    49.54    49.24    49.18    50.18    50.40
2     49.54    49.56    49.07    49.28    50.07    50.36
3     50.65    50.42    50.72    50.65    50.78    50.97
4     49.26    49.28    48.85    48.94    49.78    50.02
5     52.21    51.91    52.27    52.47    52.13    52.38
6     48.40    48.48    47.88    47.93    49.04    49.27
7     50.39    50.03    50.16    49.82    50.86    50.93
8     50.24    50.00    50.13    50.01    50.58    50.71
9     49.04    48.95    48.84    48.78    49.45    49.64
10    50.02    49.87    49.74    49.67    50.44    50.61
11    50.26    50.18    50.05    50.07    50.69    50.88
12    51.03    51.00    50.72    50.92    51.46    51.69
13    49.52    49.50    49.13    49.21    50.03    50.25
14    48.70    48.87    48.03    48.27    49.40    49.72
15    49.64    49.65    49.32    49.49    50.07    50.31
16    50.35    50.18    50.19    50.25    50.62    50.81
17    49.52    49.28    49.12    48.81    50.16    50.30
18    49.55    49.45    49.41    49.58    49.70    49.91
19    48.76    48.82    48.12    48.28    49.48    49.76
20    48.87    48.90    48.57    48.54    49.38    49.56
====  =======  =======  =======  =======  =======  =======

The bench's CPU and wall time in the same run are given in section 14.

16.3 Plot
---------

The committed duty plot (``plots/duty.png``, drawn by ``make plots`` from
each corner's duty table) was made on a design before junctions and has not
been regenerated on the design with junctions.

.. image:: plots/duty.png

17. Pump mismatch
=================

The static phase error and the reference spur of the worst mismatch seed
come from the pumps bench (``bench/pumps.sp``, schematic). Each of the
corner's 20 seeds places threshold offsets (delvtrand, 20 mV/sqrt(fins)
sigma) on every device of the detector and of the pump cell, C1's switches
included. The bias generator carries none, because its offsets move vbn for
both pumps and the pump's replica alike, which scales I1 and I2 together and
leaves their up/down difference alone.

The deck feeds ref and fb through 200 Ohm and the kit inverter into the
detector, which drives both pumps. vctrl is held at vdd/2 by a source that
meters pump 1, C1's segments, the bias generator's input and the released
start-up pull. Pump 2's output is held where the bias generator puts vbp.
Both inputs start low, so the operating point rests with the pumps idle and
gives the leakage into vctrl. One settling pulse is followed by one reference
period, over which the holding sources' currents are integrated. The search
leaves vctrl at vdd/2 and the loop holds it within half a band step of that
level (section 13), which moves the pumps' currents, and with them the
seeds' charges, by a few percent. The gain from vbp is read with the ring's
load gates 10 mV either side of vbp in band 5 at vdd/2 and scaled to
4.0 GHz, because it goes with the frequency alone (within 2.5% between
bands, design notes, section 11.2). The vbp node's impedance at 250 MHz comes from
the bias deck with the ring as load.

The nominal netlist on time and with fb 10 ps early gives pump 1's charge
gain G1 and pump 2's G2. Each seed then runs once on time, at its input
error e0 (under 0.05 ps in magnitude). The static phase error e is where
pump 1's pulses (Q1) and the leakage over one period cancel, and the spur is
the first FM sideband of the ripple that pump 2's charge at fref (Q2)
leaves on vbp::

    Q1(0) + G1 e + I_leak T = 0
    Q2(e) = Q2(e0) + G2 (e - e0)
    spur  = 20 log10(kvbp |Z(fref)| |Q2(e)|)

Q2 is the complex component of pump 2's current at fref over the period,
taken from the detector's edge. Its part in phase with the edge moves with
the error as the net charge does, and its quadrature part comes from the
pulses' shape and the stacks' tail of about 1 ns (design notes, section
11.3). Phase error is positive for fb late.

The figures at both temperature ends of every corner are listed below
(pumps bench, ``signoff sim`` at each corner, schematic, commit 8264d7f).
The nominal error is where the nominal seed settles, pump 1's null with the
leakage counted, and the worst columns give the seed in brackets. The
pumps were refitted on a branch that carried the ring of commit c805a2a, so
the spur figures take that ring's gain from vbp (14.5 GHz/V at ss and
-20 C).

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - G1 (fC/ps)
     - G2 (fC/ps)
     - Nominal error (ps)
     - Worst error (ps)
     - Worst spur (dBc)
   * - tt
     - -20
     - -0.00568
     - -0.1161
     - -2.78
     - 15.04 (13)
     - -38.77 (5)
   * - tt
     - 100
     - -0.00709
     - -0.1405
     - 2.63
     - 15.20 (5)
     - -37.21 (5)
   * - ss
     - -20
     - -0.00337
     - -0.0692
     - -5.11
     - 24.95 (13)
     - -34.17 (13)
   * - ss
     - 100
     - -0.00453
     - -0.0929
     - 4.50
     - 24.06 (5)
     - -34.85 (5)
   * - ff
     - -20
     - -0.00909
     - -0.1769
     - -2.55
     - 10.83 (13)
     - -40.49 (5)
   * - ff
     - 100
     - -0.01050
     - -0.1998
     - 1.32
     - 10.12 (5)
     - -39.42 (5)

The worst spur is -34.17 dBc at ss and -20 C (seed 13), and the worst
static phase error is 24.95 ps at the same job. The leakage into vctrl is
-4.41 nA at ss and -20 C and -3.38 nA at ss and 100 C in the same runs.
Pump 2 and the vbp buffer were resized after these runs (commit b8d0329),
so the G2 column and the spur figures predate that change. The sign-off
run of commit 02c28ed gave a worst spur of -37.6 dBc at ss and -20 C
(README).

Pump 1's up and down mismatch at vdd/2 is listed below (``bench/pump.sp`` by
hand, schematic, commit 8264d7f). Pump 2's was +2.9 to +3.7% in the same
runs, before its scaling.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pump 1 mismatch, -20 C (%)
     - Pump 1 mismatch, 100 C (%)
   * - tt
     - -0.3
     - +0.6
   * - ss
     - +0.3
     - +0.6
   * - ff
     - -1.2
     - +0.1

18. Ring phase noise
====================

The free-running ring's phase noise is estimated as in Hajimiri and Lee's "A
General Theory of Phase Noise in Electrical Oscillators", from the impulse
sensitivity of the ring's nodes and the noise of its devices at points of
the cycle. ngspice has no periodic noise analysis, so every figure in this
section is an estimate. The estimate is made at the N = 16 lock point
(4.0 GHz), and its spectrum is the ring's share that the ``jitter`` bench
shapes by the loop's 1 - H.

18.1 Impulse sensitivity
------------------------

The kicked run (``bench/ring_isf.sp``) places the bias generator, the pumps
held off, the ring and both d2s with the divider and the 20 fF output load,
as the oscillator bench does, with vctrl at the lock point. It integrates
with trap at 200 steps a cycle. After 2 ns of start-up and six quiet cycles,
two interleaved trains of 20 kicks are driven into p1, trapezoids of 300 aC
in the first and -600 aC in the second, with 1 ps edges and a 0.5 ps top.
The charge gives the ring's nodes, scaled by three, the voltage step that
100 aC gave the first cut.
The kicks are about a cycle apart, and each train steps over the cycle by a
twentieth of a period. Six quiet cycles follow.

One least-squares fit over every rising and falling clk_out edge takes a
fifth-order drift of the period, an offset for the falling edges and a step
in time at each kick. Edges within half a cycle after a kick are left out.
Each step over the local period is the kick's phase shift, and the kick's
phase is read from the last rising clk_out edge before it. The shift over
the kick's charge is p1's sensitivity in rad/C. The kicks' response holds a
part of either sign that grows as the charge squared, which moves the two
trains' means apart. It is removed from both sizes, taken as the same at
every phase, so the sensitivity is the one for a vanishing charge.

The run must pass the checks listed below before its sensitivity is used.

=========================================================  ==================
Check                                                      Limit
=========================================================  ==================
rms sensitivity of the -600 aC train over the 300 aC one   within 20%
correlation of the two trains at the same phases           at least 0.8
charge-squared part at 300 aC over the rms linear part     at most 25%
largest shift of four unkicked instants over rms shift     at most 10%
every node's place in the cycle off its symmetric place    at most 0.05 cycle
ring period off the carrier                                at most 3%
=========================================================  ==================

The unkicked instants lie two in each quiet stretch and are fitted as
kicks. A node's place is read from its mid-level crossings in the first
quiet stretch. In a symmetric ring it lags p1 by a tenth of a cycle a stage
and by half a cycle from p to n. By that symmetry the sensitivity of every
ring node is p1's, moved by the node's place.

18.2 Device noise
-----------------

Twenty bias points are spread over the first quiet cycle. At each, a noise
run (``bench/ring_noise.sp``) holds the ten ring nodes at their voltages in
the kicked run, each through a noiseless 1 Ohm resistor, and holds vbn and
vbp at theirs, because the bias generator's noise is counted by the
``jitter`` bench. The divider is left out, because the held nodes cut its
path to the ring. The output is the sum of the node currents, each weighted
by its node's sensitivity at that point, which is the rate of phase in
rad/s. ``.noise`` gives every device's share of it and the flicker part of
that share. Six AC runs give the sign of the transfer from the tail and
input channels of stage 1, whose outputs carry the dummy d2s inputs, and of
stage 3, whose outputs drive a d2s. A load's channel feeds its own node
alone, so its sign is that node's sensitivity.

White noise enters through its mean over the cycle, and flicker through the
square of the mean of its signed root. For flicker, stage 1's tail, input
and load devices stand for stages 1, 2 and 4, and stage 3's for stages 3
and 5, as the white noise of the two kinds of stage differs (by 26% for the
input pairs at tt on the first cut). The band segments, both d2s and the
remaining devices carry no sign, so their flicker is taken at one sign over
the cycle, which bounds it from above. The sum over (2 pi f)^2 is the
single-sided S_phi of the free-running ring, from 10 kHz to 1 GHz.

The transfer from each device to the held nodes is taken at the offset
frequency. Paths that act only near the carrier's harmonics, such as a band
switch through its segment's gate or the tail nodes' capacitance, are
therefore left out of the white part. The noise of each device follows its
quasi-static bias at each point.

18.3 Results
------------

The ring's impulse sensitivity, device noise and L(1 MHz) have not been
measured on the design with junctions.

The jitter bench at ss and -20 C on commit 3b1a26f, the refitted ring and
C1 before C1 was scaled by 1.25 and pump 2 cut to 0.475 of its size
(``signoff sim``, schematic, estimates), put N = 16 in band 7 at a vctrl of
0.327 V with C1 at 21.2 pF, and measured a gain from vbp of 18.0 GHz/V and a
loop of 2.91 MHz natural frequency and 2.46 damping. Its figures are listed
below.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, -20 C (ps)
   * - random_jitter
     - 2.315
   * - ripple_jitter
     - 0.197
   * - bias_jitter
     - 1.477

19. Random jitter budget
========================

The ``jitter`` bench estimates the random jitter of clk_out at N = 16 and
4.0 GHz, integrated from 10 kHz to 125 MHz, and splits it by block. Every
figure in this section comes from the bench's own runs at one corner on the
schematic and is an estimate, because ngspice has no periodic noise
analysis and its devices are silent in a transient. The loop that shapes
each source is the one that the bench measures at that corner: the gains
from vctrl and vbp about the lock point, the detector's charge per cycle
into both pumps scaled to the lock point, C1, the vbp node's 1/gm and both
higher poles, with the detector's sampling delay of half a reference
period.

19.1 Sources
------------

Each block's noise is referred to the node that it moves and reaches
clk_out through its own transfer, as listed below. H is the closed loop
G/(1 + G).

================================  =============================================  ==================
Block                             Noise                                          Transfer
================================  =============================================  ==================
ring                              free-running S_phi at clk_out (section 18)     1 - H
bias generator                    ``.noise`` referred to vctrl, vbp's part at    Kvco, then 1 - H
                                  the gain from vbp
pump 1 into C1                    output current noise with up and dn            G_C1 / (1 + G)
                                  asserted, gated, as detector error
pump 2 into vbp                   the same                                       G_vbp / (1 + G)
C1 node                           idle current noise into vctrl, as detector     G_C1 / (1 + G)
                                  error
detector and divider              edge timing noise once a reference period      H
output buffer                     clk_out d2s edge timing noise once a carrier   none
                                  period
================================  =============================================  ==================

G_C1 and G_vbp are the integral and proportional paths of G. The pumps'
output current noise is read in ``bench/pump_noise.sp`` from a conducting
pair and an idle pair, each on a held vctrl and vbp of its own. A pump's
own noise is what the conducting pair adds to the idle one, and it flows
only while the pump conducts, so its mean over the cycle keeps the
conduction share d of the white part and d squared of the flicker above
it. d is the mean time that up is high and dnb is low in the detector
run's cycles near zero error, over the reference period. The mean current
is referred to the detector as the phase error that gives the same charge,
the reference period over the pump's charge gain. C1 is an ideal capacitor,
but its band switches sit in series with its segments, and their noise
reaches vctrl at all times. The idle pair's noise into vctrl holds theirs
with that of the open pump switches and the released start-up pull, and it
goes through C1's path ungated. The idle noise into vbp is in the bias
generator's deck already.

Each stage of an edge is held in ``bench/edge_noise.sp`` with its pulling
device on and its output at vdd/2 through a sense source. Its white current
noise, gathered over the ramp to vdd/2, gives the edge's timing noise, and
its flicker moves the stage's delay with its current. The white level is
the density's floor between 10 MHz and 1 GHz. The slews at vdd/2 are the
mean of the two supply runs. The counted stages are the reference input
inverter, upbint and up, dnbint, dnint and dnb in the detector, the tap
d2s's four stages and the output flop's fbn and fb in the divider, and the
clk_out d2s's four stages in the buffer. The detector's pass gates and the
divider's counter, whose timing the output flop retimes to clk_div, are
left out.

19.2 Shares at every corner
---------------------------

The shares from the clean-clone sign-off run of commit 02c28ed (``jitter``
bench at each corner, schematic, estimates) are listed beside the plan's
budget below. Every share is rms from 10 kHz to 125 MHz, and the loop that
shapes them is given in section 11.
The jitter bench at ff has not been measured on the design with junctions.

===============================  ==========  ========  ========  ========
Share (ps rms)                   Budget      tt        ss        ff
===============================  ==========  ========  ========  ========
ring                             2.5         1.866     2.213
bias generator                               1.055     1.379
pumps and C1 node                            0.183     0.228
bias, pumps and C1, rms sum      2.0         1.071     1.398
detector and divider             1.0         0.085     0.098
output buffer                    0.5         0.018     0.022
rj_ps                            3.4 (4.0)   2.153     2.619
===============================  ==========  ========  ========  ========

The bias generator, the pumps and the C1 node share the plan's 2.0 ps line,
and their rms sum is given on its own line. The ring's figures and the
supply ripple's jitter from the same runs are listed below.

===========================================  ========  ========  ========
Figure                                       tt        ss        ff
===========================================  ========  ========  ========
ring power (mW)                              1.029     0.634
ring L(1 MHz) (dBc/Hz)                       -82.5     -81.4
ring figure of merit (dBc/Hz)                -154.4    -155.4
ripple_jitter_pp_ps (stretch, at most 2)     0.158     0.312
ripple rejection at 1 MHz (dB)               -21.1     -20.2
===========================================  ========  ========  ========

19.3 Worst corner
-----------------

ss is the worse of the two corners measured, where rj_ps is 2.619 ps against
the limit of 4 ps, 35% under it, and 0.78 ps under the plan's budget of
3.4 ps. The ring gives 2.213 ps of it at 0.634 mW in band 7, and the bias
generator 1.379 ps against its own row's 1.5 ps.

19.4 Area
---------

Area is reported beside the budget and binds nothing. The analog figure is
the model bench's estimate from the netlists (section 12.1): every fin at
one gate pitch by a sixth of the cell row, and C1 and the other drawn
capacitors at an assumed 10 fF/um2, since the kit has no capacitor device.
Wire, spacing and guard rings are left out. The logic's figure is the
placed area of the routed kitspan_ctrl from the ``flow`` bench (section 22).
The parts are listed below.

==============================  ===========  ==================================================
Part                            Area (um2)   Run
==============================  ===========  ==================================================
analog devices                  68.4         model bench at tt, clean-clone sign-off run of
                                             commit 02c28ed, netlists
analog capacitors (61.9 pF)     6194.5       same run
analog_area_um2                 6262.9       same run
logic, placed cells             132.4        flow bench, commit eb33362, routed layout
logic core (30% utilisation)    382.1        same run
==============================  ===========  ==================================================

C1 and the other capacitors take 99% of the analog estimate.


20. Wire loads doubled
======================

No analog block of kitspan is drawn, so the wire load on every local net is
doubled (wire_scale 2) to stand in for extraction, under which a ring of
this kit runs at 0.45 to 0.8 of its bare schematic. ``make wire2`` runs the
vco, loop, model, search, jitter, buffer and pumps benches at tt, ss and ff
with ``signoff sim ... --at wire_scale=2``. The extra condition combines
with a row's own temperature ends, so the search runs at -20 C and 100 C of
every corner. ``make wire2-table`` then writes the figures, each run's exit
status and row verdicts, its commit and its run folder to
``doc/wire2.csv``, and a run that failed or did not run stays in that
table.

``make wire2`` has not been run on the design with junctions.


21. Ring current raised
=======================

Every device of the ring and of the d2s input stages is three times its
first-cut size, for random jitter and duty mismatch (design notes, section
15). The rows before and after that change have not been measured on the
design with junctions.


22. Logic place and route
=========================

kitspan_ctrl is synthesised by Yosys (``read_slang``) and placed and routed
by the stock OpenROAD flow scripts on the asap7 platform, from the
configuration, SDC and scripts in ``flow/``. ``make flow`` runs the flow
bench, which runs ``flow/run.sh`` and then OpenSTA on the routed design with
one Liberty corner loaded at a time, on the parasitics that OpenRCX extracts
from the routed layout. No analog layout exists, and this is the layout of
the logic alone. ``make flow-plot`` draws the routed block from its GDS
(``doc/plots/flow.png``).

22.1 Clocks and constraints
---------------------------

The SDC is in ps and fF. Its clocks are listed below.

=====  =======  ==========  ==================================================
Clock  Port     Period      Reason
=====  =======  ==========  ==================================================
ref    ref_clk  4000 ps     the 250 MHz reference
fb     fb       800 ps      band 7 at vdd/2 runs at up to 9.398 GHz (ff and
                            100 C), so fb reaches 940 MHz at N = 10 in the
                            search, and 1.25 GHz is a third faster
=====  =======  ==========  ==================================================

The band 7 figure comes from the search bench at ff and 100 C with
wire_scale 1 (``signoff sim --at temp=100``, commit dda43f0, schematic),
the fastest corner and band. Every clock carries 20 ps of uncertainty, and
every cell and net delay is derated by 0.95 early and 1.05 late.

The register bus (reg_addr, reg_wdata, reg_we) and rst_n have an input
delay of 1600 ps (40% of the reference period) late and 200 ps early
against ref, and are driven by a BUFx2_ASAP7_75t_R. Every output (reg_rdata,
lock, hold, en, band and ratio) has an output delay of 1600 ps late and 0
early against ref and a load of 4 fF.

The exceptions are listed below. Each carries its reason in the SDC.

==============================  =====================================  ==========================================
Paths                           Exception                              Reason
==============================  =====================================  ==========================================
from narrow                     false path                             asynchronous, sampled by two flops in ref
from rst_n to the fb domain     false path                             released through fb's own two flops
from fb to ref                  max delay 800 ps, clock latency        Gray count, so the bits' skew must stay
                                ignored; no hold check                 within one fb period
==============================  =====================================  ==========================================

OpenSTA's check_setup, run by hand on the routed design at slow, finds
narrow without an input delay and the first narrow flop's D unconstrained,
both from the false path, and nothing else.

22.2 Corners and flow settings
------------------------------

The Liberty corners of the platform are listed below. Synthesis maps to the
slow corner, and the flow repairs setup and hold at both slow and fast.

========  ========================  ===========  ========  ================
Corner    Liberty                   Supply (V)   Temp (C)  Used for
========  ========================  ===========  ========  ================
slow      asap7sc7p5t RVT SS NLDM   0.63         100       setup and hold
fast      asap7sc7p5t RVT FF NLDM   0.77         0         setup and hold
typical   asap7sc7p5t RVT TT NLDM   0.70         25        power
========  ========================  ===========  ========  ================

The platform's supplies are 10% from nominal against the PLL's 5%, and
there is no Liberty at -20 C, so the slow and fast corners stand for the
PLL's ss and ff ends without covering -20 C. The flow runs with a core
utilisation of 30%, a placement density of 0.45, a hold slack margin of
20 ps, seed 1, and two cores unless KITSPAN_FLOW_CORES sets another number.

22.3 Results
------------

The routed block's figures are listed below (flow bench, commit eb33362,
routed layout with extracted parasitics). The bench gave the same figures
again at commit 8f99de2, and the databases that the flow wrote from
synthesis on carried the same hashes in four runs of this configuration on
two cores.

================================  ===============  ==============
Figure                            slow             fast
================================  ===============  ==============
worst setup slack (ps)            146.70           473.15
worst hold slack (ps)             61.03            18.44
================================  ===============  ==============

The detailed router's final report lists no violation, after 181, 9, 6 and
0 in its four passes.

The worst paths at each corner are listed below.

=======  =====  ==============================================  ===========
Corner   Check  Path                                            Slack (ps)
=======  =====  ==============================================  ===========
slow     setup  fb_binary[1] to fb_binary[9], the fb counter's  146.7
                10-bit increment
slow     hold   rst_n to ref_reset_chain[0] (removal)           61.0
fast     setup  fb_binary[1] to fb_binary[9]                    473.1
fast     hold   gray_meta[2] to gray_sync[2], the synchroniser  18.4
=======  =====  ==============================================  ===========

On the reference domain the worst setup slack is 1754.9 ps at slow
(reg_wdata[4] to chosen[1]), and the Gray crossing keeps 638.9 ps of its
800 ps bound there.

The block's size is listed below (same run).

==============================  ===========================================
Item                            Value
==============================  ===========================================
placed cells                    1203, of which 132 flops, 144 taps and 134
                                ties; 1889 fill cells come on top
placed cell area                132.38 um2 (fill cells left out)
core                            382.1 um2, 35% used by the placed cells
die                             23.752 x 23.752 um
==============================  ===========================================

The logic's power at 250 MHz, from OpenSTA's report_power with fb at the
reference frequency (as in lock) and its default activity on the inputs, is
listed below (same run). It is an estimate.

=========  ==========  ===============  ============  ==============
Corner     Total (mW)  Sequential (mW)  Clock (mW)    Leakage (uW)
=========  ==========  ===============  ============  ==============
typical    0.117       0.038            0.020         0.10
slow       0.093       0.030            0.016         1.35
fast       0.153       0.049            0.026         0.07
=========  ==========  ===============  ============  ==============

The flow bench took 243.5 and 251.7 s of CPU (bench_cpu_s) and 173.4 and
180.9 s of wall time (bench_wall_s) on two cores in those two runs, most of
it in detailed routing. A third run of the bench program alone at commit
e586eb3, with TERM unset and at a load average of about 6 on eight cores,
gave the same figures in 279.9 s of CPU and 200.2 s of wall time.

22.4 Checks not run
-------------------

The detailed router's own DRC report and the flow's antenna check (no net
or pin violation) are the only layout checks. The flow's ``make lvs`` fails
as installed on this machine (it was not tried on this block), and no LVS
or DRC deck beyond the router's own check is run on it.

.. image:: plots/flow.png


23. Development and run records
===============================

The tables of this section come from the design notes, each beside the note
that gives its cause, fix and run.

23.1 Whole runs before the 30-minute target
-------------------------------------------

The whole clean-clone runs of design notes section 8.6, up to commit
a2566e2, are listed below, with the planted faults caught where the run
counted them.

=========  ======  ============  =============  ============
Commit     Time    Spec check    Faults         Result
=========  ======  ============  =============  ============
not named  5815 s  not recorded  not recorded   passed
f3dcca8    4387 s  3465 s        860 s          SIGNOFF OPEN
94e2141    4333 s  3493 s        760 s, 3 of 3  SIGNOFF OPEN
63a0f3e    3259 s  2911 s        250 s, 3 of 3  SIGNOFF OPEN
a2566e2    2693 s  2456 s        185 s, 3 of 3  SIGNOFF OPEN
=========  ======  ============  =============  ============

23.2 CPU of the oscillator deck's cuts
--------------------------------------

The benches before and after the cuts of design notes section 8.10 are
listed below (schematic, load average 8 to 12).

==============  ======  =================  =================  ==========================
Bench           Corner  Before (s of CPU)  After (s of CPU)   Figures that moved
==============  ======  =================  =================  ==========================
vco             tt      767.8 (d7434c9)    627.8 (d2e9f0b)    two, by 1e-4 %
vco             ss      314.6 (d7434c9)    342.3 (d2e9f0b)    one, by 1e-3 %
model           tt      1145.6 (d7434c9)   829.9 (d2e9f0b)    given in the note
loop, fallback  tt      1925.8 (884b339)   1363.1 (d2e9f0b)   settling figures, in note
==============  ======  =================  =================  ==========================

23.3 Slips tried for the planted flow fault
-------------------------------------------

The slips of the flow's script tried for the planted fault (design notes,
section 16.4) are listed below, each run through the flow bench on a copy of
commit 7292278.

=====================================  ==========================================
Slip                                   Result
=====================================  ==========================================
CORNERS left out, so repair sees       every flow row met, hold slack 3.41 ps
the slow corner alone                  at fast and 28.54 ps at slow, 220.8 s of
                                       CPU
MAX_ROUTING_LAYER set to M4 or M3      the floorplan stopped with ODB-0137 on
                                       the clock's layer range, which the
                                       platform starts at M4, so no figure
                                       was given
both clock periods written in ns       setup slack -1556.6 ps, hold slack
(4 and 0.8)                            -161.6 ps, 446.4 s of CPU
fb's period alone written in ns (0.8)  setup slack -620.81 ps, hold slack
                                       6.84 ps, 256.0 s of CPU
=====================================  ==========================================

23.4 Detector and ring records
------------------------------

The detector's pulses with 1 fF loads against the real pumps, and the
ring's band frequencies with gate stand-ins against its real loads, have
not been measured on the design with junctions.
