* ----------------------------------------------------------------------------
* kitspan_ring.sp    five-stage replica-biased differential ring
* ----------------------------------------------------------------------------
.subckt kitspan_ring vbn vbp band0 band1 band2 outp outn tapp tapn vdd vss

* one fin's source or drain region, 7 nm by the 34 nm between gates
.param ja = 238e-18
.param jp = 82n

* ----------------------------------------------------------------------------
* Delay stages
* ----------------------------------------------------------------------------
* Every device of the stages, the dummies and the band segments is three
* times its first cut (20-fin tails, 32-fin inputs, 10-fin loads). At equal
* figure of merit the ring's phase noise falls as the square root of its
* current, and each device's share of the duty sigma as the square root of
* its fins. The d2s input stages grow by the same factor, so each node keeps
* its share of fixed load and the bands keep their frequencies, apart from
* the wire loads, which do not scale.
* stage 1
Ntail1       tail1       vbn         vss         vss         nmos_rvt   l=40n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp}  $ 60 fins, about 5 uA a fin at vdd/2
Nin1p        n1          outn        tail1       vss         nmos_slvt  l=40n nfin=96 asej={96*ja} adej={96*ja} psej={96*jp} pdej={96*jp}  $ 96 fins: offset under a third of the loads', slvt for headroom
Nin1n        p1          outp        tail1       vss         nmos_slvt  l=40n nfin=96 asej={96*ja} adej={96*ja} psej={96*jp} pdej={96*jp}  $ 96 fins: offset under a third of the loads', slvt for headroom
Ndiode1p     p1          p1          vdd         vdd         pmos_slvt  l=40n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp}  $ 30 fins, slvt: 0.27 V of gate drive at the slow edge
Nbias1p      p1          vbp         vdd         vdd         pmos_slvt  l=40n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp}  $ symmetric load, equal to the diode
Ndiode1n     n1          n1          vdd         vdd         pmos_slvt  l=40n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp}  $ 30 fins, slvt: 0.27 V of gate drive at the slow edge
Nbias1n      n1          vbp         vdd         vdd         pmos_slvt  l=40n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp}  $ symmetric load, equal to the diode

* stage 2
Ntail2       tail2       vbn         vss         vss         nmos_rvt   l=40n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp}  $ 60 fins, about 5 uA a fin at vdd/2
Nin2p        n2          p1          tail2       vss         nmos_slvt  l=40n nfin=96 asej={96*ja} adej={96*ja} psej={96*jp} pdej={96*jp}  $ 96 fins: offset under a third of the loads', slvt for headroom
Nin2n        p2          n1          tail2       vss         nmos_slvt  l=40n nfin=96 asej={96*ja} adej={96*ja} psej={96*jp} pdej={96*jp}  $ 96 fins: offset under a third of the loads', slvt for headroom
Ndiode2p     p2          p2          vdd         vdd         pmos_slvt  l=40n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp}  $ 30 fins, slvt: 0.27 V of gate drive at the slow edge
Nbias2p      p2          vbp         vdd         vdd         pmos_slvt  l=40n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp}  $ symmetric load, equal to the diode
Ndiode2n     n2          n2          vdd         vdd         pmos_slvt  l=40n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp}  $ 30 fins, slvt: 0.27 V of gate drive at the slow edge
Nbias2n      n2          vbp         vdd         vdd         pmos_slvt  l=40n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp}  $ symmetric load, equal to the diode

* stage 3
Ntail3       tail3       vbn         vss         vss         nmos_rvt   l=40n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp}  $ 60 fins, about 5 uA a fin at vdd/2
Nin3p        tapn        p2          tail3       vss         nmos_slvt  l=40n nfin=96 asej={96*ja} adej={96*ja} psej={96*jp} pdej={96*jp}  $ 96 fins: offset under a third of the loads', slvt for headroom
Nin3n        tapp        n2          tail3       vss         nmos_slvt  l=40n nfin=96 asej={96*ja} adej={96*ja} psej={96*jp} pdej={96*jp}  $ 96 fins: offset under a third of the loads', slvt for headroom
Ndiode3p     tapp        tapp        vdd         vdd         pmos_slvt  l=40n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp}  $ 30 fins, slvt: 0.27 V of gate drive at the slow edge
Nbias3p      tapp        vbp         vdd         vdd         pmos_slvt  l=40n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp}  $ symmetric load, equal to the diode
Ndiode3n     tapn        tapn        vdd         vdd         pmos_slvt  l=40n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp}  $ 30 fins, slvt: 0.27 V of gate drive at the slow edge
Nbias3n      tapn        vbp         vdd         vdd         pmos_slvt  l=40n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp}  $ symmetric load, equal to the diode

