* ----------------------------------------------------------------------------
* kitspan_bias.sp    replica bias generator for vbn and vbp
* ----------------------------------------------------------------------------
.subckt kitspan_bias vctrl vbn vbp vdd vss

* one fin's source or drain region, 7 nm by the 34 nm between gates
.param ja = 238e-18
.param jp = 82n

* ----------------------------------------------------------------------------
* Replica half-buffer
* ----------------------------------------------------------------------------
* Its bias load is gated by vctrl rather than vbp, so that pump 2 moves vbp
* without reaching vbn through the amplifier.
* It copies the ring's current density, not its size. Its 380 tail fins
* carry the current of 6 1/3 ring half-buffers (60-fin tails). It is this
* large because its noise reaches vbn at the full gain from vctrl and falls
* as the square root of its current.
Nrep_tail    rep_tail    vbn         vss         vss         nmos_rvt   l=40n nfin=380 asej={380*ja} adej={380*ja} psej={380*jp} pdej={380*jp}  $ 6 1/3 ring tails of 60 fins
Nrep_in      rep         vdd         rep_tail    vss         nmos_slvt  l=40n nfin=608 asej={608*ja} adej={608*ja} psej={608*jp} pdej={608*jp}  $ as many ring input devices, fully on
Nrep_diode   rep         rep         vdd         vdd         pmos_slvt  l=40n nfin=190 asej={190*ja} adej={190*ja} psej={190*jp} pdej={190*jp}  $ as many ring loads
Nrep_bias    rep         vctrl       vdd         vdd         pmos_slvt  l=40n nfin=190 asej={190*ja} adej={190*ja} psej={190*jp} pdej={190*jp}  $ as many ring loads

* ----------------------------------------------------------------------------
* Amplifier
* ----------------------------------------------------------------------------
* 75 copies of the first 3-fin amplifier. Its input noise acts as vctrl does
* and costs the least current to lower, so it carries 4 times the replica's
* scaling; the bias generator draws 2.17 mW at tt at the N = 16 lock point.
Namp_tail    amp_tail    vbn         vss         vss         nmos_rvt   l=40n nfin=225 asej={225*ja} adej={225*ja} psej={225*jp} pdej={225*jp}  $ 75 x 3 fins, tracks the ring current
Namp_rep     amp_mirror  rep         amp_tail    vss         nmos_slvt  l=40n nfin=450 asej={450*ja} adej={450*ja} psej={450*jp} pdej={450*jp}  $ slvt, inputs sit as low as 0.25 V
Namp_ctrl    vbn         vctrl       amp_tail    vss         nmos_slvt  l=40n nfin=450 asej={450*ja} adej={450*ja} psej={450*jp} pdej={450*jp}  $ slvt, inputs sit as low as 0.25 V
Namp_mirror  amp_mirror  amp_mirror  vdd         vdd         pmos_slvt  l=40n nfin=225 asej={225*ja} adej={225*ja} psej={225*jp} pdej={225*jp}  $ slvt, vbn reaches 0.6 V at ss
Namp_out     vbn         amp_mirror  vdd         vdd         pmos_slvt  l=40n nfin=225 asej={225*ja} adej={225*ja} psej={225*jp} pdej={225*jp}  $ slvt, vbn reaches 0.6 V at ss

* ----------------------------------------------------------------------------
* vbp buffer
* ----------------------------------------------------------------------------
* Its 1/gm is the loop's resistor and its noise moves vbp alone. The ring's
* gain from vbp is 0.59 of its gain from vctrl with junctions drawn, so the
* buffer is a whole ring stage, three times its first cut, and pump 2 grows
* with it to hold the proportional gain. It also carries over twice pump 2's
* current, so a pulse of either sign leaves the diode most of its own.
Nbuf_tail    buf_tail    vbn         vss         vss         nmos_rvt   l=40n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp}  $ one ring tail
Nbuf_in      vbp         vdd         buf_tail    vss         nmos_slvt  l=40n nfin=96 asej={96*ja} adej={96*ja} psej={96*jp} pdej={96*jp}  $ one ring input device, fully on
Nbuf_load    vbp         vbp         vdd         vdd         pmos_slvt  l=40n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp}  $ both ring loads as one diode

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* Pulls vbn up while vbp sits near vdd, which happens only with the tails off.
* In operation vbp is below vbn plus a threshold, so it stays off.
Nstart       vdd         vbp         vbn         vss         nmos_rvt   l=40n nfin=20 asej={20*ja} adej={20*ja} psej={20*jp} pdej={20*jp}  $ 20 times, as vbn's decoupling; rvt for low leakage

* ----------------------------------------------------------------------------
* Decoupling
* ----------------------------------------------------------------------------
Cdecap_vbn   vbn         vss         {2p*cap_scale}                $ 20 times for the larger amplifier, keeps vctrl to vbp above 300 MHz
Cdecap_vbp   vbp         vdd         {150f*cap_scale}              $ to vdd so that the loads follow supply

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Crep_tail    rep_tail    vss         {0.15f*wire_scale*cap_scale}
Crep         rep         vss         {0.15f*wire_scale*cap_scale}
Camp_tail    amp_tail    vss         {0.15f*wire_scale*cap_scale}
Camp_mirror  amp_mirror  vss         {0.15f*wire_scale*cap_scale}
Cbuf_tail    buf_tail    vss         {0.15f*wire_scale*cap_scale}
Cvbn         vbn         vss         {0.15f*wire_scale*cap_scale}
Cvbp         vbp         vss         {0.15f*wire_scale*cap_scale}

.ends kitspan_bias
