kitspan_pfd development testbench, run from the project root after make hand
* ----------------------------------------------------------------------------
* pfd.sp    PFD pulses, reset, window and narrow flag
* ----------------------------------------------------------------------------

.include ../../build/hand/header.spice
.include ../../build/hand/cells.spice
.options method=trap

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Both inputs are driven through a kit INVx2, so the source edges are
* inverted and the phase error is read at the PFD pins. fbcount limits the
* number of fb edges (0 runs forever).

.param tref=4n  tedge=30p  tstart=2n
.param phase=0  slip=0  fbcount=0
.param vbp_held=0.35

Vvdd  vdd   0  {vdd}
Vpfd  vddp  0  {vdd}
Vrefs refs  0  PULSE({vdd} 0 {tstart} {tedge} {tedge} {tref/2-tedge} {tref})
Vfbs  fbs   0  PULSE({vdd} 0 {tstart+phase} {tedge} {tedge} {tref*(1+slip)/2-tedge} {tref*(1+slip)} {fbcount})
Xref  0 vdd refs ref  INVx2_ASAP7_75t_R
Xfb   0 vdd fbs  fb   INVx2_ASAP7_75t_R

Xpfd  ref fb up upb dn dnb narrow vddp 0 kitspan_pfd

* Every run starts with the PFD idle and narrow high, so the first edge of
* either input opens a pulse. The reset loop has no unique operating point,
* so its nodes are held for the operating point, which also settles the
* pumps and the bias generator before the first edge.
.ic v(xpfd.upbint)={vdd} v(xpfd.dnbint)={vdd} v(xpfd.narrowb)=0

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* up, upb, dn and dnb drive the switch gates and complement loads of both
* pumps, as in the analog top. The pumps are enabled in the top band, vctrl
* sits at vdd/2 on a source, and vbp is held where the bias generator puts
* it at that vctrl. The pumps and bias have their own supply, so the power
* below is the PFD's, with the charging of the switch gates. narrow drives
* one logic input.

Vpump vdd_pump 0  {vdd}
Vctl  vctrl    0  {vdd/2}
Vvbp  vbpheld  0  {vbp_held}
Xbias vctrl vbn vbp vdd_pump 0 kitspan_bias
Xpump up upb dn dnb vdd_pump vdd_pump vdd_pump vdd_pump vbn vctrl vbpheld vdd_pump 0 kitspan_pump

Cnar  narrow 0  {0.5f*cap_scale}

.control
set num_threads=1
let half = 0.5*@vpfd[dc]
let period = 4n

* vbp held at the bias generator's own level
op
let vbp_op = v(vbp)
alterparam vbp_held = $&vbp_op
echo "RESULT vbp"
print vbp_op

* A run that stops early (a step at a source breakpoint of the idle PFD
* fails to converge for a few phase values) is repeated with a finer step.

* ----------------------------------------------------------------------------
* Late, locked and early
* ----------------------------------------------------------------------------
* The third comparison is measured. The reset pulse is the overlap of up and
* dn at zero phase error, and the peaks show whether each pulse reaches the
* rail. Power is averaged over the cycle around the fourth
* comparison.

foreach ph 100p 0 -100p
  alterparam phase = $ph
  reset
  tran 1p 18.3n
  if time[length(time)-1] < 18.3n - 1p
    tran 0.7p 18.3n
  end
  meas tran tref  when v(ref)=half  rise=3 td=1n
  meas tran tfb   when v(fb)=half   rise=3 td=1n
  let tlo = tref - 1n
  meas tran upr   when v(up)=half   rise=1 from=$&tlo
  meas tran upf   when v(up)=half   fall=1 from=$&tlo
  meas tran dnr   when v(dn)=half   rise=1 from=$&tlo
  meas tran dnf   when v(dn)=half   fall=1 from=$&tlo
  meas tran upbf  when v(upb)=half  fall=1 from=$&tlo
  meas tran upbr  when v(upb)=half  rise=1 from=$&tlo
  meas tran dnbf  when v(dnb)=half  fall=1 from=$&tlo
  meas tran dnbr  when v(dnb)=half  rise=1 from=$&tlo
  let tend = tref + period - 50p
  meas tran nar   find v(narrow) at=$&tend
  let thi = tref + 1n
  meas tran upmax  max v(up)  from=$&tlo to=$&thi
  meas tran dnmax  max v(dn)  from=$&tlo to=$&thi
  meas tran upbmin min v(upb) from=$&tlo to=$&thi
  meas tran dnbmin min v(dnb) from=$&tlo to=$&thi
  let tp1 = tref + period - 1n
  let tp2 = tp1 + period
  meas tran ivdd  avg i(vpfd) from=$&tp1 to=$&tp2
  let error_ps   = (tfb - tref)*1e12
  let up_ps      = (upf - upr)*1e12
  let dn_ps      = (dnf - dnr)*1e12
  let overlap_ps = (((upf lt dnf) ? upf : dnf) - ((upr gt dnr) ? upr : dnr))*1e12
  let power_uw   = -ivdd*@vpfd[dc]*1e6
  let skew_up_ps = ((upbf - upr) + (upbr - upf))*0.5e12
  let skew_dn_ps = ((dnbf - dnr) + (dnbr - dnf))*0.5e12
  echo "RESULT steady phase=$ph"
  print error_ps up_ps dn_ps overlap_ps nar power_uw skew_up_ps skew_dn_ps
  print upmax dnmax upbmin dnbmin
