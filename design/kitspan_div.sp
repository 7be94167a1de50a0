* ----------------------------------------------------------------------------
* kitspan_div.sp    TSPC 2/3 prescaler, program and swallow counters
* ----------------------------------------------------------------------------

.subckt kitspan_div clk ratio0 ratio1 ratio2 ratio3 ratio4 fb vdd vss

* one fin's source or drain region, 7 nm by the 34 nm between gates
.param ja = 238e-18
.param jp = 82n

* ----------------------------------------------------------------------------
* Prescaler
* ----------------------------------------------------------------------------

* Every flop keeps clk at the foot of its second stage, and the q1 stack keeps
* swallow above q2. With the other order a stack node shares charge onto a
* held node, which then leaks away within a 500 ps clock phase (1 GHz).

* The sizes count every edge to 16 GHz at ss and 100 C through the tap d2s,
* at N = 15 and 16. With one-fin counters and junction capacitance the
* divider stopped above 11 GHz there, because the count that follows the
* terminal state reached the fb decode after q2's next high cycle had begun.

* q1 flop, q1 <= not(q1 or (q2 and swallow))
Nq1p1  q1_p1     q1        vdd     vdd  pmos_rvt l=20n  nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}  $ 4 fins: three in series, toggle loop at clk rate
Nq1p2  q1_p2     q2        q1_p1   vdd  pmos_rvt l=20n  nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}
Nq1p3  q1_p2     swallow   q1_p1   vdd  pmos_rvt l=20n  nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}
Nq1p4  q1_a      clk       q1_p2   vdd  pmos_rvt l=20n  nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}
Nq1n1  q1_a      q1        vss     vss  nmos_rvt l=20n  nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}  $ 2 fins: pull-down has the whole high phase
Nq1n2  q1_a      swallow   q1_n1   vss  nmos_rvt l=20n  nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}
Nq1n3  q1_n1     q2        vss     vss  nmos_rvt l=20n  nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}
Nq1p5  q1_b      clk       vdd     vdd  pmos_rvt l=20n  nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}  $ 2 fins: precharge has the whole low phase
Nq1n4  q1_b      q1_a      q1_n2   vss  nmos_rvt l=20n  nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}  $ 4 fins: evaluate early in the high phase
Nq1n5  q1_n2     clk       vss     vss  nmos_rvt l=20n  nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}
Nq1p6  q1        q1_b      vdd     vdd  pmos_rvt l=20n  nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}  $ 4 fins: q1 feeds its own stage 1 and q1b
Nq1n6  q1        clk       q1_n3   vss  nmos_rvt l=20n  nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}
Nq1n7  q1_n3     q1_b      vss     vss  nmos_rvt l=20n  nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}

* q1 inverted and buffered as counter clock
Nq1bp  q1b       q1        vdd     vdd  pmos_rvt l=20n  nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}  $ 2 fins: drives the pclk buffer and q2, light on q1
Nq1bn  q1b       q1        vss     vss  nmos_rvt l=20n  nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}
Npckp  pclk      q1b       vdd     vdd  pmos_rvt l=20n  nfin=6 asej={6*ja} adej={6*ja} psej={6*jp} pdej={6*jp}  $ 6 fins: clocks four 3-fin counter flops, sets their launch
Npckn  pclk      q1b       vss     vss  nmos_rvt l=20n  nfin=6 asej={6*ja} adej={6*ja} psej={6*jp} pdej={6*jp}

* q2 flop, q2 <= q1
Nq2p1  q2_p1     q1b       vdd     vdd  pmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}  $ 3 fins: q2 gates the fb decode, full swing at 16 GHz
Nq2p2  q2_a      clk       q2_p1   vdd  pmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nq2n1  q2_a      q1b       vss     vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nq2p3  q2_b      clk       vdd     vdd  pmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nq2n2  q2_b      q2_a      q2_n1   vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nq2n3  q2_n1     clk       vss     vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nq2p4  q2        q2_b      vdd     vdd  pmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nq2n4  q2        clk       q2_n2   vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nq2n5  q2_n2     q2_b      vss     vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}

* ----------------------------------------------------------------------------
* Ratio register
* ----------------------------------------------------------------------------

