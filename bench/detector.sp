* kitspan detector bench: detector driving both pumps, fb slipping past ref
* ----------------------------------------------------------------------------
* detector.sp    detector into the pumps with vctrl and vbp held
* ----------------------------------------------------------------------------
.include ../build/hand/header.spice
.include ../build/hand/cells.spice

.param offset = -60p
.param slip   = 4p
.param turn   = 1000
.param slip2  = 4p
.param turn2  = 1000
.param slip3  = 4p
.param fb_on  = 1
.param tstep  = 2p
.param tstop  = 121n

vsup  vdd     0  {vdd}

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* Both inputs pass the same source resistance and kit inverter. The compared
* rising edges follow the source falls, so fb starts offset behind ref and
* slips by slip each cycle. With turn set, it slips by slip for turn cycles,
* then by slip2 for turn2 cycles, then by slip3, from three sources in series
* that take turns. fb_on = 0 holds fb, for the case of no feedback.

vref  refsrc  0  pulse({vdd} 0 1n 30p 30p 1.97n 4n)
rref  refsrc  ref 200
xrin  0 vdd ref refin INVx2_ASAP7_75t_R

.if (turn > 999)
vfb   fbsrc   0       pulse({vdd} {vdd*(1-fb_on)} {1n+offset} 30p 30p {1.97n+slip/2} {4n+slip})
.else
.param fall2 = {1n+offset+(turn-1)*(4n+slip)+4n+slip2}
.param fall3 = {fall2+(turn2-1)*(4n+slip2)+4n+slip3}
vfb   fbsrc   fbturn  pulse({vdd} {vdd*(1-fb_on)} {1n+offset} 30p 30p {1.97n+slip/2} {4n+slip} {turn})
vfb2  fbturn  fbturn2 pulse(0 {-vdd*fb_on} {fall2} 30p 30p {1.97n+slip2/2} {4n+slip2} {turn2})
vfb3  fbturn2 0       pulse(0 {-vdd*fb_on} {fall3} 30p 30p {1.97n+slip3/2} {4n+slip3})
.endif
rfb   fbsrc   fb 200
xfin  0 vdd fb fbin INVx2_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Detector and its load
* ----------------------------------------------------------------------------
* The pumps are enabled in the top band. vctrl sits at vdd/2 on a source
* that meters pump 1's charge into C1, and pump 2's output is held where the
* bias generator's vbp sits at that vctrl (set in the control block).

xpfd  refin fbin up upb dn dnb narrow vdd 0 kitspan_pfd

vctl  vctrl   0  {vdd/2}
xbias vctrl vbn vbp vdd 0 kitspan_bias
xpump up upb dn dnb vdd vdd vdd vdd vbn vctrl vbpheld vdd 0 kitspan_pump
vvbp  vbpheld 0  0.35

* At tt and 100 C, with pump 1's rvt sink switch, the operating point failed
* in gmin and source stepping without a first guess on the bias lines.
.nodeset v(vbn)={0.63*vdd} v(vbp)={vdd/2}

.options method=trap
.tran {tstep} {tstop}

.control
set wr_singlescale
set wr_vecnames
op
let vbp_op = v(vbp)
alter vvbp dc = $&vbp_op
run
let i_c1  = i(vctl)
let i_vbp = i(vvbp)
wrdata out.txt v(refin) v(fbin) v(up) v(upb) v(dn) v(dnb) v(narrow) i_c1 i_vbp
.endc
.end
