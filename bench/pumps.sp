* kitspan pumps bench: detector and both pumps held at vctrl, one cycle
* ----------------------------------------------------------------------------
* pumps.sp    charge per cycle into C1 and vbp
* ----------------------------------------------------------------------------
.include ../build/hand/header.spice
.include ../build/hand/cells.spice

.param b0        = 1
.param b1        = 1
.param b2        = 1
.param vctrl_set = 0.35
.param vbp_held  = -1
.param offset    = 0
.param first     = 0.3n
.param tstep     = 4p
.param tstop     = 5.45n
.csparam vbp_held = {vbp_held}

vsup  vdd     0  {vdd}
vb0   band0   0  {b0*vdd}
vb1   band1   0  {b1*vdd}
vb2   band2   0  {b2*vdd}

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* Both inputs pass the same source resistance and kit inverter, and fb lags
* ref by offset at the sources. Both start low, so the detector's operating
* point rests with the pumps idle, and both rise at 50 ps to arm it. The
* first compared edge at the detector follows the fall at first, and the
* second one period later after a normal half period low. The first pulse
* brings the stacks' inner nodes into their periodic state, and the charge
* is read over the period after it.

vref  refsrc  0  pwl(0 0 50p 0 80p {vdd} {first} {vdd} {first+30p} 0 {first+2n} 0
+                    {first+2n+30p} {vdd} {first+4n} {vdd} {first+4n+30p} 0)
rref  refsrc  ref 200
xrin  0 vdd ref refin INVx2_ASAP7_75t_R

vfb   fbsrc   0  pwl(0 0 50p 0 80p {vdd} {first+offset} {vdd} {first+offset+30p} 0
+                    {first+offset+2n} 0 {first+offset+2n+30p} {vdd} {first+offset+4n} {vdd}
+                    {first+offset+4n+30p} 0)
rfb   fbsrc   fb 200
xfin  0 vdd fb fbin INVx2_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Detector, pumps and what hangs on vctrl
* ----------------------------------------------------------------------------
* vctrl is held by a source that meters everything the analog top puts on
* it: pump 1, C1's segments of the band, the bias generator's input and the
* released start-up pull. Pump 2's output is held where the bias generator
* puts vbp at that vctrl, found by an operating point when vbp_held is
* negative, whose node voltages are written for later runs' first guess. The
* first time point gives the leakage into vctrl with the pumps idle.

xpfd  refin fbin up upb dn dnb narrow vdd 0 kitspan_pfd
xpump up upb dn dnb vdd band0 band1 band2 vbn vctrl vbpheld vdd 0 kitspan_pump
xbias vctrl vbn vbp vdd 0 kitspan_bias
xhold 0 vctrl vdd 0 kitspan_startup

vctl  vctrl   0  {vctrl_set}
vvbp  vbpheld 0  0.35

* Gear, because with trap the held sources' currents ring from sample to
* sample after each pulse (up to 49 uA on vbp at ff), which moved pump 2's
* charge per cycle by 13%.
.options method=gear
.tran {tstep} {tstop}

.control
set wr_singlescale
set wr_vecnames
if vbp_held < 0
  op
  wrnodev nodes.txt
  let level = v(vbp)
  alter vvbp dc = $&level
else
  alter vvbp dc = $&vbp_held
end
run
let i_c1  = i(vctl)
let i_vbp = i(vvbp)
wrdata out.txt v(refin) v(fbin) v(up) v(dn) i_c1 i_vbp v(vbpheld)
.endc
.end