* The ratio bits come from the reference domain at any time. They are
* sampled here on every counter clock, and the counter and swallow register
* load only these copies at the terminal count, a whole counter period after
* they were sampled. A write that lands on a load edge is taken at the next
* terminal count, and a sample that goes metastable has that period to
* resolve. Each flop inverts, and the inverter after it restores the bit.

* own clock buffer, so that pclk carries one more gate pair, not four flops
Nrc1p  rclkb     pclk      vdd     vdd  pmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ 1 fin: light load on pclk
Nrc1n  rclkb     pclk      vss     vss  nmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}
Nrc2p  rclk      rclkb     vdd     vdd  pmos_rvt l=20n  nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}  $ 2 fins: clocks four flops, as pclk
Nrc2n  rclk      rclkb     vss     vss  nmos_rvt l=20n  nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}

* bit 0, sized as the q2 flop
Nl0p1  ld0_p1    ratio0    vdd     vdd  pmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ 1 fin: samples a static input
Nl0p2  ld0_a     rclk      ld0_p1  vdd  pmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}
Nl0n1  ld0_a     ratio0    vss     vss  nmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}
Nl0p3  ld0_b     rclk      vdd     vdd  pmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}
Nl0n2  ld0_b     ld0_a     ld0_n1  vss  nmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}
Nl0n3  ld0_n1    rclk      vss     vss  nmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}
Nl0p4  ld0b      ld0_b     vdd     vdd  pmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}
Nl0n4  ld0b      rclk      ld0_n2  vss  nmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}
Nl0n5  ld0_n2    ld0_b     vss     vss  nmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}
Nl0ip  ld0       ld0b      vdd     vdd  pmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}
Nl0in  ld0       ld0b      vss     vss  nmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}

* bit 1
Nl1p1  ld1_p1    ratio1    vdd     vdd  pmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}
Nl1p2  ld1_a     rclk      ld1_p1  vdd  pmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}
Nl1n1  ld1_a     ratio1    vss     vss  nmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}
Nl1p3  ld1_b     rclk      vdd     vdd  pmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}
Nl1n2  ld1_b     ld1_a     ld1_n1  vss  nmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}
Nl1n3  ld1_n1    rclk      vss     vss  nmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}
Nl1p4  ld1b      ld1_b     vdd     vdd  pmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}
Nl1n4  ld1b      rclk      ld1_n2  vss  nmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}
Nl1n5  ld1_n2    ld1_b     vss     vss  nmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}
Nl1ip  ld1       ld1b      vdd     vdd  pmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}
Nl1in  ld1       ld1b      vss     vss  nmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}

* bit 2
Nl2p1  ld2_p1    ratio2    vdd     vdd  pmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}
Nl2p2  ld2_a     rclk      ld2_p1  vdd  pmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}
Nl2n1  ld2_a     ratio2    vss     vss  nmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}
Nl2p3  ld2_b     rclk      vdd     vdd  pmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}
Nl2n2  ld2_b     ld2_a     ld2_n1  vss  nmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}
Nl2n3  ld2_n1    rclk      vss     vss  nmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}
Nl2p4  ld2b      ld2_b     vdd     vdd  pmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}
Nl2n4  ld2b      rclk      ld2_n2  vss  nmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}
Nl2n5  ld2_n2    ld2_b     vss     vss  nmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}
Nl2ip  ld2       ld2b      vdd     vdd  pmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}
Nl2in  ld2       ld2b      vss     vss  nmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}

* bit 3
Nl3p1  ld3_p1    ratio3    vdd     vdd  pmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}
Nl3p2  ld3_a     rclk      ld3_p1  vdd  pmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}
Nl3n1  ld3_a     ratio3    vss     vss  nmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}
Nl3p3  ld3_b     rclk      vdd     vdd  pmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}
Nl3n2  ld3_b     ld3_a     ld3_n1  vss  nmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}
Nl3n3  ld3_n1    rclk      vss     vss  nmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}
Nl3p4  ld3b      ld3_b     vdd     vdd  pmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}
Nl3n4  ld3b      rclk      ld3_n2  vss  nmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}
Nl3n5  ld3_n2    ld3_b     vss     vss  nmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}
Nl3ip  ld3       ld3b      vdd     vdd  pmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}
Nl3in  ld3       ld3b      vss     vss  nmos_rvt l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}

