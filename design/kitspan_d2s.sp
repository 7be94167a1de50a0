* ----------------------------------------------------------------------------
* kitspan_d2s.sp    differential ring output to CMOS clock
* ----------------------------------------------------------------------------

.subckt kitspan_d2s inp inn out vdd vss

* one fin's source or drain region, 7 nm by the 34 nm between gates
.param ja = 238e-18
.param jp = 82n

* ----------------------------------------------------------------------------
* Input amplifiers
* ----------------------------------------------------------------------------
* Two mirror-loaded pairs with swapped inputs. ampa falls when inp rises and
* ampb falls when inn rises. ampa sets both edges of clk_out, and ampb only
* holds restb through the weak cross-coupled pair, so in single-device offset
* runs ampa's devices move the duty two to three times as much as ampb's.
* ampa therefore takes three quarters of the input fins on each ring output
* and ampb a quarter. The whole input stage is three times its first cut
* (27 and 9 fins), as the ring is, so each ring node sees 108 fins of input
* gate and its dummies match.
* A mirror's duty per millivolt rises with its fins at l=20n (Namd 0.028 to
* 0.052 %/mV from 6 to 12 fins), so the mirrors are lengthened as well as
* widened.
* The tails have their gates at vdd and run in triode (no bias port).

Nain     mirra    inn      taila    vss  nmos_rvt l=20n nfin=81 asej={81*ja} adej={81*ja} psej={81*jp} pdej={81*jp}  $ 81 fins: sets clk_out's edges, 2.2 mV sigma
Naip     ampa     inp      taila    vss  nmos_rvt l=20n nfin=81 asej={81*ja} adej={81*ja} psej={81*jp} pdej={81*jp}  $ 81 fins: as above
Namd     mirra    mirra    vdd      vdd  pmos_rvt l=40n nfin=36 asej={36*ja} adej={36*ja} psej={36*jp} pdej={36*jp}  $ 36 fins at 40 nm: 3.3 mV sigma
Namo     ampa     mirra    vdd      vdd  pmos_rvt l=40n nfin=36 asej={36*ja} adej={36*ja} psej={36*jp} pdej={36*jp}  $ 36 fins at 40 nm: the largest share at 12 fins
Nat      taila    vdd      vss      vss  nmos_rvt l=20n nfin=18 asej={18*ja} adej={18*ja} psej={18*jp} pdej={18*jp}  $ 18 fins: keeps the pair's current density

Nbip     mirrb    inp      tailb    vss  nmos_rvt l=20n nfin=27 asej={27*ja} adej={27*ja} psej={27*jp} pdej={27*jp}  $ 27 fins: holds restb only, rest of the 108-fin load
Nbin     ampb     inn      tailb    vss  nmos_rvt l=20n nfin=27 asej={27*ja} adej={27*ja} psej={27*jp} pdej={27*jp}  $ 27 fins: as above
Nbmd     mirrb    mirrb    vdd      vdd  pmos_rvt l=40n nfin=36 asej={36*ja} adej={36*ja} psej={36*jp} pdej={36*jp}  $ 36 fins at 40 nm: as amplifier a's mirror
Nbmo     ampb     mirrb    vdd      vdd  pmos_rvt l=40n nfin=36 asej={36*ja} adej={36*ja} psej={36*jp} pdej={36*jp}  $ 36 fins at 40 nm: as above
Nbt      tailb    vdd      vss      vss  nmos_rvt l=20n nfin=12 asej={12*ja} adej={12*ja} psej={12*jp} pdej={12*jp}  $ 12 fins: the first cut's current density

* ----------------------------------------------------------------------------
* Restore
* ----------------------------------------------------------------------------
* The trip point of the first inverters centres the duty. With junctions
* drawn, n/p fins of 4/4 give a nominal 49.99% at ss and 4.0 GHz (50.26% at
* tt, 50.64% at ff), and 6/4 move it down by about 1.1%.
* The weak cross-coupled pair holds resta and restb complementary.

Nran     resta    ampa     vss      vss  nmos_rvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}  $ 4 fins: trip point centres the duty
Nrap     resta    ampa     vdd      vdd  pmos_rvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}  $ 4 fins: as above
Nrbn     restb    ampb     vss      vss  nmos_rvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}  $ 4 fins: copy of side a
Nrbp     restb    ampb     vdd      vdd  pmos_rvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}  $ 4 fins: copy of side a
Nxabn    restb    resta    vss      vss  nmos_rvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ 1 fin: a quarter of the restore drive
Nxabp    restb    resta    vdd      vdd  pmos_rvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ 1 fin: as above
Nxban    resta    restb    vss      vss  nmos_rvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ 1 fin: as above
Nxbap    resta    restb    vdd      vdd  pmos_rvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ 1 fin: as above

* ----------------------------------------------------------------------------
* Output driver
* ----------------------------------------------------------------------------
* driveb only loads restb like drivea loads resta.

Ndan     drivea   resta    vss      vss  nmos_rvt l=20n nfin=5 asej={5*ja} adej={5*ja} psej={5*jp} pdej={5*jp}  $ 5 fins: fan-out 7 into the driver
Ndap     drivea   resta    vdd      vdd  pmos_rvt l=20n nfin=6 asej={6*ja} adej={6*ja} psej={6*jp} pdej={6*jp}  $ 6 fins: balanced edges
Ndbn     driveb   restb    vss      vss  nmos_rvt l=20n nfin=5 asej={5*ja} adej={5*ja} psej={5*jp} pdej={5*jp}  $ 5 fins: dummy, equal load on restb
Ndbp     driveb   restb    vdd      vdd  pmos_rvt l=20n nfin=6 asej={6*ja} adej={6*ja} psej={6*jp} pdej={6*jp}  $ 6 fins: as above
Noutn    out      drivea   vss      vss  nmos_rvt l=20n nfin=16 asej={16*ja} adej={16*ja} psej={16*jp} pdej={16*jp}  $ 16 fins: 20 fF at 7 GHz, full swing
Noutp    out      drivea   vdd      vdd  pmos_rvt l=20n nfin=20 asej={20*ja} adej={20*ja} psej={20*jp} pdej={20*jp}  $ 20 fins: balanced edges into 20 fF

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
