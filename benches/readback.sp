* readback.sp   Phase from detector readings against the normal-mode phase, core alone

* ------------------------------------------------------------------------------
* DUT and sources
* ------------------------------------------------------------------------------

.param fref=2.44e9

* Phases against each other: 10 ps agrees with 5 ps within 0.15 degree
* (doc/notes.rst, note 26; doc/records.rst, section 4).
.param tmax=10p
* The codes are driven straight into the core with 25 ns dwells in test
* mode, shorter than the sequencer's 80 ns, to keep the run's CPU time down.
.include lib/core.inc

ven       en_src     0  {vdd}
vdet      det_src    0  pwl(0 0)
vcode0    code0_src  0  pwl(0 0)
vcode1    code1_src  0  pwl(0 0)

* start-up kick for the free-running runs
.ic v(xdut.tank_p)=1.0 v(xdut.tank_n)=0.6

.save v(lo_p) v(lo_n) v(ref_src) v(pd_p) v(pd_n)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.control
setplot const
let vsup      = @vsup[dc]
let ref_peak  = @vref[sin][1]
let fref      = @vref[sin][2]
let periods   = 5
let span_deg  = 45
let theta_det = -162
setplot
echo "raw theta_det $&theta_det"

.include lib/centre.inc

if centred gt 0
  .include lib/span.inc

  * fine phase of -45 deg, centre, +45 deg
  setplot const
  let levels = vector(3)
  let levels[0] = v_low
  let levels[1] = vcentre
  let levels[2] = v_high
  let onset  = 30n
  let dwell = 220n
  setplot
  * each 220 ns setting, after 30 ns to lock: code 0 for 35 ns, codes 1 to 3
  * for 10 ns each in normal mode, then test mode with code 0 for a whole
  * 80 ns dwell after the detector is enabled and codes 1 to 3 for 25 ns each
  setplot const
  let period  = dwell
  let repeats = 3
  compose toggles values 65n 75n 85n 95n 175n 200n 225n 250n
  setplot
  .include lib/toggle.inc
  alter @vcode0[pwl] = wave
  setplot const
  compose toggles values 75n 95n 200n 250n
  setplot
  .include lib/toggle.inc
  alter @vcode1[pwl] = wave
  setplot const
  compose toggles values 95n 250n
  setplot
  .include lib/toggle.inc
  alter @vdet[pwl] = wave

  alter @vref[sin] = [ 0 $&ref_peak $&fref ]
  .include lib/stair.inc
  tran $&tstep 690n 0 $&tstep

  let pd = v(pd_p) - v(pd_n)
  let place = 0
  while place lt 3
    let code = 0
    while code lt 4
      * normal mode, two windows at the end of the code's dwell
      let ta = onset + place*dwell + 35n + code*10n - 2*periods/fref - 0.5n
      set prefix = r{$&place}n{$&code}a
      .include lib/window.inc
      let ta = onset + place*dwell + 35n + code*10n - periods/fref - 0.5n
      set prefix = r{$&place}n{$&code}b
      .include lib/window.inc

      * test mode, LO phase and detector reading at the end of the dwell
      let ta = onset + place*dwell + 145n + code*25n - periods/fref - 0.5n
      set prefix = r{$&place}t{$&code}
      .include lib/window.inc
      let read_from = onset + place*dwell + 145n + code*25n - 3n
      let read_to   = onset + place*dwell + 145n + code*25n - 0.2n
      let reading   = 0
      meas tran reading avg pd from=$&read_from to=$&read_to
      echo "raw reading $&place $&code $&reading"
      let code = code + 1
    end
    let place = place + 1
  end
end
.endc

.end
