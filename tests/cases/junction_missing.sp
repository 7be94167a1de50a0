* junction_missing.sp    devices with and without junction geometry
.subckt junction_case a b vdd vss
.param ja = 238e-18
.param jp = 82n
Nfull   a  b  vss  vss  nmos_rvt  l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}  $ complete
Nbare   a  b  vss  vss  nmos_rvt  l=20n nfin=2  $ no geometry, asej=1 in a comment
Nhalf   b  a  vdd  vdd  pmos_rvt  l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp}
Nsplit  b  a  vdd  vdd  pmos_rvt  l=20n nfin=2 asej={2*ja} adej={2*ja}
+ psej={2*jp} pdej={2*jp}
Cw      a  vss  0.15f
.ends junction_case
