* quadmc.sp   Quadrant steps of the filter, selector and amplifier

* ------------------------------------------------------------------------------
* DUT and sources
* ------------------------------------------------------------------------------

.param fref=2.44e9
.include ../netlist/coils.spice

* Phases against each other: 10 ps gives the sigmas of 5 ps within 0.001
* degree.
.param tmax=10p
.csparam tstep={tmax}

vsup      vdd        0       {vdd}

* tank stand-in, 1.2 Vppd at the VCO's DC level behind its output resistance
vref      ref_src    0       sin(0 1 {fref})
rref      ref_src    0       1k
vtank_p   src_p      0       sin(0.85 0.3 {fref})
vtank_n   src_n      0       sin(0.85 -0.3 {fref})
rtank_p   src_p      tank_p  150
rtank_n   src_n      tank_n  150

* bias currents into the leaves
isel      vdd        ib_sel  50u
iout      vdd        ib_out  50u

* codes 0 to 3, 10 ns each
vquad0    quad0_src  0       pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd})
vquad1    quad1_src  0       pwl(0 0 20n 0 20.1n {vdd})
rquad0    quad0_src  quad0   1k
rquad1    quad1_src  quad1   1k

xppf      0 tank_p tank_n i_p q_p i_n q_n                          gq_ppf
xselector vdd 0 i_p q_p i_n q_n quad0 quad1 ib_sel ct_sel out_p out_n  gq_selector
xload     out_p out_n ct_sel                                       gq_load_coil
xoutamp   vdd 0 out_p out_n ib_out lo_p lo_n                       gq_outamp

* wire loads of the undrawn nets as in gq_analog, mixer port and the detector's LO port
cw_out_p  out_p      0       10f
cw_out_n  out_n      0       10f
clo_p     lo_p       0       130f
clo_n     lo_n       0       130f

.save v(lo_p) v(lo_n) v(ref_src)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.control
setplot const
let fref    = @vref[sin][2]
let periods = 9
setplot

tran $&tstep 40n 0 $&tstep
let code = 0
while code lt 4
  let ta = (code + 1)*10n - periods/fref - 0.2n
  set prefix = k{$&code}
  .include lib/window.inc
  let code = code + 1
end
.endc

.end
