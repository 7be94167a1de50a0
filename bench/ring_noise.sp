* kitspan ring device noise at one bias point of the cycle
* ----------------------------------------------------------------------------
* ring_noise.sp    device noise weighted by the nodes' impulse sensitivity
* ----------------------------------------------------------------------------
* The ring with its inner nodes brought out (kitspan_ring_probe) is written
* by the bench, not by make hand. A hand run therefore uses the filled
* deck.sp and ring_probe_cells.spice in the bench's run folder.
.include ../build/hand/header.spice
.include ../build/hand/cells.spice

.param b0        = 0
.param b1        = 0
.param b2        = 1
.param vbn_set   = 0.45
.param vbp_set   = 0.34
.param v_p1      = 0.35
.param v_n1      = 0.35
.param v_p2      = 0.35
.param v_n2      = 0.35
.param v_tapp    = 0.35
.param v_tapn    = 0.35
.param v_p4      = 0.35
.param v_n4      = 0.35
.param v_outp    = 0.35
.param v_outn    = 0.35
.param h_p1      = 0
.param h_n1      = 0
.param h_p2      = 0
.param h_n2      = 0
.param h_tapp    = 0
.param h_tapn    = 0
.param h_p4      = 0
.param h_n4      = 0
.param h_outp    = 0
.param h_outn    = 0
.param rsense    = 1

vsup  vdd    0  {vdd}
vb0   band0  0  {b0*vdd}
vb1   band1  0  {b1*vdd}
vb2   band2  0  {b2*vdd}

* Bias lines are held at their values in the cycle, since the bias
* generator's noise is counted through the loop. vbn carries the noise run's
* input, switched on after the transfer runs.
vbn   vbn    0  dc {vbn_set} ac 0
vbp   vbp    0  {vbp_set}

xring  vbn vbp band0 band1 band2 outp outn tapp tapn p1 n1 p2 n2 p4 n4 tail1 tail3 vdd 0 kitspan_ring_probe
xout   outp outn clk_out vdd 0 kitspan_d2s
xtap   tapp tapn clk_div vdd 0 kitspan_d2s
cout   clk_out 0  20f

* The held nodes cut every path from the divider to the ring, and its
* floating nodes drive the operating point into gmin stepping, so it is left
* out here.

* ----------------------------------------------------------------------------
* Ring nodes held
* ----------------------------------------------------------------------------
* Each node sits at its voltage in the cycle through a noiseless 1 Ohm
* sense resistor, far below the node's own impedance, so the devices' noise
* current into the node flows through it whole.
vh_p1    hold_p1    0  {v_p1}
vh_n1    hold_n1    0  {v_n1}
vh_p2    hold_p2    0  {v_p2}
vh_n2    hold_n2    0  {v_n2}
vh_tapp  hold_tapp  0  {v_tapp}
vh_tapn  hold_tapn  0  {v_tapn}
vh_p4    hold_p4    0  {v_p4}
vh_n4    hold_n4    0  {v_n4}
vh_outp  hold_outp  0  {v_outp}
vh_outn  hold_outn  0  {v_outn}
rs_p1    p1    hold_p1    {rsense} noisy=0
rs_n1    n1    hold_n1    {rsense} noisy=0
rs_p2    p2    hold_p2    {rsense} noisy=0
rs_n2    n2    hold_n2    {rsense} noisy=0
rs_tapp  tapp  hold_tapp  {rsense} noisy=0
rs_tapn  tapn  hold_tapn  {rsense} noisy=0
rs_p4    p4    hold_p4    {rsense} noisy=0
rs_n4    n4    hold_n4    {rsense} noisy=0
rs_outp  outp  hold_outp  {rsense} noisy=0
rs_outn  outn  hold_outn  {rsense} noisy=0

* ----------------------------------------------------------------------------
* Rate of phase
* ----------------------------------------------------------------------------
* Every node's current times its sensitivity (rad/C) at this point of the
* cycle, in rad/s.
bphase  phase  0  v = {h_p1/rsense}*(v(p1)-v(hold_p1)) + {h_n1/rsense}*(v(n1)-v(hold_n1))
+ + {h_p2/rsense}*(v(p2)-v(hold_p2)) + {h_n2/rsense}*(v(n2)-v(hold_n2))
+ + {h_tapp/rsense}*(v(tapp)-v(hold_tapp)) + {h_tapn/rsense}*(v(tapn)-v(hold_tapn))
+ + {h_p4/rsense}*(v(p4)-v(hold_p4)) + {h_n4/rsense}*(v(n4)-v(hold_n4))
+ + {h_outp/rsense}*(v(outp)-v(hold_outp)) + {h_outn/rsense}*(v(outn)-v(hold_outn))

* Tail and input channels (drain to source) of stage 1, whose outputs carry
* dummy d2s inputs, and of stage 3, whose outputs drive a d2s, for the sign
* of each device's transfer. A load's channel feeds its own held node
* alone, so its sign is that node's sensitivity.
itest_tail1  tail1  0      dc 0 ac 0
itest_in1p   n1     tail1  dc 0 ac 0
itest_in1n   p1     tail1  dc 0 ac 0
itest_tail3  tail3  0      dc 0 ac 0
itest_in3p   tapn   tail3  dc 0 ac 0
itest_in3n   tapp   tail3  dc 0 ac 0

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* KLU breaks .noise, so the default sparse solver is kept.
.control
set wr_singlescale
set wr_vecnames
alter itest_tail1 acmag = 1
ac lin 1 10k 10k
let transfer = real(v(phase))
set transfer_tail1 = $&transfer
alter itest_tail1 acmag = 0
alter itest_in1p acmag = 1
ac lin 1 10k 10k
let transfer = real(v(phase))
set transfer_in1p = $&transfer
alter itest_in1p acmag = 0
alter itest_in1n acmag = 1
ac lin 1 10k 10k
let transfer = real(v(phase))
set transfer_in1n = $&transfer
alter itest_in1n acmag = 0
alter itest_tail3 acmag = 1
ac lin 1 10k 10k
let transfer = real(v(phase))
set transfer_tail3 = $&transfer
alter itest_tail3 acmag = 0
alter itest_in3p acmag = 1
ac lin 1 10k 10k
let transfer = real(v(phase))
set transfer_in3p = $&transfer
alter itest_in3p acmag = 0
alter itest_in3n acmag = 1
ac lin 1 10k 10k
let transfer = real(v(phase))
set transfer_in3n = $&transfer
alter itest_in3n acmag = 0
alter vbn acmag = 1
noise v(phase) vbn dec 20 10k 1g 1
setplot previous
let unit           = 0*onoise_spectrum + 1
let transfer_tail1 = unit*$transfer_tail1
let transfer_in1p = unit*$transfer_in1p
let transfer_in1n = unit*$transfer_in1n
let transfer_tail3 = unit*$transfer_tail3
let transfer_in3p = unit*$transfer_in3p
let transfer_in3n = unit*$transfer_in3n
wrdata out.txt all
.endc
.end
