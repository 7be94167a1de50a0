kitspan_pump development bench, run from the project root after make hand
* ----------------------------------------------------------------------------
* pump.sp    pump currents, pulse charge, leakage, power and C1
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Corner
* ----------------------------------------------------------------------------
.include ../../build/hand/header.spice
.include ../../build/hand/cells.spice
.options method=trap

* pulse, leakage and C1 runs are made with vctrl at vlevel
.param vlevel={vdd/2}
.csparam supply={vdd}
.csparam level={vlevel}

* ----------------------------------------------------------------------------
* Supplies and stand-in bias
* ----------------------------------------------------------------------------
* The diode copies the ring tail (nmos_rvt, l = 40n, 8 fins). It needs
* 0.67 V at 200 uA at tt and at 150 uA at ss, so the sweep stops at 200 uA.
vdd       vdd      0        {vdd}
ibias     0        vbn      150u
Nstandin  vbn      vbn      0        0     nmos_rvt   l=40n  nfin=8

* The ideal current source can throw vbn far out in the first Newton steps,
* and the operating point then failed at ss and -20 C. The nodeset gives it a
* start near the answer.
.nodeset v(vbn)=0.6

* vctrl is held by a source, and vbp copies it through a current meter.
vctrl     vctrl    0        dc {vlevel} ac 1
+         pwl(0 {vlevel} 10n {vlevel} 10.02n {vlevel+0.02} 13n {vlevel+0.02} 13.02n {vlevel})
ebp       vbp_copy 0        vctrl    0     1
vbpmeter  vbp_copy vbp      0

* ----------------------------------------------------------------------------
* PFD drive
* ----------------------------------------------------------------------------
* Each pin is driven with 30 ps edges through 500 Ohm, which stands in for a
* gate output and keeps the 50% widths of up and dnb equal. The hold sources
* in series set the levels for the dc runs.
.param tr=30p wup=50p wdn=50p wboth=60p rdrive=500
.param t1=1n t2=3n t3=5n
vupw      upw      0        pwl(0 0 {t1-tr/2} 0 {t1+tr/2} {vdd} {t1+wup-tr/2} {vdd} {t1+wup+tr/2} 0
+                               {t3-tr/2} 0 {t3+tr/2} {vdd} {t3+wboth-tr/2} {vdd} {t3+wboth+tr/2} 0)
vupbw     upbw     0        pwl(0 {vdd} {t1-tr/2} {vdd} {t1+tr/2} 0 {t1+wup-tr/2} 0 {t1+wup+tr/2} {vdd}
+                               {t3-tr/2} {vdd} {t3+tr/2} 0 {t3+wboth-tr/2} 0 {t3+wboth+tr/2} {vdd})
vdnw      dnw      0        pwl(0 0 {t2-tr/2} 0 {t2+tr/2} {vdd} {t2+wdn-tr/2} {vdd} {t2+wdn+tr/2} 0
+                               {t3-tr/2} 0 {t3+tr/2} {vdd} {t3+wboth-tr/2} {vdd} {t3+wboth+tr/2} 0)
vdnbw     dnbw     0        pwl(0 {vdd} {t2-tr/2} {vdd} {t2+tr/2} 0 {t2+wdn-tr/2} 0 {t2+wdn+tr/2} {vdd}
+                               {t3-tr/2} {vdd} {t3+tr/2} 0 {t3+wboth-tr/2} 0 {t3+wboth+tr/2} {vdd})
venw      enw      0        pwl(0 {vdd} 16n {vdd} {16n+tr} 0 18n 0 {18n+tr} {vdd})

vuphold   upd      upw      0
vupbhold  upbd     upbw     0
vdnhold   dnd      dnw      0
vdnbhold  dnbd     dnbw     0
venhold   en       enw      0

rup       upd      up       {rdrive}
rupb      upbd     upb      {rdrive}
rdn       dnd      dn       {rdrive}
rdnb      dnbd     dnb      {rdrive}

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
vband0    band0    0        0
vband1    band1    0        0
vband2    band2    0        0
Xpump     up upb dn dnb en band0 band1 band2 vbn vctrl vbp vdd 0 kitspan_pump

.control
set num_threads=1
shell mkdir -p build/blocks
set width=200
let half = supply / 2
let high = supply
let minus = -supply
let center = floor((level - 0.15) / 0.005 + 0.5)

