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
  * Each side walks out from the centre in its own run, in detuning steps
  * that shrink towards the lock edge, where the phase moves fastest, and
  * stops one step after its lock is lost. A side still locked at its last
  * step has not reached its edge.
  setplot const
  compose detuning values 20e6 38e6 52e6 62e6 69e6 75e6 80e6 85e6 90e6 95e6 100e6 105e6 110e6 115e6 120e6 125e6 130e6 135e6 140e6
  let most_steps = length(detuning)
  let onset    = 30n
  let dwell    = 20n
  let run_end  = onset + (most_steps + 1)*dwell
  let setting  = 0
  let up_steps = 0
  setplot

  foreach side 1 -1
    let sign_of   = $side
    let level_now = vcentre
    let stop_at   = onset + dwell
    let step      = 0
    let walking   = 1
    alter @vref[sin] = [ 0 $&ref_peak $&fref ]
    alter @vctl[pwl] = [ 0 $&vcentre ]
    delete all
    stop when time > $&stop_at
    tran $&tstep $&run_end 0 $&tstep

    while walking gt 0
      echo "raw setting 0 $&setting $&level_now"

      * two windows at the end of the dwell, and whether they agree
      let sig = v(lo_p) - v(lo_n)
      let tb = stop_at - periods/fref - 0.5n
      let ta = tb - periods/fref
      set tag = n{$&setting}a_lo
      .include lib/phasor.inc
      let lo_a = phasor_deg
      let peak_a = 2*sqrt(int_cos^2 + int_sin^2)/(tb - ta)
      let ta = tb
      let tb = ta + periods/fref
      set tag = n{$&setting}b_lo
      .include lib/phasor.inc
      let lo_b = phasor_deg
      let peak_b = 2*sqrt(int_cos^2 + int_sin^2)/(tb - ta)
      let sig = v(ref_src)
      let tb = stop_at - periods/fref - 0.5n
      let ta = tb - periods/fref
      set tag = n{$&setting}a_ref
      .include lib/phasor.inc
      let ref_a = phasor_deg
      let ta = tb
      let tb = ta + periods/fref
      set tag = n{$&setting}b_ref
      .include lib/phasor.inc
      let drift = (lo_b - phasor_deg) - (lo_a - ref_a)
      let drift = drift - 360*ceil((drift - 180)/360)
      let held = (abs(drift) le 2) and (peak_a ge 0.1) and (peak_b ge 0.1)

      if (held eq 0) or (step ge most_steps)
        let walking = 0
      else
        let level_next = vcentre + sign_of*detuning[step]/slope
        if level_next lt 0
          let level_next = 0
        end
        if level_next gt vsup
          let level_next = vsup
        end
        let ramp_to = stop_at + 100p
        alter @vctl[pwl] = [ 0 $&level_now $&stop_at $&level_now $&ramp_to $&level_next ]
        let level_now = level_next
        let stop_at = stop_at + dwell
        let step = step + 1
        let setting = setting + 1
        delete all
        stop when time > $&stop_at
        resume
      end
    end

    if sign_of gt 0
      let up_steps = step
    else
      echo "raw stair $&up_steps $&step"
    end
    let setting = setting + 1
    destroy all
  end
end
.endc

.end
