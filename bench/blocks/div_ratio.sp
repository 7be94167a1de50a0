kitspan_div bench: ratio change mid-run and start-up without reset, run from the project root after make hand
* ----------------------------------------------------------------------------
* div_ratio.sp    divider ratio change and power-up states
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

.param fclk=4e9 edge=22p
.param old=16 new=10 change=10n pattern=0
.param bit_edge=30p

.param old0={old-2*floor(old/2)}
.param old1={floor(old/2)-2*floor(old/4)}
.param old2={floor(old/4)-2*floor(old/8)}
.param old3={floor(old/8)-2*floor(old/16)}
.param old4={floor(old/16)-2*floor(old/32)}
.param new0={new-2*floor(new/2)}
.param new1={floor(new/2)-2*floor(new/4)}
.param new2={floor(new/4)-2*floor(new/8)}
.param new3={floor(new/8)-2*floor(new/16)}
.param new4={floor(new/16)-2*floor(new/32)}

Vdiv    vdd_div 0 {vdd}
Vdrive  vdd_drv 0 {vdd}

* clock through a 3-fin inverter, as from the d2s buffer
Vclock  clk_src 0 pulse({vdd} 0 0 {edge} {edge} {0.5/fclk-edge} {1/fclk})
Nckp    clk clk_src vdd_drv vdd_drv pmos_rvt l=20n nfin=3
Nckn    clk clk_src 0       0       nmos_rvt l=20n nfin=3

* ratio bits switch together at the change time, through logic-sized inverters
Vbit0   bit0_src 0 pwl(0 {vdd*(1-old0)} {change} {vdd*(1-old0)} {change+bit_edge} {vdd*(1-new0)})
Vbit1   bit1_src 0 pwl(0 {vdd*(1-old1)} {change} {vdd*(1-old1)} {change+bit_edge} {vdd*(1-new1)})
Vbit2   bit2_src 0 pwl(0 {vdd*(1-old2)} {change} {vdd*(1-old2)} {change+bit_edge} {vdd*(1-new2)})
Vbit3   bit3_src 0 pwl(0 {vdd*(1-old3)} {change} {vdd*(1-old3)} {change+bit_edge} {vdd*(1-new3)})
Vbit4   bit4_src 0 pwl(0 {vdd*(1-old4)} {change} {vdd*(1-old4)} {change+bit_edge} {vdd*(1-new4)})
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
* Power-up state
* ----------------------------------------------------------------------------

* Each storage node starts at the level of one bit of pattern, so a pattern
* is one power-up state. Pattern 0 is every node at 0 V.
.param s0={floor(pattern/1)-2*floor(pattern/2)}
.param s1={floor(pattern/2)-2*floor(pattern/4)}
.param s2={floor(pattern/4)-2*floor(pattern/8)}
.param s3={floor(pattern/8)-2*floor(pattern/16)}
.param s4={floor(pattern/16)-2*floor(pattern/32)}
.param s5={floor(pattern/32)-2*floor(pattern/64)}
.param s6={floor(pattern/64)-2*floor(pattern/128)}
.param s7={floor(pattern/128)-2*floor(pattern/256)}
.param s8={floor(pattern/256)-2*floor(pattern/512)}
.param s9={floor(pattern/512)-2*floor(pattern/1024)}
.param s10={floor(pattern/1024)-2*floor(pattern/2048)}
.param s11={floor(pattern/2048)-2*floor(pattern/4096)}
.param s12={floor(pattern/4096)-2*floor(pattern/8192)}
.param s13={floor(pattern/8192)-2*floor(pattern/16384)}
.param s14={floor(pattern/16384)-2*floor(pattern/32768)}
.param s15={floor(pattern/32768)-2*floor(pattern/65536)}

.ic v(xdiv.q1)={vdd*s0}       v(xdiv.q2)={vdd*s1}       v(xdiv.q1_a)={vdd*s2}
.ic v(xdiv.q2_a)={vdd*s3}     v(xdiv.c0b)={vdd*s4}      v(xdiv.c1b)={vdd*s5}
.ic v(xdiv.c2b)={vdd*s6}      v(xdiv.c0b_a)={vdd*s7}    v(xdiv.c1b_a)={vdd*s8}
.ic v(xdiv.c2b_a)={vdd*s9}    v(xdiv.swallow_b)={vdd*s10} v(xdiv.sw_a)={vdd*s11}
.ic v(xdiv.fbn)={vdd*s12}     v(xdiv.fb_a)={vdd*s13}    v(xdiv.q1_b)={vdd*s14}
.ic v(xdiv.sw_b)={vdd*s15}

