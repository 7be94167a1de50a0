* ----------------------------------------------------------------------------
* kitspan_pump.sp    replica-fed charge pumps and band-switched C1
* ----------------------------------------------------------------------------

.subckt kitspan_pump up upb dn dnb en band0 band1 band2 vbn vctrl vbp vdd vss

* one fin's source or drain region, 7 nm by the 34 nm between gates
.param ja = 238e-18
.param jp = 82n

* ----------------------------------------------------------------------------
* Bias and enable
* ----------------------------------------------------------------------------
*         drain    gate     source   bulk  device     l      fins
Cpbias    pbias    vdd      {500f*cap_scale}                     $ dominant pole of the replica loop

Nen_p     en_n     en       vdd      vdd   pmos_rvt   l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static
Nen_n     en_n     en       vss      vss   nmos_rvt   l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static

* complement loads, the same devices as the switch gates on up and dnb
Nload_up  vss      upb      vss      vss   nmos_lvt   l=40n  nfin=71 asej={71*ja} adej={71*ja} psej={71*jp} pdej={71*jp}  $ 2 + 69 fins at 40 nm, as on up
Nload_dn  vdd      dn       vdd      vdd   pmos_lvt   l=20n  nfin=73 asej={73*ja} adej={73*ja} psej={73*jp} pdej={73*jp}  $ 69 fins at 20 nm and 2 at 40 nm, as on dnb

* ----------------------------------------------------------------------------
* Replica amplifier
* ----------------------------------------------------------------------------
* pbias rises with the replica node, which holds the replica at vctrl.
Ntail     tail     vbn      vss      vss   nmos_rvt   l=40n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ one ring tail fin, 2 to 16 uA over window and corners
Nin_rep   mirror   replica  tail     vss   nmos_slvt  l=40n  nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}  $ weak inversion, works down to 0.15 V
Nin_ctl   pbias    vctrl    tail     vss   nmos_slvt  l=40n  nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}  $ weak inversion, works down to 0.15 V
Nmirror   mirror   mirror   vdd      vdd   pmos_slvt  l=40n  nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}  $ low Vsg keeps the pair saturated to 0.55 V
Nout      pbias    mirror   vdd      vdd   pmos_slvt  l=40n  nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}  $ same as the diode

* ----------------------------------------------------------------------------
* Replica and pumps
* ----------------------------------------------------------------------------
* Switches sit on the rail side of the current sources, so vctrl and vbp see
* only quiet drains. en gates a device in series with each switch, and the
* replica keeps running while en is low, so the pumps match at once on
* release. The replica's stacks hold about 1.9 times pump 2's fins at the
* same current density, with one device of half fins for each switch and
* enable pair. Pump 1 carries about an 11th of pump 2's current.
*
* The sigma beside a source or sink is the spread that its own threshold
* offset gives its pump's up and down mismatch at vdd/2 in lock. The
* replica's offsets move both pumps' sources together and drop out of the
* difference between the pumps, which sets the reference spur.
*         drain    gate     source   bulk  device     l      fins
Nrep_psw  rep_p    vss      vdd      vdd   pmos_lvt   l=20n  nfin=24 asej={24*ja} adej={24*ja} psej={24*jp} pdej={24*jp}  $ drop of switch and enable in series
Nrep_src  replica  pbias    rep_p    vdd   pmos_lvt   l=40n  nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp}  $ keeps pbias above the amplifier floor
Nrep_snka replica  vbn      rep_s2   vss   nmos_rvt   l=40n  nfin=72 asej={36*ja} adej={72*ja} psej={36*jp} pdej={72*jp}  $ 3 x 72 fins as pump 2's sink, 1.1% sigma at tt
Nrep_snkb rep_s2   vbn      rep_s3   vss   nmos_rvt   l=40n  nfin=72 asej={36*ja} adej={36*ja} psej={36*jp} pdej={36*jp}  $ 0.7% sigma at tt
Nrep_snkc rep_s3   vbn      rep_n    vss   nmos_rvt   l=40n  nfin=72 asej={72*ja} adej={36*ja} psej={72*jp} pdej={36*jp}  $ 0.5% sigma at tt
Nrep_nsw  rep_n    vdd      vss      vss   nmos_lvt   l=40n  nfin=24 asej={24*ja} adej={24*ja} psej={24*jp} pdej={24*jp}  $ drop of switch and enable in series

