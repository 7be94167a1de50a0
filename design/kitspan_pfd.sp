* ----------------------------------------------------------------------------
* kitspan_pfd.sp    tristate PFD with delayed reset and pulse window
* ----------------------------------------------------------------------------

.subckt kitspan_pfd ref fb up upb dn dnb narrow vdd vss

* one fin's source or drain region, 7 nm by the 34 nm between gates
.param ja = 238e-18
.param jp = 82n

* ----------------------------------------------------------------------------
* Edge-triggered state, ref side
* ----------------------------------------------------------------------------
* refarm is set while ref is low and cleared by rst. upbint falls on a rising
* ref edge while armed and rises when rst clears refarm. refarm is dynamic
* for at most half a reference period. The fb side is an exact copy.

Nrefpa   refarmp  ref      vdd      vdd  pmos_rvt l=20n nfin=1 asej={1*ja} adej={0.5*ja} psej={1*jp} pdej={0.5*jp}  $ 1 fin: arms within half a period
Nrefpr   refarm   rst      refarmp  vdd  pmos_rvt l=20n nfin=1 asej={0.5*ja} adej={1*ja} psej={0.5*jp} pdej={1*jp}  $ 1 fin: opens so rst never fights the arm
Nrefnr   refarm   rst      vss      vss  nmos_rvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ 1 fin: clears refarm in one stage
Nrefns   upbint   ref      refs     vss  nmos_rvt l=20n nfin=2 asej={1*ja} adej={2*ja} psej={1*jp} pdej={2*jp}  $ 2 fins: fast set, overrides the keeper
Nrefna   refs     refarm   vss      vss  nmos_rvt l=20n nfin=2 asej={2*ja} adej={1*ja} psej={2*jp} pdej={1*jp}  $ 2 fins: matches the stacked ref device
Nrefpd   upbint   refarm   vdd      vdd  pmos_rvt l=20n nfin=1 asej={1*ja} adej={0.5*ja} psej={1*jp} pdej={0.5*jp}  $ 1 fin: reset pull-up, sets the reset width
Nrefkp1  refkp    ref      vdd      vdd  pmos_rvt l=20n nfin=1 asej={1*ja} adej={0.5*ja} psej={1*jp} pdej={0.5*jp}  $ 1 fin: keeper, off while ref is high
Nrefkp2  upbint   upint    refkp    vdd  pmos_rvt l=20n nfin=1 asej={0.5*ja} adej={0.5*ja} psej={0.5*jp} pdej={0.5*jp}  $ 1 fin: keeper
Nrefkn   upbint   upint    refs     vss  nmos_rvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ 1 fin: keeper, off while disarmed
Nrefin   upint    upbint   vss      vss  nmos_rvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}  $ 3 fins: drives upb stage, reset and window
Nrefip   upint    upbint   vdd      vdd  pmos_rvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}  $ 3 fins: as above

* ----------------------------------------------------------------------------
* Edge-triggered state, fb side
* ----------------------------------------------------------------------------

Nfbpa    fbarmp   fb       vdd      vdd  pmos_rvt l=20n nfin=1 asej={1*ja} adej={0.5*ja} psej={1*jp} pdej={0.5*jp}  $ 1 fin: copy of ref side
Nfbpr    fbarm    rst      fbarmp   vdd  pmos_rvt l=20n nfin=1 asej={0.5*ja} adej={1*ja} psej={0.5*jp} pdej={1*jp}  $ 1 fin: copy of ref side
Nfbnr    fbarm    rst      vss      vss  nmos_rvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ 1 fin: copy of ref side
Nfbns    dnbint   fb       fbs      vss  nmos_rvt l=20n nfin=2 asej={1*ja} adej={2*ja} psej={1*jp} pdej={2*jp}  $ 2 fins: copy of ref side
Nfbna    fbs      fbarm    vss      vss  nmos_rvt l=20n nfin=2 asej={2*ja} adej={1*ja} psej={2*jp} pdej={1*jp}  $ 2 fins: copy of ref side
Nfbpd    dnbint   fbarm    vdd      vdd  pmos_rvt l=20n nfin=1 asej={1*ja} adej={0.5*ja} psej={1*jp} pdej={0.5*jp}  $ 1 fin: copy of ref side
Nfbkp1   fbkp     fb       vdd      vdd  pmos_rvt l=20n nfin=1 asej={1*ja} adej={0.5*ja} psej={1*jp} pdej={0.5*jp}  $ 1 fin: copy of ref side
Nfbkp2   dnbint   dnint    fbkp     vdd  pmos_rvt l=20n nfin=1 asej={0.5*ja} adej={0.5*ja} psej={0.5*jp} pdej={0.5*jp}  $ 1 fin: copy of ref side
Nfbkn    dnbint   dnint    fbs      vss  nmos_rvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ 1 fin: copy of ref side
Nfbin    dnint    dnbint   vss      vss  nmos_rvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}  $ 3 fins: copy of ref side
Nfbip    dnint    dnbint   vdd      vdd  pmos_rvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}  $ 3 fins: copy of ref side

