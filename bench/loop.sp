* kitspan closed-loop bench: the whole transistor loop from a preset band and vctrl
* ----------------------------------------------------------------------------
* loop.sp    closed loop with pumps enabled at ten
* ----------------------------------------------------------------------------
.include ../build/hand/header.spice
.include ../build/hand/cells.spice
.include ../design/kitspan_core.sp

.param b0     = 1
.param b1     = 1
.param b2     = 0
.param r0     = 0
.param r1     = 0
.param r2     = 0
.param r3     = 0
.param r4     = 1
.param vctrl0 = 0.35
.param tref   = 1n
.param tsync  = 1
.param ten    = 1
.param tstep  = 3p
.param tstop  = 24n
.param iinj   = 0
.param tinj   = 4n
.param winj   = 20p

* supplies and static controls
vsup  vdd     0  {vdd}
vhold hold    0  0
vb0   band0   0  {b0*vdd}
vb1   band1   0  {b1*vdd}
vb2   band2   0  {b2*vdd}
vr0   ratio0  0  {r0*vdd}
vr1   ratio1  0  {r1*vdd}
vr2   ratio2  0  {r2*vdd}
vr3   ratio3  0  {r3*vdd}
vr4   ratio4  0  {r4*vdd}

* reference: 250 MHz with 30 ps edges through a source resistance, falling
* edge at tref (the input inverter turns it into the compared rising edge)
vref  refa    0  pulse({vdd} 0 {tref} 30p 30p 1.97n 4n)
rref  refsrc  ref 200

* One extra falling edge at tsync, between an fb edge and the next reference
* edge, leaves the detector in step with the reference whatever state the
* start-up left it in.
vsync refsrc  refa pulse(0 {-vdd} {tsync} 30p 30p 470p 1)
ven   en      0  pwl(0 0 {ten} 0 {ten+30p} {vdd})

xcore ref hold en band0 band1 band2 ratio0 ratio1 ratio2 ratio3 ratio4 clk_out fb narrow vdd 0 kitspan_core
cout  clk_out 0  20f

* charge drawn from vbp, for the gain of the proportional path
.if (iinj > 0)
iinj  xcore.vbp 0 pulse(0 {iinj} {tinj} 5p 5p {winj} 1)
.endif

* preset control voltage; one ring stage starts tipped
.ic v(xcore.vctrl)={vctrl0} v(xcore.outp)={vdd} v(xcore.outn)={vctrl0}

* Trap stalls at the replica's tail node within 2 ns, so gear integrates.
* KLU takes the same time points as the default Sparse solver and less CPU,
* most of it in the operating point.
.options method=gear klu
.tran {tstep} {tstop}

.control
set wr_singlescale
set wr_vecnames
run
wrdata out.txt v(ref) v(xcore.refin) v(fb) v(xcore.clk_div) v(xcore.tapp) v(xcore.tapn) v(clk_out) i(vsup) v(xcore.vctrl) v(xcore.vbn) v(xcore.vbp) v(narrow) v(xcore.up) v(xcore.dn)
.endc
.end
