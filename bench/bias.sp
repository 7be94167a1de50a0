* kitspan bias bench: vbp pole and replica-loop bandwidth with the ring as load
* ----------------------------------------------------------------------------
* bias.sp    small-signal poles of the bias generator
* ----------------------------------------------------------------------------
.include ../build/hand/header.spice
.include ../build/hand/cells.spice

.param b0        = 0
.param b1        = 0
.param b2        = 0
.param vctrl_set = 0.35

vsup  vdd    0  {vdd}
vb0   band0  0  {b0*vdd}
vb1   band1  0  {b1*vdd}
vb2   band2  0  {b2*vdd}

* replica loop: vctrl to vbp through the amplifier, vbn and the vbp replica
vctl1 vctrl1 0  dc {vctrl_set} ac 1
xb1   vctrl1 vbn1 vbp1 vdd 0 kitspan_bias
xp1   0 vdd 0 vdd 0 band0 band1 band2 vbn1 vctrl1 vbp1 vdd 0 kitspan_pump
xr1   vbn1 vbp1 band0 band1 band2 o1p o1n t1p t1n vdd 0 kitspan_ring

* vbp pole: impedance of vbp to the second pump's current
vctl2 vctrl2 0  dc {vctrl_set}
iinj  0 vbp2 dc 0 ac 1
xb2   vctrl2 vbn2 vbp2 vdd 0 kitspan_bias
xp2   0 vdd 0 vdd 0 band0 band1 band2 vbn2 vctrl2 vbp2 vdd 0 kitspan_pump
xr2   vbn2 vbp2 band0 band1 band2 o2p o2n t2p t2n vdd 0 kitspan_ring

.ac dec 40 100k 100g

.control
set wr_singlescale
set wr_vecnames
run
let replica = mag(v(vbp1))
let impedance = mag(v(vbp2))
wrdata out.txt replica impedance
.endc
.end
