Junction capacitance of one fin region, run from the project root after make hand
* ----------------------------------------------------------------------------
* junction.sp    junction capacitance per fin and terminal
* ----------------------------------------------------------------------------

.include ../../build/hand/header.spice

* ----------------------------------------------------------------------------
* Devices with and without the rule's geometry
* ----------------------------------------------------------------------------
* Ten fins each, the drain at vdd/2 and every other terminal at its rail, so
* the difference is the drain junction of ten fin regions.

.param ja = 238e-18
.param jp = 82n

Vvdd   vdd    0  {vdd}
Vnbare nbare  0  dc {vdd/2} ac 1
Vnrule nrule  0  dc {vdd/2} ac 1
Vpbare pbare  0  dc {vdd/2} ac 1
Vprule prule  0  dc {vdd/2} ac 1

Nnbare nbare  0    0    0    nmos_rvt  l=20n nfin=10
Nnrule nrule  0    0    0    nmos_rvt  l=20n nfin=10 asej={10*ja} adej={10*ja} psej={10*jp} pdej={10*jp}
Npbare pbare  vdd  vdd  vdd  pmos_rvt  l=20n nfin=10
Nprule prule  vdd  vdd  vdd  pmos_rvt  l=20n nfin=10 asej={10*ja} adej={10*ja} psej={10*jp} pdej={10*jp}

.control
ac lin 1 1e9 1e9
let w = 2*pi*1e9
let n_junction_ff = 1e15*(imag(i(vnbare)) - imag(i(vnrule)))/w/10
let p_junction_ff = 1e15*(imag(i(vpbare)) - imag(i(vprule)))/w/10
let n_drain_ff    = -1e15*imag(i(vnbare))/w/10
let p_drain_ff    = -1e15*imag(i(vpbare))/w/10
print n_junction_ff p_junction_ff n_drain_ff p_drain_ff
.endc
.end
