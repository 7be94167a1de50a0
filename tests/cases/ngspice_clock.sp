wrdata sample with a 1 GHz reference and a lagging 30% feedback clock
* ----------------------------------------------------------------------------
* ngspice_clock.sp    source deck of ngspice_clock.txt
* ----------------------------------------------------------------------------
* ref crosses 0.35 V rising at 0.5 + k ns with 50% duty, fb 25 ps later with 30%
vref ref 0 pulse(0 0.7 480p 40p 40p 460p 1n)
vfb  fb  0 pulse(0 0.7 505p 40p 40p 260p 1n)

.control
set wr_singlescale
set wr_vecnames
tran 20p 3.6n 0 200p
wrdata ngspice_clock.txt v(ref) v(fb)
.endc
.end