* stage 4
Ntail4       tail4       vbn         vss         vss         nmos_rvt   l=40n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp}  $ 60 fins, about 5 uA a fin at vdd/2
Nin4p        n4          tapp        tail4       vss         nmos_slvt  l=40n nfin=96 asej={96*ja} adej={96*ja} psej={96*jp} pdej={96*jp}  $ 96 fins: offset under a third of the loads', slvt for headroom
Nin4n        p4          tapn        tail4       vss         nmos_slvt  l=40n nfin=96 asej={96*ja} adej={96*ja} psej={96*jp} pdej={96*jp}  $ 96 fins: offset under a third of the loads', slvt for headroom
Ndiode4p     p4          p4          vdd         vdd         pmos_slvt  l=40n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp}  $ 30 fins, slvt: 0.27 V of gate drive at the slow edge
Nbias4p      p4          vbp         vdd         vdd         pmos_slvt  l=40n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp}  $ symmetric load, equal to the diode
Ndiode4n     n4          n4          vdd         vdd         pmos_slvt  l=40n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp}  $ 30 fins, slvt: 0.27 V of gate drive at the slow edge
Nbias4n      n4          vbp         vdd         vdd         pmos_slvt  l=40n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp}  $ symmetric load, equal to the diode

* stage 5
Ntail5       tail5       vbn         vss         vss         nmos_rvt   l=40n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp}  $ 60 fins, about 5 uA a fin at vdd/2
Nin5p        outn        p4          tail5       vss         nmos_slvt  l=40n nfin=96 asej={96*ja} adej={96*ja} psej={96*jp} pdej={96*jp}  $ 96 fins: offset under a third of the loads', slvt for headroom
Nin5n        outp        n4          tail5       vss         nmos_slvt  l=40n nfin=96 asej={96*ja} adej={96*ja} psej={96*jp} pdej={96*jp}  $ 96 fins: offset under a third of the loads', slvt for headroom
Ndiode5p     outp        outp        vdd         vdd         pmos_slvt  l=40n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp}  $ 30 fins, slvt: 0.27 V of gate drive at the slow edge
Nbias5p      outp        vbp         vdd         vdd         pmos_slvt  l=40n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp}  $ symmetric load, equal to the diode
Ndiode5n     outn        outn        vdd         vdd         pmos_slvt  l=40n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp}  $ 30 fins, slvt: 0.27 V of gate drive at the slow edge
Nbias5n      outn        vbp         vdd         vdd         pmos_slvt  l=40n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp}  $ symmetric load, equal to the diode

* ----------------------------------------------------------------------------
* Dummy d2s inputs
* ----------------------------------------------------------------------------
Ndummy_p1    vss         p1          vss         vss         nmos_rvt   l=20n nfin=108 asej={108*ja} adej={108*ja} psej={108*jp} pdej={108*jp}  $ two d2s input gates, 108 fins
Ndummy_n1    vss         n1          vss         vss         nmos_rvt   l=20n nfin=108 asej={108*ja} adej={108*ja} psej={108*jp} pdej={108*jp}  $ two d2s input gates, 108 fins
Ndummy_p2    vss         p2          vss         vss         nmos_rvt   l=20n nfin=108 asej={108*ja} adej={108*ja} psej={108*jp} pdej={108*jp}  $ two d2s input gates, 108 fins
Ndummy_n2    vss         n2          vss         vss         nmos_rvt   l=20n nfin=108 asej={108*ja} adej={108*ja} psej={108*jp} pdej={108*jp}  $ two d2s input gates, 108 fins
Ndummy_p4    vss         p4          vss         vss         nmos_rvt   l=20n nfin=108 asej={108*ja} adej={108*ja} psej={108*jp} pdej={108*jp}  $ two d2s input gates, 108 fins
Ndummy_n4    vss         n4          vss         vss         nmos_rvt   l=20n nfin=108 asej={108*ja} adej={108*ja} psej={108*jp} pdej={108*jp}  $ two d2s input gates, 108 fins

