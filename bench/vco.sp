* kitspan oscillator bench: bias, ring and both buffers at one band and vctrl
* ----------------------------------------------------------------------------
* vco.sp    one point of a band's tuning curve
* ----------------------------------------------------------------------------
.include ../build/hand/header.spice
.include ../build/hand/cells.spice

.param b0        = 0
.param b1        = 0
.param b2        = 0
.param vctrl_set = 0.35
.param vbp_shift = 0
.param r0        = 0
.param r1        = 0
.param r2        = 0
.param r3        = 0
.param r4        = 1
.param vbn_guess = 0.63
.param tstep     = 3p
.param tstop     = 4n

* supplies and controls
vsup  vdd    0  {vdd}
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
* vbp_shift moves the ring's load gates alone, for the gain from vbp
vshift vbpring vbp {vbp_shift}
xring  vbn vbpring band0 band1 band2 outp outn tapp tapn vdd 0 kitspan_ring
xout   outp outn clk_out vdd 0 kitspan_d2s
xtap   tapp tapn clk_div vdd 0 kitspan_d2s
xdiv   clk_div ratio0 ratio1 ratio2 ratio3 ratio4 fb vdd 0 kitspan_div

* IP output pin
cout   clk_out 0  20f

* A balanced ring has a metastable operating point, so one stage starts tipped.
.ic v(outp)={vdd} v(outn)={vctrl_set}

* Near the window's upper edge the operating point fails at the replica's
* tail node (xbias.rep_tail) without a first guess on the bias lines.
.nodeset v(vbn)={vbn_guess*vdd} v(vbp)={vctrl_set}

* trap stalls at the replica's tail node within 2 ns, so gear integrates.
* The operating point skips the direct Newton solve (noopiter), which failed
* at every run of this deck and took about 4.6 s before gmin stepping began.
.options method=gear noopiter
.tran {tstep} {tstop}

* A run that crawls at tiny steps stops at three times its planned points,
* so it fails and is tried again from another guess on vbn. Every run of a
* whole sign-off run took at most 1.51 times its planned points.
.csparam points = {floor(3*tstop/tstep)}

.control
stop after $&points
set wr_singlescale
set wr_vecnames
run
wrdata out.txt v(clk_out) v(outp) v(outn) i(vsup)
.endc
.end
