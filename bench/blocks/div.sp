kitspan_div bench: count, top frequency, delay and power, run from the project root after make hand
* ----------------------------------------------------------------------------
* div.sp    divider count, frequency sweep, delay and power
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Corner
* ----------------------------------------------------------------------------

.include ../../build/hand/header.spice
.include ../../build/hand/cells.spice


* Trap is damped a little (xmu 0.3): with plain trap the ff corner stalls on
* the clk node a few periods in, with a time step too small. A run that still
* stalls is repeated at a 2 ps step.
.options method=trap xmu=0.3

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

.param fclk=4e9 ratio=16 edge={min(22p, 0.25/fclk)}
.param bit0={ratio-2*floor(ratio/2)}
.param bit1={floor(ratio/2)-2*floor(ratio/4)}
.param bit2={floor(ratio/4)-2*floor(ratio/8)}
.param bit3={floor(ratio/8)-2*floor(ratio/16)}
.param bit4={floor(ratio/16)-2*floor(ratio/32)}

Vdiv    vdd_div 0 {vdd}
Vdrive  vdd_drv 0 {vdd}

* clock through a 3-fin inverter, as from the d2s buffer
Vclock  clk_src 0 pulse({vdd} 0 0 {edge} {edge} {0.5/fclk-edge} {1/fclk})
Nckp    clk clk_src vdd_drv vdd_drv pmos_rvt l=20n nfin=3
Nckn    clk clk_src 0       0       nmos_rvt l=20n nfin=3

* ratio bits through logic-sized inverters
Vbit0   bit0_src 0 {vdd*(1-bit0)}
Vbit1   bit1_src 0 {vdd*(1-bit1)}
Vbit2   bit2_src 0 {vdd*(1-bit2)}
Vbit3   bit3_src 0 {vdd*(1-bit3)}
Vbit4   bit4_src 0 {vdd*(1-bit4)}
Nb0p    ratio0 bit0_src vdd_drv vdd_drv pmos_rvt l=20n nfin=1
Nb0n    ratio0 bit0_src 0       0       nmos_rvt l=20n nfin=1
Nb1p    ratio1 bit1_src vdd_drv vdd_drv pmos_rvt l=20n nfin=1
Nb1n    ratio1 bit1_src 0       0       nmos_rvt l=20n nfin=1
Nb2p    ratio2 bit2_src vdd_drv vdd_drv pmos_rvt l=20n nfin=1
Nb2n    ratio2 bit2_src 0       0       nmos_rvt l=20n nfin=1
Nb3p    ratio3 bit3_src vdd_drv vdd_drv pmos_rvt l=20n nfin=1
Nb3n    ratio3 bit3_src 0       0       nmos_rvt l=20n nfin=1
Nb4p    ratio4 bit4_src vdd_drv vdd_drv pmos_rvt l=20n nfin=1
Nb4n    ratio4 bit4_src 0       0       nmos_rvt l=20n nfin=1

* wire of the d2s output net
Cwire   clk 0 {0.15f*wire_scale*cap_scale}

Xdiv    clk ratio0 ratio1 ratio2 ratio3 ratio4 fb vdd_div 0 kitspan_div

* fb drives the detector as in the analog top. Its ref input is held low
* through the kit inverter, because no reference runs at the divided
* frequency here, so dn stays set after the first fb edge. The detector has
* its own supply and its outputs are unloaded.
Vdet    vdd_det 0 {vdd}
Vrefs   refs 0 {vdd}
Xrefin  0 vdd_det refs refin INVx2_ASAP7_75t_R
Xpfd    refin fb up upb dn dnb narrow vdd_det 0 kitspan_pfd

* ----------------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------------

* Every run starts from all nodes at 0 V (uic). The first two output periods
* are skipped, then four fb edges must be exactly N clk cycles apart. The time
* step is held to 5 ps at most, because longer steps stall at the first clock
* edge.

.control
set num_threads=1
save v(clk) v(fb) v(vdd_div) i(vdiv) i(vdrive)

* loop state lives in the const plot, so every later plot can read it
setplot const
let fv     = 1e9
let fpass  = 0
let step   = 1.2
let phase  = 0
let anybad = 0

* phase 0 is 1.0 GHz (N = 11 and 16), 4.0 and 4.4 GHz (every N), phase 1 a
* coarse upward sweep in steps of 20%, phase 2 a fine sweep in steps of 4%
* above the last coarse pass, both at 30 steps a cycle
while phase < 3
  setplot const
  let anybad = 0
  set nlist = ( 10 11 12 13 14 15 16 )
  if fv < 2e9
    set nlist = ( 11 16 )
  end
  foreach n $nlist
    setplot const
    let nv = $n
    alterparam fclk = $&fv
    alterparam ratio = $&nv
    reset
    let tclk  = 1/fv
    let tskip = 2*nv*tclk
    let tstop = tskip + 4.2*nv*tclk
    let tmax  = tclk/50
    if phase > 0
      let tmax = tclk/30
    end
    if tmax > 5e-12
      let tmax = 5e-12
    end
    tran $&tmax $&tstop uic

    * a run that stalls is repeated once at a 2 ps step
    let tend = time[length(time)-1]
    if tend < 0.999*tstop
      echo "stall f $&fv N $&nv at $&tend, repeated at 2 ps"
      tran 2e-12 $&tstop uic
    end

    * four fb edges after the skip, N clk cycles apart
    let vh = mean(v(vdd_div))/2
    let bad = 0
    let cycles = vector(3)
    let tprev = 0
    let k = 1
    while k <= 4
      let te = -1
      meas tran te when v(fb)=$&vh rise=$&k td=$&tskip
      if te < 0
        let bad = 1
      end
      if k > 1
        let cycles[k-2] = (te - tprev)/tclk
        if abs(cycles[k-2] - nv) > 0.25
          let bad = 1
        end
      end
      let tprev = te
      let k = k + 1
    end

    * clk to fb delay, fb width, divider and clock driver power
    let tfrom = te - tclk
    let tc = -1
    meas tran tc when v(clk)=$&vh rise=1 td=$&tfrom
    let delay = te - tc
    let width = -1
    meas tran width trig v(fb) val=$&vh rise=1 td=$&tfrom targ v(fb) val=$&vh fall=1 td=$&tfrom
    let tstart = te - 3*nv*tclk
    meas tran idiv avg i(vdiv) from=$&tstart to=$&te
    meas tran idrive avg i(vdrive) from=$&tstart to=$&te
    let pdiv = -idiv*2*vh
    let pdrive = -idrive*2*vh
    echo "run f $&fv N $&nv bad $&bad cycles $&cycles delay $&delay width $&width pdiv $&pdiv pdrive $&pdrive"

    set badrun = "$&bad"
    destroy all
    setplot const
    let anybad = anybad + $badrun
    if (anybad > 0) & (phase > 0) & (fv > 4.5e9)
      break
    end
  end

  setplot const
  if phase < 0.5
    if fv > 4.3e9
      let phase = 1
      if anybad < 0.5
        let fpass = fv
      end
      let fv = fv*step
    else
      if fv > 2e9
        let fv = 4.4e9
      else
        let fv = 4e9
      end
    end
  else
    if anybad < 0.5
      let fpass = fv
      let fv = fv*step
    else
      if (phase > 1.5) | (fpass < 1)
        let phase = 3
      else
        let phase = 2
        let step = 1.04
        let fv = fpass*step
      end
    end
  end
end
echo "fmax_ghz $&fpass"
.endc

.end
