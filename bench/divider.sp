* kitspan divider bench: divider on the top band, and the start-up pull
* ----------------------------------------------------------------------------
* divider.sp    divider count and delay, start-up pull of vctrl
* ----------------------------------------------------------------------------
.include ../build/hand/header.spice
.include ../build/hand/cells.spice
.include ../design/kitspan_core.sp

.param pull   = 0
.param b0     = 1
.param b1     = 1
.param b2     = 1
.param r0     = 0
.param r1     = 0
.param r2     = 0
.param r3     = 0
.param r4     = 1
.param vctrl0 = 0.35
.param tstep  = 1p
.param tstop  = 15n

* supplies and static controls
vsup  vdd     0  {vdd}
vb0   band0   0  {b0*vdd}
vb1   band1   0  {b1*vdd}
vb2   band2   0  {b2*vdd}
vmode mode    0  {pull}

.if (pull == 0)

* ----------------------------------------------------------------------------
* Divider on the ring
* ----------------------------------------------------------------------------
* The whole analog top with the pumps off and hold low, so vctrl keeps its
* preset level and fb drives the real detector.

vhold hold    0  0
ven   en      0  0
vr0   ratio0  0  {r0*vdd}
vr1   ratio1  0  {r1*vdd}
vr2   ratio2  0  {r2*vdd}
vr3   ratio3  0  {r3*vdd}
vr4   ratio4  0  {r4*vdd}
vref  refa    0  pulse({vdd} 0 1n 30p 30p 1.97n 4n)
rref  refa    ref 200

xcore ref hold en band0 band1 band2 ratio0 ratio1 ratio2 ratio3 ratio4 clk_out fb narrow vdd 0 kitspan_core
cout  clk_out 0  20f

.ic v(xcore.vctrl)={vctrl0} v(xcore.outp)={vdd} v(xcore.outn)={vctrl0}

.else

* ----------------------------------------------------------------------------
* Start-up pull
* ----------------------------------------------------------------------------
* The pull with the pump and its C1 at the band code, and the bias generator,
* which are the loads on vctrl. The pumps are off and their switches open,
* as the detector leaves them in reset. hold comes from logic through a kit
* inverter and rises at 1 ns.

ven   en      0  0
vup   upb     0  {vdd}
vdn   dn      0  0
vupn  up      0  0
vdnb  dnb     0  {vdd}
vhsrc holds   0  pulse({vdd} 0 1n 30p 30p 1 2)
xhold 0 vdd holds hold INVx2_ASAP7_75t_R

xstart hold vctrl vdd 0 kitspan_startup
xpump  up upb dn dnb en band0 band1 band2 vbn vctrl vbp vdd 0 kitspan_pump
xbias  vctrl vbn vbp vdd 0 kitspan_bias

.ic v(vctrl)={vctrl0}

.endif

* trap stalls at the replica's tail node within 2 ns, so gear integrates
.options method=gear
.tran {tstep} {tstop}

.control
set wr_singlescale
set wr_vecnames
run
if v(mode)[0] < 0.5
  wrdata out.txt v(fb) v(xcore.clk_div) v(xcore.tapp) v(xcore.tapn) v(xcore.vctrl) i(vsup)
else
  wrdata out.txt v(vctrl) v(hold)
end
.endc
.end
