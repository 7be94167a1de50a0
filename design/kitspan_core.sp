* ----------------------------------------------------------------------------
* kitspan_core.sp    analog top connecting the leaf blocks
* ----------------------------------------------------------------------------
* The ring carries the dummy loads of its untapped stages itself, because the
* stage outputs are not ports of the ring.

.subckt kitspan_core ref hold en band0 band1 band2 ratio0 ratio1 ratio2 ratio3 ratio4
+ clk_out fb narrow vdd vss

* reference input
xrefin   vss vdd ref refin INVx2_ASAP7_75t_R

* phase detector and pumps
xpfd     refin fb up upb dn dnb narrow vdd vss kitspan_pfd
xpump    up upb dn dnb en band0 band1 band2 vbn vctrl vbp vdd vss kitspan_pump
xstart   hold vctrl vdd vss kitspan_startup

* oscillator
xbias    vctrl vbn vbp vdd vss kitspan_bias
xring    vbn vbp band0 band1 band2 outp outn tapp tapn vdd vss kitspan_ring
xout     outp outn clk_out vdd vss kitspan_d2s
xtap     tapp tapn clk_div vdd vss kitspan_d2s

* feedback divider
xdiv     clk_div ratio0 ratio1 ratio2 ratio3 ratio4 fb vdd vss kitspan_div

* local wire loads
cw_refin refin vss {0.15f*wire_scale*cap_scale}
.ends kitspan_core
