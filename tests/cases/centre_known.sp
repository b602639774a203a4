* centre_known.sp   Centring search on a known tuning curve
*
* An XSPICE sine oscillator stands in for the VCO: 2.2 GHz at 0 V to 2.7 GHz at
* 1.8 V, straight, so fref = 2.44 GHz is reached at vctrl = 0.864 V.

.param fref=2.44e9 amp=0.5
vctl ctl 0 pwl(0 0.9)
rctl ctl vctrl 1k
cctl vctrl 0 1p
vref src 0 sin(0 0 {fref})
rref src 0 50
aosc vctrl lo_p oscillator
.model oscillator sine(cntl_array=[0 1.8] freq_array=[2.2e9 2.7e9] out_low={-amp} out_high={amp})
rlo lo_p lo_n 1k
vlon lo_n 0 0

.param tmax=2.5p
.csparam tstep={tmax}

.control
setplot const
let fref = 2.44e9
let vsup = 1.8
setplot
.include ../../benches/lib/centre.inc
.endc
.end
