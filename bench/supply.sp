* kitspan supply bench: oscillator at the lock point with the supply offset
* ----------------------------------------------------------------------------
* supply.sp    ring frequency against vdd, and the edges' slews
* ----------------------------------------------------------------------------
.include ../build/hand/header.spice
.include ../build/hand/cells.spice

.param b0         = 1
.param b1         = 1
.param b2         = 1
.param vctrl_set  = 0.35
.param vdd_offset = 0
.param vbn_guess  = 0.63
.param tstep      = 3p
.param tstop      = 6.2n

* C1 is returned to vdd and holds vctrl to it well below the loop's
* bandwidth, so vctrl moves with the offset.
vsup  vdd    0  {vdd+vdd_offset}
vctl  vctrl  0  {vctrl_set+vdd_offset}
vb0   band0  0  {b0*(vdd+vdd_offset)}
vb1   band1  0  {b1*(vdd+vdd_offset)}
vb2   band2  0  {b2*(vdd+vdd_offset)}
vr0   ratio0 0  0
vr1   ratio1 0  0
vr2   ratio2 0  0
vr3   ratio3 0  0
vr4   ratio4 0  {vdd+vdd_offset}

* ----------------------------------------------------------------------------
* Oscillator, pumps held off
* ----------------------------------------------------------------------------
xbias  vctrl vbn vbp vdd 0 kitspan_bias
xpump  0 vdd 0 vdd 0 band0 band1 band2 vbn vctrl vbp vdd 0 kitspan_pump
xring  vbn vbp band0 band1 band2 outp outn tapp tapn vdd 0 kitspan_ring
xout   outp outn clk_out vdd 0 kitspan_d2s
xtap   tapp tapn clk_div vdd 0 kitspan_d2s
xdiv   clk_div ratio0 ratio1 ratio2 ratio3 ratio4 fb vdd 0 kitspan_div
cout   clk_out 0  20f

* ----------------------------------------------------------------------------
* Detector on the divider, for its edges
* ----------------------------------------------------------------------------
* The detector drives a second pump on a bias copy of its own, so its
* switch gates load up and dnb without moving the ring's bias lines.
vref   refsrc 0  pulse({vdd+vdd_offset} 0 1.5n 30p 30p 1.97n 4n)
rref   refsrc ref 200
xrin   0 vdd ref refin INVx2_ASAP7_75t_R
xpfd   refin fb up upb dn dnb narrow vdd 0 kitspan_pfd
xbiasd vctrl vbnd vbpd vdd 0 kitspan_bias
xpumpd up upb dn dnb vdd band0 band1 band2 vbnd vctrl vbpd vdd 0 kitspan_pump

.ic v(outp)={vdd} v(outn)={vctrl_set}
.nodeset v(vbn)={vbn_guess*vdd} v(vbp)={vctrl_set} v(vbnd)={vbn_guess*vdd} v(vbpd)={vctrl_set}

* trap stalls at the replica's tail node, as in the oscillator bench
.options method=gear
.tran {tstep} {tstop}

.control
set wr_singlescale
set wr_vecnames
run
wrdata out.txt v(clk_out) v(xout.ampa) v(xout.resta) v(xout.drivea) v(clk_div) v(xtap.ampa) v(xtap.resta) v(xtap.drivea) v(xdiv.fbn) v(fb) v(refin) v(xpfd.upbint) v(up) v(xpfd.dnbint) v(xpfd.dnint) v(dnb)
.endc
.end
