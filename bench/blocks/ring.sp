* kitspan ring and bias, frequency against vctrl for each band, run from the project root after make hand
* ----------------------------------------------------------------------------
* ring.sp    oscillator bench, frequency against vctrl and vbp
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Corner
* ----------------------------------------------------------------------------
.include ../../build/hand/header.spice
.include ../../build/hand/cells.spice

.param code=0 offset=0 dvbp=0
.param vc={vdd/2+offset}

* The decoder's stacked inner nodes have no gmin in the compiled models, so the
* operating point fails at -20 C without a shunt on every node.
.options method=trap rshunt=1e10

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
Vdd          vdd         0           {vdd}
Vctrl        vctrl       0           {vc}
Vband0       band0       0           {vdd*(code-2*floor(code/2))}
Vband1       band1       0           {vdd*(floor(code/2)-2*floor(code/4))}
Vband2       band2       0           {vdd*floor(code/4)}

* Offsets vbp at the ring from the bias output while vbn stays put
Vlink        vbp_ring    vbp         {dvbp}

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xbias        vctrl vbn vbp vdd 0 kitspan_bias
Xring        vbn vbp_ring band0 band1 band2 outp outn tapp tapn vdd 0 kitspan_ring

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* Both buffers of the analog top on their own supply, the clock output into
* 20 fF and the tap into the divider at N = 16.
Vbuf         vdd_buf     0           {vdd}
Xout         outp outn clk_out vdd_buf 0 kitspan_d2s
Xtap         tapp tapn clk_div vdd_buf 0 kitspan_d2s
Cclk         clk_out     0           20f
Xdiv         clk_div 0 0 0 0 vdd_buf fb vdd_buf 0 kitspan_div

* Kick
.ic v(outp)={vdd} v(outn)={vc}

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------
.control
set num_threads=1
shell mkdir -p build/blocks
set noaskquit

* Lower speed at slow corners so that the first run is long enough (about
* 0.85 at ss, 0.65 at ss and -20 C). A run that is too short is repeated.
set speed = 1
set codes = ( 0 1 2 3 4 5 6 7 )
set offsets = ( -0.08 -0.01 0 0.01 0.08 0 0 )
set vbpsteps = ( 0 0 0 0 0 -0.01 0.01 )
echo "code offset dvbp f_ghz supply_ua vlow vhigh vbn vbp tail_ua status" > build/blocks/ring.txt

foreach code $codes
  foreach run 1 2 3 4 5 6 7
    set offset = $offsets[$run]
    set dvbp = $vbpsteps[$run]
    alterparam code = $code
    alterparam offset = $offset
    alterparam dvbp = $dvbp
    reset
    save all @n.xring.ntail1[ids]

    * first guess from band 7 near 5.2 GHz at vdd/2 and 1.18 a band
    let guess = $speed * 5.2e9 * 1.18^($code - 7) * (1 - 6.5 * $offset)
    let stop = 14 / guess
    set tstop = "$&stop"

    * With the buffers in place a free step stalls at vbp_ring (time step too
    * small), so the step is held to 2 ps at most, and a run that stops short
    * is repeated once at two thirds of its step.
    foreach try 1 2 3
      let step = $tstop / 1400
      if step > 2e-12
        let step = 2e-12
      end
      tran $&step $tstop 0 $&step
      if time[length(time) - 1] < $tstop * 0.999
        let step = step * 2 / 3
        tran $&step $tstop 0 $&step
      end
      let t1 = -1
      let t2 = -1
      meas tran t1 when v(outp)=v(outn) rise=4
      meas tran t2 when v(outp)=v(outn) rise=9
      if t2 > 0
        break
      end
      let stop = $tstop * 2
      set tstop = "$&stop"
    end

    * status 0 marks a run that stopped short or never oscillated
    let tend = time[length(time) - 1]
    let status = 1
    if tend < $tstop * 0.999
      let status = 0
    end
    if t2 <= 0
      let status = 0
      let t1 = 0
      let t2 = tend
    end
    let f = 5 / (t2 - t1) / 1e9
    meas tran supply avg i(vdd) from=t1 to=t2
    meas tran vlow min v(outp) from=t1 to=t2
    meas tran vhigh max v(outp) from=t1 to=t2
    meas tran vbnavg avg v(vbn) from=t1 to=t2
    meas tran vbpavg avg v(vbp_ring) from=t1 to=t2
    meas tran tail avg @n.xring.ntail1[ids] from=t1 to=t2
    let supply_ua = -supply * 1e6
    let tail_ua = tail * 1e6
    echo "$code $offset $dvbp $&f $&supply_ua $&vlow $&vhigh $&vbnavg $&vbpavg $&tail_ua $&status" >> build/blocks/ring.txt
  end
end
quit
.endc

.end