* ----------------------------------------------------------------------------
* Band segments
* ----------------------------------------------------------------------------
* Each segment is the gate of an slvt device whose channel the switch ties to
* ground. Its capacitance moves with the kit's gate capacitance, as the
* stages' own load does. An off segment leaves its channel node floating, and
* that node's wire load then sits on the ring node in series with the segment,
* so every floating node slows the top band, by 5% in all with wire loads
* doubled at ss and -20 C. Four segments on each output, switched in the
* combinations below, give the eight bands and leave four floating nodes in
* band 7, where seven unary segments would leave seven. Sizes were fitted to
* the band frequencies at vdd/2 that the search bench measured at both
* temperature ends of every corner, with wire_scale 1 and 2. A second trim
* moved fins from d to a, so that the step from band 5 (b alone) to band 6 (a
* alone) stays near 1.18 at ss, where it had reached 1.21 at -20 C and pushed
* the count for N = 14 to the window's edge. The threefold ring kept every
* count inside the window with each segment and switch scaled by three.
*
*   band   segments on    fins
*   0      a  b  c  d     396
*   1      a     c  d     315
*   2      a  b  c        252
*   3      a        d     186
*   4            c        129
*   5         b            81
*   6      a               42
*   7      none             0
* p1
Nswa_p1      p1_sa       sa          vss         vss         nmos_lvt   l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp}  $ a third of its segment's fins
Ncapa_p1     p1_sa       p1          p1_sa       vss         nmos_slvt  l=40n nfin=42 asej={42*ja} adej={42*ja} psej={42*jp} pdej={42*jp}  $ band 6 alone, one step over band 7
Nswb_p1      p1_sb       sb          vss         vss         nmos_lvt   l=20n nfin=27 asej={27*ja} adej={27*ja} psej={27*jp} pdej={27*jp}  $ a third of its segment's fins
Ncapb_p1     p1_sb       p1          p1_sb       vss         nmos_slvt  l=40n nfin=81 asej={81*ja} adej={81*ja} psej={81*jp} pdej={81*jp}  $ band 5 alone
Nswc_p1      p1_sc       sc          vss         vss         nmos_lvt   l=20n nfin=42 asej={42*ja} adej={42*ja} psej={42*jp} pdej={42*jp}  $ a third of its segment's fins
Ncapc_p1     p1_sc       p1          p1_sc       vss         nmos_slvt  l=40n nfin=129 asej={129*ja} adej={129*ja} psej={129*jp} pdej={129*jp}  $ band 4 alone
Nswd_p1      p1_sd       sd          vss         vss         nmos_lvt   l=20n nfin=48 asej={48*ja} adej={48*ja} psej={48*jp} pdej={48*jp}  $ a third of its segment's fins
Ncapd_p1     p1_sd       p1          p1_sd       vss         nmos_slvt  l=40n nfin=144 asej={144*ja} adej={144*ja} psej={144*jp} pdej={144*jp}  $ with a, band 3
* n1
Nswa_n1      n1_sa       sa          vss         vss         nmos_lvt   l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp}  $ a third of its segment's fins
Ncapa_n1     n1_sa       n1          n1_sa       vss         nmos_slvt  l=40n nfin=42 asej={42*ja} adej={42*ja} psej={42*jp} pdej={42*jp}  $ band 6 alone, one step over band 7
Nswb_n1      n1_sb       sb          vss         vss         nmos_lvt   l=20n nfin=27 asej={27*ja} adej={27*ja} psej={27*jp} pdej={27*jp}  $ a third of its segment's fins
Ncapb_n1     n1_sb       n1          n1_sb       vss         nmos_slvt  l=40n nfin=81 asej={81*ja} adej={81*ja} psej={81*jp} pdej={81*jp}  $ band 5 alone
Nswc_n1      n1_sc       sc          vss         vss         nmos_lvt   l=20n nfin=42 asej={42*ja} adej={42*ja} psej={42*jp} pdej={42*jp}  $ a third of its segment's fins
Ncapc_n1     n1_sc       n1          n1_sc       vss         nmos_slvt  l=40n nfin=129 asej={129*ja} adej={129*ja} psej={129*jp} pdej={129*jp}  $ band 4 alone
Nswd_n1      n1_sd       sd          vss         vss         nmos_lvt   l=20n nfin=48 asej={48*ja} adej={48*ja} psej={48*jp} pdej={48*jp}  $ a third of its segment's fins
Ncapd_n1     n1_sd       n1          n1_sd       vss         nmos_slvt  l=40n nfin=144 asej={144*ja} adej={144*ja} psej={144*jp} pdej={144*jp}  $ with a, band 3
* p2
Nswa_p2      p2_sa       sa          vss         vss         nmos_lvt   l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp}  $ a third of its segment's fins
Ncapa_p2     p2_sa       p2          p2_sa       vss         nmos_slvt  l=40n nfin=42 asej={42*ja} adej={42*ja} psej={42*jp} pdej={42*jp}  $ band 6 alone, one step over band 7
Nswb_p2      p2_sb       sb          vss         vss         nmos_lvt   l=20n nfin=27 asej={27*ja} adej={27*ja} psej={27*jp} pdej={27*jp}  $ a third of its segment's fins
Ncapb_p2     p2_sb       p2          p2_sb       vss         nmos_slvt  l=40n nfin=81 asej={81*ja} adej={81*ja} psej={81*jp} pdej={81*jp}  $ band 5 alone
Nswc_p2      p2_sc       sc          vss         vss         nmos_lvt   l=20n nfin=42 asej={42*ja} adej={42*ja} psej={42*jp} pdej={42*jp}  $ a third of its segment's fins
Ncapc_p2     p2_sc       p2          p2_sc       vss         nmos_slvt  l=40n nfin=129 asej={129*ja} adej={129*ja} psej={129*jp} pdej={129*jp}  $ band 4 alone
Nswd_p2      p2_sd       sd          vss         vss         nmos_lvt   l=20n nfin=48 asej={48*ja} adej={48*ja} psej={48*jp} pdej={48*jp}  $ a third of its segment's fins
Ncapd_p2     p2_sd       p2          p2_sd       vss         nmos_slvt  l=40n nfin=144 asej={144*ja} adej={144*ja} psej={144*jp} pdej={144*jp}  $ with a, band 3
* n2
Nswa_n2      n2_sa       sa          vss         vss         nmos_lvt   l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp}  $ a third of its segment's fins
Ncapa_n2     n2_sa       n2          n2_sa       vss         nmos_slvt  l=40n nfin=42 asej={42*ja} adej={42*ja} psej={42*jp} pdej={42*jp}  $ band 6 alone, one step over band 7
Nswb_n2      n2_sb       sb          vss         vss         nmos_lvt   l=20n nfin=27 asej={27*ja} adej={27*ja} psej={27*jp} pdej={27*jp}  $ a third of its segment's fins
Ncapb_n2     n2_sb       n2          n2_sb       vss         nmos_slvt  l=40n nfin=81 asej={81*ja} adej={81*ja} psej={81*jp} pdej={81*jp}  $ band 5 alone
Nswc_n2      n2_sc       sc          vss         vss         nmos_lvt   l=20n nfin=42 asej={42*ja} adej={42*ja} psej={42*jp} pdej={42*jp}  $ a third of its segment's fins
Ncapc_n2     n2_sc       n2          n2_sc       vss         nmos_slvt  l=40n nfin=129 asej={129*ja} adej={129*ja} psej={129*jp} pdej={129*jp}  $ band 4 alone
Nswd_n2      n2_sd       sd          vss         vss         nmos_lvt   l=20n nfin=48 asej={48*ja} adej={48*ja} psej={48*jp} pdej={48*jp}  $ a third of its segment's fins
Ncapd_n2     n2_sd       n2          n2_sd       vss         nmos_slvt  l=40n nfin=144 asej={144*ja} adej={144*ja} psej={144*jp} pdej={144*jp}  $ with a, band 3
* tapp
Nswa_tapp    tapp_sa     sa          vss         vss         nmos_lvt   l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp}  $ a third of its segment's fins
Ncapa_tapp   tapp_sa     tapp        tapp_sa     vss         nmos_slvt  l=40n nfin=42 asej={42*ja} adej={42*ja} psej={42*jp} pdej={42*jp}  $ band 6 alone, one step over band 7
Nswb_tapp    tapp_sb     sb          vss         vss         nmos_lvt   l=20n nfin=27 asej={27*ja} adej={27*ja} psej={27*jp} pdej={27*jp}  $ a third of its segment's fins
Ncapb_tapp   tapp_sb     tapp        tapp_sb     vss         nmos_slvt  l=40n nfin=81 asej={81*ja} adej={81*ja} psej={81*jp} pdej={81*jp}  $ band 5 alone
Nswc_tapp    tapp_sc     sc          vss         vss         nmos_lvt   l=20n nfin=42 asej={42*ja} adej={42*ja} psej={42*jp} pdej={42*jp}  $ a third of its segment's fins
Ncapc_tapp   tapp_sc     tapp        tapp_sc     vss         nmos_slvt  l=40n nfin=129 asej={129*ja} adej={129*ja} psej={129*jp} pdej={129*jp}  $ band 4 alone
Nswd_tapp    tapp_sd     sd          vss         vss         nmos_lvt   l=20n nfin=48 asej={48*ja} adej={48*ja} psej={48*jp} pdej={48*jp}  $ a third of its segment's fins
Ncapd_tapp   tapp_sd     tapp        tapp_sd     vss         nmos_slvt  l=40n nfin=144 asej={144*ja} adej={144*ja} psej={144*jp} pdej={144*jp}  $ with a, band 3
* tapn
Nswa_tapn    tapn_sa     sa          vss         vss         nmos_lvt   l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp}  $ a third of its segment's fins
Ncapa_tapn   tapn_sa     tapn        tapn_sa     vss         nmos_slvt  l=40n nfin=42 asej={42*ja} adej={42*ja} psej={42*jp} pdej={42*jp}  $ band 6 alone, one step over band 7
Nswb_tapn    tapn_sb     sb          vss         vss         nmos_lvt   l=20n nfin=27 asej={27*ja} adej={27*ja} psej={27*jp} pdej={27*jp}  $ a third of its segment's fins
Ncapb_tapn   tapn_sb     tapn        tapn_sb     vss         nmos_slvt  l=40n nfin=81 asej={81*ja} adej={81*ja} psej={81*jp} pdej={81*jp}  $ band 5 alone
Nswc_tapn    tapn_sc     sc          vss         vss         nmos_lvt   l=20n nfin=42 asej={42*ja} adej={42*ja} psej={42*jp} pdej={42*jp}  $ a third of its segment's fins
Ncapc_tapn   tapn_sc     tapn        tapn_sc     vss         nmos_slvt  l=40n nfin=129 asej={129*ja} adej={129*ja} psej={129*jp} pdej={129*jp}  $ band 4 alone
Nswd_tapn    tapn_sd     sd          vss         vss         nmos_lvt   l=20n nfin=48 asej={48*ja} adej={48*ja} psej={48*jp} pdej={48*jp}  $ a third of its segment's fins
Ncapd_tapn   tapn_sd     tapn        tapn_sd     vss         nmos_slvt  l=40n nfin=144 asej={144*ja} adej={144*ja} psej={144*jp} pdej={144*jp}  $ with a, band 3
* p4
Nswa_p4      p4_sa       sa          vss         vss         nmos_lvt   l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp}  $ a third of its segment's fins
Ncapa_p4     p4_sa       p4          p4_sa       vss         nmos_slvt  l=40n nfin=42 asej={42*ja} adej={42*ja} psej={42*jp} pdej={42*jp}  $ band 6 alone, one step over band 7
Nswb_p4      p4_sb       sb          vss         vss         nmos_lvt   l=20n nfin=27 asej={27*ja} adej={27*ja} psej={27*jp} pdej={27*jp}  $ a third of its segment's fins
Ncapb_p4     p4_sb       p4          p4_sb       vss         nmos_slvt  l=40n nfin=81 asej={81*ja} adej={81*ja} psej={81*jp} pdej={81*jp}  $ band 5 alone
Nswc_p4      p4_sc       sc          vss         vss         nmos_lvt   l=20n nfin=42 asej={42*ja} adej={42*ja} psej={42*jp} pdej={42*jp}  $ a third of its segment's fins
Ncapc_p4     p4_sc       p4          p4_sc       vss         nmos_slvt  l=40n nfin=129 asej={129*ja} adej={129*ja} psej={129*jp} pdej={129*jp}  $ band 4 alone
Nswd_p4      p4_sd       sd          vss         vss         nmos_lvt   l=20n nfin=48 asej={48*ja} adej={48*ja} psej={48*jp} pdej={48*jp}  $ a third of its segment's fins
Ncapd_p4     p4_sd       p4          p4_sd       vss         nmos_slvt  l=40n nfin=144 asej={144*ja} adej={144*ja} psej={144*jp} pdej={144*jp}  $ with a, band 3
* n4
Nswa_n4      n4_sa       sa          vss         vss         nmos_lvt   l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp}  $ a third of its segment's fins
Ncapa_n4     n4_sa       n4          n4_sa       vss         nmos_slvt  l=40n nfin=42 asej={42*ja} adej={42*ja} psej={42*jp} pdej={42*jp}  $ band 6 alone, one step over band 7
Nswb_n4      n4_sb       sb          vss         vss         nmos_lvt   l=20n nfin=27 asej={27*ja} adej={27*ja} psej={27*jp} pdej={27*jp}  $ a third of its segment's fins
Ncapb_n4     n4_sb       n4          n4_sb       vss         nmos_slvt  l=40n nfin=81 asej={81*ja} adej={81*ja} psej={81*jp} pdej={81*jp}  $ band 5 alone
Nswc_n4      n4_sc       sc          vss         vss         nmos_lvt   l=20n nfin=42 asej={42*ja} adej={42*ja} psej={42*jp} pdej={42*jp}  $ a third of its segment's fins
Ncapc_n4     n4_sc       n4          n4_sc       vss         nmos_slvt  l=40n nfin=129 asej={129*ja} adej={129*ja} psej={129*jp} pdej={129*jp}  $ band 4 alone
Nswd_n4      n4_sd       sd          vss         vss         nmos_lvt   l=20n nfin=48 asej={48*ja} adej={48*ja} psej={48*jp} pdej={48*jp}  $ a third of its segment's fins
Ncapd_n4     n4_sd       n4          n4_sd       vss         nmos_slvt  l=40n nfin=144 asej={144*ja} adej={144*ja} psej={144*jp} pdej={144*jp}  $ with a, band 3
* outp
Nswa_outp    outp_sa     sa          vss         vss         nmos_lvt   l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp}  $ a third of its segment's fins
Ncapa_outp   outp_sa     outp        outp_sa     vss         nmos_slvt  l=40n nfin=42 asej={42*ja} adej={42*ja} psej={42*jp} pdej={42*jp}  $ band 6 alone, one step over band 7
Nswb_outp    outp_sb     sb          vss         vss         nmos_lvt   l=20n nfin=27 asej={27*ja} adej={27*ja} psej={27*jp} pdej={27*jp}  $ a third of its segment's fins
Ncapb_outp   outp_sb     outp        outp_sb     vss         nmos_slvt  l=40n nfin=81 asej={81*ja} adej={81*ja} psej={81*jp} pdej={81*jp}  $ band 5 alone
Nswc_outp    outp_sc     sc          vss         vss         nmos_lvt   l=20n nfin=42 asej={42*ja} adej={42*ja} psej={42*jp} pdej={42*jp}  $ a third of its segment's fins
Ncapc_outp   outp_sc     outp        outp_sc     vss         nmos_slvt  l=40n nfin=129 asej={129*ja} adej={129*ja} psej={129*jp} pdej={129*jp}  $ band 4 alone
Nswd_outp    outp_sd     sd          vss         vss         nmos_lvt   l=20n nfin=48 asej={48*ja} adej={48*ja} psej={48*jp} pdej={48*jp}  $ a third of its segment's fins
Ncapd_outp   outp_sd     outp        outp_sd     vss         nmos_slvt  l=40n nfin=144 asej={144*ja} adej={144*ja} psej={144*jp} pdej={144*jp}  $ with a, band 3
* outn
Nswa_outn    outn_sa     sa          vss         vss         nmos_lvt   l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp}  $ a third of its segment's fins
Ncapa_outn   outn_sa     outn        outn_sa     vss         nmos_slvt  l=40n nfin=42 asej={42*ja} adej={42*ja} psej={42*jp} pdej={42*jp}  $ band 6 alone, one step over band 7
Nswb_outn    outn_sb     sb          vss         vss         nmos_lvt   l=20n nfin=27 asej={27*ja} adej={27*ja} psej={27*jp} pdej={27*jp}  $ a third of its segment's fins
Ncapb_outn   outn_sb     outn        outn_sb     vss         nmos_slvt  l=40n nfin=81 asej={81*ja} adej={81*ja} psej={81*jp} pdej={81*jp}  $ band 5 alone
Nswc_outn    outn_sc     sc          vss         vss         nmos_lvt   l=20n nfin=42 asej={42*ja} adej={42*ja} psej={42*jp} pdej={42*jp}  $ a third of its segment's fins
Ncapc_outn   outn_sc     outn        outn_sc     vss         nmos_slvt  l=40n nfin=129 asej={129*ja} adej={129*ja} psej={129*jp} pdej={129*jp}  $ band 4 alone
Nswd_outn    outn_sd     sd          vss         vss         nmos_lvt   l=20n nfin=48 asej={48*ja} adej={48*ja} psej={48*jp} pdej={48*jp}  $ a third of its segment's fins
Ncapd_outn   outn_sd     outn        outn_sd     vss         nmos_slvt  l=40n nfin=144 asej={144*ja} adej={144*ja} psej={144*jp} pdej={144*jp}  $ with a, band 3

