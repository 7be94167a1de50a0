* kitspan output buffer bench: ring and both d2s with their loads at one lock point
* ----------------------------------------------------------------------------
* buffer.sp    duty cycle of clk_out, nominal or with threshold offsets
* ----------------------------------------------------------------------------
* The d2s are placed as their renamed copies (kitspan_d2s_out, kitspan_d2s_tap)
* so that each draws its own offsets. Only the bench writes those copies, into
* every run's cells.spice, so a run is repeated in its own folder
* (SPICE_USERINIT_DIR=build/hand ngspice -b deck.sp) and not from build/hand.
.include ../build/hand/header.spice
.include ../build/hand/cells.spice

.param b0        = 0
.param b1        = 0
.param b2        = 1
.param vctrl_set = 0.35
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
vbuf  vddbuf 0  {vdd}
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
xring  vbn vbp band0 band1 band2 outp outn tapp tapn vdd 0 kitspan_ring

* both buffers on their own supply, for their power
xout   outp outn clk_out vddbuf 0 kitspan_d2s_out
xtap   tapp tapn clk_div vddbuf 0 kitspan_d2s_tap

* divider, the tap buffer's load
xdiv   clk_div ratio0 ratio1 ratio2 ratio3 ratio4 fb vdd 0 kitspan_div

* IP output pin
cout   clk_out 0  20f

* Cold start. A balanced ring has a metastable operating point, so one stage
* starts tipped. The seeds' runs take the nominal run's saved state instead.
.ic v(outp)={vdd} v(outn)={vctrl_set}
.nodeset v(vbn)={vbn_guess*vdd} v(vbp)={vctrl_set}

.options method=gear
.tran {tstep} {tstop}

.control
set wr_singlescale
set wr_vecnames
run
wrdata out.txt v(clk_out) v(clk_div) v(outp) v(outn) i(vbuf)
wrdata state.txt all
.endc
.end
