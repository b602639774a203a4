* span_known.sp   Span search on a known phase against vctrl
*
* The LO stands in for a locked oscillator whose phase moves by gain degrees
* per volt from vctrl = 0.9 V, and slips against the reference once vctrl is
* further than reach volts from it.

.param fref=2.44e9 gain=500 reach=1
.param tmax=2.5p
.csparam tstep={tmax}
vctl ctl_src 0 pwl(0 0.9)
rctl ctl_src vctrl 1k
cctl vctrl 0 1p
vref ref_src 0 sin(0 0.2 {fref})
rref ref_src 0 50
blo lo_p 0 v = 0.5*sin(2*pi*fref*time + gain*pi/180*(v(vctrl) - 0.9)
+                      + (abs(v(vctrl) - 0.9) > reach ? 2*pi*20e6*time : 0))
rlo lo_p lo_n 1k
vlon lo_n 0 0

.control
setplot const
let fref     = 2.44e9
let vsup     = 1.8
let ref_peak = 0.2
let vcentre  = 0.9
let slope    = -5e8
let span_deg = 40
setplot
.include ../../benches/lib/span.inc
.endc
.end
