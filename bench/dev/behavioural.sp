* ----------------------------------------------------------------------------
* behavioural.sp    behavioural stand-ins for the leaf blocks
* ----------------------------------------------------------------------------
* Each subcircuit keeps its block's ports, so any of them can stand in for the
* transistor block of the same name in a bench. The XSPICE gates get explicit
* delays because their default is 1 ns.

.param beh_step   = 1.18
.param beh_i1     = 30u
.param beh_i2     = 150u
.param beh_rgm    = 1.2k
.param beh_c1     = 9p
.param beh_cvbp   = 0.3p

* Ring and divider fit. The loop bench's two-run fallback replaces every
* value below with the corner's own, from open transistor runs of the loop
* deck (ring frequency, vbn and vbp at two vctrl levels), the gain from vbp
* alone and the divider's delay. These defaults are tt figures for make dev-loop.
.param beh_ring_band = 6
.param beh_ring_f0   = 4.15e9
.param beh_ring_vbn0 = 0.45
.param beh_ring_vbp0 = 0.35
.param beh_ring_kvbn = 30e9
.param beh_ring_gvbp = 1.0
.param beh_ring_kvbp = 9.3e9
.param beh_div_delay = 60p

* ---------------------------------------------------------------------------
* bias: vbp follows vctrl through the replica's 1/gm
* ---------------------------------------------------------------------------
.subckt kitspan_bias vctrl vbn vbp vdd vss
ecopy  copy vss vctrl vss 1
rgm    copy vbp {beh_rgm}
cvbp   vbp vss {beh_cvbp}
evbn   vbn vss vdd vss 0.5
.ends kitspan_bias

* ---------------------------------------------------------------------------
* pumps and C1: up sinks, dn sources, both gated by en
* ---------------------------------------------------------------------------
.subckt kitspan_pump up upb dn dnb en band0 band1 band2 vbn vctrl vbp vdd vss
bcp1   vctrl vss i = {beh_i1}*(v(up)-v(dn))/v(vdd)*(v(en)/v(vdd) > 0.5 ? 1 : 0)
bcp2   vbp vss i = {beh_i2}*(v(up)-v(dn))/v(vdd)*(v(en)/v(vdd) > 0.5 ? 1 : 0)
c1     vctrl vss {beh_c1*2}
.ends kitspan_pump

* ---------------------------------------------------------------------------
* ring: phase integrator, frequency from vbn and vbp
* ---------------------------------------------------------------------------
* Along the static tuning curve the frequency follows vbn, and vbp follows
* vbn with slope beh_ring_gvbp. Pump 2 moves vbp off that line, which the
* ring sees through the gain from vbp alone.
.subckt kitspan_ring vbn vbp band0 band1 band2 outp outn tapp tapn vdd vss
bfreq  phase vss i = -1n*pwr({beh_step}, (v(band0)+2*v(band1)+4*v(band2))/v(vdd) - {beh_ring_band})
+        * ({beh_ring_f0} + {beh_ring_kvbn}*(v(vbn) - {beh_ring_vbn0})
+           - {beh_ring_kvbp}*(v(vbp) - {beh_ring_vbp0} - {beh_ring_gvbp}*(v(vbn) - {beh_ring_vbn0})))
+        * (time > 0 ? 1 : 0)
cphase phase vss 1n
rphase phase vss 1e12
* series resistors let a bench's .ic on the outputs settle against the sources
bp     op vss v = v(vdd)*0.75 + v(vdd)*0.25*tanh(20*sin(2*pi*v(phase)))
bn     on vss v = v(vdd)*0.75 - v(vdd)*0.25*tanh(20*sin(2*pi*v(phase)))
btp    tp vss v = v(vdd)*0.75 + v(vdd)*0.25*tanh(20*sin(2*pi*v(phase) - 2))
btn    tn vss v = v(vdd)*0.75 - v(vdd)*0.25*tanh(20*sin(2*pi*v(phase) - 2))
rp     op outp 100
rn     on outn 100
rtp    tp tapp 100
rtn    tn tapn 100
.ends kitspan_ring

* ---------------------------------------------------------------------------
* differential to CMOS
* ---------------------------------------------------------------------------
.subckt kitspan_d2s inp inn out vdd vss
bout   out vss v = v(vdd)*0.5*(1 + tanh(40*(v(inp) - v(inn))/v(vdd)))
.ends kitspan_d2s

* ---------------------------------------------------------------------------
* divider: XSPICE frequency divider by 16 (ratio pins ignored)
* ---------------------------------------------------------------------------
* The bridges take 1 ps and the output edge 20 ps (10 ps to its middle), so
* the counter carries the rest of the measured clock-to-fb delay.
.subckt kitspan_div clk ratio0 ratio1 ratio2 ratio3 ratio4 fb vdd vss
aclk   [clk] [dclk] toDigital
adiv   dclk dfb divider
afb    [dfb] [fb] toAnalog
.model toDigital adc_bridge(in_low = {vdd/2} in_high = {vdd/2} rise_delay = 1p fall_delay = 1p)
.model toAnalog  dac_bridge(out_low = 0 out_high = {vdd} t_rise = 20p t_fall = 20p)
.model divider   d_fdiv(div_factor = 16 high_cycles = 8 i_count = 0
+                       rise_delay = {max(beh_div_delay - 11p, 1p)} fall_delay = {max(beh_div_delay - 11p, 1p)})
.ends kitspan_div

* ---------------------------------------------------------------------------
* phase detector: two flip-flops and a delayed reset
* ---------------------------------------------------------------------------
.subckt kitspan_pfd ref fb up upb dn dnb narrow vdd vss
ain    [ref fb] [dref dfb] toDigital
aup    one dref zero reset dup dupb flop
adn    one dfb zero reset ddn ddnb flop
aand   [dup ddn] reset resetgate
aone   one highlevel
azero  zero lowlevel
aout   [dup dupb ddn ddnb] [up upb dn dnb] toAnalog
bnarrow narrow vss v = v(vdd)
.model toDigital adc_bridge(in_low = 0.35 in_high = 0.35 rise_delay = 1p fall_delay = 1p)
.model toAnalog  dac_bridge(out_low = 0 out_high = 0.7 t_rise = 20p t_fall = 20p)
.model flop      d_dff(clk_delay = 10p set_delay = 10p reset_delay = 10p rise_delay = 10p fall_delay = 10p)
.model resetgate d_and(rise_delay = 50p fall_delay = 10p)
.model highlevel d_pullup
.model lowlevel  d_pulldown
.ends kitspan_pfd

* ---------------------------------------------------------------------------
* start-up: open while hold is low
* ---------------------------------------------------------------------------
.subckt kitspan_startup hold vctrl vdd vss
.ends kitspan_startup