* ----------------------------------------------------------------------------
* Held switches against vctrl
* ----------------------------------------------------------------------------
* Currents are in uA and mismatch is (dn - up) / up in percent. The window
* is the range around vlevel where both pumps match within 10%. Its edges
* stop at the sweep limits of 0.15 and 0.60 V.
foreach ib 100u 150u 200u
  alter ibias dc = $ib
  alter vuphold  dc = $&high
  alter vupbhold dc = $&minus
  alter vdnhold  dc = 0
  alter vdnbhold dc = 0
  dc vctrl 0.15 0.60 0.005
  let iup1 = -i(vctrl) * 1e6
  let iup2 = i(vbpmeter) * 1e6
  set upplot = $curplot

  alter vuphold  dc = 0
  alter vupbhold dc = 0
  alter vdnhold  dc = $&high
  alter vdnbhold dc = $&minus
  dc vctrl 0.15 0.60 0.005
  let idn1 = i(vctrl) * 1e6
  let idn2 = -i(vbpmeter) * 1e6
  let iup1 = {$upplot}.iup1
  let iup2 = {$upplot}.iup2
  let mis1 = 100 * (idn1 - iup1) / iup1
  let mis2 = 100 * (idn2 - iup2) / iup2
  print v(vctrl) iup1 idn1 mis1 iup2 idn2 mis2 > build/blocks/pump_dc_{$ib}.txt

  let ok = (abs(mis1) le 10) * (abs(mis2) le 10)
  let lo = center
  while lo > 0
    let step = lo - 1
    if ok[step] = 0
      break
    end
    let lo = lo - 1
  end
  let hi = center
  let top = length(ok) - 1
  while hi < top
    let step = hi + 1
    if ok[step] = 0
      break
    end
    let hi = hi + 1
  end
  let vbn_v      = v(vbn)[0]
  let i1up_ua    = iup1[center]
  let i1dn_ua    = idn1[center]
  let i2up_ua    = iup2[center]
  let i2dn_ua    = idn2[center]
  let mis1_pct   = mis1[center]
  let mis2_pct   = mis2[center]
  let window_lo  = v(vctrl)[lo]
  let window_hi  = v(vctrl)[hi]
  echo "held switches, ibias = $ib"
  print vbn_v i1up_ua i1dn_ua mis1_pct i2up_ua i2dn_ua mis2_pct window_lo window_hi
end
alter ibias dc = 150u

* ----------------------------------------------------------------------------
* Currents at vlevel for the pulse runs
* ----------------------------------------------------------------------------
op
set dnplot = $curplot
alter vuphold  dc = $&high
alter vupbhold dc = $&minus
alter vdnhold  dc = 0
alter vdnbhold dc = 0
op
set upplot = $curplot
setplot const
let i1dn = {$dnplot}.vctrl#branch
let i2dn = -{$dnplot}.vbpmeter#branch
let i1up = -{$upplot}.vctrl#branch
let i2up = {$upplot}.vbpmeter#branch
let i1 = (i1up + i1dn) / 2
let i2 = (i2up + i2dn) / 2
alter vuphold  dc = 0
alter vupbhold dc = 0
alter venhold  dc = 0

* ----------------------------------------------------------------------------
* Pulses, replica step and enable
* ----------------------------------------------------------------------------
* Charge is in fC and positive in the direction of the pulse, and for the
* simultaneous pair positive means net dn. Excess is the charge beyond the
* held current times the width at the pins, and its equivalent time divides
* it by the held current.
tran 0.5p 22n 0 0.5p
meas tran wup    trig v(up)  val=$&half rise=1 targ v(up)  val=$&half fall=1
meas tran wdn    trig v(dnb) val=$&half fall=1 targ v(dnb) val=$&half rise=1
meas tran wbup   trig v(up)  val=$&half rise=2 targ v(up)  val=$&half fall=2
meas tran wbdn   trig v(dnb) val=$&half fall=2 targ v(dnb) val=$&half rise=2
meas tran qup1   integ i(vctrl)    from=0.8n to=2.8n
meas tran qup2   integ i(vbpmeter) from=0.8n to=2.8n
meas tran qdn1   integ i(vctrl)    from=2.8n to=4.8n
meas tran qdn2   integ i(vbpmeter) from=2.8n to=4.8n
meas tran qnet1  integ i(vctrl)    from=4.8n to=6.8n
meas tran qnet2  integ i(vbpmeter) from=4.8n to=6.8n
meas tran qrest1 integ i(vctrl)    from=6.8n to=8.8n
meas tran qrest2 integ i(vbpmeter) from=6.8n to=8.8n
meas tran rep0   find v(xpump.replica) at=9.9n
meas tran rep1   find v(xpump.replica) at=10.5n
meas tran rep2   find v(xpump.replica) at=11n
meas tran rep3   find v(xpump.replica) at=12.5n
meas tran rep4   find v(xpump.replica) at=18.5n
meas tran rep5   find v(xpump.replica) at=22n
meas tran pbias0 find v(xpump.pbias)   at=15.9n
meas tran pbias1 find v(xpump.pbias)   at=18.5n
meas tran pbias2 find v(xpump.pbias)   at=22n
meas tran ivdd   avg i(vdd) from=0.8n to=8.8n

