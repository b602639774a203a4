* linearity.sp   Fine phase against vctrl, seven settings over +-40 deg, then
*                over +-55 deg for the stretch row (stretch=0 leaves it out)

* ------------------------------------------------------------------------------
* DUT and sources
* ------------------------------------------------------------------------------

.param fref=2.44e9 stretch=1
.csparam stretch_on={stretch}

* Phases against each other: 10 ps agrees with 5 ps within 0.15 degree
* (doc/notes.rst, note 26; doc/records.rst, section 4).
.param tmax=10p
.include lib/stand.inc

ven       en_src     0  {vdd}
vtmode    tmode_src  0  0
vquad0    quad0_src  0  0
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
let periods  = 12
let span     = 0
setplot

.include lib/centre.inc

if centred gt 0
  * +-40 deg for the row, then +-55 deg for the stretch row
  while span le stretch_on
    setplot const
    let span_deg = 40 + 15*span
    setplot
    .include lib/span.inc

    setplot const
    let levels = v_low + (v_high - v_low)*vector(7)/6
    let onset  = 40n
    let dwell  = 30n
    setplot
    .include lib/stair.inc
    tran $&tstep 250n 0 $&tstep

    let setting = 0
    while setting lt 7
      let level_now = levels[setting]
      echo "raw setting $&span $&setting $&level_now"
      let ta = onset + (setting + 1)*dwell - 2*periods/fref - 0.5n
      set prefix = s{$&span}n{$&setting}a
      .include lib/window.inc
      let ta = onset + (setting + 1)*dwell - periods/fref - 0.5n
      set prefix = s{$&span}n{$&setting}b
      .include lib/window.inc
      let setting = setting + 1
    end
    destroy all
    let span = span + 1
  end
end
.endc

.end
