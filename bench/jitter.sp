* kitspan jitter bench: bias generator noise at the lock point
* ----------------------------------------------------------------------------
* jitter.sp    bias noise referred to vctrl, and the loop's small-signal figures
* ----------------------------------------------------------------------------
.include ../build/hand/header.spice
.include ../build/hand/cells.spice

.param b0        = 1
.param b1        = 1
.param b2        = 1
.param vctrl_set = 0.35
.param vbp_share = 0.3
.param vbn_guess = 0.63

vsup  vdd    0  {vdd}
vsupb vddb   0  {vdd}
vctl  vctrl  0  dc {vctrl_set} ac 1
vb0   band0  0  {b0*vdd}
vb1   band1  0  {b1*vdd}
vb2   band2  0  {b2*vdd}
vr0   ratio0 0  0
vr1   ratio1 0  0
vr2   ratio2 0  0
vr3   ratio3 0  0
vr4   ratio4 0  {vdd}

* ----------------------------------------------------------------------------
* Oscillator at lock, N = 16
* ----------------------------------------------------------------------------
* Pumps enabled with both switches off and the start-up pull released. The
* bias generator has a supply of its own, for its power.
xbias  vctrl vbn vbp vddb 0 kitspan_bias
xpump  0 vdd 0 vdd vdd band0 band1 band2 vbn vctrl vbp vdd 0 kitspan_pump
xs     0 vctrl vdd 0 kitspan_startup
xring  vbn vbp band0 band1 band2 outp outn tapp tapn vdd 0 kitspan_ring
xout   outp outn clk_out vdd 0 kitspan_d2s
xtap   tapp tapn clk_div vdd 0 kitspan_d2s
xdiv   clk_div ratio0 ratio1 ratio2 ratio3 ratio4 fb vdd 0 kitspan_div
cout   clk_out 0  20f

* pump 2's current into the vbp node, for its impedance
iinj   0 vbp dc 0 ac 0

* ----------------------------------------------------------------------------
* Referral to vctrl
* ----------------------------------------------------------------------------
* fout is the ring's frequency deviation over the gain from vctrl. vbp counts
* at the gain from vbp over that from vctrl (vbp_share); the gain on vbn is set
* after the first AC point so that vctrl itself reaches fout at exactly 1.
evbn   fout   fmid   vbn    0  1
evbp   fmid   0      vbp    0  {vbp_share}

* ----------------------------------------------------------------------------
* Pump DC currents with up held on and with dn held on
* ----------------------------------------------------------------------------
vcq    vctrlq 0  {vctrl_set}
xbup   vctrlq vbnup vbpup vdd 0 kitspan_bias
xup    vdd 0 0 vdd vdd band0 band1 band2 vbnup upc1 upc2 vdd 0 kitspan_pump
vup1   vctrlq upc1 0
vup2   vbpup  upc2 0
xbdn   vctrlq vbndn vbpdn vdd 0 kitspan_bias
xdn    0 vdd vdd 0 vdd band0 band1 band2 vbndn dnc1 dnc2 vdd 0 kitspan_pump
vdn1   vctrlq dnc1 0
vdn2   vbpdn  dnc2 0

* the same at vdd/2, where the detector bench measures the charge per cycle
vcm    vctrlm 0  {vdd/2}
xbupm  vctrlm vbnupm vbpupm vdd 0 kitspan_bias
xupm   vdd 0 0 vdd vdd band0 band1 band2 vbnupm upc1m upc2m vdd 0 kitspan_pump
vup1m  vctrlm upc1m 0
vup2m  vbpupm upc2m 0
xbdnm  vctrlm vbndnm vbpdnm vdd 0 kitspan_bias
xdnm   0 vdd vdd 0 vdd band0 band1 band2 vbndnm dnc1m dnc2m vdd 0 kitspan_pump
vdn1m  vctrlm dnc1m 0
vdn2m  vbpdnm dnc2m 0

