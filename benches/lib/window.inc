* ------------------------------------------------------------------------------
* window.inc   Phasors of the LO and the reference in one window
* ------------------------------------------------------------------------------
*
* Control-section code. Takes the const vectors fref, ta and periods and the
* variable prefix, and prints the phasors PREFIX_lo of lo_p - lo_n and
* PREFIX_ref of the reference source over periods whole periods from ta.

let tb = ta + periods/fref
let sig = v(lo_p) - v(lo_n)
set tag = {$prefix}_lo
.include phasor.inc
let sig = v(ref_src)
set tag = {$prefix}_ref
.include phasor.inc
