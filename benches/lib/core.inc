* ------------------------------------------------------------------------------
* core.inc   Test stand around the analog core gq_analog
* ------------------------------------------------------------------------------
*
* The deck gives fref, its maximum step tmax and the sources of en, code0,
* code1 and det_en (nodes en_src, code0_src, code1_src, det_src, each behind
* 1 kohm here).

.include ../../netlist/gq_analog.spice
.include sources.inc

* logic inputs
rcode0    code0_src  code0   1k
rcode1    code1_src  code1   1k
rdet      det_src    det_en  1k

xdut      vdd 0 ref_in vctrl code0 code1 en det_en iref lo_p lo_n pd_p pd_n  gq_analog