* pump 1 into C1
* Sink and source are stacks, which keep I1 near one tail fin's current on
* enough fins for about 4.4% sigma of the two pumps' difference at tt and 5.5%
* at ss. Each switch sits below the first device of its stack, so that only
* one inner node on each side draws charge from vctrl while the pump is off.
* The stacks below the switches collapse while the pump is off and are charged
* again through the first device in each pulse, which raises the charge per
* pulse over I1 times its width. Their length is held where that excess leaves
* pump 1's charge gain within 4% of the earlier 4 x 4 stack's at tt and ss
* (10% at ff). A 12 x 12 sink alone moved pump 1's charge null by about 47 ps
* at tt.
* p1_top charges in each pulse and drains into vctrl through Nsrc1a until the
* next one, more slowly when cold, so its junction sets how far pump 1's
* charge null moves with temperature. Nsrc1a is drawn as two fingers around
* p1_top, which halves that junction. Written with p1_top as its drain, it
* is still the source in operation. Both switches are 40 nm long and the
* NMOS one is rvt. With both changes the null moves 9.6 ps from -20 to
* 100 C at ss (48 ps before), and it lies within 6 ps of pump 2's own at
* both temperature ends.
*         drain    gate     source   bulk  device     l      fins
Nen1_p    p1_en    en_n     vdd      vdd   pmos_lvt   l=20n  nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}  $ scaled to I1
Nsrc1e    p1_s4    pbias    p1_en    vdd   pmos_lvt   l=40n  nfin=43 asej={43*ja} adej={21.5*ja} psej={43*jp} pdej={21.5*jp}  $ 0.7% sigma at tt
Nsrc1d    p1_s3    pbias    p1_s4    vdd   pmos_lvt   l=40n  nfin=43 asej={21.5*ja} adej={21.5*ja} psej={21.5*jp} pdej={21.5*jp}  $ 0.8% sigma at tt
Nsrc1c    p1_s2    pbias    p1_s3    vdd   pmos_lvt   l=40n  nfin=43 asej={21.5*ja} adej={21.5*ja} psej={21.5*jp} pdej={21.5*jp}  $ 0.9% sigma at tt
Nsrc1b    p1_sw    pbias    p1_s2    vdd   pmos_lvt   l=40n  nfin=43 asej={21.5*ja} adej={43*ja} psej={21.5*jp} pdej={43*jp}  $ 1.0% sigma at tt
Nsw1_p    p1_top   dnb      p1_sw    vdd   pmos_lvt   l=40n  nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}  $ scaled to I1
Nsrc1a    p1_top   pbias    vctrl    vdd   pmos_lvt   l=40n  nfin=22 nf=2 asej={44*ja} adej={22*ja} psej={44*jp} pdej={22*jp}  $ two fingers, p1_top shared, 1.8% sigma at tt
Nsnk1a    vctrl    vbn      n1_top   vss   nmos_rvt   l=40n  nfin=9 asej={9*ja} adej={9*ja} psej={9*jp} pdej={9*jp}  $ 10 x 9 fins, 0.9 fin of current, 2.0% sigma at tt
Nsw1_n    n1_top   up       n1_sw    vss   nmos_rvt   l=40n  nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}  $ scaled to I1
Nsnk1b    n1_sw    vbn      n1_s2    vss   nmos_rvt   l=40n  nfin=9 asej={4.5*ja} adej={9*ja} psej={4.5*jp} pdej={9*jp}  $ 1.0% sigma at tt
Nsnk1c    n1_s2    vbn      n1_s3    vss   nmos_rvt   l=40n  nfin=9 asej={4.5*ja} adej={4.5*ja} psej={4.5*jp} pdej={4.5*jp}  $ 0.8% sigma at tt
Nsnk1d    n1_s3    vbn      n1_s4    vss   nmos_rvt   l=40n  nfin=9 asej={4.5*ja} adej={4.5*ja} psej={4.5*jp} pdej={4.5*jp}  $ 0.7% sigma at tt
Nsnk1e    n1_s4    vbn      n1_s5    vss   nmos_rvt   l=40n  nfin=9 asej={4.5*ja} adej={4.5*ja} psej={4.5*jp} pdej={4.5*jp}  $ 0.6% sigma at tt
Nsnk1f    n1_s5    vbn      n1_s6    vss   nmos_rvt   l=40n  nfin=9 asej={4.5*ja} adej={4.5*ja} psej={4.5*jp} pdej={4.5*jp}  $ 0.6% sigma at tt
Nsnk1g    n1_s6    vbn      n1_s7    vss   nmos_rvt   l=40n  nfin=9 asej={4.5*ja} adej={4.5*ja} psej={4.5*jp} pdej={4.5*jp}  $ 0.5% sigma at tt
Nsnk1h    n1_s7    vbn      n1_s8    vss   nmos_rvt   l=40n  nfin=9 asej={4.5*ja} adej={4.5*ja} psej={4.5*jp} pdej={4.5*jp}  $ 0.5% sigma at tt
Nsnk1i    n1_s8    vbn      n1_s9    vss   nmos_rvt   l=40n  nfin=9 asej={4.5*ja} adej={4.5*ja} psej={4.5*jp} pdej={4.5*jp}  $ 0.4% sigma at tt
Nsnk1j    n1_s9    vbn      n1_en    vss   nmos_rvt   l=40n  nfin=9 asej={9*ja} adej={4.5*ja} psej={9*jp} pdej={4.5*jp}  $ 0.4% sigma at tt
Nen1_n    n1_en    en       vss      vss   nmos_lvt   l=40n  nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}  $ scaled to I1

