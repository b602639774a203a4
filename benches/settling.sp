* settling.sp   Phase 50 ns after a code step and a control step

* ------------------------------------------------------------------------------
* DUT and sources
* ------------------------------------------------------------------------------

.param fref=2.44e9

* Phases against each other: 10 ps agrees with 5 ps within 0.15 degree
* (doc/notes.rst, note 26; doc/records.rst, section 4).
.param tmax=10p
.include lib/stand.inc

ven       en_src     0  {vdd}
vtmode    tmode_src  0  0
vquad0    quad0_src  0  pwl(0 0)
vquad1    quad1_src  0  0

* start-up kick for the free-running runs
.ic v(xdut.xana.tank_p)=1.0 v(xdut.xana.tank_n)=0.6

.save v(lo_p) v(lo_n) v(ref_src)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.control
setplot const
let vsup     = @vsup[dc]
let ref_peak = @vref[sin][1]
let fref     = @vref[sin][2]
let periods  = 20
let span_deg = 40
setplot

.include lib/centre.inc

if centred gt 0
  .include lib/span.inc

  * code 0 to 1 at 40 ns, control from -40 to +40 deg at 120 ns
  alter @vref[sin] = [ 0 $&ref_peak $&fref ]
  alter @vquad0[pwl] = [ 0 0 40n 0 40.1n $&vsup ]
  alter @vctl[pwl] = [ 0 $&v_low 120n $&v_low 120.1n $&v_high ]
  tran $&tstep 200n 0 $&tstep

  * a short window 50 ns after each step, then the final phase
  let periods = 4
  let ta = 90n
  set prefix = code50
  .include lib/window.inc
  let ta = 170n
  set prefix = control50
  .include lib/window.inc
  let periods = 20
  let ta = 119.5n - 2*periods/fref
  set prefix = codefinala
  .include lib/window.inc
  let ta = 119.5n - periods/fref
  set prefix = codefinalb
  .include lib/window.inc
  let ta = 199.5n - 2*periods/fref
  set prefix = controlfinala
  .include lib/window.inc
  let ta = 199.5n - periods/fref
  set prefix = controlfinalb
  .include lib/window.inc
end
.endc

.end
