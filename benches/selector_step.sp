* selector_step.sp   Quadrant steps of the selector alone, ideal quadrature drive

* ------------------------------------------------------------------------------
* DUT and sources
* ------------------------------------------------------------------------------

.param fref=2.44e9
.include ../netlist/coils.spice
.include ../build/xschem/gq_outamp.spice

.param tmax=2.5p
.csparam tstep={tmax}

vsup      vdd        0       {vdd}
isel      vdd        ib_sel  50u
iout      vdd        ib_out  50u

* phase reference, with the I side of the drive
vref      ref_src    0       sin(0 1 {fref})
rref      ref_src    0       1k

* filter outputs: 0.21 V peak a node in quadrature (Q leads I), DC 0.9 V,
* behind the filter's 500 ohm, over the tank's common-mode second harmonic
.param level=0.21 harmonic=30m
vharmonic h2         0       sin(0 {harmonic} {2*fref})
vi_p      src_i_p    h2      sin(0.9 {level} {fref} 0 0 0)
vq_p      src_q_p    h2      sin(0.9 {level} {fref} 0 0 90)
vi_n      src_i_n    h2      sin(0.9 {level} {fref} 0 0 180)
vq_n      src_q_n    h2      sin(0.9 {level} {fref} 0 0 270)
rsrc_i_p  src_i_p    i_p     500
rsrc_q_p  src_q_p    q_p     500
rsrc_i_n  src_i_n    i_n     500
rsrc_q_n  src_q_n    q_n     500

* codes 0 to 3, 10 ns each
vquad0    quad0_src  0       pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd})
vquad1    quad1_src  0       pwl(0 0 20n 0 20.1n {vdd})
rquad0    quad0_src  quad0   1k
rquad1    quad1_src  quad1   1k

xselector vdd 0 i_p q_p i_n q_n quad0 quad1 ib_sel ct_sel out_p out_n  gq_selector
xload     out_p out_n ct_sel                                       gq_load_coil
xoutamp   vdd 0 out_p out_n ib_out lo_p lo_n                       gq_outamp
clo_p     lo_p       0       130f
clo_n     lo_n       0       130f

.save v(lo_p) v(lo_n) v(ref_src)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.control
set num_threads=1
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
