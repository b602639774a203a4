* ------------------------------------------------------------------------------
* sources.inc   Supply, reference, control and loads of every stand
* ------------------------------------------------------------------------------
*
* The deck gives fref, its maximum step tmax and the enable source (node
* en_src, behind 1 kohm here). The stand names its device xdut, on the nodes
* below.

* Every run of a deck takes its one maximum step, since the trapezoidal rule
* pulls the tank by (w h)^2/12 (1.2 MHz at 5 ps, 4.8 MHz at 10 ps) and a step
* that differs between runs moves the phase.
.csparam tstep={tmax}

* supply and bias; iref_scale moves the 50 uA bias for the corner crossings
.param iref_scale=1
vsup      vdd        0       {vdd}
iiref     vdd        iref    {50u*iref_scale}

* reference, -10 dBm from 50 ohm: 0.2 V peak open circuit
.param ref_open=0.2
vref      ref_src    0       sin(0 {ref_open} {fref})
rref      ref_src    ref_in  50

* control DAC
vctl      ctl_src    0       pwl(0 {vdd/2})
rctl      ctl_src    vctrl   1k

* enable
ren       en_src     en      1k

* mixer LO port and tester
clo_p     lo_p       0       100f
clo_n     lo_n       0       100f
cpd_p     pd_p       0       0.5p
cpd_n     pd_n       0       0.5p
