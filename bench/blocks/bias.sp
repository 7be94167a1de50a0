* kitspan bias generator, replica accuracy, vbp pole and replica loop, run from the project root after make hand
* ----------------------------------------------------------------------------
* bias.sp    bias generator bench with the ring as its load
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Corner
* ----------------------------------------------------------------------------
.include ../../build/hand/header.spice
.include ../../build/hand/cells.spice

.param offset=0 vc={vdd/2+offset}
.param startup=0
.param supply_start={startup ? 0 : vdd}
.param ctrl_start={startup ? 0 : vc} ctrl_end={startup ? vc : vc+0.005}
.param ctrl_delay={startup ? 0 : 2n} ctrl_rise={startup ? 1n : 1p}

* The decoder's stacked inner nodes have no gmin in the compiled models, so the
* operating point fails at -20 C without a shunt on every node.
.options method=trap rshunt=1e10

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
* Separate supplies so that the bias current is read on its own
Vdd          vdd         0           dc {vdd} pwl(0 {supply_start} 1n {vdd})
Vdd_bias     vdd_bias    vdd         0
Vctrl        vctrl       0           dc {vc} ac 0 pulse({ctrl_start} {ctrl_end} {ctrl_delay} {ctrl_rise} 1p 1 2)

* Small-signal injection where pump 2 drives vbp
Iinject      0           vbp         dc 0 ac 0

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xbias        vctrl vbn vbp vdd_bias 0 kitspan_bias
Xring        vbn vbp 0 0 0 outp outn tapp tapn vdd 0 kitspan_ring

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1
shell mkdir -p build/blocks
set noaskquit

set offsets = ( -0.08 -0.04 0 0.04 0.08 )
echo "vctrl rep_minus_vctrl_mv vbn vbp tail_ua ua_per_fin r_vbp_ohm gm_inverse_ohm vbp_pole_mhz loop_3db_mhz loop_peak_db step_10_90_ps step_bw_mhz step_over_pct bias_uw" > build/blocks/bias.txt

foreach offset $offsets
  alterparam offset = $offset
  reset

  * operating point
  op
  let vc = v(vctrl)
  let accuracy = (v(xbias.rep) - v(vctrl)) * 1000
  let vbnop = v(vbn)
  let vbpop = v(vbp)
  let tail = @n.xring.ntail1[ids] * 1e6
  let perfin = tail / 20
  let gminv = 1 / @n.xbias.nbuf_load[gm]
  let power = -i(vdd_bias) * v(vdd) * 1e6
  set line = "$&vc $&accuracy $&vbnop $&vbpop $&tail $&perfin"
  set gminv = "$&gminv"
  set power = "$&power"

  * vbp impedance with pump 2's injection
  alter Iinject ac = 1
  alter Vctrl ac = 0
  ac dec 40 1meg 100g
  let z = abs(v(vbp))
  let zdc = z[0]
  let zpole = zdc / sqrt(2)
  meas ac vbp_pole when z=zpole fall=1
  let pole_mhz = vbp_pole / 1e6
  set line = "$line $&zdc $gminv $&pole_mhz"

  * replica loop, vctrl to vbn
  alter Iinject ac = 0
  alter Vctrl ac = 1
  ac dec 40 1meg 100g
  let h = abs(v(vbn))
  let hdc = h[0]
  let hcut = hdc / sqrt(2)
  meas ac loop_3db when h=hcut fall=1
  let loop_mhz = loop_3db / 1e6
  let peak_db = 20 * log10(vecmax(h) / hdc)
  set line = "$line $&loop_mhz $&peak_db"

  * replica loop, 5 mV step of vctrl
  alter Vctrl ac = 0
  tran 0.2p 8n 0
  meas tran vbn0 avg v(vbn) from=1.5n to=2n
  meas tran vbn1 avg v(vbn) from=7n to=8n
  meas tran vbnpeak max v(vbn) from=2n to=8n
  meas tran vbnvalley min v(vbn) from=2n to=8n
  let rising = vbn1 gt vbn0
  let lo = vbn0 + 0.1 * (vbn1 - vbn0)
  let hi = vbn0 + 0.9 * (vbn1 - vbn0)
  if rising
    meas tran t10 when v(vbn)=lo rise=1
    meas tran t90 when v(vbn)=hi rise=1
    let over = (vbnpeak - vbn1) / (vbn1 - vbn0) * 100
  else
    meas tran t10 when v(vbn)=lo fall=1
    meas tran t90 when v(vbn)=hi fall=1
    let over = (vbnvalley - vbn1) / (vbn1 - vbn0) * 100
  end
  let rise_ps = (t90 - t10) * 1e12
  let step_mhz = 0.35 / (t90 - t10) / 1e6
  let tend = time[length(time) - 1]
  if tend < 8n * 0.999
    echo "step run stopped short at $&tend"
  end
  echo "$line $&rise_ps $&step_mhz $&over $power" >> build/blocks/bias.txt
end

* start-up from a dead supply with vctrl at vdd/2
alterparam offset = 0
alterparam startup = 1
reset
tran 5p 20n 0 uic
meas tran vbn_up when v(vbn)=0.2 rise=1
meas tran vbn_end find v(vbn) at=20n
let vbn_up_ns = vbn_up * 1e9
echo "start-up: vbn crosses 0.2 V at $&vbn_up_ns ns, vbn at 20 ns $&vbn_end" >> build/blocks/bias.txt
quit
.endc

.end
