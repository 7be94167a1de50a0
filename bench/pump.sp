* kitspan pump match bench: up and down currents of both pumps against vctrl
* ----------------------------------------------------------------------------
* pump.sp    pump currents swept over vctrl
* ----------------------------------------------------------------------------
.include ../build/hand/header.spice
.include ../build/hand/cells.spice

.param b0         = 0
.param b1         = 0
.param b2         = 0
.param vctrl_from = 0.1
.param vctrl_to   = 0.6
.param vctrl_step = 0.005

vsup  vdd    0  {vdd}
vctl  vctrl  0  0.35
vb0   band0  0  {b0*vdd}
vb1   band1  0  {b1*vdd}
vb2   band2  0  {b2*vdd}

* up held on: both pumps sink
xbup   vctrl vbnup vbpup vdd 0 kitspan_bias
xup    vdd 0 0 vdd vdd band0 band1 band2 vbnup upc1 upc2 vdd 0 kitspan_pump
vup1   vctrl upc1 0
vup2   vbpup upc2 0

* dn held on: both pumps source
xbdn   vctrl vbndn vbpdn vdd 0 kitspan_bias
xdn    0 vdd vdd 0 vdd band0 band1 band2 vbndn dnc1 dnc2 vdd 0 kitspan_pump
vdn1   vctrl dnc1 0
vdn2   vbpdn dnc2 0

.dc vctl {vctrl_from} {vctrl_to} {vctrl_step}

.control
set wr_singlescale
set wr_vecnames
run
let up1 = i(vup1)
let up2 = i(vup2)
let dn1 = -i(vdn1)
let dn2 = -i(vdn2)
wrdata out.txt up1 dn1 up2 dn2
.endc
.end
