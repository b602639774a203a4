* phasor_known.sp   Phasor of sines with known phase and amplitude
*
* lo_a leads the reference by 30 degrees at 0.8 V peak, lo_b lags it by 150
* degrees at 0.2 V peak, with a third harmonic that the phasor must ignore.

.param fref=2.44e9
vref src 0 sin(0 0.1 {fref} 0 0 0)
va lo_a 0 sin(0 0.8 {fref} 0 0 30)
vb1 lo_b mid sin(0 0.2 {fref} 0 0 -150)
vb3 mid 0 sin(0 0.1 {3*fref} 0 0 0)
rsrc src 0 1k
ra lo_a 0 1k
rb lo_b 0 1k

.param tmax=2.5p
.csparam tstep={tmax}

.control
setplot const
let fref = 2.44e9
let ta   = 10n
let tb   = ta + 20/fref
setplot
tran $&tstep 20n 0 $&tstep
let sig = v(src)
set tag = ref
.include ../../benches/lib/phasor.inc
let sig = v(lo_a)
set tag = lo_a
.include ../../benches/lib/phasor.inc
let sig = v(lo_b)
set tag = lo_b
.include ../../benches/lib/phasor.inc
.endc
.end