end

* ----------------------------------------------------------------------------
* Beyond the window
* ----------------------------------------------------------------------------
* narrow starts high. Its fall is timed from the first edge of the first
* pulse, and it is read again just before the fourth ref edge.

foreach ph 1n -1n
  alterparam phase = $ph
  reset
  tran 1p 18.3n
  if time[length(time)-1] < 18.3n - 1p
    tran 0.7p 18.3n
  end
  meas tran tref1 when v(ref)=half  rise=1 td=1n
  meas tran tfb1  when v(fb)=half   rise=1 td=1n
  meas tran tref  when v(ref)=half  rise=3 td=1n
  meas tran tfb   when v(fb)=half   rise=3 td=1n
  meas tran nfall when v(narrow)=half fall=1 td=1n
  let tend = tref + period - 50p
  meas tran nar   find v(narrow) at=$&tend
  let tfirst = (tref1 lt tfb1) ? tref1 : tfb1
  let error_ps = (tfb - tref)*1e12
  let narrow_fall_ps = (nfall - tfirst)*1e12
  echo "RESULT wide phase=$ph"
  print error_ps nar narrow_fall_ps
end

* ----------------------------------------------------------------------------
* fb absent
* ----------------------------------------------------------------------------
* Three fb edges in lock, then none. narrow must fall in the fourth cycle
* and stay low to the end.

alterparam phase = 0
alterparam fbcount = 3
reset
tran 1p 40.3n
if time[length(time)-1] < 40.3n - 1p
  tran 0.7p 40.3n
end
meas tran tref4   when v(ref)=half rise=4 td=1n
let tlock = tref4 - 50p
let tafter = tref4 + period
meas tran narlock find v(narrow) at=$&tlock
meas tran nfall   when v(narrow)=half fall=1 td=1n
meas tran narmax  max v(narrow) from=$&tafter to=40n
let narrow_fall_ps = (nfall - tref4)*1e12
echo "RESULT absent"
print narlock narrow_fall_ps narmax
alterparam fbcount = 0

* ----------------------------------------------------------------------------
* Transfer
* ----------------------------------------------------------------------------
* Net pulse width is the area of up less the area of dn over the third
* comparison, divided by vdd.

foreach ph -200p -150p -100p -60p -40p -20p -10p -5p -2p 0 2p 5p 10p 20p 40p 60p 100p 150p 200p
  alterparam phase = $ph
  reset
  tran 1p 14.3n
  if time[length(time)-1] < 14.3n - 1p
    tran 0.7p 14.3n
  end
  meas tran tref  when v(ref)=half  rise=3 td=1n
  meas tran tfb   when v(fb)=half   rise=3 td=1n
  let tlo = tref - 1n
  let thi = tref + 1n
  meas tran upon  integ v(up) from=$&tlo to=$&thi
  meas tran dnon  integ v(dn) from=$&tlo to=$&thi
  let error_ps = (tfb - tref)*1e12
  let net_ps   = (upon - dnon)/@vpfd[dc]*1e12
  echo "RESULT transfer phase=$ph"
  print error_ps net_ps
end

* ----------------------------------------------------------------------------
* Window threshold
* ----------------------------------------------------------------------------
* Bisection on fb lateness for the widest pulse that still leaves narrow
* high. The window is that pulse, first up edge to reset.

set wlo = 0
set whi = 800p
repeat 9
  let mid = ($wlo + $whi)/2
  set wmid = "$&mid"
  alterparam phase = $wmid
  reset
  tran 1p 10.3n
  if time[length(time)-1] < 10.3n - 1p
    tran 0.7p 10.3n
  end
  meas tran tref  when v(ref)=half  rise=2 td=1n
  let tend = tref + period - 50p
  meas tran nar   find v(narrow) at=$&tend
  if nar > half
    set wlo = $wmid
  else
    set whi = $wmid
  end
end
alterparam phase = $wlo
reset
tran 1p 10.3n
if time[length(time)-1] < 10.3n - 1p
  tran 0.7p 10.3n
end
meas tran tref  when v(ref)=half  rise=2 td=1n
let tlo = tref - 100p
meas tran upr   when v(up)=half   rise=1 from=$&tlo
meas tran upf   when v(up)=half   fall=1 from=$&tlo
let window_ps  = (upf - upr)*1e12
let resolution_ps = ($whi - $wlo)*1e12
echo "RESULT window"
print window_ps resolution_ps

* ----------------------------------------------------------------------------
* fb slipping
* ----------------------------------------------------------------------------
* fb runs 1% slow from lock. At every ref rising edge narrow is sampled and
* printed with the phase error of the comparison that has just ended.

alterparam phase = 0
alterparam slip = 0.01
reset
tran 5p 610n
if time[length(time)-1] < 610n - 1p
  tran 0.7p 610n
end
let tlast = time[length(time)-1]
echo "RESULT slip"
print tlast
let cycle = 2
while cycle < 151
  let previous = cycle - 1
  meas tran tr when v(ref)=half rise=$&previous td=1n
  meas tran tf when v(fb)=half rise=$&previous td=1n
  meas tran tn when v(ref)=half rise=$&cycle td=1n
  let tsample = tn - 2p
  meas tran ns find v(narrow) at=$&tsample
  let error_ps = (tf - tr)*1e12
  echo "SLIP $&cycle $&error_ps $&ns"
  let cycle = cycle + 1
end
.endc
.end
