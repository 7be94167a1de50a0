* kitspan edge noise bench: detector, divider and d2s stages at their edges
* ----------------------------------------------------------------------------
* edge_noise.sp    stage current noise with the output at vdd/2
* ----------------------------------------------------------------------------
.include ../build/hand/header.spice
.include ../build/hand/cells.spice

.param vlow = 0.35

vsup  vdd    0  dc {vdd} ac 1
vmid  mid    0  {vdd/2}
vlo   low    0  {vlow}
vr0   ratio0 0  0
vr1   ratio1 0  0
vr2   ratio2 0  0
vr3   ratio3 0  0
vr4   ratio4 0  {vdd}

* ----------------------------------------------------------------------------
* Stages at their switching point
* ----------------------------------------------------------------------------
* Each stage has its input held where its pulling device is on and its
* output held at vdd/2 through a sense source, as the output sits when the
* edge crosses. A stage's output is the next stage's input, so neighbouring
* stages sit in two copies of each block (a and b). The holds reach into
* the blocks by their inner node names.

* reference input inverter: refin rising
xrefin 0 vdd 0 ri_out INVx2_ASAP7_75t_R
vsrefin  ri_out       mid 0

* detector, copy a: upbint and dnbint falling, dnb falling
xpfda  vdd vdd pa_up pa_upb pa_dn pa_dnb pa_narrow vdd 0 kitspan_pfd
vha1   xpfda.refarm  0  {vdd}
vha2   xpfda.fbarm   0  {vdd}
vha3   xpfda.dnint   0  {vdd}
vsupbint xpfda.upbint mid 0
vsdnbint xpfda.dnbint mid 0
vsdnb    pa_dnb       mid 0

* detector, copy b: up rising, dnint rising
xpfdb  0 0 pb_up pb_upb pb_dn pb_dnb pb_narrow vdd 0 kitspan_pfd
vhb1   xpfdb.uppass  0  0
vhb2   xpfdb.dnbint  0  0
vsup_    pb_up        mid 0
vsdnint  xpfdb.dnint  mid 0

* divider output flop, copy a: fbn falling on clk
xdiva  vdd ratio0 ratio1 ratio2 ratio3 ratio4 va_fb vdd 0 kitspan_div
vhc1   xdiva.fb_b    0  {vdd}
vsfbn    xdiva.fbn    mid 0

* divider output flop, copy b: fb rising
xdivb  0 ratio0 ratio1 ratio2 ratio3 ratio4 vb_fb vdd 0 kitspan_div
vhd1   xdivb.fbn     0  0
vsfb     vb_fb        mid 0

* d2s, copy a: ampa falling as inp rises, drivea falling
xd2sa  vdd low da_out vdd 0 kitspan_d2s
vhe1   xd2sa.resta   0  {vdd}
vsampa   xd2sa.ampa   mid 0
vsdrivea xd2sa.drivea mid 0

* d2s, copy b: resta rising, out rising
xd2sb  vdd low db_out vdd 0 kitspan_d2s
vhf1   xd2sb.ampa    0  0
vhf2   xd2sb.drivea  0  0
vsresta  xd2sb.resta  mid 0
vsout    db_out       mid 0

* sense currents as voltages, 1 V per A
hrefin  nrefin  0 vsrefin  1
hupbint nupbint 0 vsupbint 1
hup     nup     0 vsup_    1
hdnbint ndnbint 0 vsdnbint 1
hdnint  ndnint  0 vsdnint  1
hdnb    ndnb    0 vsdnb    1
hfbn    nfbn    0 vsfbn    1
hfb     nfb     0 vsfb     1
hampa   nampa   0 vsampa   1
hresta  nresta  0 vsresta  1
hdrivea ndrivea 0 vsdrivea 1
hout    nout    0 vsout    1

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* One noise run a stage, each total kept under the stage's name in the last
* plot, with the stage's current at the hold.
.control
set wr_singlescale
set wr_vecnames
op
let c_refin  = abs(i(vsrefin))
let c_upbint = abs(i(vsupbint))
let c_up     = abs(i(vsup_))
let c_dnbint = abs(i(vsdnbint))
let c_dnint  = abs(i(vsdnint))
let c_dnb    = abs(i(vsdnb))
let c_fbn    = abs(i(vsfbn))
let c_fb     = abs(i(vsfb))
let c_ampa   = abs(i(vsampa))
let c_resta  = abs(i(vsresta))
let c_drivea = abs(i(vsdrivea))
let c_out    = abs(i(vsout))
noise v(nrefin) vsup dec 20 10k 10g
setplot previous
let s = onoise_spectrum
noise v(nupbint) vsup dec 20 10k 10g
setplot previous
let s = onoise_spectrum
noise v(nup) vsup dec 20 10k 10g
setplot previous
let s = onoise_spectrum
noise v(ndnbint) vsup dec 20 10k 10g
setplot previous
let s = onoise_spectrum
noise v(ndnint) vsup dec 20 10k 10g
setplot previous
let s = onoise_spectrum
noise v(ndnb) vsup dec 20 10k 10g
setplot previous
let s = onoise_spectrum
noise v(nfbn) vsup dec 20 10k 10g
setplot previous
let s = onoise_spectrum
noise v(nfb) vsup dec 20 10k 10g
setplot previous
let s = onoise_spectrum
noise v(nampa) vsup dec 20 10k 10g
setplot previous
let s = onoise_spectrum
noise v(nresta) vsup dec 20 10k 10g
setplot previous
let s = onoise_spectrum
noise v(ndrivea) vsup dec 20 10k 10g
setplot previous
let s = onoise_spectrum
noise v(nout) vsup dec 20 10k 10g
setplot previous
let unit     = 0*onoise_spectrum + 1
let refin    = noise1.s
let upbint   = noise3.s
let up       = noise5.s
let dnbint   = noise7.s
let dnint    = noise9.s
let dnb      = noise11.s
let fbn      = noise13.s
let fb       = noise15.s
let ampa     = noise17.s
let resta    = noise19.s
let drivea   = noise21.s
let out      = onoise_spectrum
let i_refin  = unit*op1.c_refin
let i_upbint = unit*op1.c_upbint
let i_up     = unit*op1.c_up
let i_dnbint = unit*op1.c_dnbint
let i_dnint  = unit*op1.c_dnint
let i_dnb    = unit*op1.c_dnb
let i_fbn    = unit*op1.c_fbn
let i_fb     = unit*op1.c_fb
let i_ampa   = unit*op1.c_ampa
let i_resta  = unit*op1.c_resta
let i_drivea = unit*op1.c_drivea
let i_out    = unit*op1.c_out
wrdata out.txt refin upbint up dnbint dnint dnb fbn fb ampa resta drivea out i_upbint i_up i_dnbint i_dnint i_dnb i_fbn i_fb i_ampa i_resta i_drivea i_out i_refin
.endc
.end