* ----------------------------------------------------------------------------
* Complementary outputs
* ----------------------------------------------------------------------------
* The true outputs pass an always-on transmission gate and one inverter and
* the complements two inverters. The pumps switch on up and dnb, and with
* their load the complements cross their true outputs up to 11 ps apart.

Nuptgn   uppass   vdd      upbint   vss  nmos_rvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}  $ 2 fins: delay matches the upint inverter
Nuptgp   uppass   vss      upbint   vdd  pmos_rvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}  $ 2 fins: as above
Nupn     up       uppass   vss      vss  nmos_rvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp}  $ 8 fins: 3 fF of pump switch gates
Nupp     up       uppass   vdd      vdd  pmos_rvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp}  $ 8 fins: as above
Nupbn    upb      upint    vss      vss  nmos_rvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp}  $ 8 fins: pump's complement load, as up
Nupbp    upb      upint    vdd      vdd  pmos_rvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp}  $ 8 fins: as above

Ndntgn   dnpass   vdd      dnbint   vss  nmos_rvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}  $ 2 fins: copy of up side
Ndntgp   dnpass   vss      dnbint   vdd  pmos_rvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}  $ 2 fins: copy of up side
Ndnn     dn       dnpass   vss      vss  nmos_rvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp}  $ 8 fins: copy of up side
Ndnp     dn       dnpass   vdd      vdd  pmos_rvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp}  $ 8 fins: copy of up side
Ndnbn    dnb      dnint    vss      vss  nmos_rvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp}  $ 8 fins: copy of up side
Ndnbp    dnb      dnint    vdd      vdd  pmos_rvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp}  $ 8 fins: copy of up side

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------
* Both series orders are used in each NOR so that up and dn see the same
* load. The two inverters set the reset pulse (44 ps at ff and -20 C, 91.5 ps at
* ss and -20 C). They were 40 nm long until the junctions lengthened the
* pulse by a third.

Nrsp1    rsts1    upbint   vdd      vdd  pmos_rvt l=20n nfin=1 asej={1*ja} adej={0.5*ja} psej={1*jp} pdej={0.5*jp}  $ 1 fin: half of a symmetric NOR
Nrsp2    rstnor   dnbint   rsts1    vdd  pmos_rvt l=20n nfin=1 asej={0.5*ja} adej={0.5*ja} psej={0.5*jp} pdej={0.5*jp}  $ 1 fin: as above
Nrsp3    rsts2    dnbint   vdd      vdd  pmos_rvt l=20n nfin=1 asej={1*ja} adej={0.5*ja} psej={1*jp} pdej={0.5*jp}  $ 1 fin: other half
Nrsp4    rstnor   upbint   rsts2    vdd  pmos_rvt l=20n nfin=1 asej={0.5*ja} adej={0.5*ja} psej={0.5*jp} pdej={0.5*jp}  $ 1 fin: as above
Nrsn1    rstnor   upbint   vss      vss  nmos_rvt l=20n nfin=1 asej={1*ja} adej={0.5*ja} psej={1*jp} pdej={0.5*jp}  $ 1 fin: fall only ends the reset
Nrsn2    rstnor   dnbint   vss      vss  nmos_rvt l=20n nfin=1 asej={1*ja} adej={0.5*ja} psej={1*jp} pdej={0.5*jp}  $ 1 fin: as above
Nrsd1n   rstd1    rstnor   vss      vss  nmos_rvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ reset delay
Nrsd1p   rstd1    rstnor   vdd      vdd  pmos_rvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ reset delay
Nrsd2n   rst      rstd1    vss      vss  nmos_rvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}  $ 2 fins: reset delay, drives 5 gates
Nrsd2p   rst      rstd1    vdd      vdd  pmos_rvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}  $ 2 fins: as above

