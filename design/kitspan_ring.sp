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
* The ring's own drains are most of the top band's load, so every drain
* region on a ring node is shared: each input device is drawn as two fingers
* around one drain, and each diode abuts its bias load drain to drain. At
* equal figure of merit the ring's phase noise falls as the square root of
* its current, and each device's share of the duty sigma as the square root
* of its fins.

* stage 1
Ntail1       tail1       vbn         vss         vss         nmos_rvt   l=40n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp}  $ 60 fins, about 5 uA a fin at vdd/2
Nin1p        n1          outn        tail1       vss         nmos_slvt  l=40n nfin=48 nf=2 asej={96*ja} adej={48*ja} psej={96*jp} pdej={48*jp}  $ two fingers around one drain, offset under a third of the loads'
Nin1n        p1          outp        tail1       vss         nmos_slvt  l=40n nfin=48 nf=2 asej={96*ja} adej={48*ja} psej={96*jp} pdej={48*jp}  $ two fingers around one drain, offset under a third of the loads'
Ndiode1p     p1          p1          vdd         vdd         pmos_slvt  l=40n nfin=30 asej={30*ja} adej={15*ja} psej={30*jp} pdej={15*jp}  $ drain shared with the bias load
Nbias1p      p1          vbp         vdd         vdd         pmos_slvt  l=40n nfin=30 asej={30*ja} adej={15*ja} psej={30*jp} pdej={15*jp}  $ symmetric load, equal to the diode
Ndiode1n     n1          n1          vdd         vdd         pmos_slvt  l=40n nfin=30 asej={30*ja} adej={15*ja} psej={30*jp} pdej={15*jp}  $ drain shared with the bias load
Nbias1n      n1          vbp         vdd         vdd         pmos_slvt  l=40n nfin=30 asej={30*ja} adej={15*ja} psej={30*jp} pdej={15*jp}  $ symmetric load, equal to the diode

* stage 2
Ntail2       tail2       vbn         vss         vss         nmos_rvt   l=40n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp}  $ 60 fins, about 5 uA a fin at vdd/2
Nin2p        n2          p1          tail2       vss         nmos_slvt  l=40n nfin=48 nf=2 asej={96*ja} adej={48*ja} psej={96*jp} pdej={48*jp}  $ two fingers around one drain, offset under a third of the loads'
Nin2n        p2          n1          tail2       vss         nmos_slvt  l=40n nfin=48 nf=2 asej={96*ja} adej={48*ja} psej={96*jp} pdej={48*jp}  $ two fingers around one drain, offset under a third of the loads'
Ndiode2p     p2          p2          vdd         vdd         pmos_slvt  l=40n nfin=30 asej={30*ja} adej={15*ja} psej={30*jp} pdej={15*jp}  $ drain shared with the bias load
Nbias2p      p2          vbp         vdd         vdd         pmos_slvt  l=40n nfin=30 asej={30*ja} adej={15*ja} psej={30*jp} pdej={15*jp}  $ symmetric load, equal to the diode
Ndiode2n     n2          n2          vdd         vdd         pmos_slvt  l=40n nfin=30 asej={30*ja} adej={15*ja} psej={30*jp} pdej={15*jp}  $ drain shared with the bias load
Nbias2n      n2          vbp         vdd         vdd         pmos_slvt  l=40n nfin=30 asej={30*ja} adej={15*ja} psej={30*jp} pdej={15*jp}  $ symmetric load, equal to the diode

* stage 3
Ntail3       tail3       vbn         vss         vss         nmos_rvt   l=40n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp}  $ 60 fins, about 5 uA a fin at vdd/2
Nin3p        tapn        p2          tail3       vss         nmos_slvt  l=40n nfin=48 nf=2 asej={96*ja} adej={48*ja} psej={96*jp} pdej={48*jp}  $ two fingers around one drain, offset under a third of the loads'
Nin3n        tapp        n2          tail3       vss         nmos_slvt  l=40n nfin=48 nf=2 asej={96*ja} adej={48*ja} psej={96*jp} pdej={48*jp}  $ two fingers around one drain, offset under a third of the loads'
Ndiode3p     tapp        tapp        vdd         vdd         pmos_slvt  l=40n nfin=30 asej={30*ja} adej={15*ja} psej={30*jp} pdej={15*jp}  $ drain shared with the bias load
Nbias3p      tapp        vbp         vdd         vdd         pmos_slvt  l=40n nfin=30 asej={30*ja} adej={15*ja} psej={30*jp} pdej={15*jp}  $ symmetric load, equal to the diode
Ndiode3n     tapn        tapn        vdd         vdd         pmos_slvt  l=40n nfin=30 asej={30*ja} adej={15*ja} psej={30*jp} pdej={15*jp}  $ drain shared with the bias load
Nbias3n      tapn        vbp         vdd         vdd         pmos_slvt  l=40n nfin=30 asej={30*ja} adej={15*ja} psej={30*jp} pdej={15*jp}  $ symmetric load, equal to the diode