* ----------------------------------------------------------------------------
* Program counter, counts down to 1 and loads ld3..1
* ----------------------------------------------------------------------------

* bit 0
Nc0p1  c0b_p1    c0b       vdd     vdd  pmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}  $ 3 fins: next count settles before q2 rises again
Nc0p2  c0b_p2    c2b       c0b_p1  vdd  pmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc0p3  c0b_p2    c1b       c0b_p1  vdd  pmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc0p4  c0b_p2    ld1       c0b_p1  vdd  pmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc0p5  c0b_a     pclk      c0b_p2  vdd  pmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc0n1  c0b_a     c0b       vss     vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc0n2  c0b_a     c2b       c0b_n1  vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc0n3  c0b_n1    c1b       c0b_n2  vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc0n4  c0b_n2    ld1       vss     vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc0p6  c0b_b     pclk      vdd     vdd  pmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc0n5  c0b_b     c0b_a     c0b_n3  vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc0n6  c0b_n3    pclk      vss     vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc0p7  c0b       c0b_b     vdd     vdd  pmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc0n7  c0b       pclk      c0b_n4  vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc0n8  c0b_n4    c0b_b     vss     vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc0ip  c0        c0b       vdd     vdd  pmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc0in  c0        c0b       vss     vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}

* bit 1, sized as bit 0
Nc1p1  c1b_p1    c1        vdd     vdd  pmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc1p2  c1b_p1    c0        vdd     vdd  pmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc1p3  c1b_p2    c1b       c1b_p1  vdd  pmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc1p4  c1b_p3    c0b       c1b_p1  vdd  pmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc1p5  c1b_p2    c2b       c1b_p3  vdd  pmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc1p6  c1b_p2    ld2       c1b_p3  vdd  pmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc1p7  c1b_a     pclk      c1b_p2  vdd  pmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc1n1  c1b_a     c1        c1b_n1  vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc1n2  c1b_n1    c0        vss     vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc1n3  c1b_a     c1b       c1b_n2  vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc1n4  c1b_n2    c0b       vss     vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc1n5  c1b_n2    c2b       c1b_n3  vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc1n6  c1b_n3    ld2       vss     vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc1p8  c1b_b     pclk      vdd     vdd  pmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc1n7  c1b_b     c1b_a     c1b_n4  vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc1n8  c1b_n4    pclk      vss     vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc1p9  c1b       c1b_b     vdd     vdd  pmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc1n9  c1b       pclk      c1b_n5  vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc1n10 c1b_n5    c1b_b     vss     vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc1ip  c1        c1b       vdd     vdd  pmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc1in  c1        c1b       vss     vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}

* bit 2, sized as bit 0
Nc2p1  c2b_p1    c2        vdd     vdd  pmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc2p2  c2b_p3    c1        vdd     vdd  pmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc2p3  c2b_p1    c0        c2b_p3  vdd  pmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc2p4  c2b_p2    c2b       c2b_p1  vdd  pmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc2p5  c2b_p2    c1b       c2b_p1  vdd  pmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc2p6  c2b_p4    c0b       c2b_p1  vdd  pmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc2p7  c2b_p2    ld3       c2b_p4  vdd  pmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc2p8  c2b_a     pclk      c2b_p2  vdd  pmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc2n1  c2b_a     c2        c2b_n1  vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc2n2  c2b_n1    c1        vss     vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc2n3  c2b_n1    c0        vss     vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc2n4  c2b_a     c2b       c2b_n2  vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc2n5  c2b_n2    c1b       c2b_n3  vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc2n6  c2b_n3    c0b       vss     vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc2n7  c2b_n3    ld3       vss     vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc2p9  c2b_b     pclk      vdd     vdd  pmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc2n8  c2b_b     c2b_a     c2b_n4  vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc2n9  c2b_n4    pclk      vss     vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc2p10 c2b       c2b_b     vdd     vdd  pmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc2n10 c2b       pclk      c2b_n5  vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc2n11 c2b_n5    c2b_b     vss     vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc2ip  c2        c2b       vdd     vdd  pmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nc2in  c2        c2b       vss     vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}

* ----------------------------------------------------------------------------
* Swallow register, high for the first cycle after a load with ld0 set
* ----------------------------------------------------------------------------

