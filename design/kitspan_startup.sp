* ----------------------------------------------------------------------------
* kitspan_startup.sp    switched mid-supply pull for vctrl
* ----------------------------------------------------------------------------

.subckt kitspan_startup hold vctrl vdd vss

* one fin's source or drain region, 7 nm by the 34 nm between gates
.param ja = 238e-18
.param jp = 82n

* ----------------------------------------------------------------------------
* Hold buffer
* ----------------------------------------------------------------------------

Nhbn     holdb    hold     vss      vss  nmos_rvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ 1 fin: static control
Nhbp     holdb    hold     vdd      vdd  pmos_rvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ 1 fin: static control
Nhtn     topgate  holdb    vctrl    vss  nmos_rvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ 1 fin: parks topgate at vctrl, no DC load
Nhtp     topgate  holdb    vdd      vdd  pmos_rvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ 1 fin: no DC load, topgate reaches vdd

* ----------------------------------------------------------------------------
* Divider
* ----------------------------------------------------------------------------
* The two identical devices are diode connected only while hold is high, the
* upper one through topgate at vdd and the lower one through the gate switch,
* so vctrl settles at vdd/2 by symmetry and no current flows otherwise.
* While hold is low both gates sit at their own sources (topgate at vctrl,
* botgate at vss), so the two off devices leak alike and cancel near vdd/2.
* With topgate at vss instead, the pair sank 11.6 nA from vctrl at ff and
* 100 C.
* No switch is placed in series with the divider current, because a
* transmission gate has its lowest conductance at mid supply.

Ntop     vdd      topgate  vctrl    vss  nmos_rvt l=20n nfin=40 asej={40*ja} adej={40*ja} psej={40*jp} pdej={40*jp}  $ 40 fins: band 0 C1 at ss settles in 64 cycles
Nbot     vctrl    botgate  vss      vss  nmos_rvt l=20n nfin=40 asej={40*ja} adej={40*ja} psej={40*jp} pdej={40*jp}  $ 40 fins: identical to Ntop

* ----------------------------------------------------------------------------
* Gate switch
* ----------------------------------------------------------------------------

Ngsn     vctrl    hold     botgate  vss  nmos_rvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ 1 fin: gate load only
Ngsp     vctrl    holdb    botgate  vdd  pmos_rvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ 1 fin: gate load only
Ngoff    botgate  holdb    vss      vss  nmos_rvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  $ 1 fin: holds Nbot off

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cw01     holdb    vss  {0.15f*wire_scale*cap_scale}
Cw02     topgate  vss  {0.15f*wire_scale*cap_scale}
Cw03     botgate  vss  {0.15f*wire_scale*cap_scale}
Cw04     vctrl    vss  {0.15f*wire_scale*cap_scale}

.ends kitspan_startup
