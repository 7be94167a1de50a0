* ----------------------------------------------------------------------------
* kitspan_ring.sp    five-stage replica-biased differential ring
* ----------------------------------------------------------------------------
.subckt kitspan_ring vbn vbp band0 band1 band2 outp outn tapp tapn vdd vss

* ----------------------------------------------------------------------------
* Delay stages
* ----------------------------------------------------------------------------
* stage 1
Ntail1       tail1       vbn         vss         vss         nmos_rvt   l=40n nfin=20    $ 20 fins, about 5 uA a fin at vdd/2
Nin1p        n1          outn        tail1       vss         nmos_slvt  l=40n nfin=32    $ 32 fins: its gate load sets band 7, slvt for headroom
Nin1n        p1          outp        tail1       vss         nmos_slvt  l=40n nfin=32    $ 32 fins: its gate load sets band 7, slvt for headroom
Ndiode1p     p1          p1          vdd         vdd         pmos_slvt  l=40n nfin=10    $ slvt: 0.27 V of gate drive at the slow edge
Nbias1p      p1          vbp         vdd         vdd         pmos_slvt  l=40n nfin=10    $ symmetric load, equal to the diode
Ndiode1n     n1          n1          vdd         vdd         pmos_slvt  l=40n nfin=10    $ slvt: 0.27 V of gate drive at the slow edge
Nbias1n      n1          vbp         vdd         vdd         pmos_slvt  l=40n nfin=10    $ symmetric load, equal to the diode

* stage 2
Ntail2       tail2       vbn         vss         vss         nmos_rvt   l=40n nfin=20    $ 20 fins, about 5 uA a fin at vdd/2
Nin2p        n2          p1          tail2       vss         nmos_slvt  l=40n nfin=32    $ 32 fins: its gate load sets band 7, slvt for headroom
Nin2n        p2          n1          tail2       vss         nmos_slvt  l=40n nfin=32    $ 32 fins: its gate load sets band 7, slvt for headroom
Ndiode2p     p2          p2          vdd         vdd         pmos_slvt  l=40n nfin=10    $ slvt: 0.27 V of gate drive at the slow edge
Nbias2p      p2          vbp         vdd         vdd         pmos_slvt  l=40n nfin=10    $ symmetric load, equal to the diode
Ndiode2n     n2          n2          vdd         vdd         pmos_slvt  l=40n nfin=10    $ slvt: 0.27 V of gate drive at the slow edge
Nbias2n      n2          vbp         vdd         vdd         pmos_slvt  l=40n nfin=10    $ symmetric load, equal to the diode

* stage 3
Ntail3       tail3       vbn         vss         vss         nmos_rvt   l=40n nfin=20    $ 20 fins, about 5 uA a fin at vdd/2
Nin3p        tapn        p2          tail3       vss         nmos_slvt  l=40n nfin=32    $ 32 fins: its gate load sets band 7, slvt for headroom
Nin3n        tapp        n2          tail3       vss         nmos_slvt  l=40n nfin=32    $ 32 fins: its gate load sets band 7, slvt for headroom
Ndiode3p     tapp        tapp        vdd         vdd         pmos_slvt  l=40n nfin=10    $ slvt: 0.27 V of gate drive at the slow edge
Nbias3p      tapp        vbp         vdd         vdd         pmos_slvt  l=40n nfin=10    $ symmetric load, equal to the diode
Ndiode3n     tapn        tapn        vdd         vdd         pmos_slvt  l=40n nfin=10    $ slvt: 0.27 V of gate drive at the slow edge
Nbias3n      tapn        vbp         vdd         vdd         pmos_slvt  l=40n nfin=10    $ symmetric load, equal to the diode

* stage 4
Ntail4       tail4       vbn         vss         vss         nmos_rvt   l=40n nfin=20    $ 20 fins, about 5 uA a fin at vdd/2
Nin4p        n4          tapp        tail4       vss         nmos_slvt  l=40n nfin=32    $ 32 fins: its gate load sets band 7, slvt for headroom
Nin4n        p4          tapn        tail4       vss         nmos_slvt  l=40n nfin=32    $ 32 fins: its gate load sets band 7, slvt for headroom
Ndiode4p     p4          p4          vdd         vdd         pmos_slvt  l=40n nfin=10    $ slvt: 0.27 V of gate drive at the slow edge
Nbias4p      p4          vbp         vdd         vdd         pmos_slvt  l=40n nfin=10    $ symmetric load, equal to the diode
Ndiode4n     n4          n4          vdd         vdd         pmos_slvt  l=40n nfin=10    $ slvt: 0.27 V of gate drive at the slow edge
Nbias4n      n4          vbp         vdd         vdd         pmos_slvt  l=40n nfin=10    $ symmetric load, equal to the diode