* stage 4
Ntail4       tail4       vbn         vss         vss         nmos_rvt   l=40n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp}  $ 60 fins, about 5 uA a fin at vdd/2
Nin4p        n4          tapp        tail4       vss         nmos_slvt  l=40n nfin=48 nf=2 asej={96*ja} adej={48*ja} psej={96*jp} pdej={48*jp}  $ two fingers around one drain, offset under a third of the loads'
Nin4n        p4          tapn        tail4       vss         nmos_slvt  l=40n nfin=48 nf=2 asej={96*ja} adej={48*ja} psej={96*jp} pdej={48*jp}  $ two fingers around one drain, offset under a third of the loads'
Ndiode4p     p4          p4          vdd         vdd         pmos_slvt  l=40n nfin=30 asej={30*ja} adej={15*ja} psej={30*jp} pdej={15*jp}  $ drain shared with the bias load
Nbias4p      p4          vbp         vdd         vdd         pmos_slvt  l=40n nfin=30 asej={30*ja} adej={15*ja} psej={30*jp} pdej={15*jp}  $ symmetric load, equal to the diode
Ndiode4n     n4          n4          vdd         vdd         pmos_slvt  l=40n nfin=30 asej={30*ja} adej={15*ja} psej={30*jp} pdej={15*jp}  $ drain shared with the bias load
Nbias4n      n4          vbp         vdd         vdd         pmos_slvt  l=40n nfin=30 asej={30*ja} adej={15*ja} psej={30*jp} pdej={15*jp}  $ symmetric load, equal to the diode

* stage 5
Ntail5       tail5       vbn         vss         vss         nmos_rvt   l=40n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp}  $ 60 fins, about 5 uA a fin at vdd/2
Nin5p        outn        p4          tail5       vss         nmos_slvt  l=40n nfin=48 nf=2 asej={96*ja} adej={48*ja} psej={96*jp} pdej={48*jp}  $ two fingers around one drain, offset under a third of the loads'
Nin5n        outp        n4          tail5       vss         nmos_slvt  l=40n nfin=48 nf=2 asej={96*ja} adej={48*ja} psej={96*jp} pdej={48*jp}  $ two fingers around one drain, offset under a third of the loads'
Ndiode5p     outp        outp        vdd         vdd         pmos_slvt  l=40n nfin=30 asej={30*ja} adej={15*ja} psej={30*jp} pdej={15*jp}  $ drain shared with the bias load
Nbias5p      outp        vbp         vdd         vdd         pmos_slvt  l=40n nfin=30 asej={30*ja} adej={15*ja} psej={30*jp} pdej={15*jp}  $ symmetric load, equal to the diode
Ndiode5n     outn        outn        vdd         vdd         pmos_slvt  l=40n nfin=30 asej={30*ja} adej={15*ja} psej={30*jp} pdej={15*jp}  $ drain shared with the bias load
Nbias5n      outn        vbp         vdd         vdd         pmos_slvt  l=40n nfin=30 asej={30*ja} adej={15*ja} psej={30*jp} pdej={15*jp}  $ symmetric load, equal to the diode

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
* Each segment is the gate of an slvt p-type device returned to vdd, behind a
* p-type switch on the ring node. The node swings from vctrl up to vdd, so
* the segment sits near the loads' own threshold and its capacitance falls
* at the slow corner as their current does, which keeps band 0's spread from
* ss at -20 C to ff at 100 C near 1.7 against 1.9 for an n-type segment. An
* off switch leaves only its shared drain on the ring node.
* The fixed segment sets band 7 near 3.8 GHz at ss, -20 C and vdd/2. Four
* switched segments in the combinations below give the other seven bands,
* with steps of 1.14 at ss, -20 C and 1.15 at ff, 100 C. Seven unary
* segments fitted a little closer, but their 70 switches stopped the
* operating point at tt with vctrl near vdd in band 0.
*
*   band   segments on    switched fins
*   0      a  b  c  d     464
*   1      a     c  d     370
*   2      a  b  c        290
*   3      a        d     218
*   4            c        152
*   5         b           94
*   6      a              44
*   7      none            0

