* function.sp   Whole circuit in test mode, locked in four codes

* ------------------------------------------------------------------------------
* DUT and sources
* ------------------------------------------------------------------------------

.param fref=2.44e9

* Phases against each other: 10 ps agrees with 5 ps within 0.15 degree
* (doc/notes.rst, note 26; doc/records.rst, section 4).
.param tmax=10p
.include lib/stand.inc

ven       en_src     0  {vdd}
vtmode    tmode_src  0  {vdd}
vquad0    quad0_src  0  pwl(0 0 79.9n 0 80n {vdd} 129.9n {vdd} 130n 0 179.9n 0 180n {vdd})
vquad1    quad1_src  0  pwl(0 0 129.9n 0 130n {vdd})

* start-up kick for the free-running runs
.ic v(xdut.xana.tank_p)=1.0 v(xdut.xana.tank_n)=0.6

.save v(lo_p) v(lo_n) v(ref_src) v(pd_p) v(pd_n)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.control
setplot const
let vsup     = @vsup[dc]
let ref_peak = @vref[sin][1]
let fref     = @vref[sin][2]
let periods  = 20
setplot

.include lib/centre.inc

if centred gt 0
  alter @vref[sin] = [ 0 $&ref_peak $&fref ]
  alter @vctl[pwl] = [ 0 $&vcentre ]
  tran $&tstep 230n 0 $&tstep

  let pd = v(pd_p) - v(pd_n)
  let code = 0
  while code lt 4
    let ta = 80n + code*50n - 2*periods/fref - 0.5n
    set prefix = k{$&code}a
    .include lib/window.inc
    let ta = 80n + code*50n - periods/fref - 0.5n
    set prefix = k{$&code}b
    .include lib/window.inc

    * detector reading at the end of the dwell
    let read_from = 80n + code*50n - 3n
    let read_to   = 80n + code*50n - 0.2n
    let reading   = 0
    meas tran reading avg pd from=$&read_from to=$&read_to
    echo "raw reading $&code $&reading"
    let code = code + 1
  end
end
.endc

.end
