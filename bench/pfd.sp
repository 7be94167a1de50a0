* kitspan phase detector bench: reset pulse and narrow window from a slipping fb
* ----------------------------------------------------------------------------
* pfd.sp    fb slips behind ref by one step each cycle
* ----------------------------------------------------------------------------
.include ../build/hand/header.spice
.include ../build/hand/cells.spice

.param slip  = 20p
.param fb_on = 1
.param tstep = 4p
.param tstop = 108n

vsup  vdd    0  {vdd}

* both inputs through the same source resistance and kit inverter
vref  refsrc 0  pulse({vdd} 0 1n 30p 30p 1.97n 4n)
rref  refsrc ref 200
xrin  0 vdd ref refin INVx2_ASAP7_75t_R
* fb_on = 0 holds fb, for the case of no feedback at all
vfb   fbsrc  0  pulse({vdd} {vdd*(1-fb_on)} 1n 30p 30p {1.97n+slip/2} {4n+slip})
rfb   fbsrc  fb 200
xfin  0 vdd fb fbin INVx2_ASAP7_75t_R

xpfd  refin fbin up upb dn dnb narrow vdd 0 kitspan_pfd

* pump switch gates as load
cup   up   0  1f
cupb  upb  0  1f
cdn   dn   0  1f
cdnb  dnb  0  1f

.options method=trap
.tran {tstep} {tstop}

.control
set wr_singlescale
set wr_vecnames
run
wrdata out.txt v(refin) v(fbin) v(up) v(dn) v(narrow)
.endc
.end