* stage 5
Ntail5       tail5       vbn         vss         vss         nmos_rvt   l=40n nfin=20    $ 20 fins, about 5 uA a fin at vdd/2
Nin5p        outn        p4          tail5       vss         nmos_slvt  l=40n nfin=32    $ 32 fins: its gate load sets band 7, slvt for headroom
Nin5n        outp        n4          tail5       vss         nmos_slvt  l=40n nfin=32    $ 32 fins: its gate load sets band 7, slvt for headroom
Ndiode5p     outp        outp        vdd         vdd         pmos_slvt  l=40n nfin=10    $ slvt: 0.27 V of gate drive at the slow edge
Nbias5p      outp        vbp         vdd         vdd         pmos_slvt  l=40n nfin=10    $ symmetric load, equal to the diode
Ndiode5n     outn        outn        vdd         vdd         pmos_slvt  l=40n nfin=10    $ slvt: 0.27 V of gate drive at the slow edge
Nbias5n      outn        vbp         vdd         vdd         pmos_slvt  l=40n nfin=10    $ symmetric load, equal to the diode

* ----------------------------------------------------------------------------
* Dummy d2s inputs
* ----------------------------------------------------------------------------
Ndummy_p1    vss         p1          vss         vss         nmos_rvt   l=20n nfin=36    $ two d2s input gates
Ndummy_n1    vss         n1          vss         vss         nmos_rvt   l=20n nfin=36    $ two d2s input gates
Ndummy_p2    vss         p2          vss         vss         nmos_rvt   l=20n nfin=36    $ two d2s input gates
Ndummy_n2    vss         n2          vss         vss         nmos_rvt   l=20n nfin=36    $ two d2s input gates
Ndummy_p4    vss         p4          vss         vss         nmos_rvt   l=20n nfin=36    $ two d2s input gates
Ndummy_n4    vss         n4          vss         vss         nmos_rvt   l=20n nfin=36    $ two d2s input gates