Nswp1  sw_p1     c2b       vdd     vdd  pmos_rvt l=20n  nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}  $ 2 fins: two clk periods to reach the prescaler
Nswp2  sw_p1     c1b       vdd     vdd  pmos_rvt l=20n  nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}
Nswp3  sw_p1     c0        vdd     vdd  pmos_rvt l=20n  nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}
Nswp4  sw_p1     ld0       vdd     vdd  pmos_rvt l=20n  nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}
Nswp5  sw_a      pclk      sw_p1   vdd  pmos_rvt l=20n  nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}
Nswn1  sw_a      c0        sw_n1   vss  nmos_rvt l=20n  nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}
Nswn2  sw_n1     c1b       sw_n2   vss  nmos_rvt l=20n  nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}
Nswn3  sw_n2     c2b       sw_n3   vss  nmos_rvt l=20n  nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}
Nswn4  sw_n3     ld0       vss     vss  nmos_rvt l=20n  nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}
Nswp6  sw_b      pclk      vdd     vdd  pmos_rvt l=20n  nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}
Nswn5  sw_b      sw_a      sw_n4   vss  nmos_rvt l=20n  nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}
Nswn6  sw_n4     pclk      vss     vss  nmos_rvt l=20n  nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}
Nswp7  swallow_b sw_b      vdd     vdd  pmos_rvt l=20n  nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}
Nswn7  swallow_b pclk      sw_n5   vss  nmos_rvt l=20n  nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}
Nswn8  sw_n5     sw_b      vss     vss  nmos_rvt l=20n  nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}
Nswip  swallow   swallow_b vdd     vdd  pmos_rvt l=20n  nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}
Nswin  swallow   swallow_b vss     vss  nmos_rvt l=20n  nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}

* ----------------------------------------------------------------------------
* Output flop on clk, fires in count 3 while q2 is high
* ----------------------------------------------------------------------------

Nfbp1  fb_p1     q2        vdd     vdd  pmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}  $ 3 fins: four in series, fb_a falls within q2's high cycle
Nfbp2  fb_p1     c0        vdd     vdd  pmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nfbp3  fb_p1     c1        vdd     vdd  pmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nfbp4  fb_p1     c2b       vdd     vdd  pmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nfbp5  fb_a      clk       fb_p1   vdd  pmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nfbn1  fb_a      q2        fb_n1   vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nfbn2  fb_n1     c0        fb_n2   vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nfbn3  fb_n2     c1        fb_n3   vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nfbn4  fb_n3     c2b       vss     vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nfbp6  fb_b      clk       vdd     vdd  pmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nfbn5  fb_b      fb_a      fb_n4   vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nfbn6  fb_n4     clk       vss     vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nfbp7  fbn       fb_b      vdd     vdd  pmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nfbn7  fbn       clk       fb_n5   vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nfbn8  fb_n5     fb_b      vss     vss  nmos_rvt l=20n  nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}
Nfbip  fb        fbn       vdd     vdd  pmos_rvt l=20n  nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}  $ 4 fins: drives the PFD input, 3-fin flop ahead
Nfbin  fb        fbn       vss     vss  nmos_rvt l=20n  nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cq1a   q1_a      vss  {0.15f*wire_scale*cap_scale}
Cq1b   q1_b      vss  {0.15f*wire_scale*cap_scale}
Cq1    q1        vss  {0.15f*wire_scale*cap_scale}
Cq1p1  q1_p1     vss  {0.15f*wire_scale*cap_scale}
Cq1p2  q1_p2     vss  {0.15f*wire_scale*cap_scale}
Cq1n1  q1_n1     vss  {0.15f*wire_scale*cap_scale}
Cq1n2  q1_n2     vss  {0.15f*wire_scale*cap_scale}
Cq1n3  q1_n3     vss  {0.15f*wire_scale*cap_scale}
Cq1bb  q1b       vss  {0.15f*wire_scale*cap_scale}
Cpclk  pclk      vss  {0.15f*wire_scale*cap_scale}
Cq2a   q2_a      vss  {0.15f*wire_scale*cap_scale}
Cq2b   q2_b      vss  {0.15f*wire_scale*cap_scale}
Cq2    q2        vss  {0.15f*wire_scale*cap_scale}
Cq2p1  q2_p1     vss  {0.15f*wire_scale*cap_scale}
Cq2n1  q2_n1     vss  {0.15f*wire_scale*cap_scale}
Cq2n2  q2_n2     vss  {0.15f*wire_scale*cap_scale}

