kitspan_d2s development testbench
* ----------------------------------------------------------------------------
* d2s.sp    duty cycle, toggling, power and input capacitance
* ----------------------------------------------------------------------------

.param vdd=0.7 cap_scale=1 wire_scale=1
.temp 25
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include /work/main/design/kitspan_d2s.sp
.options method=trap

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Ring outputs swing from vdd down to vlow with edges of a quarter period,
* through 2 kOhm, about the output impedance of a ring stage.

.param freq=4g  vlow=0.35  rsource=2k
.param period={1/freq}  edge={period/4}

Vvdd  vdd   0  {vdd}
Vbuf  vddb  0  {vdd}
Vinp  sp    0  PULSE({vlow} {vdd} 0 {edge} {edge} {period/2-edge} {period})
Vinn  sn    0  PULSE({vdd} {vlow} 0 {edge} {edge} {period/2-edge} {period})
Rinp  sp    inp  {rsource}
Rinn  sn    inn  {rsource}

Xd2s  inp inn out vddb 0 kitspan_d2s

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------

.param cload=20f
Cout  out   0  {cload*cap_scale}

.control
set num_threads=1
let half = 0.5*@vbuf[dc]

* ----------------------------------------------------------------------------
* Duty, toggling and power
* ----------------------------------------------------------------------------
* One case per column: frequency, low level of the input swing and load.
* Each runs 26 cycles and measures the 16 after the eighth. Duty is the mean
* high time over the mean period. A correct output has the input period and
* reaches both rails.

compose freqs values 1.5e9 2.5e9 3.25e9 4e9 4.4e9 7e9  2.5e9 4e9  2.5e9 4e9  4e9
compose lows  values 0.35  0.35  0.35   0.35 0.35  0.35 0.29  0.29 0.43  0.43 0.35
compose loads values 20f   20f   20f    20f  20f   20f  20f   20f  20f   20f  1f

let case = 0
while case < length(freqs)
  let fnow = const.freqs[const.case]
  let lnow = const.lows[const.case]
  let cnow = const.loads[const.case]
  alterparam freq  = $&fnow
  alterparam vlow  = $&lnow
  alterparam cload = $&cnow
  reset
  let tper  = 1/const.freqs[const.case]
  let tstop = 26*tper
  let tmeas = 8*tper
  let tinc  = tper/400
  tran $&tinc $&tstop
  meas tran tr1  when v(out)=half rise=1  td=$&tmeas
  meas tran tr17 when v(out)=half rise=17 td=$&tmeas
  meas tran vmax max v(out) from=$&tmeas
  meas tran vmin min v(out) from=$&tmeas
  meas tran ibuf avg i(vbuf) from=$&tr1 to=$&tr17
  set k = 1
  let hightime = 0
  repeat 16
    meas tran trk when v(out)=half rise=$k td=$&tmeas
    meas tran tfk when v(out)=half fall=1 from=$&trk
    let hightime = hightime + tfk - trk
    let knext = $k + 1
    set k = "$&knext"
  end
  let freq_ghz  = const.freqs[const.case]/1e9
  let vlow      = const.lows[const.case]
  let cload_ff  = const.loads[const.case]*1e15
  let period_ps = (tr17 - tr1)/16*1e12
  let duty_pct  = hightime/(tr17 - tr1)*100
  let power_uw  = -ibuf*@vbuf[dc]*1e6
  let swing_pct = (vmax - vmin)/@vbuf[dc]*100
  echo "RESULT duty"
  print freq_ghz vlow cload_ff period_ps duty_pct power_uw swing_pct
  let const.case = const.case + 1
end

* ----------------------------------------------------------------------------
* Input capacitance
* ----------------------------------------------------------------------------
* Charge drawn through the source resistor over one rising half cycle of
* inp at 4 GHz, divided by the swing.

alterparam freq  = 4g
alterparam vlow  = 0.35
alterparam cload = 20f
reset
tran 0.5p 5n
let vdrop = v(sp) - v(inp)
meas tran qrise integ vdrop from=4.0n to=4.125n
let cin_ff = qrise/2k/(@vbuf[dc] - 0.35)*1e15
echo "RESULT input"
print cin_ff
.endc
.end
