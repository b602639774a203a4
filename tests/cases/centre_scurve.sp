* centre_scurve.sp   Centring search on an S-shaped tuning curve
*
* The XSPICE oscillator follows the free-running curve of the assembled
* circuit at ff_hot, read off the tuning record: flat below 0.4 V and above
* 1.2 V, 1.24 GHz/V between 0.6 and 0.8 V. fref = 2.48 GHz is reached at
* vctrl = 0.6 + 0.2 (2.48 - 2.289) / (2.537 - 2.289) = 0.754 V.

.param fref=2.48e9 amp=0.5
vctl ctl 0 pwl(0 0.99)
rctl ctl vctrl 1k
cctl vctrl 0 1p
vref src 0 sin(0 0 {fref})
rref src 0 50
aosc vctrl lo_p oscillator
.model oscillator sine(cntl_array=[0 0.2 0.4 0.6 0.8 1.0 1.2 1.98]
+ freq_array=[2.149e9 2.153e9 2.178e9 2.289e9 2.537e9 2.683e9 2.727e9 2.735e9]
+ out_low={-amp} out_high={amp})
rlo lo_p lo_n 1k
vlon lo_n 0 0

.param tmax=2.5p
.csparam tstep={tmax}

.control
setplot const
let fref = 2.48e9
let vsup = 1.98
setplot
.include ../../benches/lib/centre.inc
.endc
.end
