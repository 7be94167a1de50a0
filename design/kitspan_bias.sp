* ----------------------------------------------------------------------------
* kitspan_bias.sp    replica bias generator for vbn and vbp
* ----------------------------------------------------------------------------
.subckt kitspan_bias vctrl vbn vbp vdd vss

* ----------------------------------------------------------------------------
* Replica half-buffer
* ----------------------------------------------------------------------------
* Its bias load is gated by vctrl rather than vbp, so that pump 2 moves vbp
* without reaching vbn through the amplifier.
* It copies the ring's current density, not its size. Its 380 tail fins
* carry the current of 6 1/3 ring half-buffers (60-fin tails). It is this
* large because its noise reaches vbn at the full gain from vctrl and falls
* as the square root of its current.
Nrep_tail    rep_tail    vbn         vss         vss         nmos_rvt   l=40n nfin=380   $ 6 1/3 ring tails of 60 fins
Nrep_in      rep         vdd         rep_tail    vss         nmos_slvt  l=40n nfin=608   $ as many ring input devices, fully on
Nrep_diode   rep         rep         vdd         vdd         pmos_slvt  l=40n nfin=190   $ as many ring loads
Nrep_bias    rep         vctrl       vdd         vdd         pmos_slvt  l=40n nfin=190   $ as many ring loads

* ----------------------------------------------------------------------------
* Amplifier
* ----------------------------------------------------------------------------
* 75 copies of the first 3-fin amplifier. Its input noise acts as vctrl does
* and costs the least current to lower, so it carries 4 times the replica's
* scaling; the bias generator draws 2.24 mW at tt at the N = 16 lock point.
Namp_tail    amp_tail    vbn         vss         vss         nmos_rvt   l=40n nfin=225   $ 75 x 3 fins, tracks the ring current
Namp_rep     amp_mirror  rep         amp_tail    vss         nmos_slvt  l=40n nfin=450   $ slvt, inputs sit as low as 0.25 V
Namp_ctrl    vbn         vctrl       amp_tail    vss         nmos_slvt  l=40n nfin=450   $ slvt, inputs sit as low as 0.25 V
Namp_mirror  amp_mirror  amp_mirror  vdd         vdd         pmos_slvt  l=40n nfin=225   $ slvt, vbn reaches 0.6 V at ss
Namp_out     vbn         amp_mirror  vdd         vdd         pmos_slvt  l=40n nfin=225   $ slvt, vbn reaches 0.6 V at ss

* ----------------------------------------------------------------------------
* vbp buffer
* ----------------------------------------------------------------------------
* Left at a third of a ring stage (its first-cut size), because its 1/gm is
* the loop's resistor. Doubling
* it would cut its jitter by the square root of 2, but pump 2's current and
* switches would have to double with it to hold the damping.
Nbuf_tail    buf_tail    vbn         vss         vss         nmos_rvt   l=40n nfin=20    $ a third of a ring tail
Nbuf_in      vbp         vdd         buf_tail    vss         nmos_slvt  l=40n nfin=32    $ a third of a ring input device, fully on
Nbuf_load    vbp         vbp         vdd         vdd         pmos_slvt  l=40n nfin=20    $ a third of both ring loads as one diode

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* Pulls vbn up while vbp sits near vdd, which happens only with the tails off.
* In operation vbp is below vbn plus a threshold, so it stays off.
Nstart       vdd         vbp         vbn         vss         nmos_rvt   l=40n nfin=20    $ 20 times, as vbn's decoupling; rvt for low leakage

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