let fc_up1   = -qup1 * 1e15
let fc_up2   = qup2 * 1e15
let fc_dn1   = qdn1 * 1e15
let fc_dn2   = -qdn2 * 1e15
let fc_net1  = qnet1 * 1e15
let fc_net2  = -qnet2 * 1e15
let fc_rest1 = qrest1 * 1e15
let fc_rest2 = -qrest2 * 1e15
let pw_up    = wup * 1e12
let pw_dn    = wdn * 1e12
let pw_bup   = wbup * 1e12
let pw_bdn   = wbdn * 1e12
let ex_up1   = fc_up1 - i1up * wup * 1e15
let ex_dn1   = fc_dn1 - i1dn * wdn * 1e15
let ex_up2   = fc_up2 - i2up * wup * 1e15
let ex_dn2   = fc_dn2 - i2dn * wdn * 1e15
let ex_net1  = fc_net1 - (i1dn * wbdn - i1up * wbup) * 1e15
let ex_net2  = fc_net2 - (i2dn * wbdn - i2up * wbup) * 1e15
let ps_up1   = ex_up1 / i1 * 1e-3
let ps_dn1   = ex_dn1 / i1 * 1e-3
let ps_net1  = ex_net1 / i1 * 1e-3
let ps_up2   = ex_up2 / i2 * 1e-3
let ps_dn2   = ex_dn2 / i2 * 1e-3
let ps_net2  = ex_net2 / i2 * 1e-3
let p_avg_uw = -ivdd * supply * 1e6

echo "pulse widths at the pins (ps)"
print pw_up pw_dn pw_bup pw_bdn
echo "charge (fC): up, dn, simultaneous, idle"
print fc_up1 fc_dn1 fc_net1 fc_rest1
print fc_up2 fc_dn2 fc_net2 fc_rest2
echo "excess charge (fC) and equivalent time (ps)"
print ex_up1 ex_dn1 ex_net1 ps_up1 ps_dn1 ps_net1
print ex_up2 ex_dn2 ex_net2 ps_up2 ps_dn2 ps_net2
echo "replica node around a 20 mV vctrl step at 10 ns and en low from 16 to 18 ns"
print rep0 rep1 rep2 rep3 rep4 rep5
print pbias0 pbias1 pbias2
echo "average supply power over the pulse runs (uW)"
print p_avg_uw

* ----------------------------------------------------------------------------
* Leakage and power at vlevel
* ----------------------------------------------------------------------------
* Leakage is in nA and positive into the output node.
alter vuphold  dc = 0
alter vupbhold dc = 0
alter vdnhold  dc = 0
alter vdnbhold dc = 0
alter venhold  dc = 0
op
let leak1 = i(vctrl) * 1e9
let leak2 = -i(vbpmeter) * 1e9
let p_idle_uw = -i(vdd) * supply * 1e6
echo "en high, switches off"
print leak1 leak2 p_idle_uw

alter venhold dc = $&minus
op
let leak1 = i(vctrl) * 1e9
let leak2 = -i(vbpmeter) * 1e9
let p_off_uw = -i(vdd) * supply * 1e6
echo "en low, switches off"
print leak1 leak2 p_off_uw

alter vuphold  dc = $&high
alter vupbhold dc = $&minus
alter vdnhold  dc = $&high
alter vdnbhold dc = $&minus
op
let leak1 = i(vctrl) * 1e9
let leak2 = -i(vbpmeter) * 1e9
echo "en low, both switches on"
print leak1 leak2
alter vuphold  dc = 0
alter vupbhold dc = 0
alter vdnhold  dc = 0
alter vdnbhold dc = 0
alter venhold  dc = 0

* ----------------------------------------------------------------------------
* C1 against band code
* ----------------------------------------------------------------------------
* C1 is read at 10 MHz and at 10 kHz, where an off plate that leaks back to
* vdd shows. tau is the loss of the bank at 100 MHz as a time constant.
foreach code 0 1 2 3 4 5 6 7
  let b0 = ($code % 2) * supply
  let b1 = (floor($code / 2) % 2) * supply
  let b2 = floor($code / 4) * supply
  alter vband0 dc = $&b0
  alter vband1 dc = $&b1
  alter vband2 dc = $&b2
  ac dec 1 10k 100Meg
  let yac    = -i(vctrl)
  let c_10m  = imag(yac[3]) / (2 * pi * 1e7) * 1e12
  let c_10k  = imag(yac[0]) / (2 * pi * 1e4) * 1e12
  let tau_ps = real(yac[4]) / imag(yac[4]) / (2 * pi * 1e8) * 1e12
  echo "band code $code: C1 (pF) at 10 MHz and 10 kHz, tau (ps)"
  print c_10m c_10k tau_ps
end
.endc
.end