* ----------------------------------------------------------------------------
* Band decoder
* ----------------------------------------------------------------------------
* band0_b = not band0, band2_b = not band2
Nb0bp        band0_b     band0       vdd         vdd         pmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Nb0bn        band0_b     band0       vss         vss         nmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Nb2bp        band2_b     band2       vdd         vdd         pmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Nb2bn        band2_b     band2       vss         vss         nmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
* sx_b = nand(band1, band0_b), sx = not sx_b
Nsxbp1       sx_b        band1       vdd         vdd         pmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Nsxbp2       sx_b        band0_b     vdd         vdd         pmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Nsxbn1       sx_b        band1       sx_pd       vss         nmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Nsxbn2       sx_pd       band0_b     vss         vss         nmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Nsxp         sx          sx_b        vdd         vdd         pmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Nsxn         sx          sx_b        vss         vss         nmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
* sa = nand(band2, sx_b)
Nsap1        sa          band2       vdd         vdd         pmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Nsap2        sa          sx_b        vdd         vdd         pmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Nsan1        sa          band2       sa_pd       vss         nmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Nsan2        sa_pd       sx_b        vss         vss         nmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
* sd = nor(band2, sx)
Nsdp1        sd_pu       band2       vdd         vdd         pmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Nsdp2        sd          sx          sd_pu       vdd         pmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Nsdn1        sd          band2       vss         vss         nmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Nsdn2        sd          sx          vss         vss         nmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
* sc = not majority(band0, band1, band2), mirror gate
Nscp1        sc          band0       sc_pu1      vdd         pmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Nscp2        sc_pu1      band1       vdd         vdd         pmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Nscp3        sc          band2       sc_pu2      vdd         pmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Nscp4        sc_pu2      band0       vdd         vdd         pmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Nscp5        sc_pu2      band1       vdd         vdd         pmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Nscn1        sc          band0       sc_pd1      vss         nmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Nscn2        sc_pd1      band1       vss         vss         nmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Nscn3        sc          band2       sc_pd2      vss         nmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Nscn4        sc_pd2      band0       vss         vss         nmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Nscn5        sc_pd2      band1       vss         vss         nmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
* se = xnor(band0, band2), as not(band0 and band2_b or band0_b and band2)
Nsep1        se_pu       band0       vdd         vdd         pmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Nsep2        se_pu       band2_b     vdd         vdd         pmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Nsep3        se          band0_b     se_pu       vdd         pmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Nsep4        se          band2       se_pu       vdd         pmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Nsen1        se          band0       se_pd1      vss         nmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Nsen2        se_pd1      band2_b     vss         vss         nmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Nsen3        se          band0_b     se_pd2      vss         nmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Nsen4        se_pd2      band2       vss         vss         nmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
* sz = nand(band1, band2)
Nszp1        sz          band1       vdd         vdd         pmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Nszp2        sz          band2       vdd         vdd         pmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Nszn1        sz          band1       sz_pd       vss         nmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Nszn2        sz_pd       band2       vss         vss         nmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
* sb = and(se, sz)
Nsbbp1       sb_b        se          vdd         vdd         pmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Nsbbp2       sb_b        sz          vdd         vdd         pmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Nsbbn1       sb_b        se          sb_pd       vss         nmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Nsbbn2       sb_pd       sz          vss         vss         nmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Nsbp         sb          sb_b        vdd         vdd         pmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Nsbn         sb          sb_b        vss         vss         nmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Ctail1       tail1       vss         {0.15f*wire_scale*cap_scale}
Ctail2       tail2       vss         {0.15f*wire_scale*cap_scale}
Ctail3       tail3       vss         {0.15f*wire_scale*cap_scale}
Ctail4       tail4       vss         {0.15f*wire_scale*cap_scale}
Ctail5       tail5       vss         {0.15f*wire_scale*cap_scale}
Cp1          p1          vss         {0.15f*wire_scale*cap_scale}
Cn1          n1          vss         {0.15f*wire_scale*cap_scale}
Cp2          p2          vss         {0.15f*wire_scale*cap_scale}
Cn2          n2          vss         {0.15f*wire_scale*cap_scale}
Ctapp        tapp        vss         {0.15f*wire_scale*cap_scale}
Ctapn        tapn        vss         {0.15f*wire_scale*cap_scale}
Cp4          p4          vss         {0.15f*wire_scale*cap_scale}
Cn4          n4          vss         {0.15f*wire_scale*cap_scale}
Coutp        outp        vss         {0.15f*wire_scale*cap_scale}
Coutn        outn        vss         {0.15f*wire_scale*cap_scale}
Cp1_sa       p1_sa       vss         {0.15f*wire_scale*cap_scale}
Cp1_sb       p1_sb       vss         {0.15f*wire_scale*cap_scale}
Cp1_sc       p1_sc       vss         {0.15f*wire_scale*cap_scale}
Cp1_sd       p1_sd       vss         {0.15f*wire_scale*cap_scale}
Cn1_sa       n1_sa       vss         {0.15f*wire_scale*cap_scale}
Cn1_sb       n1_sb       vss         {0.15f*wire_scale*cap_scale}
Cn1_sc       n1_sc       vss         {0.15f*wire_scale*cap_scale}
Cn1_sd       n1_sd       vss         {0.15f*wire_scale*cap_scale}
Cp2_sa       p2_sa       vss         {0.15f*wire_scale*cap_scale}
Cp2_sb       p2_sb       vss         {0.15f*wire_scale*cap_scale}
Cp2_sc       p2_sc       vss         {0.15f*wire_scale*cap_scale}
Cp2_sd       p2_sd       vss         {0.15f*wire_scale*cap_scale}
Cn2_sa       n2_sa       vss         {0.15f*wire_scale*cap_scale}
Cn2_sb       n2_sb       vss         {0.15f*wire_scale*cap_scale}
Cn2_sc       n2_sc       vss         {0.15f*wire_scale*cap_scale}
Cn2_sd       n2_sd       vss         {0.15f*wire_scale*cap_scale}
Ctapp_sa     tapp_sa     vss         {0.15f*wire_scale*cap_scale}
Ctapp_sb     tapp_sb     vss         {0.15f*wire_scale*cap_scale}
Ctapp_sc     tapp_sc     vss         {0.15f*wire_scale*cap_scale}
Ctapp_sd     tapp_sd     vss         {0.15f*wire_scale*cap_scale}
Ctapn_sa     tapn_sa     vss         {0.15f*wire_scale*cap_scale}
Ctapn_sb     tapn_sb     vss         {0.15f*wire_scale*cap_scale}
Ctapn_sc     tapn_sc     vss         {0.15f*wire_scale*cap_scale}
Ctapn_sd     tapn_sd     vss         {0.15f*wire_scale*cap_scale}
Cp4_sa       p4_sa       vss         {0.15f*wire_scale*cap_scale}
Cp4_sb       p4_sb       vss         {0.15f*wire_scale*cap_scale}
Cp4_sc       p4_sc       vss         {0.15f*wire_scale*cap_scale}
Cp4_sd       p4_sd       vss         {0.15f*wire_scale*cap_scale}
Cn4_sa       n4_sa       vss         {0.15f*wire_scale*cap_scale}
Cn4_sb       n4_sb       vss         {0.15f*wire_scale*cap_scale}
Cn4_sc       n4_sc       vss         {0.15f*wire_scale*cap_scale}
Cn4_sd       n4_sd       vss         {0.15f*wire_scale*cap_scale}
Coutp_sa     outp_sa     vss         {0.15f*wire_scale*cap_scale}
Coutp_sb     outp_sb     vss         {0.15f*wire_scale*cap_scale}
Coutp_sc     outp_sc     vss         {0.15f*wire_scale*cap_scale}
Coutp_sd     outp_sd     vss         {0.15f*wire_scale*cap_scale}
Coutn_sa     outn_sa     vss         {0.15f*wire_scale*cap_scale}
Coutn_sb     outn_sb     vss         {0.15f*wire_scale*cap_scale}
Coutn_sc     outn_sc     vss         {0.15f*wire_scale*cap_scale}
Coutn_sd     outn_sd     vss         {0.15f*wire_scale*cap_scale}
Cband2_b     band2_b     vss         {0.15f*wire_scale*cap_scale}
Cband0_b     band0_b     vss         {0.15f*wire_scale*cap_scale}
Csx_b        sx_b        vss         {0.15f*wire_scale*cap_scale}
Csx_pd       sx_pd       vss         {0.15f*wire_scale*cap_scale}
Csx          sx          vss         {0.15f*wire_scale*cap_scale}
Csa          sa          vss         {0.15f*wire_scale*cap_scale}
Csa_pd       sa_pd       vss         {0.15f*wire_scale*cap_scale}
Csd_pu       sd_pu       vss         {0.15f*wire_scale*cap_scale}
Csd          sd          vss         {0.15f*wire_scale*cap_scale}
Csc          sc          vss         {0.15f*wire_scale*cap_scale}
Csc_pu1      sc_pu1      vss         {0.15f*wire_scale*cap_scale}
Csc_pu2      sc_pu2      vss         {0.15f*wire_scale*cap_scale}
Csc_pd1      sc_pd1      vss         {0.15f*wire_scale*cap_scale}
Csc_pd2      sc_pd2      vss         {0.15f*wire_scale*cap_scale}
Cse_pu       se_pu       vss         {0.15f*wire_scale*cap_scale}
Cse          se          vss         {0.15f*wire_scale*cap_scale}
Cse_pd1      se_pd1      vss         {0.15f*wire_scale*cap_scale}
Cse_pd2      se_pd2      vss         {0.15f*wire_scale*cap_scale}
Csz          sz          vss         {0.15f*wire_scale*cap_scale}
Csz_pd       sz_pd       vss         {0.15f*wire_scale*cap_scale}
Csb_b        sb_b        vss         {0.15f*wire_scale*cap_scale}
Csb_pd       sb_pd       vss         {0.15f*wire_scale*cap_scale}
Csb          sb          vss         {0.15f*wire_scale*cap_scale}

.ends kitspan_ring
