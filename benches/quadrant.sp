* quadrant.sp   Quadrant steps, swing and supply current, locked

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
vquad0    quad0_src  0  pwl(0 0 69.9n 0 70n {vdd} 119.9n {vdd} 120n 0 169.9n 0 170n {vdd})
vquad1    quad1_src  0  pwl(0 0 119.9n 0 120n {vdd})

* start-up kick for the free-running runs
.ic v(xdut.xana.tank_p)=1.0 v(xdut.xana.tank_n)=0.6

.save v(lo_p) v(lo_n) v(ref_src) i(vsup) v(xdut.xana.out_p) v(xdut.xana.out_n)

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
  tran $&tstep 220n 0 $&tstep

  let lo = v(lo_p) - v(lo_n)
  let code = 0
  while code lt 4
    let ta = 70n + code*50n - 2*periods/fref - 0.5n
    set prefix = k{$&code}a
    .include lib/window.inc
    let ta = 70n + code*50n - periods/fref - 0.5n
    set prefix = k{$&code}b
    .include lib/window.inc

    * peak-to-peak over both windows
    let swing_from = 70n + code*50n - 2*periods/fref - 0.5n
    let swing_to   = swing_from + 2*periods/fref
    let swing      = 0
    meas tran swing pp lo from=$&swing_from to=$&swing_to
    echo "raw swing $&code $&swing"
    let code = code + 1
  end

  * supply current and selector output peak, once locked
  let idd = 0
  meas tran idd avg i(vsup) from=40n to=220n
  echo "raw idd $&idd"
  let out_peak_p = 0
  let out_peak_n = 0
  meas tran out_peak_p max v(xdut.xana.out_p) from=40n to=220n
  meas tran out_peak_n max v(xdut.xana.out_n) from=40n to=220n
  echo "raw out_peak $&out_peak_p $&out_peak_n"
end
.endc

.end
