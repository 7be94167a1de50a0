kitspan_startup development testbench, run from the project root after make hand
* ----------------------------------------------------------------------------
* startup.sp    settling of vctrl under hold, and leakage without it
* ----------------------------------------------------------------------------

.include ../../build/hand/header.spice
.include ../../build/hand/cells.spice
.options method=trap

* ----------------------------------------------------------------------------
* Stimulus and load
* ----------------------------------------------------------------------------
* hold comes from logic through a kit INVx2. C1 is at its largest, and vstart
* is where vctrl begins.

.param vstart=0  tedge=30p
.param c1={47.9p*cap_scale}

Vvdd   vdd    0  {vdd}
Vpull  vddp   0  {vdd}
Vholds holds  0  PULSE({vdd} 0 1n {tedge} {tedge} 1u 2u)
Xhold  0 vdd holds hold INVx2_ASAP7_75t_R

Xpull  hold vctrl vddp 0 kitspan_startup
C1     vctrl  0  {c1}

.ic v(vctrl)={vstart}

* A second instance has hold low and vctrl forced to vforce.
.param vforce=0.35
Vleak  vddl   0  {vdd}
Vidle  idles  0  {vdd}
Xidle  0 vdd idles idle INVx2_ASAP7_75t_R
Xleak  idle vforced vddl 0 kitspan_startup
Vforce vforced 0 {vforce}

.control
set num_threads=1
let half = 0.5*@vpull[dc]

* ----------------------------------------------------------------------------
* Settling from either rail
* ----------------------------------------------------------------------------
* hold rises at 1 ns, so the 64 reference cycles end at 257 ns. The settling
* time is the last entry into vdd/2 +/- 2 mV, from the rise of hold.

foreach start 0 vdd
  if $start eq vdd
    alterparam vstart = $&@vpull[dc]
  else
    alterparam vstart = 0
  end
  reset
  tran 100p 300n uic
  let error_mv = (v(vctrl) - half)*1000
  meas tran vinit    find v(vctrl) at=0.5n
  meas tran end_mv   find error_mv at=257n
  meas tran hold_ua  avg i(vpull) from=260n to=300n
  let band = 0.002
  let outside = abs(v(vctrl) - half) gt band
  meas tran tlast    when outside=0.5 fall=last
  let settle_ns = (tlast - 1n)*1e9
  let ihold_ua = -hold_ua*1e6
  echo "RESULT settle start=$start"
  print vinit end_mv settle_ns ihold_ua
end

* ----------------------------------------------------------------------------
* Leakage with hold low
* ----------------------------------------------------------------------------
* Positive leakage charges vctrl. The supply current of the idle block is
* read at the same time.

alterparam vstart = 0
foreach v 0.2 0.35 0.5
  alterparam vforce = $v
  reset
  op
  let leak_na   = i(vforce)*1e9
  let supply_na = -i(vleak)*1e9
  echo "RESULT leakage vctrl=$v"
  print leak_na supply_na
end
.endc
.end
