kitspan_d2s development testbench, run from the project root after make hand
* ----------------------------------------------------------------------------
* d2s.sp    duty cycle, toggling, power and input capacitance
* ----------------------------------------------------------------------------

.include ../../build/hand/header.spice
.include ../../build/hand/cells.spice
.options method=trap

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Ring outputs swing from vdd down to vlow with edges of a quarter period,
* through 2 kOhm, about the output impedance of a ring stage.

.param freq=4g  vlow=0.35  rsource=2k
.param period={1/freq}  edge={period/4}

Vvdd     vdd     0    {vdd}
Vsup_out vdd_out 0    {vdd}
Vinp     sp      0    PULSE({vlow} {vdd} 0 {edge} {edge} {period/2-edge} {period})
Vinn     sn      0    PULSE({vdd} {vlow} 0 {edge} {edge} {period/2-edge} {period})
Rinp     sp      inp  {rsource}
Rinn     sn      inn  {rsource}
Rtapp    sp      tapp {rsource}
Rtapn    sn      tapn {rsource}

Xd2s     inp   inn   out   vdd_out 0 kitspan_d2s
Xtap     tapp  tapn  tap   vdd_tap 0 kitspan_d2s

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* out is the clock output into its 20 fF load. tap is the second buffer on
* its own pair of ring outputs, driving the divider as in the analog top,
* with the ratio nearest freq over the 250 MHz reference, held within 10 to
* 16. Each buffer has its own supply, and the divider's fb is unloaded.

.param cload=20f
Cout     out     0    {cload*cap_scale}

.param ratio={max(10, min(16, floor(freq/250e6+0.5)))}
Vsup_tap vdd_tap 0    {vdd}
Vdiv     vddd    0    {vdd}
Vr0      ratio0  0    {vdd*(ratio-2*floor(ratio/2))}
Vr1      ratio1  0    {vdd*(floor(ratio/2)-2*floor(ratio/4))}
Vr2      ratio2  0    {vdd*(floor(ratio/4)-2*floor(ratio/8))}
Vr3      ratio3  0    {vdd*(floor(ratio/8)-2*floor(ratio/16))}
Vr4      ratio4  0    {vdd*(floor(ratio/16)-2*floor(ratio/32))}
Xdiv     tap   ratio0 ratio1 ratio2 ratio3 ratio4 fb    vddd  0 kitspan_div

.control
set num_threads=1
let half = 0.5*@vsup_out[dc]

* ----------------------------------------------------------------------------
* Duty, toggling and power
* ----------------------------------------------------------------------------
* One case per column: frequency and low level of the input swing. Each runs
* 26 cycles and measures the 16 after the eighth on both buffers. Duty is the
* mean high time over the mean period. A correct output has the input period
* and reaches both rails.

compose freqs values 1.5e9 2.5e9 3.25e9 4e9 4.4e9 7e9  2.5e9 4e9  2.5e9 4e9
compose lows  values 0.35  0.35  0.35   0.35 0.35  0.35 0.29  0.29 0.43  0.43

let case = 0
while case < length(freqs)
  let fnow = const.freqs[const.case]
  let lnow = const.lows[const.case]
  alterparam freq  = $&fnow
  alterparam vlow  = $&lnow
  reset
  let tper  = 1/const.freqs[const.case]
  let tstop = 26*tper
  let tmeas = 8*tper
  let tinc  = tper/400
  tran $&tinc $&tstop
  let tlast = time[length(time)-1]
  foreach node out tap
    meas tran tr1  when v($node)=half rise=1  td=$&tmeas
    meas tran tr17 when v($node)=half rise=17 td=$&tmeas
    meas tran vmax max v($node) from=$&tmeas
    meas tran vmin min v($node) from=$&tmeas
    meas tran ibuf avg i(vsup_$node) from=$&tr1 to=$&tr17
    set k = 1
    let hightime = 0
    repeat 16
      meas tran trk when v($node)=half rise=$k td=$&tmeas
      meas tran tfk when v($node)=half fall=1 from=$&trk
      let hightime = hightime + tfk - trk
      let knext = $k + 1
      set k = "$&knext"
    end
    let freq_ghz  = const.freqs[const.case]/1e9
    let vlow      = const.lows[const.case]
    let period_ps = (tr17 - tr1)/16*1e12
    let duty_pct  = hightime/(tr17 - tr1)*100
    let power_uw  = -ibuf*@vsup_out[dc]*1e6
    let swing_pct = (vmax - vmin)/@vsup_out[dc]*100
    echo "RESULT duty $node"
    print freq_ghz vlow tlast period_ps duty_pct power_uw swing_pct
  end
  let const.case = const.case + 1
end

* ----------------------------------------------------------------------------
* Input capacitance
* ----------------------------------------------------------------------------
* Charge drawn through the source resistor over one rising half cycle of
* inp at 4 GHz, divided by the swing.

alterparam freq  = 4g
alterparam vlow  = 0.35
reset
tran 0.5p 5n
let vdrop = v(sp) - v(inp)
meas tran qrise integ vdrop from=4.0n to=4.125n
let cin_ff = qrise/2k/(@vsup_out[dc] - 0.35)*1e15
echo "RESULT input"
print cin_ff
.endc
.end