Crclkb rclkb     vss  {0.15f*wire_scale*cap_scale}
Crclk  rclk      vss  {0.15f*wire_scale*cap_scale}
Cld0_a  ld0_a     vss  {0.15f*wire_scale*cap_scale}
Cld0_b  ld0_b     vss  {0.15f*wire_scale*cap_scale}
Cld0_p1 ld0_p1    vss  {0.15f*wire_scale*cap_scale}
Cld0_n1 ld0_n1    vss  {0.15f*wire_scale*cap_scale}
Cld0_n2 ld0_n2    vss  {0.15f*wire_scale*cap_scale}
Cld0b   ld0b      vss  {0.15f*wire_scale*cap_scale}
Cld0    ld0       vss  {0.15f*wire_scale*cap_scale}
Cld1_a  ld1_a     vss  {0.15f*wire_scale*cap_scale}
Cld1_b  ld1_b     vss  {0.15f*wire_scale*cap_scale}
Cld1_p1 ld1_p1    vss  {0.15f*wire_scale*cap_scale}
Cld1_n1 ld1_n1    vss  {0.15f*wire_scale*cap_scale}
Cld1_n2 ld1_n2    vss  {0.15f*wire_scale*cap_scale}
Cld1b   ld1b      vss  {0.15f*wire_scale*cap_scale}
Cld1    ld1       vss  {0.15f*wire_scale*cap_scale}
Cld2_a  ld2_a     vss  {0.15f*wire_scale*cap_scale}
Cld2_b  ld2_b     vss  {0.15f*wire_scale*cap_scale}
Cld2_p1 ld2_p1    vss  {0.15f*wire_scale*cap_scale}
Cld2_n1 ld2_n1    vss  {0.15f*wire_scale*cap_scale}
Cld2_n2 ld2_n2    vss  {0.15f*wire_scale*cap_scale}
Cld2b   ld2b      vss  {0.15f*wire_scale*cap_scale}
Cld2    ld2       vss  {0.15f*wire_scale*cap_scale}
Cld3_a  ld3_a     vss  {0.15f*wire_scale*cap_scale}
Cld3_b  ld3_b     vss  {0.15f*wire_scale*cap_scale}
Cld3_p1 ld3_p1    vss  {0.15f*wire_scale*cap_scale}
Cld3_n1 ld3_n1    vss  {0.15f*wire_scale*cap_scale}
Cld3_n2 ld3_n2    vss  {0.15f*wire_scale*cap_scale}
Cld3b   ld3b      vss  {0.15f*wire_scale*cap_scale}
Cld3    ld3       vss  {0.15f*wire_scale*cap_scale}

Cc0a   c0b_a     vss  {0.15f*wire_scale*cap_scale}
Cc0b   c0b_b     vss  {0.15f*wire_scale*cap_scale}
Cc0bb  c0b       vss  {0.15f*wire_scale*cap_scale}
Cc0    c0        vss  {0.15f*wire_scale*cap_scale}
Cc0p1  c0b_p1    vss  {0.15f*wire_scale*cap_scale}
Cc0p2  c0b_p2    vss  {0.15f*wire_scale*cap_scale}
Cc0n1  c0b_n1    vss  {0.15f*wire_scale*cap_scale}
Cc0n2  c0b_n2    vss  {0.15f*wire_scale*cap_scale}
Cc0n3  c0b_n3    vss  {0.15f*wire_scale*cap_scale}
Cc0n4  c0b_n4    vss  {0.15f*wire_scale*cap_scale}

Cc1a   c1b_a     vss  {0.15f*wire_scale*cap_scale}
Cc1b   c1b_b     vss  {0.15f*wire_scale*cap_scale}
Cc1bb  c1b       vss  {0.15f*wire_scale*cap_scale}
Cc1    c1        vss  {0.15f*wire_scale*cap_scale}
Cc1p1  c1b_p1    vss  {0.15f*wire_scale*cap_scale}
Cc1p2  c1b_p2    vss  {0.15f*wire_scale*cap_scale}
Cc1p3  c1b_p3    vss  {0.15f*wire_scale*cap_scale}
Cc1n1  c1b_n1    vss  {0.15f*wire_scale*cap_scale}
Cc1n2  c1b_n2    vss  {0.15f*wire_scale*cap_scale}
Cc1n3  c1b_n3    vss  {0.15f*wire_scale*cap_scale}
Cc1n4  c1b_n4    vss  {0.15f*wire_scale*cap_scale}
Cc1n5  c1b_n5    vss  {0.15f*wire_scale*cap_scale}