* Counter clock, its second stages and the inverted bits follow the states
* above, or the first clock edge at time zero would overwrite the counter.
.ic v(xdiv.pclk)={vdd*s0}     v(xdiv.q1b)={vdd*(1-s0)}
.ic v(xdiv.c0b_b)={vdd*(1-s0*s4)} v(xdiv.c1b_b)={vdd*(1-s0*s5)} v(xdiv.c2b_b)={vdd*(1-s0*s6)}
.ic v(xdiv.c0)={vdd*(1-s4)}   v(xdiv.c1)={vdd*(1-s5)}   v(xdiv.c2)={vdd*(1-s6)}
.ic v(xdiv.swallow)={vdd*(1-s10)}

* ----------------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(clk) v(fb) v(vdd_div) v(ratio4)

setplot const
let tclk = 1/4e9

* Ratio change. Each run settles at the old N, then the bits change at one
* of eight phases spread over an output period (pair 1610 is 16 to 10).
* Every period must be the old N or the new N, old before new.
foreach pair 1610 1016 1116 1613
  setplot const
  let oldv = floor($pair/100)
  let newv = $pair - 100*oldv
  let step = oldv/8
  let ph = 0
  while ph < 8
    setplot const
    let tchange = 3.5*oldv*tclk + ph*step*tclk
    alterparam old = $&oldv
    alterparam new = $&newv
    alterparam change = $&tchange
    alterparam pattern = 0
    reset
    let tstop = tchange + 1.2*oldv*tclk + 7*newv*tclk
    let tskip = oldv*tclk
    let tmax = 5e-12
    tran $&tmax $&tstop uic
    let tend = time[length(time)-1]
    if tend < 0.999*tstop
      echo "stall ratio $pair phase $&ph at $&tend, repeated at 2 ps"
      tran 2e-12 $&tstop uic
    end
    let vh = mean(v(vdd_div))/2
    let tbit = -1
    meas tran tbit when v(ratio4)=$&vh cross=1 td=$&tskip
    let cycles = vector(8)
    let k = 1
    let bad = 0
    let seen_new = 0
    let tprev = 0
    let lastbefore = 0
    let inchange = -1
    let firstnew = -1
    while k <= 9
      let te = -1
      meas tran te when v(fb)=$&vh rise=$&k td=$&tskip
      if te < 0
        let bad = 1
      end
      if te < tbit
        let lastbefore = te
      end
      if k > 1
        let c = (te - tprev)/tclk
        let cycles[k-2] = c
        if (tprev <= tbit) & (te > tbit)
          let inchange = k - 2
        end
        if abs(c - oldv) < 0.25
          if seen_new > 0
            let bad = 1
          end
        else
          if abs(c - newv) < 0.25
            if seen_new < 1
              let firstnew = k - 2
            end
            let seen_new = 1
          else
            let bad = 1
          end
        end
      end
      let tprev = te
      let k = k + 1
    end
    if seen_new < 1
      let bad = 1
    end
    let phase = (tbit - lastbefore)/tclk
    let lag = firstnew - inchange
    echo "ratio $pair change $&phase clk after fb new from period +$&lag bad $&bad cycles $&cycles"
    destroy all
    setplot const
    let ph = ph + 1
  end
end

* Start-up from several power-up states, N = 16 and N = 11. The third
* output period and those after must be exactly N cycles.
foreach pattern 0 65535 21845 43690 13107 52428 40503 9142
  foreach n 16 11
    setplot const
    let nv = $n
    alterparam old = $&nv
    alterparam new = $&nv
    alterparam change = 1
    alterparam pattern = $pattern
    reset
    let tstop = 6.2*nv*tclk
    let tmax = 5e-12
    tran $&tmax $&tstop uic
    let tend = time[length(time)-1]
    if tend < 0.999*tstop
      echo "stall pattern $pattern N $&nv at $&tend, repeated at 2 ps"
      tran 2e-12 $&tstop uic
    end
    let vh = mean(v(vdd_div))/2
    let edges = vector(6)
    let k = 1
    let bad = 0
    while k <= 6
      let te = -1
      meas tran te when v(fb)=$&vh rise=$&k
      let edges[k-1] = te/tclk
      if k > 3
        if te < 0
          let bad = 1
        end
        if abs((te - tprev)/tclk - nv) > 0.25
          let bad = 1
        end
      end
      let tprev = te
      let k = k + 1
    end
    echo "start pattern $pattern N $&nv bad $&bad edges_in_clk $&edges"
    destroy all
  end
end
.endc

.end
