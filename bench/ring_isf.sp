* kitspan ring impulse sensitivity: charge kicks into p1 at a lock point
* ----------------------------------------------------------------------------
* ring_isf.sp    charge kicks on the free-running ring
* ----------------------------------------------------------------------------
* The ring with its inner nodes brought out (kitspan_ring_probe) is written
* by the bench, not by make hand. A hand run therefore uses the filled
* deck.sp and ring_probe_cells.spice in the bench's run folder.
.include ../build/hand/header.spice
.include ../build/hand/cells.spice

.param b0         = 0
.param b1         = 0
.param b2         = 1
.param r0         = 0
.param r1         = 0
.param r2         = 0
.param r3         = 0
.param r4         = 1
.param vctrl_set  = 0.3418
.param vbn_guess  = 0.63
.param kick       = 100e-18
.param kick_edge  = 1e-12
.param kick_top   = 0.5e-12
.param kick_start = 3.5e-9
.param kick_every = 512.5e-12
.param kick_later = 256.25e-12
.param kick_count = 20
.param tstep      = 1.25p
.param tstop      = 15.06875e-9

* supplies and controls
vsup  vdd    0  {vdd}
vring vddr   0  {vdd}
vctl  vctrl  0  {vctrl_set}
vb0   band0  0  {b0*vdd}
vb1   band1  0  {b1*vdd}
vb2   band2  0  {b2*vdd}
vr0   ratio0 0  {r0*vdd}
vr1   ratio1 0  {r1*vdd}
vr2   ratio2 0  {r2*vdd}
vr3   ratio3 0  {r3*vdd}
vr4   ratio4 0  {r4*vdd}

* oscillator as placed in the analog top, pumps held off
xbias  vctrl vbn vbp vdd 0 kitspan_bias
xpump  0 vdd 0 vdd 0 band0 band1 band2 vbn vctrl vbp vdd 0 kitspan_pump
xring  vbn vbp band0 band1 band2 outp outn tapp tapn p1 n1 p2 n2 p4 n4 tail1 tail3 vddr 0 kitspan_ring_probe
xout   outp outn clk_out vdd 0 kitspan_d2s
xtap   tapp tapn clk_div vdd 0 kitspan_d2s
xdiv   clk_div ratio0 ratio1 ratio2 ratio3 ratio4 fb vdd 0 kitspan_div
cout   clk_out 0  20f

* ----------------------------------------------------------------------------
* Kicks
* ----------------------------------------------------------------------------
* Trapezoids of kick coulombs into p1. The period is two ring cycles plus a
* step of phase, so successive kicks walk over the cycle. The second train
* carries twice the charge with the other sign and lands a cycle and half a
* step after each kick of the first, so that the trains interleave.
* A pulse width of 0 would read as the whole run, so the top is kept short.
ikick  0 p1 pulse(0 {kick/(kick_edge+kick_top)}    {kick_start}            {kick_edge} {kick_edge} {kick_top} {kick_every} {kick_count})
iback  0 p1 pulse(0 {-2*kick/(kick_edge+kick_top)} {kick_start+kick_later} {kick_edge} {kick_edge} {kick_top} {kick_every} {kick_count})

* A balanced ring has a metastable operating point, so one stage starts tipped.
.ic v(outp)={vdd} v(outn)={vctrl_set}
.nodeset v(vbn)={vbn_guess*vdd} v(vbp)={vctrl_set}

.options method=trap
.tran {tstep} {tstop}

.control
set wr_singlescale
set wr_vecnames
run
wrdata out.txt v(clk_out) v(p1) v(n1) v(p2) v(n2) v(tapp) v(tapn) v(p4) v(n4) v(outp) v(outn) v(vbn) v(vbp) i(vring)
.endc
.end