* A balanced ring sits at its metastable point, as the noise run wants, but
* the operating point needs a first guess on the bias lines (vco.sp). The
* copies need theirs too, or at ff it falls back on a transient that stalls.
.nodeset v(vbn)={vbn_guess*vdd} v(vbp)={vctrl_set}
+ v(vbnup)={vbn_guess*vdd} v(vbpup)={vctrl_set} v(vbndn)={vbn_guess*vdd} v(vbpdn)={vctrl_set}
+ v(vbnupm)={vbn_guess*vdd} v(vbpupm)={vdd/2} v(vbndnm)={vbn_guess*vdd} v(vbpdnm)={vdd/2}

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* Every sweep shares the noise run's points, so that one table holds them.
* The noise run's densities are the plot before its integrated totals.
* The device groups below must name every device of the bias generator and
* pump 2; whatever they leave out is counted as other by the bench.
.control
set wr_singlescale
set wr_vecnames
op
let bias_current = -i(vsupb)
let up1 = i(vup1)
let up2 = i(vup2)
let dn1 = -i(vdn1)
let dn2 = -i(vdn2)
let up1m = i(vup1m)
let up2m = i(vup2m)
let dn1m = -i(vdn1m)
let dn2m = -i(vdn2m)

* C1 at 1 MHz, and the gains from vctrl at 10 kHz
ac lin 1 1meg 1meg
let c1 = -imag(i(vctl))/(2*pi*real(frequency))
ac lin 1 10k 10k
let gain_vbn = real(v(vbn))
let gain_vbp = real(v(vbp))
let share = real(v(fmid))
let referral = (1 - share)/gain_vbn
alter evbn gain = $&referral

* vctrl through the replica loop to the ring, and the vbp node's impedance
ac dec 20 10k 10g
let loop_gain = mag(v(fout))
alter vctl acmag = 0
alter iinj acmag = 1
ac dec 20 10k 10g
let impedance = mag(v(vbp))
alter iinj acmag = 0
alter vctl acmag = 1

noise v(fout) vctl dec 20 10k 10g 1
setplot previous
let replica   = sqrt(onoise_n.xbias.nrep_tail^2 + onoise_n.xbias.nrep_in^2 + onoise_n.xbias.nrep_diode^2 + onoise_n.xbias.nrep_bias^2)
let amplifier = sqrt(onoise_n.xbias.namp_tail^2 + onoise_n.xbias.namp_rep^2 + onoise_n.xbias.namp_ctrl^2 + onoise_n.xbias.namp_mirror^2 + onoise_n.xbias.namp_out^2)
let buffer    = sqrt(onoise_n.xbias.nbuf_tail^2 + onoise_n.xbias.nbuf_in^2 + onoise_n.xbias.nbuf_load^2)
let startup   = onoise_n.xbias.nstart
let pump2     = sqrt(onoise_n.xpump.nen2_p^2 + onoise_n.xpump.nsw2_p^2 + onoise_n.xpump.nsrc2^2 + onoise_n.xpump.nsnk2a^2 + onoise_n.xpump.nsnk2b^2 + onoise_n.xpump.nsnk2c^2 + onoise_n.xpump.nsw2_n^2 + onoise_n.xpump.nen2_n^2)
let total     = onoise_spectrum
let unit      = 0*total + 1
let loop_gain = ac3.loop_gain
let impedance = ac4.impedance
let c1        = unit*ac1.c1
let gain_vbn  = unit*ac2.gain_vbn
let gain_vbp  = unit*ac2.gain_vbp
let up1       = unit*op1.up1
let dn1       = unit*op1.dn1
let up2       = unit*op1.up2
let dn2       = unit*op1.dn2
let bias_current = unit*op1.bias_current
let up1m      = unit*op1.up1m
let dn1m      = unit*op1.dn1m
let up2m      = unit*op1.up2m
let dn2m      = unit*op1.dn2m
wrdata out.txt total replica amplifier buffer startup pump2 loop_gain impedance c1 gain_vbn gain_vbp up1 dn1 up2 dn2 bias_current up1m dn1m up2m dn2m
.endc
.end