* p1
Nfixed_p1    vdd         p1          vdd         vdd         pmos_slvt  l=40n nfin=48 asej={48*ja} adej={48*ja} psej={48*jp} pdej={48*jp}  $ always on, sets band 7
Nswa_p1      p1          off_a       p1_sa       vdd         pmos_slvt  l=20n nfin=4 nf=2 asej={8*ja} adej={4*ja} psej={8*jp} pdej={4*jp}  $ two fingers around the ring-side drain, a fifth of its segment
Ncapa_p1     vdd         p1_sa       vdd         vdd         pmos_slvt  l=40n nfin=44 asej={44*ja} adej={44*ja} psej={44*jp} pdej={44*jp}  $ band 6 alone, one step over band 7
Nswb_p1      p1          off_b       p1_sb       vdd         pmos_slvt  l=20n nfin=9 nf=2 asej={18*ja} adej={9*ja} psej={18*jp} pdej={9*jp}  $ two fingers around the ring-side drain, a fifth of its segment
Ncapb_p1     vdd         p1_sb       vdd         vdd         pmos_slvt  l=40n nfin=94 asej={94*ja} adej={94*ja} psej={94*jp} pdej={94*jp}  $ band 5 alone
Nswc_p1      p1          off_c       p1_sc       vdd         pmos_slvt  l=20n nfin=15 nf=2 asej={30*ja} adej={15*ja} psej={30*jp} pdej={15*jp}  $ two fingers around the ring-side drain, a fifth of its segment
Ncapc_p1     vdd         p1_sc       vdd         vdd         pmos_slvt  l=40n nfin=152 asej={152*ja} adej={152*ja} psej={152*jp} pdej={152*jp}  $ band 4 alone
Nswd_p1      p1          off_d       p1_sd       vdd         pmos_slvt  l=20n nfin=17 nf=2 asej={34*ja} adej={17*ja} psej={34*jp} pdej={17*jp}  $ two fingers around the ring-side drain, a fifth of its segment
Ncapd_p1     vdd         p1_sd       vdd         vdd         pmos_slvt  l=40n nfin=174 asej={174*ja} adej={174*ja} psej={174*jp} pdej={174*jp}  $ with a, band 3
* n1
Nfixed_n1    vdd         n1          vdd         vdd         pmos_slvt  l=40n nfin=48 asej={48*ja} adej={48*ja} psej={48*jp} pdej={48*jp}  $ always on, sets band 7
Nswa_n1      n1          off_a       n1_sa       vdd         pmos_slvt  l=20n nfin=4 nf=2 asej={8*ja} adej={4*ja} psej={8*jp} pdej={4*jp}  $ two fingers around the ring-side drain, a fifth of its segment
Ncapa_n1     vdd         n1_sa       vdd         vdd         pmos_slvt  l=40n nfin=44 asej={44*ja} adej={44*ja} psej={44*jp} pdej={44*jp}  $ band 6 alone, one step over band 7
Nswb_n1      n1          off_b       n1_sb       vdd         pmos_slvt  l=20n nfin=9 nf=2 asej={18*ja} adej={9*ja} psej={18*jp} pdej={9*jp}  $ two fingers around the ring-side drain, a fifth of its segment
Ncapb_n1     vdd         n1_sb       vdd         vdd         pmos_slvt  l=40n nfin=94 asej={94*ja} adej={94*ja} psej={94*jp} pdej={94*jp}  $ band 5 alone
Nswc_n1      n1          off_c       n1_sc       vdd         pmos_slvt  l=20n nfin=15 nf=2 asej={30*ja} adej={15*ja} psej={30*jp} pdej={15*jp}  $ two fingers around the ring-side drain, a fifth of its segment
Ncapc_n1     vdd         n1_sc       vdd         vdd         pmos_slvt  l=40n nfin=152 asej={152*ja} adej={152*ja} psej={152*jp} pdej={152*jp}  $ band 4 alone
Nswd_n1      n1          off_d       n1_sd       vdd         pmos_slvt  l=20n nfin=17 nf=2 asej={34*ja} adej={17*ja} psej={34*jp} pdej={17*jp}  $ two fingers around the ring-side drain, a fifth of its segment
Ncapd_n1     vdd         n1_sd       vdd         vdd         pmos_slvt  l=40n nfin=174 asej={174*ja} adej={174*ja} psej={174*jp} pdej={174*jp}  $ with a, band 3
* p2
Nfixed_p2    vdd         p2          vdd         vdd         pmos_slvt  l=40n nfin=48 asej={48*ja} adej={48*ja} psej={48*jp} pdej={48*jp}  $ always on, sets band 7
Nswa_p2      p2          off_a       p2_sa       vdd         pmos_slvt  l=20n nfin=4 nf=2 asej={8*ja} adej={4*ja} psej={8*jp} pdej={4*jp}  $ two fingers around the ring-side drain, a fifth of its segment
Ncapa_p2     vdd         p2_sa       vdd         vdd         pmos_slvt  l=40n nfin=44 asej={44*ja} adej={44*ja} psej={44*jp} pdej={44*jp}  $ band 6 alone, one step over band 7
Nswb_p2      p2          off_b       p2_sb       vdd         pmos_slvt  l=20n nfin=9 nf=2 asej={18*ja} adej={9*ja} psej={18*jp} pdej={9*jp}  $ two fingers around the ring-side drain, a fifth of its segment
Ncapb_p2     vdd         p2_sb       vdd         vdd         pmos_slvt  l=40n nfin=94 asej={94*ja} adej={94*ja} psej={94*jp} pdej={94*jp}  $ band 5 alone
Nswc_p2      p2          off_c       p2_sc       vdd         pmos_slvt  l=20n nfin=15 nf=2 asej={30*ja} adej={15*ja} psej={30*jp} pdej={15*jp}  $ two fingers around the ring-side drain, a fifth of its segment
Ncapc_p2     vdd         p2_sc       vdd         vdd         pmos_slvt  l=40n nfin=152 asej={152*ja} adej={152*ja} psej={152*jp} pdej={152*jp}  $ band 4 alone
Nswd_p2      p2          off_d       p2_sd       vdd         pmos_slvt  l=20n nfin=17 nf=2 asej={34*ja} adej={17*ja} psej={34*jp} pdej={17*jp}  $ two fingers around the ring-side drain, a fifth of its segment
Ncapd_p2     vdd         p2_sd       vdd         vdd         pmos_slvt  l=40n nfin=174 asej={174*ja} adej={174*ja} psej={174*jp} pdej={174*jp}  $ with a, band 3
* n2
Nfixed_n2    vdd         n2          vdd         vdd         pmos_slvt  l=40n nfin=48 asej={48*ja} adej={48*ja} psej={48*jp} pdej={48*jp}  $ always on, sets band 7
Nswa_n2      n2          off_a       n2_sa       vdd         pmos_slvt  l=20n nfin=4 nf=2 asej={8*ja} adej={4*ja} psej={8*jp} pdej={4*jp}  $ two fingers around the ring-side drain, a fifth of its segment
Ncapa_n2     vdd         n2_sa       vdd         vdd         pmos_slvt  l=40n nfin=44 asej={44*ja} adej={44*ja} psej={44*jp} pdej={44*jp}  $ band 6 alone, one step over band 7
Nswb_n2      n2          off_b       n2_sb       vdd         pmos_slvt  l=20n nfin=9 nf=2 asej={18*ja} adej={9*ja} psej={18*jp} pdej={9*jp}  $ two fingers around the ring-side drain, a fifth of its segment
Ncapb_n2     vdd         n2_sb       vdd         vdd         pmos_slvt  l=40n nfin=94 asej={94*ja} adej={94*ja} psej={94*jp} pdej={94*jp}  $ band 5 alone
Nswc_n2      n2          off_c       n2_sc       vdd         pmos_slvt  l=20n nfin=15 nf=2 asej={30*ja} adej={15*ja} psej={30*jp} pdej={15*jp}  $ two fingers around the ring-side drain, a fifth of its segment
Ncapc_n2     vdd         n2_sc       vdd         vdd         pmos_slvt  l=40n nfin=152 asej={152*ja} adej={152*ja} psej={152*jp} pdej={152*jp}  $ band 4 alone
Nswd_n2      n2          off_d       n2_sd       vdd         pmos_slvt  l=20n nfin=17 nf=2 asej={34*ja} adej={17*ja} psej={34*jp} pdej={17*jp}  $ two fingers around the ring-side drain, a fifth of its segment
Ncapd_n2     vdd         n2_sd       vdd         vdd         pmos_slvt  l=40n nfin=174 asej={174*ja} adej={174*ja} psej={174*jp} pdej={174*jp}  $ with a, band 3
* tapp
Nfixed_tapp  vdd         tapp        vdd         vdd         pmos_slvt  l=40n nfin=48 asej={48*ja} adej={48*ja} psej={48*jp} pdej={48*jp}  $ always on, sets band 7
Nswa_tapp    tapp        off_a       tapp_sa     vdd         pmos_slvt  l=20n nfin=4 nf=2 asej={8*ja} adej={4*ja} psej={8*jp} pdej={4*jp}  $ two fingers around the ring-side drain, a fifth of its segment
Ncapa_tapp   vdd         tapp_sa     vdd         vdd         pmos_slvt  l=40n nfin=44 asej={44*ja} adej={44*ja} psej={44*jp} pdej={44*jp}  $ band 6 alone, one step over band 7
Nswb_tapp    tapp        off_b       tapp_sb     vdd         pmos_slvt  l=20n nfin=9 nf=2 asej={18*ja} adej={9*ja} psej={18*jp} pdej={9*jp}  $ two fingers around the ring-side drain, a fifth of its segment
Ncapb_tapp   vdd         tapp_sb     vdd         vdd         pmos_slvt  l=40n nfin=94 asej={94*ja} adej={94*ja} psej={94*jp} pdej={94*jp}  $ band 5 alone
Nswc_tapp    tapp        off_c       tapp_sc     vdd         pmos_slvt  l=20n nfin=15 nf=2 asej={30*ja} adej={15*ja} psej={30*jp} pdej={15*jp}  $ two fingers around the ring-side drain, a fifth of its segment
Ncapc_tapp   vdd         tapp_sc     vdd         vdd         pmos_slvt  l=40n nfin=152 asej={152*ja} adej={152*ja} psej={152*jp} pdej={152*jp}  $ band 4 alone
Nswd_tapp    tapp        off_d       tapp_sd     vdd         pmos_slvt  l=20n nfin=17 nf=2 asej={34*ja} adej={17*ja} psej={34*jp} pdej={17*jp}  $ two fingers around the ring-side drain, a fifth of its segment
Ncapd_tapp   vdd         tapp_sd     vdd         vdd         pmos_slvt  l=40n nfin=174 asej={174*ja} adej={174*ja} psej={174*jp} pdej={174*jp}  $ with a, band 3
* tapn
Nfixed_tapn  vdd         tapn        vdd         vdd         pmos_slvt  l=40n nfin=48 asej={48*ja} adej={48*ja} psej={48*jp} pdej={48*jp}  $ always on, sets band 7
Nswa_tapn    tapn        off_a       tapn_sa     vdd         pmos_slvt  l=20n nfin=4 nf=2 asej={8*ja} adej={4*ja} psej={8*jp} pdej={4*jp}  $ two fingers around the ring-side drain, a fifth of its segment
Ncapa_tapn   vdd         tapn_sa     vdd         vdd         pmos_slvt  l=40n nfin=44 asej={44*ja} adej={44*ja} psej={44*jp} pdej={44*jp}  $ band 6 alone, one step over band 7
Nswb_tapn    tapn        off_b       tapn_sb     vdd         pmos_slvt  l=20n nfin=9 nf=2 asej={18*ja} adej={9*ja} psej={18*jp} pdej={9*jp}  $ two fingers around the ring-side drain, a fifth of its segment
Ncapb_tapn   vdd         tapn_sb     vdd         vdd         pmos_slvt  l=40n nfin=94 asej={94*ja} adej={94*ja} psej={94*jp} pdej={94*jp}  $ band 5 alone
Nswc_tapn    tapn        off_c       tapn_sc     vdd         pmos_slvt  l=20n nfin=15 nf=2 asej={30*ja} adej={15*ja} psej={30*jp} pdej={15*jp}  $ two fingers around the ring-side drain, a fifth of its segment
Ncapc_tapn   vdd         tapn_sc     vdd         vdd         pmos_slvt  l=40n nfin=152 asej={152*ja} adej={152*ja} psej={152*jp} pdej={152*jp}  $ band 4 alone
Nswd_tapn    tapn        off_d       tapn_sd     vdd         pmos_slvt  l=20n nfin=17 nf=2 asej={34*ja} adej={17*ja} psej={34*jp} pdej={17*jp}  $ two fingers around the ring-side drain, a fifth of its segment
Ncapd_tapn   vdd         tapn_sd     vdd         vdd         pmos_slvt  l=40n nfin=174 asej={174*ja} adej={174*ja} psej={174*jp} pdej={174*jp}  $ with a, band 3
* p4
Nfixed_p4    vdd         p4          vdd         vdd         pmos_slvt  l=40n nfin=48 asej={48*ja} adej={48*ja} psej={48*jp} pdej={48*jp}  $ always on, sets band 7
Nswa_p4      p4          off_a       p4_sa       vdd         pmos_slvt  l=20n nfin=4 nf=2 asej={8*ja} adej={4*ja} psej={8*jp} pdej={4*jp}  $ two fingers around the ring-side drain, a fifth of its segment
Ncapa_p4     vdd         p4_sa       vdd         vdd         pmos_slvt  l=40n nfin=44 asej={44*ja} adej={44*ja} psej={44*jp} pdej={44*jp}  $ band 6 alone, one step over band 7
Nswb_p4      p4          off_b       p4_sb       vdd         pmos_slvt  l=20n nfin=9 nf=2 asej={18*ja} adej={9*ja} psej={18*jp} pdej={9*jp}  $ two fingers around the ring-side drain, a fifth of its segment
Ncapb_p4     vdd         p4_sb       vdd         vdd         pmos_slvt  l=40n nfin=94 asej={94*ja} adej={94*ja} psej={94*jp} pdej={94*jp}  $ band 5 alone
Nswc_p4      p4          off_c       p4_sc       vdd         pmos_slvt  l=20n nfin=15 nf=2 asej={30*ja} adej={15*ja} psej={30*jp} pdej={15*jp}  $ two fingers around the ring-side drain, a fifth of its segment
Ncapc_p4     vdd         p4_sc       vdd         vdd         pmos_slvt  l=40n nfin=152 asej={152*ja} adej={152*ja} psej={152*jp} pdej={152*jp}  $ band 4 alone
Nswd_p4      p4          off_d       p4_sd       vdd         pmos_slvt  l=20n nfin=17 nf=2 asej={34*ja} adej={17*ja} psej={34*jp} pdej={17*jp}  $ two fingers around the ring-side drain, a fifth of its segment
Ncapd_p4     vdd         p4_sd       vdd         vdd         pmos_slvt  l=40n nfin=174 asej={174*ja} adej={174*ja} psej={174*jp} pdej={174*jp}  $ with a, band 3
* n4
Nfixed_n4    vdd         n4          vdd         vdd         pmos_slvt  l=40n nfin=48 asej={48*ja} adej={48*ja} psej={48*jp} pdej={48*jp}  $ always on, sets band 7
Nswa_n4      n4          off_a       n4_sa       vdd         pmos_slvt  l=20n nfin=4 nf=2 asej={8*ja} adej={4*ja} psej={8*jp} pdej={4*jp}  $ two fingers around the ring-side drain, a fifth of its segment
Ncapa_n4     vdd         n4_sa       vdd         vdd         pmos_slvt  l=40n nfin=44 asej={44*ja} adej={44*ja} psej={44*jp} pdej={44*jp}  $ band 6 alone, one step over band 7
Nswb_n4      n4          off_b       n4_sb       vdd         pmos_slvt  l=20n nfin=9 nf=2 asej={18*ja} adej={9*ja} psej={18*jp} pdej={9*jp}  $ two fingers around the ring-side drain, a fifth of its segment
Ncapb_n4     vdd         n4_sb       vdd         vdd         pmos_slvt  l=40n nfin=94 asej={94*ja} adej={94*ja} psej={94*jp} pdej={94*jp}  $ band 5 alone
Nswc_n4      n4          off_c       n4_sc       vdd         pmos_slvt  l=20n nfin=15 nf=2 asej={30*ja} adej={15*ja} psej={30*jp} pdej={15*jp}  $ two fingers around the ring-side drain, a fifth of its segment
Ncapc_n4     vdd         n4_sc       vdd         vdd         pmos_slvt  l=40n nfin=152 asej={152*ja} adej={152*ja} psej={152*jp} pdej={152*jp}  $ band 4 alone
Nswd_n4      n4          off_d       n4_sd       vdd         pmos_slvt  l=20n nfin=17 nf=2 asej={34*ja} adej={17*ja} psej={34*jp} pdej={17*jp}  $ two fingers around the ring-side drain, a fifth of its segment
Ncapd_n4     vdd         n4_sd       vdd         vdd         pmos_slvt  l=40n nfin=174 asej={174*ja} adej={174*ja} psej={174*jp} pdej={174*jp}  $ with a, band 3
* outp
Nfixed_outp  vdd         outp        vdd         vdd         pmos_slvt  l=40n nfin=48 asej={48*ja} adej={48*ja} psej={48*jp} pdej={48*jp}  $ always on, sets band 7
Nswa_outp    outp        off_a       outp_sa     vdd         pmos_slvt  l=20n nfin=4 nf=2 asej={8*ja} adej={4*ja} psej={8*jp} pdej={4*jp}  $ two fingers around the ring-side drain, a fifth of its segment
Ncapa_outp   vdd         outp_sa     vdd         vdd         pmos_slvt  l=40n nfin=44 asej={44*ja} adej={44*ja} psej={44*jp} pdej={44*jp}  $ band 6 alone, one step over band 7
Nswb_outp    outp        off_b       outp_sb     vdd         pmos_slvt  l=20n nfin=9 nf=2 asej={18*ja} adej={9*ja} psej={18*jp} pdej={9*jp}  $ two fingers around the ring-side drain, a fifth of its segment
Ncapb_outp   vdd         outp_sb     vdd         vdd         pmos_slvt  l=40n nfin=94 asej={94*ja} adej={94*ja} psej={94*jp} pdej={94*jp}  $ band 5 alone
Nswc_outp    outp        off_c       outp_sc     vdd         pmos_slvt  l=20n nfin=15 nf=2 asej={30*ja} adej={15*ja} psej={30*jp} pdej={15*jp}  $ two fingers around the ring-side drain, a fifth of its segment
Ncapc_outp   vdd         outp_sc     vdd         vdd         pmos_slvt  l=40n nfin=152 asej={152*ja} adej={152*ja} psej={152*jp} pdej={152*jp}  $ band 4 alone
Nswd_outp    outp        off_d       outp_sd     vdd         pmos_slvt  l=20n nfin=17 nf=2 asej={34*ja} adej={17*ja} psej={34*jp} pdej={17*jp}  $ two fingers around the ring-side drain, a fifth of its segment
Ncapd_outp   vdd         outp_sd     vdd         vdd         pmos_slvt  l=40n nfin=174 asej={174*ja} adej={174*ja} psej={174*jp} pdej={174*jp}  $ with a, band 3
* outn
Nfixed_outn  vdd         outn        vdd         vdd         pmos_slvt  l=40n nfin=48 asej={48*ja} adej={48*ja} psej={48*jp} pdej={48*jp}  $ always on, sets band 7
Nswa_outn    outn        off_a       outn_sa     vdd         pmos_slvt  l=20n nfin=4 nf=2 asej={8*ja} adej={4*ja} psej={8*jp} pdej={4*jp}  $ two fingers around the ring-side drain, a fifth of its segment
Ncapa_outn   vdd         outn_sa     vdd         vdd         pmos_slvt  l=40n nfin=44 asej={44*ja} adej={44*ja} psej={44*jp} pdej={44*jp}  $ band 6 alone, one step over band 7
Nswb_outn    outn        off_b       outn_sb     vdd         pmos_slvt  l=20n nfin=9 nf=2 asej={18*ja} adej={9*ja} psej={18*jp} pdej={9*jp}  $ two fingers around the ring-side drain, a fifth of its segment
Ncapb_outn   vdd         outn_sb     vdd         vdd         pmos_slvt  l=40n nfin=94 asej={94*ja} adej={94*ja} psej={94*jp} pdej={94*jp}  $ band 5 alone
Nswc_outn    outn        off_c       outn_sc     vdd         pmos_slvt  l=20n nfin=15 nf=2 asej={30*ja} adej={15*ja} psej={30*jp} pdej={15*jp}  $ two fingers around the ring-side drain, a fifth of its segment
Ncapc_outn   vdd         outn_sc     vdd         vdd         pmos_slvt  l=40n nfin=152 asej={152*ja} adej={152*ja} psej={152*jp} pdej={152*jp}  $ band 4 alone
Nswd_outn    outn        off_d       outn_sd     vdd         pmos_slvt  l=20n nfin=17 nf=2 asej={34*ja} adej={17*ja} psej={34*jp} pdej={17*jp}  $ two fingers around the ring-side drain, a fifth of its segment
Ncapd_outn   vdd         outn_sd     vdd         vdd         pmos_slvt  l=40n nfin=174 asej={174*ja} adej={174*ja} psej={174*jp} pdej={174*jp}  $ with a, band 3

