* ------------------------------------------------------------------------------
* lock.sp   Centre, local tuning curve and lock range for the model
* ------------------------------------------------------------------------------
*
* Read in after the corner's header, the cells and the core stand, with fref
* and tmax given. Prints the centre and the free-running frequency at four
* more control voltages 35 MHz apart, then holds vctrl at the nearer point
* below, the centre and the nearer point above with the reference on, and
* prints the tank and LO phases at each.

ven       en_src     0  {vdd}
vcode0    code0_src  0  0
vcode1    code1_src  0  0
vdet      det_src    0  0

* start-up kick for the free-running runs
.ic v(xdut.tank_p)=1.0 v(xdut.tank_n)=0.6

.save v(lo_p) v(lo_n) v(ref_src) v(xdut.tank_p) v(xdut.tank_n)

.control
set num_threads=1
setplot const
let vsup     = @vsup[dc]
let ref_peak = @vref[sin][1]
let fref     = @vref[sin][2]
let periods  = 12
setplot

.include ../lib/centre.inc

if centred gt 0
  * local tuning curve
  echo "raw tuning $&vcentre $&free_hz $&free_vppd"
  foreach step -2 -1 1 2
    setplot const
    let v_next = vcentre + $step*35e6/slope
    setplot
    .include ../lib/freerun.inc
    echo "raw tuning $&v_next $&free_hz $&free_vppd"
  end

  * locked 35 MHz below the centre, at the centre and 35 MHz above, so that
  * no step crosses both sides
  setplot const
  let levels = vector(3)
  let levels[0] = vcentre - 35e6/slope
  let levels[1] = vcentre
  let levels[2] = vcentre + 35e6/slope
  let onset = 10n
  let dwell = 30n
  setplot
  alter @vref[sin] = [ 0 $&ref_peak $&fref ]
  .include ../lib/stair.inc
  tran $&tstep 100n 0 $&tstep
  let point = 0
  while point lt 3
    let level_now = levels[point]
    echo "raw lock $&point $&level_now"
    let ta = onset + (point + 1)*dwell - 2*periods/fref - 0.5n
    set prefix = lock{$&point}a
    .include ../lib/window.inc
    let ta = onset + (point + 1)*dwell - periods/fref - 0.5n
    set prefix = lock{$&point}b
    .include ../lib/window.inc
    let tb = ta + periods/fref
    let sig = v(xdut.tank_p) - v(xdut.tank_n)
    set tag = lock{$&point}t_lo
    .include ../lib/phasor.inc
    let sig = v(ref_src)
    set tag = lock{$&point}t_ref
    .include ../lib/phasor.inc
    let point = point + 1
  end
end
.endc
