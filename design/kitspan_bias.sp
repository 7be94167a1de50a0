* ----------------------------------------------------------------------------
* kitspan_bias.sp    replica bias generator for vbn and vbp
* ----------------------------------------------------------------------------
.subckt kitspan_bias vctrl vbn vbp vdd vss

* ----------------------------------------------------------------------------
* Replica half-buffer
* ----------------------------------------------------------------------------
* Its bias load is gated by vctrl rather than vbp, so that pump 2 moves vbp
* without reaching vbn through the amplifier.
* It is 25 ring half-buffers in parallel, since its noise reaches vbn at the
* full gain from vctrl and falls as the square root of its current.
Nrep_tail    rep_tail    vbn         vss         vss         nmos_rvt   l=40n nfin=500   $ 25 ring tails
Nrep_in      rep         vdd         rep_tail    vss         nmos_slvt  l=40n nfin=800   $ 25 ring input devices, fully on
Nrep_diode   rep         rep         vdd         vdd         pmos_slvt  l=40n nfin=250   $ 25 ring loads
Nrep_bias    rep         vctrl       vdd         vdd         pmos_slvt  l=40n nfin=250   $ 25 ring loads

* ----------------------------------------------------------------------------
* Amplifier
* ----------------------------------------------------------------------------
* 98 copies of the first 3-fin amplifier. Its input noise acts as vctrl does
* and costs the least current to lower, so it carries 4 times the replica's
* scaling. Replica and amplifier were sized at 2 mW at tt and then both
* raised 1.3 times, because the four-segment ring puts N = 16 at ss in band 7
* with a higher gain, where 2 mW left the share at 1.515 ps.
Namp_tail    amp_tail    vbn         vss         vss         nmos_rvt   l=40n nfin=294   $ 98 x 3 fins, tracks the ring current
Namp_rep     amp_mirror  rep         amp_tail    vss         nmos_slvt  l=40n nfin=588   $ slvt, inputs sit as low as 0.25 V
Namp_ctrl    vbn         vctrl       amp_tail    vss         nmos_slvt  l=40n nfin=588   $ slvt, inputs sit as low as 0.25 V
Namp_mirror  amp_mirror  amp_mirror  vdd         vdd         pmos_slvt  l=40n nfin=294   $ slvt, vbn reaches 0.6 V at ss
Namp_out     vbn         amp_mirror  vdd         vdd         pmos_slvt  l=40n nfin=294   $ slvt, vbn reaches 0.6 V at ss

* ----------------------------------------------------------------------------
* vbp buffer
* ----------------------------------------------------------------------------
* Left at one ring stage, because its 1/gm is the loop's resistor. Doubling
* it would cut its jitter by the square root of 2, but pump 2's current and
* switches would have to double with it to hold the damping.
Nbuf_tail    buf_tail    vbn         vss         vss         nmos_rvt   l=40n nfin=20    $ equal to a ring tail
Nbuf_in      vbp         vdd         buf_tail    vss         nmos_slvt  l=40n nfin=32    $ ring input device, fully on
Nbuf_load    vbp         vbp         vdd         vdd         pmos_slvt  l=40n nfin=20    $ both ring loads as one diode

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* Pulls vbn up while vbp sits near vdd, which happens only with the tails off.
* In operation vbp is below vbn plus a threshold, so it stays off.
Nstart       vdd         vbp         vbn         vss         nmos_rvt   l=40n nfin=26    $ 26 times, as vbn's decoupling; rvt for low leakage

* ----------------------------------------------------------------------------
* Decoupling
* ----------------------------------------------------------------------------
Cdecap_vbn   vbn         vss         {2.6p*cap_scale}              $ 26 times, with the amplifier, keeps vctrl to vbp above 300 MHz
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
