* cells for the mismatch netlist tests

.subckt kitspan_pair inp inn outp outn tail vdd vss
Nleft    outp     inp      tail     vss  nmos_rvt l=20n nfin=16   $ input device
Nright   outn     inn      tail     vss  nmos_rvt l=20n
* fins on a continuation line
+ nfin=4
Nloadp   outp     outp     vdd      vdd  pmos_rvt l=20n nfin=4 m=4
Cwire    outp     vss  {0.15f*wire_scale*cap_scale}
.ends kitspan_pair

.subckt kitspan_buffer in out vdd vss
+ extra
Nbn      out      in       vss      vss  nmos_rvt l=20n nfin=2
Nbp      out      in       vdd      vdd  pmos_rvt l=20n nfin=2
.ends kitspan_buffer

.subckt kitspan_untouched a b
Nkeep    a        b        a        a    nmos_rvt l=20n nfin=1
.ends

.subckt kitspan_empty a b
Cload    a        b        1f
.ends kitspan_empty

.subckt kitspan_no_fins a b
Nfree    a        b        a        a    nmos_rvt l=20n
.ends kitspan_no_fins

.subckt kitspan_garbled_fins a b
Ngarbled a        b        a        a    nmos_rvt l=20n nfin=four
.ends kitspan_garbled_fins

.subckt kitspan_already a b
Nset     a        b        a        a    nmos_rvt l=20n nfin=2 delvtrand=0.01
.ends kitspan_already

.subckt kitspan_fingers a b vdd vss
Nfolded  a        b        vss      vss  nmos_rvt l=20n nfin=8 nf=2 asej={16*ja} adej={8*ja} psej={16*jp} pdej={8*jp}
.ends kitspan_fingers