* ----------------------------------------------------------------------------
* Pulse window
* ----------------------------------------------------------------------------
* idle is low while up or dn is high. idled follows it after the window,
* through two slow stages loaded by gate capacitance, so the window tracks
* gate delay (about 1.8 from ff to ss) and not cap_scale.
* The delay must be about equal in both directions: idled must stay low
* until rst has fallen after a wide pulse, or the latch below would be set.

Nwp1     wides1   upint    vdd      vdd  pmos_rvt l=20n nfin=1 asej={1*ja} adej={0.5*ja} psej={1*jp} pdej={0.5*jp}  $ 1 fin: half of a symmetric NOR
Nwp2     idle     dnint    wides1   vdd  pmos_rvt l=20n nfin=1 asej={0.5*ja} adej={0.5*ja} psej={0.5*jp} pdej={0.5*jp}  $ 1 fin: as above
Nwp3     wides2   dnint    vdd      vdd  pmos_rvt l=20n nfin=1 asej={1*ja} adej={0.5*ja} psej={1*jp} pdej={0.5*jp}  $ 1 fin: other half
Nwp4     idle     upint    wides2   vdd  pmos_rvt l=20n nfin=1 asej={0.5*ja} adej={0.5*ja} psej={0.5*jp} pdej={0.5*jp}  $ 1 fin: as above
Nwn1     idle     upint    vss      vss  nmos_rvt l=20n nfin=1 asej={1*ja} adej={0.5*ja} psej={1*jp} pdej={0.5*jp}  $ 1 fin: window starts at this edge
Nwn2     idle     dnint    vss      vss  nmos_rvt l=20n nfin=1 asej={1*ja} adej={0.5*ja} psej={1*jp} pdej={0.5*jp}  $ 1 fin: as above

Nwd1n    busyd    idle     vss      vss  nmos_rvt l=40n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ 40 nm, 1 fin: slow stage
Nwd1p    busyd    idle     vdd      vdd  pmos_rvt l=40n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ 40 nm, 1 fin: slow stage
Nwd1cn   vss      busyd    vss      vss  nmos_rvt l=40n nfin=44 asej={44*ja} adej={44*ja} psej={44*jp} pdej={44*jp}  $ 44 fins: gate load, window 170 ps at ff, -20 C
Nwd1cp   vdd      busyd    vdd      vdd  pmos_rvt l=40n nfin=44 asej={44*ja} adej={44*ja} psej={44*jp} pdej={44*jp}  $ 44 fins: flat load over the swing
Nwd2n    idled    busyd    vss      vss  nmos_rvt l=40n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ 40 nm, 1 fin: slow stage
Nwd2p    idled    busyd    vdd      vdd  pmos_rvt l=40n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ 40 nm, 1 fin: slow stage
Nwd2cn   vss      idled    vss      vss  nmos_rvt l=40n nfin=22 asej={22*ja} adej={22*ja} psej={22*jp} pdej={22*jp}  $ 22 fins: gate load, second half of window
Nwd2cp   vdd      idled    vdd      vdd  pmos_rvt l=40n nfin=22 asej={22*ja} adej={22*ja} psej={22*jp} pdej={22*jp}  $ 22 fins: flat load over the swing

* ----------------------------------------------------------------------------
* Narrow latch
* ----------------------------------------------------------------------------
* narrowb is pulled low (narrow set) by rst while idled is still high, and
* pulled high (narrow cleared) while a pulse outlasts the window.