* pump 2 into vbp
* The sink's stack sits above the switch, and its inner nodes float up while
* the pump is off, so each pulse starts late. The ring's gain from vbp is
* 0.59 of its gain from vctrl at ss with junctions drawn, against 0.3 before,
* so the vbp buffer's noise weighs almost twice as much. The buffer is
* therefore a whole ring stage, and pump 2 follows it at 1.425 times its
* earlier size, which holds the proportional gain near fref/20 at tt.
Nen2_p    p2_en    en_n     vdd      vdd   pmos_lvt   l=20n  nfin=69 asej={69*ja} adej={34.5*ja} psej={69*jp} pdej={34.5*jp}  $ 12 mV at I2, vdd/2 and tt
Nsw2_p    p2_src   dnb      p2_en    vdd   pmos_lvt   l=20n  nfin=69 asej={34.5*ja} adej={69*ja} psej={34.5*jp} pdej={69*jp}  $ p2_en shared with the enable
Nsrc2     vbp      pbias    p2_src   vdd   pmos_lvt   l=40n  nfin=381 asej={381*ja} adej={381*ja} psej={381*jp} pdej={381*jp}  $ 1.5% sigma at tt
Nsnk2a    vbp      vbn      n2_s2    vss   nmos_rvt   l=40n  nfin=114 asej={57*ja} adej={114*ja} psej={57*jp} pdej={114*jp}  $ 3 x 114 fins, 1.0% sigma at tt
Nsnk2b    n2_s2    vbn      n2_s3    vss   nmos_rvt   l=40n  nfin=114 asej={57*ja} adej={57*ja} psej={57*jp} pdej={57*jp}  $ 0.6% sigma at tt
Nsnk2c    n2_s3    vbn      n2_src   vss   nmos_rvt   l=40n  nfin=114 asej={114*ja} adej={57*ja} psej={114*jp} pdej={57*jp}  $ 0.4% sigma at tt
Nsw2_n    n2_src   up       n2_en    vss   nmos_lvt   l=40n  nfin=69 asej={34.5*ja} adej={69*ja} psej={34.5*jp} pdej={69*jp}  $ n2_en shared with the enable
Nen2_n    n2_en    en       vss      vss   nmos_lvt   l=40n  nfin=69 asej={69*ja} adej={34.5*ja} psej={69*jp} pdej={34.5*jp}  $ 12 mV at I2, vdd/2 and tt

* ----------------------------------------------------------------------------
* C1
* ----------------------------------------------------------------------------
* C1 is returned to vdd, so vctrl follows supply steps as the ring loads do.
* Segment k is connected while the band code is below k. C1 in each band
* follows the ring's load in that band, taken as the inverse of the band's
* frequency at vdd/2 and tt, so damping holds from band to band. It goes as
* that load to the power 1.05, which keeps the span clear of its lower limit
* at ff, where the rest of vctrl's load weighs most. C1 stays at 32.3 pF for
* a band at 3.76 GHz, where the loop's damping at N = 16 and tt was set. It
* is 1.25 times its first refit, which holds that damping above 1.35 with
* the gain from vbp that the junctions raised.
*         top      bottom
C1fixed   vctrl    vdd      {22.03p*cap_scale}
Cseg1     vctrl    plate1   {7.841p*cap_scale}
Cseg2     vctrl    plate2   {6.538p*cap_scale}
Cseg3     vctrl    plate3   {5.920p*cap_scale}
Cseg4     vctrl    plate4   {5.252p*cap_scale}
Cseg5     vctrl    plate5   {4.575p*cap_scale}
Cseg6     vctrl    plate6   {3.829p*cap_scale}
Cseg7     vctrl    plate7   {3.310p*cap_scale}

