* kitspan search bench: one band at the level where the start-up pull holds vctrl
* ----------------------------------------------------------------------------
* search.sp    ring speed of one band during the band search
* ----------------------------------------------------------------------------
.include ../build/hand/header.spice
.include ../build/hand/cells.spice

.param b0    = 0
.param b1    = 0
.param b2    = 0
.param r0    = 0
.param r1    = 0
.param r2    = 0
.param r3    = 0
.param r4    = 1
.param vbn_guess = 0.63
.param tstep = 2p
.param tstop = 3.5n

* ----------------------------------------------------------------------------
* Supply and digital controls
* ----------------------------------------------------------------------------
vsup   vdd    0  {vdd}
vhold  hold   0  {vdd}
vb0    band0  0  {b0*vdd}
vb1    band1  0  {b1*vdd}
vb2    band2  0  {b2*vdd}
vr0    ratio0 0  {r0*vdd}
vr1    ratio1 0  {r1*vdd}
vr2    ratio2 0  {r2*vdd}
vr3    ratio3 0  {r3*vdd}
vr4    ratio4 0  {r4*vdd}

* ----------------------------------------------------------------------------
* Oscillator path as placed in the analog top
* ----------------------------------------------------------------------------
* The pumps are disabled during the search, and their switch inputs are held
* off. vctrl has no source: the start-up pull and C1 set it.
xpump  0 vdd 0 vdd 0 band0 band1 band2 vbn vctrl vbp vdd 0 kitspan_pump
xstart hold vctrl vdd 0 kitspan_startup
xbias  vctrl vbn vbp vdd 0 kitspan_bias
xring  vbn vbp band0 band1 band2 outp outn tapp tapn vdd 0 kitspan_ring
xout   outp outn clk_out vdd 0 kitspan_d2s
xtap   tapp tapn clk_div vdd 0 kitspan_d2s
xdiv   clk_div ratio0 ratio1 ratio2 ratio3 ratio4 fb vdd 0 kitspan_div

* IP output pin
cout   clk_out 0  20f

* The operating point with hold high is the settled hold level, so the run
* needs no 64 reference cycles of hold. One stage starts tipped to leave the
* ring's metastable point.
.ic v(outp)={vdd} v(outn)={vdd/2}

* Without a first guess on vctrl and the bias lines the operating point fails
* at the pump's replica amplifier (xpump.pbias) for some bands at ff and -20 C
* and at tt and 100 C.
.nodeset v(vctrl)={vdd/2} v(vbn)={vbn_guess*vdd} v(vbp)={vdd/2}

.options method=gear
.tran {tstep} {tstop}

.control
set wr_singlescale
set wr_vecnames
run
wrdata out.txt v(clk_out) v(clk_div) v(outp) v(outn) v(vctrl) v(fb)
.endc
.end
