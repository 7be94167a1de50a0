* ----------------------------------------------------------------------------
* kitspan_d2s.sp    differential ring output to CMOS clock
* ----------------------------------------------------------------------------

.subckt kitspan_d2s inp inn out vdd vss

* ----------------------------------------------------------------------------
* Input amplifiers
* ----------------------------------------------------------------------------
* Two mirror-loaded pairs with swapped inputs. ampa falls when inp rises and
* ampb falls when inn rises, so each half cycle is started by the same kind
* of edge, and the restore stage below averages out the difference between
* the rising and falling slews of a mirror-loaded output.
* The tails have their gates at vdd and run in triode (no bias port).

Nain     mirra    inn      taila    vss  nmos_rvt l=20n nfin=18   $ 18 fins: duty mismatch budget
Naip     ampa     inp      taila    vss  nmos_rvt l=20n nfin=18   $ 18 fins: duty mismatch budget
Namd     mirra    mirra    vdd      vdd  pmos_rvt l=20n nfin=6    $ 6 fins: mirror at 50 uA, 0.36 V Vsg
Namo     ampa     mirra    vdd      vdd  pmos_rvt l=20n nfin=6    $ 6 fins: matches the diode
Nat      taila    vdd      vss      vss  nmos_rvt l=20n nfin=4    $ 4 fins: 50 uA at tt, 40 mV drop

Nbip     mirrb    inp      tailb    vss  nmos_rvt l=20n nfin=18   $ 18 fins: duty mismatch budget
Nbin     ampb     inn      tailb    vss  nmos_rvt l=20n nfin=18   $ 18 fins: duty mismatch budget
Nbmd     mirrb    mirrb    vdd      vdd  pmos_rvt l=20n nfin=6    $ 6 fins: copy of amplifier a
Nbmo     ampb     mirrb    vdd      vdd  pmos_rvt l=20n nfin=6    $ 6 fins: copy of amplifier a
Nbt      tailb    vdd      vss      vss  nmos_rvt l=20n nfin=4    $ 4 fins: copy of amplifier a

* ----------------------------------------------------------------------------
* Restore
* ----------------------------------------------------------------------------
* The trip point of the first inverters centres the duty. With 3/3 fins it
* is 0.2 to 0.6% low and with 3/4 fins 0.3 to 0.4% high over the corners.
* The weak cross-coupled pair holds resta and restb complementary.

Nran     resta    ampa     vss      vss  nmos_rvt l=20n nfin=4    $ 4 fins: trip point sets the duty
Nrap     resta    ampa     vdd      vdd  pmos_rvt l=20n nfin=4    $ 4 fins: as above
Nrbn     restb    ampb     vss      vss  nmos_rvt l=20n nfin=4    $ 4 fins: copy of side a
Nrbp     restb    ampb     vdd      vdd  pmos_rvt l=20n nfin=4    $ 4 fins: copy of side a
Nxabn    restb    resta    vss      vss  nmos_rvt l=20n nfin=1    $ 1 fin: a quarter of the restore drive
Nxabp    restb    resta    vdd      vdd  pmos_rvt l=20n nfin=1    $ 1 fin: as above
Nxban    resta    restb    vss      vss  nmos_rvt l=20n nfin=1    $ 1 fin: as above
Nxbap    resta    restb    vdd      vdd  pmos_rvt l=20n nfin=1    $ 1 fin: as above

* ----------------------------------------------------------------------------
* Output driver
* ----------------------------------------------------------------------------
* driveb only loads restb like drivea loads resta.

Ndan     drivea   resta    vss      vss  nmos_rvt l=20n nfin=5    $ 5 fins: fan-out 7 into the driver
Ndap     drivea   resta    vdd      vdd  pmos_rvt l=20n nfin=6    $ 6 fins: balanced edges
Ndbn     driveb   restb    vss      vss  nmos_rvt l=20n nfin=5    $ 5 fins: dummy, equal load on restb
Ndbp     driveb   restb    vdd      vdd  pmos_rvt l=20n nfin=6    $ 6 fins: as above
Noutn    out      drivea   vss      vss  nmos_rvt l=20n nfin=16   $ 16 fins: 20 fF at 7 GHz, full swing
Noutp    out      drivea   vdd      vdd  pmos_rvt l=20n nfin=20   $ 20 fins: balanced edges into 20 fF

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cw01     mirra    vss  {0.15f*wire_scale*cap_scale}
Cw02     ampa     vss  {0.15f*wire_scale*cap_scale}
Cw03     taila    vss  {0.15f*wire_scale*cap_scale}
Cw04     mirrb    vss  {0.15f*wire_scale*cap_scale}
Cw05     ampb     vss  {0.15f*wire_scale*cap_scale}
Cw06     tailb    vss  {0.15f*wire_scale*cap_scale}
Cw07     resta    vss  {0.15f*wire_scale*cap_scale}
Cw08     restb    vss  {0.15f*wire_scale*cap_scale}
Cw09     drivea   vss  {0.15f*wire_scale*cap_scale}
Cw10     driveb   vss  {0.15f*wire_scale*cap_scale}
Cw11     out      vss  {0.15f*wire_scale*cap_scale}

.ends kitspan_d2s