* band decode
* Pass-gate multiplexers stand in for NAND and NOR stacks, so every node is
* driven at every code. Stack nodes left floating between two off devices
* stopped the operating point at ss and -20 C.
*         drain    gate     source   bulk  device     l      fins
Nb2_p     band2_n  band2    vdd      vdd   pmos_rvt   l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static
Nb2_n     band2_n  band2    vss      vss   nmos_rvt   l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static
Nb1_p     band1_n  band1    vdd      vdd   pmos_rvt   l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static
Nb1_n     band1_n  band1    vss      vss   nmos_rvt   l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static

* or10 = band1 ? 1 : band0
Nor_h     or10     band1_n  vdd      vdd   pmos_rvt   l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static
Nor_n     or10     band1_n  band0    vss   nmos_rvt   l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static
Nor_p     or10     band1    band0    vdd   pmos_rvt   l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static

* and10 = band1 ? band0 : 0
Nand_l    and10    band1_n  vss      vss   nmos_rvt   l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static
Nand_n    and10    band1    band0    vss   nmos_rvt   l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static
Nand_p    and10    band1_n  band0    vdd   pmos_rvt   l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static

* seg1_off = band2 ? 1 : or10
Noff1_h   seg1_off band2_n  vdd      vdd   pmos_rvt   l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static
Noff1_n   seg1_off band2_n  or10     vss   nmos_rvt   l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static
Noff1_p   seg1_off band2    or10     vdd   pmos_rvt   l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static

* seg2_off = band2 ? 1 : band1
Noff2_h   seg2_off band2_n  vdd      vdd   pmos_rvt   l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static
Noff2_n   seg2_off band2_n  band1    vss   nmos_rvt   l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static
Noff2_p   seg2_off band2    band1    vdd   pmos_rvt   l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static

* seg3_off = band2 ? 1 : and10
Noff3_h   seg3_off band2_n  vdd      vdd   pmos_rvt   l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static
Noff3_n   seg3_off band2_n  and10    vss   nmos_rvt   l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static
Noff3_p   seg3_off band2    and10    vdd   pmos_rvt   l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static

