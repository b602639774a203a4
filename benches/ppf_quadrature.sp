* ppf_quadrature.sp   Quadrature of the polyphase filter alone, selector load

* ------------------------------------------------------------------------------
* DUT and sources
* ------------------------------------------------------------------------------

.param fref=2.44e9
.include ../netlist/coils.spice
.include ../build/xschem/gq_selector.spice

.param tmax=2.5p
.csparam tstep={tmax}

vsup      vdd        0       {vdd}

* tank stand-in, 2.4 Vppd about 0.9 V behind its output resistance
vtank_p   src_p      0       sin(0.9 0.6 {fref})
vtank_n   src_n      0       sin(0.9 -0.6 {fref})
rtank_p   src_p      in_p    150
rtank_n   src_n      in_n    150

* selector biased and held in code 0
isel      vdd        ib_sel  50u
vcode0    code0      0       0
vcode1    code1      0       0

xppf      0 in_p in_n i_p q_p i_n q_n                                gq_ppf
xselector vdd 0 i_p q_p i_n q_n code0 code1 ib_sel ct_sel out_p out_n  gq_selector
xload     out_p out_n ct_sel                                         gq_load_coil

.save v(in_p) v(in_n) v(i_p) v(i_n) v(q_p) v(q_n)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.control
setplot const
let fref    = @vtank_p[sin][2]
let periods = 8
setplot

* the selector's bias and load take some 10 ns to settle
tran $&tstep 10n 0 $&tstep

let ta = 10n - periods/fref - 0.2n
let tb = ta + periods/fref
let sig = v(in_p) - v(in_n)
set tag = input
.include lib/phasor.inc
let sig = v(i_p) - v(i_n)
set tag = i
.include lib/phasor.inc
let sig = v(q_p) - v(q_n)
set tag = q
.include lib/phasor.inc
.endc

.end
