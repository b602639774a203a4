* finerange.sp   Locked fine phase from the centre to unlock, each side

* ------------------------------------------------------------------------------
* DUT and sources
* ------------------------------------------------------------------------------

.param fref=2.44e9

* The last locked step sits at the lock edge, where the phase moves fastest
* with the tank's frequency, which the step pulls: 5 ps (doc/records.rst,
* section 4).
.param tmax=5p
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
let periods  = 8
setplot

.include lib/centre.inc

if centred gt 0
  * detuning steps that shrink towards the lock edge, where the phase moves
  * fastest: eight up, back to the centre for two dwells, eight down
  setplot const
  compose detuning values 20e6 38e6 52e6 62e6 69e6 75e6 80e6 85e6
  let steps  = length(detuning)
  let levels = vector(2*steps + 3)
  let levels[0] = vcentre
  let level = 1
  while level le steps
    let pick = level - 1
    let levels[level] = vcentre + detuning[pick]/slope
    let level = level + 1
  end
  let levels[level] = vcentre
  let level = level + 1
  let levels[level] = vcentre
  let level = level + 1
  while level lt 2*steps + 3
    let pick = level - steps - 3
    let levels[level] = vcentre - detuning[pick]/slope
    let level = level + 1
  end
  let onset  = 30n
  let dwell = 20n
  setplot

  alter @vref[sin] = [ 0 $&ref_peak $&fref ]
  .include lib/stair.inc
  tran $&tstep 410n 0 $&tstep

  let setting = 0
  while setting lt 2*steps + 3
    let level_now = levels[setting]
    echo "raw setting 0 $&setting $&level_now"
    let ta = onset + (setting + 1)*dwell - 2*periods/fref - 0.5n
    set prefix = n{$&setting}a
    .include lib/window.inc
    let ta = onset + (setting + 1)*dwell - periods/fref - 0.5n
    set prefix = n{$&setting}b
    .include lib/window.inc
    let setting = setting + 1
  end
end
.endc

.end