Nlsn1    narrowb  rst      lsets    vss  nmos_rvt l=20n nfin=2 asej={1*ja} adej={2*ja} psej={1*jp} pdej={2*jp}  $ 2 fins: overrides the keeper
Nlsn2    lsets    idled    vss      vss  nmos_rvt l=20n nfin=2 asej={2*ja} adej={1*ja} psej={2*jp} pdej={1*jp}  $ 2 fins: as above
Nlcp1    lclrs    idle     vdd      vdd  pmos_rvt l=20n nfin=2 asej={2*ja} adej={1*ja} psej={2*jp} pdej={1*jp}  $ 2 fins: overrides the keeper
Nlcp2    narrowb  idled    lclrs    vdd  pmos_rvt l=20n nfin=2 asej={1*ja} adej={2*ja} psej={1*jp} pdej={2*jp}  $ 2 fins: as above
Nlon     narrow   narrowb  vss      vss  nmos_rvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ 1 fin: drives one logic input
Nlop     narrow   narrowb  vdd      vdd  pmos_rvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ 1 fin: as above
Nlkn1    narrowb  narrow   lkns     vss  nmos_rvt l=40n nfin=1 asej={0.5*ja} adej={1*ja} psej={0.5*jp} pdej={1*jp}  $ 40 nm stack: weak keeper
Nlkn2    lkns     narrow   vss      vss  nmos_rvt l=40n nfin=1 asej={1*ja} adej={0.5*ja} psej={1*jp} pdej={0.5*jp}  $ 40 nm stack: weak keeper
Nlkp1    narrowb  narrow   lkps     vdd  pmos_rvt l=40n nfin=1 asej={0.5*ja} adej={1*ja} psej={0.5*jp} pdej={1*jp}  $ 40 nm stack: weak keeper
Nlkp2    lkps     narrow   vdd      vdd  pmos_rvt l=40n nfin=1 asej={1*ja} adej={0.5*ja} psej={1*jp} pdej={0.5*jp}  $ 40 nm stack: weak keeper

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cw01     refarmp  vss  {0.15f*wire_scale*cap_scale}
Cw02     refarm   vss  {0.15f*wire_scale*cap_scale}
Cw03     refs     vss  {0.15f*wire_scale*cap_scale}
Cw04     refkp    vss  {0.15f*wire_scale*cap_scale}
Cw05     upbint   vss  {0.15f*wire_scale*cap_scale}
Cw06     upint    vss  {0.15f*wire_scale*cap_scale}
Cw07     fbarmp   vss  {0.15f*wire_scale*cap_scale}
Cw08     fbarm    vss  {0.15f*wire_scale*cap_scale}
Cw09     fbs      vss  {0.15f*wire_scale*cap_scale}
Cw10     fbkp     vss  {0.15f*wire_scale*cap_scale}
Cw11     dnbint   vss  {0.15f*wire_scale*cap_scale}
Cw12     dnint    vss  {0.15f*wire_scale*cap_scale}
Cw13     uppass   vss  {0.15f*wire_scale*cap_scale}
Cw14     up       vss  {0.15f*wire_scale*cap_scale}
Cw15     upb      vss  {0.15f*wire_scale*cap_scale}
Cw16     dnpass   vss  {0.15f*wire_scale*cap_scale}
Cw17     dn       vss  {0.15f*wire_scale*cap_scale}
Cw18     dnb      vss  {0.15f*wire_scale*cap_scale}
Cw19     rsts1    vss  {0.15f*wire_scale*cap_scale}
Cw20     rsts2    vss  {0.15f*wire_scale*cap_scale}
Cw21     rstnor   vss  {0.15f*wire_scale*cap_scale}
Cw22     rstd1    vss  {0.15f*wire_scale*cap_scale}
Cw23     rst      vss  {0.15f*wire_scale*cap_scale}
Cw24     wides1   vss  {0.15f*wire_scale*cap_scale}
Cw25     wides2   vss  {0.15f*wire_scale*cap_scale}
Cw26     idle     vss  {0.15f*wire_scale*cap_scale}
Cw27     busyd    vss  {0.15f*wire_scale*cap_scale}
Cw28     idled    vss  {0.15f*wire_scale*cap_scale}
Cw29     narrowb  vss  {0.15f*wire_scale*cap_scale}
Cw30     lsets    vss  {0.15f*wire_scale*cap_scale}
Cw31     lclrs    vss  {0.15f*wire_scale*cap_scale}
Cw32     narrow   vss  {0.15f*wire_scale*cap_scale}
Cw33     lkns     vss  {0.15f*wire_scale*cap_scale}
Cw34     lkps     vss  {0.15f*wire_scale*cap_scale}

.ends kitspan_pfd