Cc2a   c2b_a     vss  {0.15f*wire_scale*cap_scale}
Cc2b   c2b_b     vss  {0.15f*wire_scale*cap_scale}
Cc2bb  c2b       vss  {0.15f*wire_scale*cap_scale}
Cc2    c2        vss  {0.15f*wire_scale*cap_scale}
Cc2p1  c2b_p1    vss  {0.15f*wire_scale*cap_scale}
Cc2p2  c2b_p2    vss  {0.15f*wire_scale*cap_scale}
Cc2p3  c2b_p3    vss  {0.15f*wire_scale*cap_scale}
Cc2p4  c2b_p4    vss  {0.15f*wire_scale*cap_scale}
Cc2n1  c2b_n1    vss  {0.15f*wire_scale*cap_scale}
Cc2n2  c2b_n2    vss  {0.15f*wire_scale*cap_scale}
Cc2n3  c2b_n3    vss  {0.15f*wire_scale*cap_scale}
Cc2n4  c2b_n4    vss  {0.15f*wire_scale*cap_scale}
Cc2n5  c2b_n5    vss  {0.15f*wire_scale*cap_scale}

Cswa   sw_a      vss  {0.15f*wire_scale*cap_scale}
Cswb   sw_b      vss  {0.15f*wire_scale*cap_scale}
Cswbb  swallow_b vss  {0.15f*wire_scale*cap_scale}
Csw    swallow   vss  {0.15f*wire_scale*cap_scale}
Cswp1  sw_p1     vss  {0.15f*wire_scale*cap_scale}
Cswn1  sw_n1     vss  {0.15f*wire_scale*cap_scale}
Cswn2  sw_n2     vss  {0.15f*wire_scale*cap_scale}
Cswn3  sw_n3     vss  {0.15f*wire_scale*cap_scale}
Cswn4  sw_n4     vss  {0.15f*wire_scale*cap_scale}
Cswn5  sw_n5     vss  {0.15f*wire_scale*cap_scale}

Cfba   fb_a      vss  {0.15f*wire_scale*cap_scale}
Cfbb   fb_b      vss  {0.15f*wire_scale*cap_scale}
Cfbn   fbn       vss  {0.15f*wire_scale*cap_scale}
Cfb    fb        vss  {0.15f*wire_scale*cap_scale}
Cfbp1  fb_p1     vss  {0.15f*wire_scale*cap_scale}
Cfbn1  fb_n1     vss  {0.15f*wire_scale*cap_scale}
Cfbn2  fb_n2     vss  {0.15f*wire_scale*cap_scale}
Cfbn3  fb_n3     vss  {0.15f*wire_scale*cap_scale}
Cfbn4  fb_n4     vss  {0.15f*wire_scale*cap_scale}
Cfbn5  fb_n5     vss  {0.15f*wire_scale*cap_scale}

* ----------------------------------------------------------------------------
* Power-up state
* ----------------------------------------------------------------------------
* Every flop's first stage and output start low and the nodes after them to
* match. Without one consistent state the operating point of any deck that
* holds the divider fails at ff and 100 C, since its dynamic nodes leave the
* solve free.
.ic v(q1)=0        v(q2)=0        v(q1_a)=0      v(q2_a)=0      v(q1_b)=0
.ic v(pclk)=0      v(q1b)={vdd}
.ic v(c0b)=0       v(c1b)=0       v(c2b)=0
.ic v(c0b_a)=0     v(c1b_a)=0     v(c2b_a)=0
.ic v(c0b_b)={vdd} v(c1b_b)={vdd} v(c2b_b)={vdd}
.ic v(c0)={vdd}    v(c1)={vdd}    v(c2)={vdd}
.ic v(sw_a)=0      v(sw_b)=0      v(swallow_b)=0 v(swallow)={vdd}
.ic v(fb_a)=0      v(fbn)=0

.ends kitspan_div
