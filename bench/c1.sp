* kitspan C1 bench: vctrl capacitance and leakage in every band
* ----------------------------------------------------------------------------
* c1.sp    vctrl admittance with the pumps idle
* ----------------------------------------------------------------------------
.include ../build/hand/header.spice
.include ../build/hand/cells.spice

.param vctrl_set = 0.35

vsup  vdd    0  {vdd}

* ----------------------------------------------------------------------------
* One copy of the vctrl node for each band
* ----------------------------------------------------------------------------
* Pumps enabled with both switches off, as between pulses in lock, and the
* start-up pull released. Each copy has its own bias generator because the
* pump's sources and sinks take vbn from it.
*       vctrl    vbn  vbp  up upb dn dnb en  band0 band1 band2

vc0   vctrl0 0  dc {vctrl_set} ac 1
xb0   vctrl0 vbn0 vbp0 vdd 0 kitspan_bias
xp0   0 vdd 0 vdd vdd 0   0   0   vbn0 vctrl0 vbp0 vdd 0 kitspan_pump
xs0   0 vctrl0 vdd 0 kitspan_startup

vc1   vctrl1 0  dc {vctrl_set} ac 1
xb1   vctrl1 vbn1 vbp1 vdd 0 kitspan_bias
xp1   0 vdd 0 vdd vdd vdd 0   0   vbn1 vctrl1 vbp1 vdd 0 kitspan_pump
xs1   0 vctrl1 vdd 0 kitspan_startup

vc2   vctrl2 0  dc {vctrl_set} ac 1
xb2   vctrl2 vbn2 vbp2 vdd 0 kitspan_bias
xp2   0 vdd 0 vdd vdd 0   vdd 0   vbn2 vctrl2 vbp2 vdd 0 kitspan_pump
xs2   0 vctrl2 vdd 0 kitspan_startup

vc3   vctrl3 0  dc {vctrl_set} ac 1
xb3   vctrl3 vbn3 vbp3 vdd 0 kitspan_bias
xp3   0 vdd 0 vdd vdd vdd vdd 0   vbn3 vctrl3 vbp3 vdd 0 kitspan_pump
xs3   0 vctrl3 vdd 0 kitspan_startup

vc4   vctrl4 0  dc {vctrl_set} ac 1
xb4   vctrl4 vbn4 vbp4 vdd 0 kitspan_bias
xp4   0 vdd 0 vdd vdd 0   0   vdd vbn4 vctrl4 vbp4 vdd 0 kitspan_pump
xs4   0 vctrl4 vdd 0 kitspan_startup

vc5   vctrl5 0  dc {vctrl_set} ac 1
xb5   vctrl5 vbn5 vbp5 vdd 0 kitspan_bias
xp5   0 vdd 0 vdd vdd vdd 0   vdd vbn5 vctrl5 vbp5 vdd 0 kitspan_pump
xs5   0 vctrl5 vdd 0 kitspan_startup

vc6   vctrl6 0  dc {vctrl_set} ac 1
xb6   vctrl6 vbn6 vbp6 vdd 0 kitspan_bias
xp6   0 vdd 0 vdd vdd 0   vdd vdd vbn6 vctrl6 vbp6 vdd 0 kitspan_pump
xs6   0 vctrl6 vdd 0 kitspan_startup

vc7   vctrl7 0  dc {vctrl_set} ac 1
xb7   vctrl7 vbn7 vbp7 vdd 0 kitspan_bias
xp7   0 vdd 0 vdd vdd vdd vdd vdd vbn7 vctrl7 vbp7 vdd 0 kitspan_pump
xs7   0 vctrl7 vdd 0 kitspan_startup

* ----------------------------------------------------------------------------
* The pump as the detector bench holds it
* ----------------------------------------------------------------------------
* Top band, pumps enabled with both switches off and no start-up pull, as the
* detector bench holds it. Its leakage is already inside the charge per cycle
* that the detector bench integrates over whole cycles, so the model takes
* each band's leakage less this one.

vcq   vctrlq 0  dc {vctrl_set}
xbq   vctrlq vbnq vbpq vdd 0 kitspan_bias
xpq   0 vdd 0 vdd vdd vdd vdd vdd vbnq vctrlq vbpq vdd 0 kitspan_pump

* ----------------------------------------------------------------------------
* Leakage at the operating point, admittance at 1 MHz
* ----------------------------------------------------------------------------
* A source's current is positive into its positive node, so leakage that
* charges vctrl shows as a positive i(vcK). The source sees the capacitance
* as the imaginary part of the admittance, with the opposite sign.
.control
set wr_singlescale
set wr_vecnames
op
let leak0 = i(vc0)
let leak1 = i(vc1)
let leak2 = i(vc2)
let leak3 = i(vc3)
let leak4 = i(vc4)
let leak5 = i(vc5)
let leak6 = i(vc6)
let leak7 = i(vc7)
let counted = i(vcq)
ac lin 1 1meg 1meg
let c1_0 = -imag(i(vc0))/(2*pi*real(frequency))
let c1_1 = -imag(i(vc1))/(2*pi*real(frequency))
let c1_2 = -imag(i(vc2))/(2*pi*real(frequency))
let c1_3 = -imag(i(vc3))/(2*pi*real(frequency))
let c1_4 = -imag(i(vc4))/(2*pi*real(frequency))
let c1_5 = -imag(i(vc5))/(2*pi*real(frequency))
let c1_6 = -imag(i(vc6))/(2*pi*real(frequency))
let c1_7 = -imag(i(vc7))/(2*pi*real(frequency))
let g0 = -real(i(vc0))
let g1 = -real(i(vc1))
let g2 = -real(i(vc2))
let g3 = -real(i(vc3))
let g4 = -real(i(vc4))
let g5 = -real(i(vc5))
let g6 = -real(i(vc6))
let g7 = -real(i(vc7))
let leak0 = op1.leak0
let leak1 = op1.leak1
let leak2 = op1.leak2
let leak3 = op1.leak3
let leak4 = op1.leak4
let leak5 = op1.leak5
let leak6 = op1.leak6
let leak7 = op1.leak7
let counted = op1.counted
wrdata out.txt c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c1_7 g0 g1 g2 g3 g4 g5 g6 g7 leak0 leak1 leak2 leak3 leak4 leak5 leak6 leak7 counted
.endc
.end