* plate switches, 0.2 ns with the segment at 8 kOhm fin (tt)
* Each plate has one pull-up or a parallel set with no series stack. An off
* plate floats near vdd and draws no dc current from vctrl.
*         drain    gate     source   bulk  device     l      fins
Nplate1   plate1   seg1_off vdd      vdd   pmos_rvt   l=20n  nfin=282 asej={282*ja} adej={282*ja} psej={282*jp} pdej={282*jp}  $ 7.01 pF
Nplate2   plate2   seg2_off vdd      vdd   pmos_rvt   l=20n  nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp}  $ 5.97 pF
Nplate3   plate3   seg3_off vdd      vdd   pmos_rvt   l=20n  nfin=205 asej={205*ja} adej={205*ja} psej={205*jp} pdej={205*jp}  $ 5.10 pF
Nplate4   plate4   band2    vdd      vdd   pmos_rvt   l=20n  nfin=175 asej={175*ja} adej={175*ja} psej={175*jp} pdej={175*jp}  $ 4.35 pF
Nplate5a  plate5   band2    vdd      vdd   pmos_rvt   l=20n  nfin=149 asej={149*ja} adej={149*ja} psej={149*jp} pdej={149*jp}  $ 3.71 pF, each alone
Nplate5b  plate5   or10     vdd      vdd   pmos_rvt   l=20n  nfin=149 asej={149*ja} adej={149*ja} psej={149*jp} pdej={149*jp}  $ 3.71 pF, each alone
Nplate6a  plate6   band2    vdd      vdd   pmos_rvt   l=20n  nfin=128 asej={128*ja} adej={128*ja} psej={128*jp} pdej={128*jp}  $ 3.19 pF, each alone
Nplate6b  plate6   band1    vdd      vdd   pmos_rvt   l=20n  nfin=128 asej={128*ja} adej={128*ja} psej={128*jp} pdej={128*jp}  $ 3.19 pF, each alone
Nplate7a  plate7   band2    vdd      vdd   pmos_rvt   l=20n  nfin=110 asej={110*ja} adej={110*ja} psej={110*jp} pdej={110*jp}  $ 2.73 pF, each alone
Nplate7b  plate7   band1    vdd      vdd   pmos_rvt   l=20n  nfin=110 asej={110*ja} adej={110*ja} psej={110*jp} pdej={110*jp}  $ 2.73 pF, each alone
Nplate7c  plate7   band0    vdd      vdd   pmos_rvt   l=20n  nfin=110 asej={110*ja} adej={110*ja} psej={110*jp} pdej={110*jp}  $ 2.73 pF, each alone

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_vctrl  vctrl    vss      {0.15f*wire_scale*cap_scale}
Cw_vbp    vbp      vss      {0.15f*wire_scale*cap_scale}
Cw_pbias  pbias    vss      {0.15f*wire_scale*cap_scale}
Cw_en_n   en_n     vss      {0.15f*wire_scale*cap_scale}
Cw_tail   tail     vss      {0.15f*wire_scale*cap_scale}
Cw_mirror mirror   vss      {0.15f*wire_scale*cap_scale}
Cw_rep    replica  vss      {0.15f*wire_scale*cap_scale}
Cw_rep_p  rep_p    vss      {0.15f*wire_scale*cap_scale}
Cw_rep_n  rep_n    vss      {0.15f*wire_scale*cap_scale}
Cw_rep_s2 rep_s2   vss      {0.15f*wire_scale*cap_scale}
Cw_rep_s3 rep_s3   vss      {0.15f*wire_scale*cap_scale}
Cw_p1_en  p1_en    vss      {0.15f*wire_scale*cap_scale}
Cw_p1_sw  p1_sw    vss      {0.15f*wire_scale*cap_scale}
Cw_p1_s2  p1_s2    vss      {0.15f*wire_scale*cap_scale}
Cw_p1_s3  p1_s3    vss      {0.15f*wire_scale*cap_scale}
Cw_p1_s4  p1_s4    vss      {0.15f*wire_scale*cap_scale}
Cw_p1_top p1_top   vss      {0.15f*wire_scale*cap_scale}
Cw_n1_top n1_top   vss      {0.15f*wire_scale*cap_scale}
Cw_n1_sw  n1_sw    vss      {0.15f*wire_scale*cap_scale}
Cw_n1_s2  n1_s2    vss      {0.15f*wire_scale*cap_scale}
Cw_n1_s3  n1_s3    vss      {0.15f*wire_scale*cap_scale}
Cw_n1_s4  n1_s4    vss      {0.15f*wire_scale*cap_scale}
Cw_n1_s5  n1_s5    vss      {0.15f*wire_scale*cap_scale}
Cw_n1_s6  n1_s6    vss      {0.15f*wire_scale*cap_scale}
Cw_n1_s7  n1_s7    vss      {0.15f*wire_scale*cap_scale}
Cw_n1_s8  n1_s8    vss      {0.15f*wire_scale*cap_scale}
Cw_n1_s9  n1_s9    vss      {0.15f*wire_scale*cap_scale}
Cw_n1_en  n1_en    vss      {0.15f*wire_scale*cap_scale}
Cw_p2_en  p2_en    vss      {0.15f*wire_scale*cap_scale}
Cw_p2_src p2_src   vss      {0.15f*wire_scale*cap_scale}
Cw_n2_src n2_src   vss      {0.15f*wire_scale*cap_scale}
Cw_n2_s2  n2_s2    vss      {0.15f*wire_scale*cap_scale}
Cw_n2_s3  n2_s3    vss      {0.15f*wire_scale*cap_scale}
Cw_n2_en  n2_en    vss      {0.15f*wire_scale*cap_scale}
Cw_b2_n   band2_n  vss      {0.15f*wire_scale*cap_scale}
Cw_b1_n   band1_n  vss      {0.15f*wire_scale*cap_scale}
Cw_or10   or10     vss      {0.15f*wire_scale*cap_scale}
Cw_and10  and10    vss      {0.15f*wire_scale*cap_scale}
Cw_off1   seg1_off vss      {0.15f*wire_scale*cap_scale}
Cw_off2   seg2_off vss      {0.15f*wire_scale*cap_scale}
Cw_off3   seg3_off vss      {0.15f*wire_scale*cap_scale}
Cw_plate1 plate1   vss      {0.15f*wire_scale*cap_scale}
Cw_plate2 plate2   vss      {0.15f*wire_scale*cap_scale}
Cw_plate3 plate3   vss      {0.15f*wire_scale*cap_scale}
Cw_plate4 plate4   vss      {0.15f*wire_scale*cap_scale}
Cw_plate5 plate5   vss      {0.15f*wire_scale*cap_scale}
Cw_plate6 plate6   vss      {0.15f*wire_scale*cap_scale}
Cw_plate7 plate7   vss      {0.15f*wire_scale*cap_scale}

.ends kitspan_pump
