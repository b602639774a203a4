* quadrant.sp   Quadrant steps, swing and supply current, locked, then the
*               swing at fine phases of -50 and +50 deg (fine=1)

* ------------------------------------------------------------------------------
* DUT and sources
* ------------------------------------------------------------------------------

.param fref=2.44e9 fine=0
.csparam fine_on={fine}

* Phases against each other: 10 ps agrees with 5 ps within 0.15 degree
* (doc/notes.rst, note 26; doc/records.rst, section 4).
.param tmax=10p
.include lib/stand.inc

ven       en_src     0  {vdd}
vtmode    tmode_src  0  0
vquad0    quad0_src  0  pwl(0 0)
vquad1    quad1_src  0  pwl(0 0)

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
let span_deg = 50
let t_end    = 220n + 280n*fine_on
setplot

.include lib/centre.inc

if centred gt 0
  if fine_on gt 0
    .include lib/span.inc
    alter @vctl[pwl] = [ 0 $&vcentre 220n $&vcentre 220.1n $&v_low 360n $&v_low 360.1n $&v_high ]
  else
    alter @vctl[pwl] = [ 0 $&vcentre ]
  end

  * Codes 0 1 2 3 at the centre from 0, 70, 120 and 170 ns. With fine=1 the
  * control steps to the low side at 220 ns (codes 3 0 1 2 to 360 ns) and to
  * the high side at 360 ns (codes 2 3 0 1 to 500 ns).
  setplot const
  let repeats = 1
  let period  = t_end
  compose toggles values 70n 120n 170n 270n 300n 330n 410n 440n 470n
  setplot
  .include lib/toggle.inc
  alter @vquad0[pwl] = wave
  setplot const
  compose toggles values 120n 270n 330n 440n
  setplot
  .include lib/toggle.inc
  alter @vquad1[pwl] = wave
  alter @vref[sin] = [ 0 $&ref_peak $&fref ]
  tran $&tstep $&t_end 0 $&tstep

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

  * Each side's first code is read 50 ns after the control step, the others
  * 30 ns after their code step: the swing settles with the lock.
  if fine_on gt 0
    let periods = 12
    compose dwell_end values 270n 300n 330n 360n 410n 440n 470n 500n
    let reading = 0
    while reading lt 8
      let side = floor(reading/4)
      let code = (reading + 3 - side) - 4*floor((reading + 3 - side)/4)
      let ta = dwell_end[reading] - 2*periods/fref - 0.5n
      set prefix = f{$&side}k{$&code}a
      .include lib/window.inc
      let ta = dwell_end[reading] - periods/fref - 0.5n
      set prefix = f{$&side}k{$&code}b
      .include lib/window.inc
      let swing_from = dwell_end[reading] - 2*periods/fref - 0.5n
      let swing_to   = swing_from + 2*periods/fref
      let swing      = 0
      meas tran swing pp lo from=$&swing_from to=$&swing_to
      echo "raw fine_swing $&side $&code $&swing"
      let reading = reading + 1
    end
  end

  * supply current and selector output peak, once locked
  let idd = 0
  meas tran idd avg i(vsup) from=40n to=220n
  echo "raw idd $&idd"
  let out_peak_p = 0
  let out_peak_n = 0
  meas tran out_peak_p max v(xdut.xana.out_p) from=40n to=$&t_end
  meas tran out_peak_n max v(xdut.xana.out_n) from=40n to=$&t_end
  echo "raw out_peak $&out_peak_p $&out_peak_n"
end
.endc

.end