* ----------------------------------------------------------------------------
* Band decoder
* ----------------------------------------------------------------------------
* The switches are p-type, so each select is high while its segment is off.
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
* off_a = nor(band2_b, sx)
Noffap1      off_a_pu    band2_b     vdd         vdd         pmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Noffap2      off_a       sx          off_a_pu    vdd         pmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Noffan1      off_a       band2_b     vss         vss         nmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Noffan2      off_a       sx          vss         vss         nmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
* off_d = nand(band2_b, sx_b)
Noffdp1      off_d       band2_b     vdd         vdd         pmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Noffdp2      off_d       sx_b        vdd         vdd         pmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Noffdn1      off_d       band2_b     off_d_pd    vss         nmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Noffdn2      off_d_pd    sx_b        vss         vss         nmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
* sc = not majority(band0, band1, band2), mirror gate, off_c = not sc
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
Noffcp       off_c       sc          vdd         vdd         pmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Noffcn       off_c       sc          vss         vss         nmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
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
* off_b = nand(se, sz)
Noffbp1      off_b       se          vdd         vdd         pmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Noffbp2      off_b       sz          vdd         vdd         pmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Noffbn1      off_b       se          off_b_pd    vss         nmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size
Noffbn2      off_b_pd    sz          vss         vss         nmos_rvt   l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ static select, minimum size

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
Cband0_b     band0_b     vss         {0.15f*wire_scale*cap_scale}
Cband2_b     band2_b     vss         {0.15f*wire_scale*cap_scale}
Csx_b        sx_b        vss         {0.15f*wire_scale*cap_scale}
Csx_pd       sx_pd       vss         {0.15f*wire_scale*cap_scale}
Csx          sx          vss         {0.15f*wire_scale*cap_scale}
Coff_a       off_a       vss         {0.15f*wire_scale*cap_scale}
Coff_a_pu    off_a_pu    vss         {0.15f*wire_scale*cap_scale}
Coff_d       off_d       vss         {0.15f*wire_scale*cap_scale}
Coff_d_pd    off_d_pd    vss         {0.15f*wire_scale*cap_scale}
Csc          sc          vss         {0.15f*wire_scale*cap_scale}
Csc_pu1      sc_pu1      vss         {0.15f*wire_scale*cap_scale}
Csc_pu2      sc_pu2      vss         {0.15f*wire_scale*cap_scale}
Csc_pd1      sc_pd1      vss         {0.15f*wire_scale*cap_scale}
Csc_pd2      sc_pd2      vss         {0.15f*wire_scale*cap_scale}
Coff_c       off_c       vss         {0.15f*wire_scale*cap_scale}
Cse_pu       se_pu       vss         {0.15f*wire_scale*cap_scale}
Cse          se          vss         {0.15f*wire_scale*cap_scale}
Cse_pd1      se_pd1      vss         {0.15f*wire_scale*cap_scale}
Cse_pd2      se_pd2      vss         {0.15f*wire_scale*cap_scale}
Csz          sz          vss         {0.15f*wire_scale*cap_scale}
Csz_pd       sz_pd       vss         {0.15f*wire_scale*cap_scale}
Coff_b       off_b       vss         {0.15f*wire_scale*cap_scale}
Coff_b_pd    off_b_pd    vss         {0.15f*wire_scale*cap_scale}

.ends kitspan_ring
