* kitspan pump noise bench: both pumps conducting at the lock point
* ----------------------------------------------------------------------------
* pump_noise.sp    pump output current noise, conducting and idle
* ----------------------------------------------------------------------------
.include ../build/hand/header.spice
.include ../build/hand/cells.spice

.param b0        = 1
.param b1        = 1
.param b2        = 1
.param vctrl_set = 0.35
.param vbn_guess = 0.63

vsup  vdd    0  dc {vdd} ac 1
vctl  vctrl  0  {vctrl_set}
vb0   band0  0  {b0*vdd}
vb1   band1  0  {b1*vdd}
vb2   band2  0  {b2*vdd}

* ----------------------------------------------------------------------------
* Pumps with up and dn asserted
* ----------------------------------------------------------------------------
* Pump 1's output is held at vctrl and pump 2's at the bias generator's vbp,
* each through a sense source, so the noise read is the short-circuit
* current. C1 sits on the held node and is noiseless.
xbias  vctrl vbn vbp vdd 0 kitspan_bias
xpump  vdd 0 vdd 0 vdd band0 band1 band2 vbn out1 out2 vdd 0 kitspan_pump
vsns1  out1   vctrl  0
vsns2  out2   vbp    0

* Idle pumps on a held vctrl and vbp of their own, for the noise that
* reaches both nodes at all times: the open switches, C1's band switches
* through their segments and the released start-up pull.
xidle  0 vdd 0 vdd vdd band0 band1 band2 vbn out3 out4 vdd 0 kitspan_pump
xs     0 out3 vdd 0 kitspan_startup
vsns3  out3   vctrl  0
vsns4  out4   vbp    0

* sense currents as voltages, 1 V per A
hsns1  cur1   0      vsns1  1
hsns2  cur2   0      vsns2  1
hsns3  cur3   0      vsns3  1
hsns4  cur4   0      vsns4  1

.nodeset v(vbn)={vbn_guess*vdd} v(vbp)={vctrl_set}

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
op
noise v(cur1) vsup dec 20 10k 10g
setplot previous
let s = onoise_spectrum
noise v(cur2) vsup dec 20 10k 10g
setplot previous
let s = onoise_spectrum
noise v(cur3) vsup dec 20 10k 10g
setplot previous
let s = onoise_spectrum
noise v(cur4) vsup dec 20 10k 10g
setplot previous
let pump1 = noise1.s
let pump2 = noise3.s
let idle1 = noise5.s
let idle2 = onoise_spectrum
wrdata out.txt pump1 pump2 idle1 idle2
.endc
.end