* ----------------------------------------------------------------------------
* Band segments
* ----------------------------------------------------------------------------
* Segment k is connected while the code is below k. Each segment is the gate
* of an slvt device whose channel the switch ties to ground. Its capacitance
* moves with the kit's gate capacitance, as the stages' own load does, and not
* with the spread of the ideal capacitors, which kept the ring's speed at
* vdd/2 from fitting the band search at every corner. The gate sits at vctrl
* or above, well clear of threshold. Sizes give steps of 1.18 at vdd/2 at tt,
* trimmed on the oscillator bench for the stages' own delay.
* p1
Nsw1_p1      p1_s1       s1          vss         vss         nmos_lvt   l=20n nfin=11    $ a third of its segment's fins
Ncap1_p1     p1_s1       p1          p1_s1       vss         nmos_slvt  l=40n nfin=33    $ gate capacitance, no cap_scale spread
Nsw2_p1      p1_s2       s2          vss         vss         nmos_lvt   l=20n nfin=9     $ a third of its segment's fins
Ncap2_p1     p1_s2       p1          p1_s2       vss         nmos_slvt  l=40n nfin=28    $ gate capacitance, no cap_scale spread
Nsw3_p1      p1_s3       s3          vss         vss         nmos_lvt   l=20n nfin=8     $ a third of its segment's fins
Ncap3_p1     p1_s3       p1          p1_s3       vss         nmos_slvt  l=40n nfin=24    $ gate capacitance, no cap_scale spread
Nsw4_p1      p1_s4       s4          vss         vss         nmos_lvt   l=20n nfin=7     $ a third of its segment's fins
Ncap4_p1     p1_s4       p1          p1_s4       vss         nmos_slvt  l=40n nfin=20    $ gate capacitance, no cap_scale spread
Nsw5_p1      p1_s5       s5          vss         vss         nmos_lvt   l=20n nfin=6     $ a third of its segment's fins
Ncap5_p1     p1_s5       p1          p1_s5       vss         nmos_slvt  l=40n nfin=17    $ gate capacitance, no cap_scale spread
Nsw6_p1      p1_s6       s6          vss         vss         nmos_lvt   l=20n nfin=5     $ a third of its segment's fins
Ncap6_p1     p1_s6       p1          p1_s6       vss         nmos_slvt  l=40n nfin=15    $ gate capacitance, no cap_scale spread
Nsw7_p1      p1_s7       s7          vss         vss         nmos_lvt   l=20n nfin=4     $ a third of its segment's fins
Ncap7_p1     p1_s7       p1          p1_s7       vss         nmos_slvt  l=40n nfin=13    $ gate capacitance, no cap_scale spread
* n1
Nsw1_n1      n1_s1       s1          vss         vss         nmos_lvt   l=20n nfin=11    $ a third of its segment's fins
Ncap1_n1     n1_s1       n1          n1_s1       vss         nmos_slvt  l=40n nfin=33    $ gate capacitance, no cap_scale spread
Nsw2_n1      n1_s2       s2          vss         vss         nmos_lvt   l=20n nfin=9     $ a third of its segment's fins
Ncap2_n1     n1_s2       n1          n1_s2       vss         nmos_slvt  l=40n nfin=28    $ gate capacitance, no cap_scale spread
Nsw3_n1      n1_s3       s3          vss         vss         nmos_lvt   l=20n nfin=8     $ a third of its segment's fins
Ncap3_n1     n1_s3       n1          n1_s3       vss         nmos_slvt  l=40n nfin=24    $ gate capacitance, no cap_scale spread
Nsw4_n1      n1_s4       s4          vss         vss         nmos_lvt   l=20n nfin=7     $ a third of its segment's fins
Ncap4_n1     n1_s4       n1          n1_s4       vss         nmos_slvt  l=40n nfin=20    $ gate capacitance, no cap_scale spread
Nsw5_n1      n1_s5       s5          vss         vss         nmos_lvt   l=20n nfin=6     $ a third of its segment's fins
Ncap5_n1     n1_s5       n1          n1_s5       vss         nmos_slvt  l=40n nfin=17    $ gate capacitance, no cap_scale spread
Nsw6_n1      n1_s6       s6          vss         vss         nmos_lvt   l=20n nfin=5     $ a third of its segment's fins
Ncap6_n1     n1_s6       n1          n1_s6       vss         nmos_slvt  l=40n nfin=15    $ gate capacitance, no cap_scale spread
Nsw7_n1      n1_s7       s7          vss         vss         nmos_lvt   l=20n nfin=4     $ a third of its segment's fins
Ncap7_n1     n1_s7       n1          n1_s7       vss         nmos_slvt  l=40n nfin=13    $ gate capacitance, no cap_scale spread
* p2
Nsw1_p2      p2_s1       s1          vss         vss         nmos_lvt   l=20n nfin=11    $ a third of its segment's fins
Ncap1_p2     p2_s1       p2          p2_s1       vss         nmos_slvt  l=40n nfin=33    $ gate capacitance, no cap_scale spread
Nsw2_p2      p2_s2       s2          vss         vss         nmos_lvt   l=20n nfin=9     $ a third of its segment's fins
Ncap2_p2     p2_s2       p2          p2_s2       vss         nmos_slvt  l=40n nfin=28    $ gate capacitance, no cap_scale spread
Nsw3_p2      p2_s3       s3          vss         vss         nmos_lvt   l=20n nfin=8     $ a third of its segment's fins
Ncap3_p2     p2_s3       p2          p2_s3       vss         nmos_slvt  l=40n nfin=24    $ gate capacitance, no cap_scale spread
Nsw4_p2      p2_s4       s4          vss         vss         nmos_lvt   l=20n nfin=7     $ a third of its segment's fins
Ncap4_p2     p2_s4       p2          p2_s4       vss         nmos_slvt  l=40n nfin=20    $ gate capacitance, no cap_scale spread
Nsw5_p2      p2_s5       s5          vss         vss         nmos_lvt   l=20n nfin=6     $ a third of its segment's fins
Ncap5_p2     p2_s5       p2          p2_s5       vss         nmos_slvt  l=40n nfin=17    $ gate capacitance, no cap_scale spread
Nsw6_p2      p2_s6       s6          vss         vss         nmos_lvt   l=20n nfin=5     $ a third of its segment's fins
Ncap6_p2     p2_s6       p2          p2_s6       vss         nmos_slvt  l=40n nfin=15    $ gate capacitance, no cap_scale spread
Nsw7_p2      p2_s7       s7          vss         vss         nmos_lvt   l=20n nfin=4     $ a third of its segment's fins
Ncap7_p2     p2_s7       p2          p2_s7       vss         nmos_slvt  l=40n nfin=13    $ gate capacitance, no cap_scale spread
* n2
Nsw1_n2      n2_s1       s1          vss         vss         nmos_lvt   l=20n nfin=11    $ a third of its segment's fins
Ncap1_n2     n2_s1       n2          n2_s1       vss         nmos_slvt  l=40n nfin=33    $ gate capacitance, no cap_scale spread
Nsw2_n2      n2_s2       s2          vss         vss         nmos_lvt   l=20n nfin=9     $ a third of its segment's fins
Ncap2_n2     n2_s2       n2          n2_s2       vss         nmos_slvt  l=40n nfin=28    $ gate capacitance, no cap_scale spread
Nsw3_n2      n2_s3       s3          vss         vss         nmos_lvt   l=20n nfin=8     $ a third of its segment's fins
Ncap3_n2     n2_s3       n2          n2_s3       vss         nmos_slvt  l=40n nfin=24    $ gate capacitance, no cap_scale spread
Nsw4_n2      n2_s4       s4          vss         vss         nmos_lvt   l=20n nfin=7     $ a third of its segment's fins
Ncap4_n2     n2_s4       n2          n2_s4       vss         nmos_slvt  l=40n nfin=20    $ gate capacitance, no cap_scale spread
Nsw5_n2      n2_s5       s5          vss         vss         nmos_lvt   l=20n nfin=6     $ a third of its segment's fins
Ncap5_n2     n2_s5       n2          n2_s5       vss         nmos_slvt  l=40n nfin=17    $ gate capacitance, no cap_scale spread
Nsw6_n2      n2_s6       s6          vss         vss         nmos_lvt   l=20n nfin=5     $ a third of its segment's fins
Ncap6_n2     n2_s6       n2          n2_s6       vss         nmos_slvt  l=40n nfin=15    $ gate capacitance, no cap_scale spread
Nsw7_n2      n2_s7       s7          vss         vss         nmos_lvt   l=20n nfin=4     $ a third of its segment's fins
Ncap7_n2     n2_s7       n2          n2_s7       vss         nmos_slvt  l=40n nfin=13    $ gate capacitance, no cap_scale spread
* tapp
Nsw1_tapp    tapp_s1     s1          vss         vss         nmos_lvt   l=20n nfin=11    $ a third of its segment's fins
Ncap1_tapp   tapp_s1     tapp        tapp_s1     vss         nmos_slvt  l=40n nfin=33    $ gate capacitance, no cap_scale spread
Nsw2_tapp    tapp_s2     s2          vss         vss         nmos_lvt   l=20n nfin=9     $ a third of its segment's fins
Ncap2_tapp   tapp_s2     tapp        tapp_s2     vss         nmos_slvt  l=40n nfin=28    $ gate capacitance, no cap_scale spread
Nsw3_tapp    tapp_s3     s3          vss         vss         nmos_lvt   l=20n nfin=8     $ a third of its segment's fins
Ncap3_tapp   tapp_s3     tapp        tapp_s3     vss         nmos_slvt  l=40n nfin=24    $ gate capacitance, no cap_scale spread
Nsw4_tapp    tapp_s4     s4          vss         vss         nmos_lvt   l=20n nfin=7     $ a third of its segment's fins
Ncap4_tapp   tapp_s4     tapp        tapp_s4     vss         nmos_slvt  l=40n nfin=20    $ gate capacitance, no cap_scale spread
Nsw5_tapp    tapp_s5     s5          vss         vss         nmos_lvt   l=20n nfin=6     $ a third of its segment's fins
Ncap5_tapp   tapp_s5     tapp        tapp_s5     vss         nmos_slvt  l=40n nfin=17    $ gate capacitance, no cap_scale spread
Nsw6_tapp    tapp_s6     s6          vss         vss         nmos_lvt   l=20n nfin=5     $ a third of its segment's fins
Ncap6_tapp   tapp_s6     tapp        tapp_s6     vss         nmos_slvt  l=40n nfin=15    $ gate capacitance, no cap_scale spread
Nsw7_tapp    tapp_s7     s7          vss         vss         nmos_lvt   l=20n nfin=4     $ a third of its segment's fins
Ncap7_tapp   tapp_s7     tapp        tapp_s7     vss         nmos_slvt  l=40n nfin=13    $ gate capacitance, no cap_scale spread
* tapn
Nsw1_tapn    tapn_s1     s1          vss         vss         nmos_lvt   l=20n nfin=11    $ a third of its segment's fins
Ncap1_tapn   tapn_s1     tapn        tapn_s1     vss         nmos_slvt  l=40n nfin=33    $ gate capacitance, no cap_scale spread
Nsw2_tapn    tapn_s2     s2          vss         vss         nmos_lvt   l=20n nfin=9     $ a third of its segment's fins
Ncap2_tapn   tapn_s2     tapn        tapn_s2     vss         nmos_slvt  l=40n nfin=28    $ gate capacitance, no cap_scale spread
Nsw3_tapn    tapn_s3     s3          vss         vss         nmos_lvt   l=20n nfin=8     $ a third of its segment's fins
Ncap3_tapn   tapn_s3     tapn        tapn_s3     vss         nmos_slvt  l=40n nfin=24    $ gate capacitance, no cap_scale spread
Nsw4_tapn    tapn_s4     s4          vss         vss         nmos_lvt   l=20n nfin=7     $ a third of its segment's fins
Ncap4_tapn   tapn_s4     tapn        tapn_s4     vss         nmos_slvt  l=40n nfin=20    $ gate capacitance, no cap_scale spread
Nsw5_tapn    tapn_s5     s5          vss         vss         nmos_lvt   l=20n nfin=6     $ a third of its segment's fins
Ncap5_tapn   tapn_s5     tapn        tapn_s5     vss         nmos_slvt  l=40n nfin=17    $ gate capacitance, no cap_scale spread
Nsw6_tapn    tapn_s6     s6          vss         vss         nmos_lvt   l=20n nfin=5     $ a third of its segment's fins
Ncap6_tapn   tapn_s6     tapn        tapn_s6     vss         nmos_slvt  l=40n nfin=15    $ gate capacitance, no cap_scale spread
Nsw7_tapn    tapn_s7     s7          vss         vss         nmos_lvt   l=20n nfin=4     $ a third of its segment's fins
Ncap7_tapn   tapn_s7     tapn        tapn_s7     vss         nmos_slvt  l=40n nfin=13    $ gate capacitance, no cap_scale spread
* p4
Nsw1_p4      p4_s1       s1          vss         vss         nmos_lvt   l=20n nfin=11    $ a third of its segment's fins
Ncap1_p4     p4_s1       p4          p4_s1       vss         nmos_slvt  l=40n nfin=33    $ gate capacitance, no cap_scale spread
Nsw2_p4      p4_s2       s2          vss         vss         nmos_lvt   l=20n nfin=9     $ a third of its segment's fins
Ncap2_p4     p4_s2       p4          p4_s2       vss         nmos_slvt  l=40n nfin=28    $ gate capacitance, no cap_scale spread
Nsw3_p4      p4_s3       s3          vss         vss         nmos_lvt   l=20n nfin=8     $ a third of its segment's fins
Ncap3_p4     p4_s3       p4          p4_s3       vss         nmos_slvt  l=40n nfin=24    $ gate capacitance, no cap_scale spread
Nsw4_p4      p4_s4       s4          vss         vss         nmos_lvt   l=20n nfin=7     $ a third of its segment's fins
Ncap4_p4     p4_s4       p4          p4_s4       vss         nmos_slvt  l=40n nfin=20    $ gate capacitance, no cap_scale spread
Nsw5_p4      p4_s5       s5          vss         vss         nmos_lvt   l=20n nfin=6     $ a third of its segment's fins
Ncap5_p4     p4_s5       p4          p4_s5       vss         nmos_slvt  l=40n nfin=17    $ gate capacitance, no cap_scale spread
Nsw6_p4      p4_s6       s6          vss         vss         nmos_lvt   l=20n nfin=5     $ a third of its segment's fins
Ncap6_p4     p4_s6       p4          p4_s6       vss         nmos_slvt  l=40n nfin=15    $ gate capacitance, no cap_scale spread
Nsw7_p4      p4_s7       s7          vss         vss         nmos_lvt   l=20n nfin=4     $ a third of its segment's fins
Ncap7_p4     p4_s7       p4          p4_s7       vss         nmos_slvt  l=40n nfin=13    $ gate capacitance, no cap_scale spread
* n4
Nsw1_n4      n4_s1       s1          vss         vss         nmos_lvt   l=20n nfin=11    $ a third of its segment's fins
Ncap1_n4     n4_s1       n4          n4_s1       vss         nmos_slvt  l=40n nfin=33    $ gate capacitance, no cap_scale spread
Nsw2_n4      n4_s2       s2          vss         vss         nmos_lvt   l=20n nfin=9     $ a third of its segment's fins
Ncap2_n4     n4_s2       n4          n4_s2       vss         nmos_slvt  l=40n nfin=28    $ gate capacitance, no cap_scale spread
Nsw3_n4      n4_s3       s3          vss         vss         nmos_lvt   l=20n nfin=8     $ a third of its segment's fins
Ncap3_n4     n4_s3       n4          n4_s3       vss         nmos_slvt  l=40n nfin=24    $ gate capacitance, no cap_scale spread
Nsw4_n4      n4_s4       s4          vss         vss         nmos_lvt   l=20n nfin=7     $ a third of its segment's fins
Ncap4_n4     n4_s4       n4          n4_s4       vss         nmos_slvt  l=40n nfin=20    $ gate capacitance, no cap_scale spread
Nsw5_n4      n4_s5       s5          vss         vss         nmos_lvt   l=20n nfin=6     $ a third of its segment's fins
Ncap5_n4     n4_s5       n4          n4_s5       vss         nmos_slvt  l=40n nfin=17    $ gate capacitance, no cap_scale spread
Nsw6_n4      n4_s6       s6          vss         vss         nmos_lvt   l=20n nfin=5     $ a third of its segment's fins
Ncap6_n4     n4_s6       n4          n4_s6       vss         nmos_slvt  l=40n nfin=15    $ gate capacitance, no cap_scale spread
Nsw7_n4      n4_s7       s7          vss         vss         nmos_lvt   l=20n nfin=4     $ a third of its segment's fins
Ncap7_n4     n4_s7       n4          n4_s7       vss         nmos_slvt  l=40n nfin=13    $ gate capacitance, no cap_scale spread
* outp
Nsw1_outp    outp_s1     s1          vss         vss         nmos_lvt   l=20n nfin=11    $ a third of its segment's fins
Ncap1_outp   outp_s1     outp        outp_s1     vss         nmos_slvt  l=40n nfin=33    $ gate capacitance, no cap_scale spread
Nsw2_outp    outp_s2     s2          vss         vss         nmos_lvt   l=20n nfin=9     $ a third of its segment's fins
Ncap2_outp   outp_s2     outp        outp_s2     vss         nmos_slvt  l=40n nfin=28    $ gate capacitance, no cap_scale spread
Nsw3_outp    outp_s3     s3          vss         vss         nmos_lvt   l=20n nfin=8     $ a third of its segment's fins
Ncap3_outp   outp_s3     outp        outp_s3     vss         nmos_slvt  l=40n nfin=24    $ gate capacitance, no cap_scale spread
Nsw4_outp    outp_s4     s4          vss         vss         nmos_lvt   l=20n nfin=7     $ a third of its segment's fins
Ncap4_outp   outp_s4     outp        outp_s4     vss         nmos_slvt  l=40n nfin=20    $ gate capacitance, no cap_scale spread
Nsw5_outp    outp_s5     s5          vss         vss         nmos_lvt   l=20n nfin=6     $ a third of its segment's fins
Ncap5_outp   outp_s5     outp        outp_s5     vss         nmos_slvt  l=40n nfin=17    $ gate capacitance, no cap_scale spread
Nsw6_outp    outp_s6     s6          vss         vss         nmos_lvt   l=20n nfin=5     $ a third of its segment's fins
Ncap6_outp   outp_s6     outp        outp_s6     vss         nmos_slvt  l=40n nfin=15    $ gate capacitance, no cap_scale spread
Nsw7_outp    outp_s7     s7          vss         vss         nmos_lvt   l=20n nfin=4     $ a third of its segment's fins
Ncap7_outp   outp_s7     outp        outp_s7     vss         nmos_slvt  l=40n nfin=13    $ gate capacitance, no cap_scale spread
* outn
Nsw1_outn    outn_s1     s1          vss         vss         nmos_lvt   l=20n nfin=11    $ a third of its segment's fins
Ncap1_outn   outn_s1     outn        outn_s1     vss         nmos_slvt  l=40n nfin=33    $ gate capacitance, no cap_scale spread
Nsw2_outn    outn_s2     s2          vss         vss         nmos_lvt   l=20n nfin=9     $ a third of its segment's fins
Ncap2_outn   outn_s2     outn        outn_s2     vss         nmos_slvt  l=40n nfin=28    $ gate capacitance, no cap_scale spread
Nsw3_outn    outn_s3     s3          vss         vss         nmos_lvt   l=20n nfin=8     $ a third of its segment's fins
Ncap3_outn   outn_s3     outn        outn_s3     vss         nmos_slvt  l=40n nfin=24    $ gate capacitance, no cap_scale spread
Nsw4_outn    outn_s4     s4          vss         vss         nmos_lvt   l=20n nfin=7     $ a third of its segment's fins
Ncap4_outn   outn_s4     outn        outn_s4     vss         nmos_slvt  l=40n nfin=20    $ gate capacitance, no cap_scale spread
Nsw5_outn    outn_s5     s5          vss         vss         nmos_lvt   l=20n nfin=6     $ a third of its segment's fins
Ncap5_outn   outn_s5     outn        outn_s5     vss         nmos_slvt  l=40n nfin=17    $ gate capacitance, no cap_scale spread
Nsw6_outn    outn_s6     s6          vss         vss         nmos_lvt   l=20n nfin=5     $ a third of its segment's fins
Ncap6_outn   outn_s6     outn        outn_s6     vss         nmos_slvt  l=40n nfin=15    $ gate capacitance, no cap_scale spread
Nsw7_outn    outn_s7     s7          vss         vss         nmos_lvt   l=20n nfin=4     $ a third of its segment's fins
Ncap7_outn   outn_s7     outn        outn_s7     vss         nmos_slvt  l=40n nfin=13    $ gate capacitance, no cap_scale spread

* ----------------------------------------------------------------------------
* Band decoder
* ----------------------------------------------------------------------------
* s1 is built as nor(band0, not s2) to avoid a three-high pmos stack, whose
* floating inner nodes made the operating point fail at -20 C.
* s4 = not band2
Ns4p         s4          band2       vdd         vdd         pmos_rvt   l=20n nfin=1     $ static select, minimum size
Ns4n         s4          band2       vss         vss         nmos_rvt   l=20n nfin=1     $ static select, minimum size
* s2 = nor(band1, band2)
Ns2p1        s2_pu       band1       vdd         vdd         pmos_rvt   l=20n nfin=1     $ static select, minimum size
Ns2p2        s2          band2       s2_pu       vdd         pmos_rvt   l=20n nfin=1     $ static select, minimum size
Ns2n1        s2          band1       vss         vss         nmos_rvt   l=20n nfin=1     $ static select, minimum size
Ns2n2        s2          band2       vss         vss         nmos_rvt   l=20n nfin=1     $ static select, minimum size
* s6 = nand(band1, band2)
Ns6p1        s6          band1       vdd         vdd         pmos_rvt   l=20n nfin=1     $ static select, minimum size
Ns6p2        s6          band2       vdd         vdd         pmos_rvt   l=20n nfin=1     $ static select, minimum size
Ns6n1        s6          band1       s6_pd       vss         nmos_rvt   l=20n nfin=1     $ static select, minimum size
Ns6n2        s6_pd       band2       vss         vss         nmos_rvt   l=20n nfin=1     $ static select, minimum size
* s1 = nor(band0, not s2)
Ns2bp        s2_b        s2          vdd         vdd         pmos_rvt   l=20n nfin=1     $ static select, minimum size
Ns2bn        s2_b        s2          vss         vss         nmos_rvt   l=20n nfin=1     $ static select, minimum size
Ns1p1        s1_pu       band0       vdd         vdd         pmos_rvt   l=20n nfin=1     $ static select, minimum size
Ns1p2        s1          s2_b        s1_pu       vdd         pmos_rvt   l=20n nfin=1     $ static select, minimum size
Ns1n1        s1          band0       vss         vss         nmos_rvt   l=20n nfin=1     $ static select, minimum size
Ns1n2        s1          s2_b        vss         vss         nmos_rvt   l=20n nfin=1     $ static select, minimum size
* s3 = not(band2 or band1 and band0)
Ns3p1        s3_pu       band2       vdd         vdd         pmos_rvt   l=20n nfin=1     $ static select, minimum size
Ns3p2        s3          band1       s3_pu       vdd         pmos_rvt   l=20n nfin=1     $ static select, minimum size
Ns3p3        s3          band0       s3_pu       vdd         pmos_rvt   l=20n nfin=1     $ static select, minimum size
Ns3n1        s3          band2       vss         vss         nmos_rvt   l=20n nfin=1     $ static select, minimum size
Ns3n2        s3          band1       s3_pd       vss         nmos_rvt   l=20n nfin=1     $ static select, minimum size
Ns3n3        s3_pd       band0       vss         vss         nmos_rvt   l=20n nfin=1     $ static select, minimum size
* s5 = not(band2 and (band1 or band0))
Ns5p1        s5          band2       vdd         vdd         pmos_rvt   l=20n nfin=1     $ static select, minimum size
Ns5p2        s5          band1       s5_pu       vdd         pmos_rvt   l=20n nfin=1     $ static select, minimum size
Ns5p3        s5_pu       band0       vdd         vdd         pmos_rvt   l=20n nfin=1     $ static select, minimum size
Ns5n1        s5          band2       s5_pd       vss         nmos_rvt   l=20n nfin=1     $ static select, minimum size
Ns5n2        s5_pd       band1       vss         vss         nmos_rvt   l=20n nfin=1     $ static select, minimum size
Ns5n3        s5_pd       band0       vss         vss         nmos_rvt   l=20n nfin=1     $ static select, minimum size
* s7 = nand(band0, band1, band2)
Ns7p1        s7          band0       vdd         vdd         pmos_rvt   l=20n nfin=1     $ static select, minimum size
Ns7p2        s7          band1       vdd         vdd         pmos_rvt   l=20n nfin=1     $ static select, minimum size
Ns7p3        s7          band2       vdd         vdd         pmos_rvt   l=20n nfin=1     $ static select, minimum size
Ns7n1        s7          band0       s7_pd1      vss         nmos_rvt   l=20n nfin=1     $ static select, minimum size
Ns7n2        s7_pd1      band1       s7_pd2      vss         nmos_rvt   l=20n nfin=1     $ static select, minimum size
Ns7n3        s7_pd2      band2       vss         vss         nmos_rvt   l=20n nfin=1     $ static select, minimum size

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
Cp1_s1       p1_s1       vss         {0.15f*wire_scale*cap_scale}
Cp1_s2       p1_s2       vss         {0.15f*wire_scale*cap_scale}
Cp1_s3       p1_s3       vss         {0.15f*wire_scale*cap_scale}
Cp1_s4       p1_s4       vss         {0.15f*wire_scale*cap_scale}
Cp1_s5       p1_s5       vss         {0.15f*wire_scale*cap_scale}
Cp1_s6       p1_s6       vss         {0.15f*wire_scale*cap_scale}
Cp1_s7       p1_s7       vss         {0.15f*wire_scale*cap_scale}
Cn1_s1       n1_s1       vss         {0.15f*wire_scale*cap_scale}
Cn1_s2       n1_s2       vss         {0.15f*wire_scale*cap_scale}
Cn1_s3       n1_s3       vss         {0.15f*wire_scale*cap_scale}
Cn1_s4       n1_s4       vss         {0.15f*wire_scale*cap_scale}
Cn1_s5       n1_s5       vss         {0.15f*wire_scale*cap_scale}
Cn1_s6       n1_s6       vss         {0.15f*wire_scale*cap_scale}
Cn1_s7       n1_s7       vss         {0.15f*wire_scale*cap_scale}
Cp2_s1       p2_s1       vss         {0.15f*wire_scale*cap_scale}
Cp2_s2       p2_s2       vss         {0.15f*wire_scale*cap_scale}
Cp2_s3       p2_s3       vss         {0.15f*wire_scale*cap_scale}
Cp2_s4       p2_s4       vss         {0.15f*wire_scale*cap_scale}
Cp2_s5       p2_s5       vss         {0.15f*wire_scale*cap_scale}
Cp2_s6       p2_s6       vss         {0.15f*wire_scale*cap_scale}
Cp2_s7       p2_s7       vss         {0.15f*wire_scale*cap_scale}
Cn2_s1       n2_s1       vss         {0.15f*wire_scale*cap_scale}
Cn2_s2       n2_s2       vss         {0.15f*wire_scale*cap_scale}
Cn2_s3       n2_s3       vss         {0.15f*wire_scale*cap_scale}
Cn2_s4       n2_s4       vss         {0.15f*wire_scale*cap_scale}
Cn2_s5       n2_s5       vss         {0.15f*wire_scale*cap_scale}
Cn2_s6       n2_s6       vss         {0.15f*wire_scale*cap_scale}
Cn2_s7       n2_s7       vss         {0.15f*wire_scale*cap_scale}
Ctapp_s1     tapp_s1     vss         {0.15f*wire_scale*cap_scale}
Ctapp_s2     tapp_s2     vss         {0.15f*wire_scale*cap_scale}
Ctapp_s3     tapp_s3     vss         {0.15f*wire_scale*cap_scale}
Ctapp_s4     tapp_s4     vss         {0.15f*wire_scale*cap_scale}
Ctapp_s5     tapp_s5     vss         {0.15f*wire_scale*cap_scale}
Ctapp_s6     tapp_s6     vss         {0.15f*wire_scale*cap_scale}
Ctapp_s7     tapp_s7     vss         {0.15f*wire_scale*cap_scale}
Ctapn_s1     tapn_s1     vss         {0.15f*wire_scale*cap_scale}
Ctapn_s2     tapn_s2     vss         {0.15f*wire_scale*cap_scale}
Ctapn_s3     tapn_s3     vss         {0.15f*wire_scale*cap_scale}
Ctapn_s4     tapn_s4     vss         {0.15f*wire_scale*cap_scale}
Ctapn_s5     tapn_s5     vss         {0.15f*wire_scale*cap_scale}
Ctapn_s6     tapn_s6     vss         {0.15f*wire_scale*cap_scale}
Ctapn_s7     tapn_s7     vss         {0.15f*wire_scale*cap_scale}
Cp4_s1       p4_s1       vss         {0.15f*wire_scale*cap_scale}
Cp4_s2       p4_s2       vss         {0.15f*wire_scale*cap_scale}
Cp4_s3       p4_s3       vss         {0.15f*wire_scale*cap_scale}
Cp4_s4       p4_s4       vss         {0.15f*wire_scale*cap_scale}
Cp4_s5       p4_s5       vss         {0.15f*wire_scale*cap_scale}
Cp4_s6       p4_s6       vss         {0.15f*wire_scale*cap_scale}
Cp4_s7       p4_s7       vss         {0.15f*wire_scale*cap_scale}
Cn4_s1       n4_s1       vss         {0.15f*wire_scale*cap_scale}
Cn4_s2       n4_s2       vss         {0.15f*wire_scale*cap_scale}
Cn4_s3       n4_s3       vss         {0.15f*wire_scale*cap_scale}
Cn4_s4       n4_s4       vss         {0.15f*wire_scale*cap_scale}
Cn4_s5       n4_s5       vss         {0.15f*wire_scale*cap_scale}
Cn4_s6       n4_s6       vss         {0.15f*wire_scale*cap_scale}
Cn4_s7       n4_s7       vss         {0.15f*wire_scale*cap_scale}
Coutp_s1     outp_s1     vss         {0.15f*wire_scale*cap_scale}
Coutp_s2     outp_s2     vss         {0.15f*wire_scale*cap_scale}
Coutp_s3     outp_s3     vss         {0.15f*wire_scale*cap_scale}
Coutp_s4     outp_s4     vss         {0.15f*wire_scale*cap_scale}
Coutp_s5     outp_s5     vss         {0.15f*wire_scale*cap_scale}
Coutp_s6     outp_s6     vss         {0.15f*wire_scale*cap_scale}
Coutp_s7     outp_s7     vss         {0.15f*wire_scale*cap_scale}
Coutn_s1     outn_s1     vss         {0.15f*wire_scale*cap_scale}
Coutn_s2     outn_s2     vss         {0.15f*wire_scale*cap_scale}
Coutn_s3     outn_s3     vss         {0.15f*wire_scale*cap_scale}
Coutn_s4     outn_s4     vss         {0.15f*wire_scale*cap_scale}
Coutn_s5     outn_s5     vss         {0.15f*wire_scale*cap_scale}
Coutn_s6     outn_s6     vss         {0.15f*wire_scale*cap_scale}
Coutn_s7     outn_s7     vss         {0.15f*wire_scale*cap_scale}
Cs4          s4          vss         {0.15f*wire_scale*cap_scale}
Cs2_pu       s2_pu       vss         {0.15f*wire_scale*cap_scale}
Cs2          s2          vss         {0.15f*wire_scale*cap_scale}
Cs6          s6          vss         {0.15f*wire_scale*cap_scale}
Cs6_pd       s6_pd       vss         {0.15f*wire_scale*cap_scale}
Cs2_b        s2_b        vss         {0.15f*wire_scale*cap_scale}
Cs1_pu       s1_pu       vss         {0.15f*wire_scale*cap_scale}
Cs1          s1          vss         {0.15f*wire_scale*cap_scale}
Cs3_pu       s3_pu       vss         {0.15f*wire_scale*cap_scale}
Cs3          s3          vss         {0.15f*wire_scale*cap_scale}
Cs3_pd       s3_pd       vss         {0.15f*wire_scale*cap_scale}
Cs5          s5          vss         {0.15f*wire_scale*cap_scale}
Cs5_pu       s5_pu       vss         {0.15f*wire_scale*cap_scale}
Cs5_pd       s5_pd       vss         {0.15f*wire_scale*cap_scale}
Cs7          s7          vss         {0.15f*wire_scale*cap_scale}
Cs7_pd1      s7_pd1      vss         {0.15f*wire_scale*cap_scale}
Cs7_pd2      s7_pd2      vss         {0.15f*wire_scale*cap_scale}

.ends kitspan_ring
