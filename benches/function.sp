* function.sp   Whole circuit in test mode, codes from the sequencer

* ------------------------------------------------------------------------------
* DUT and sources
* ------------------------------------------------------------------------------

.param fref=2.44e9

* Phases against each other: 10 ps agrees with 5 ps within 0.15 degree
* (doc/notes.rst, note 26; doc/records.rst, section 4).
.param tmax=10p
.include lib/circuit.inc
.include ../netlist/gq_sequencer.spice

ven       en_src     0  {vdd}
vtmode    tmode_src  0  pwl(0 0)
vquad0    quad0_src  0  0
vquad1    quad1_src  0  0

* start-up kick
.ic v(xdut.xana.tank_p)=1.0 v(xdut.xana.tank_n)=0.6

.save v(lo_p) v(lo_n) v(ref_src) v(pd_p) v(pd_n) v(tmode) v(strobe) v(xdut.code0) v(xdut.code1)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.control
setplot const
let vsup     = @vsup[dc]
let ref_peak = @vref[sin][1]
let fref     = @vref[sin][2]
let periods  = 20
let clock    = 10n
let run_stop = 1u
setplot

* clock edges from 5 ns, reset released at 2 ns
alter @vclk[pulse] = [ 0 $&vsup 4.95n 100p 100p 4.9n 10n ]

* The sequencer runs once, so the centring and the test sequence share one run.
.include lib/centre_run.inc

if centred gt 0
  * reference on from a zero crossing, 30 ns to lock, then tmode raised 2.5 ns
  * before a clock edge
  let lock_from  = pass_end
  let tmode_at   = clock*ceil((lock_from + 30n)/clock) + 2.5n
  let tmode_low  = tmode_at - 50p
  let tmode_high = tmode_at + 50p
  let stop_at    = tmode_at + 2.5n + 30*clock + 5n
  alter @vref[sin] = [ 0 $&ref_peak $&fref $&lock_from ]
  alter @vctl[pwl] = [ 0 $&vcentre ]
  alter @vtmode[pwl] = [ 0 0 $&tmode_low 0 $&tmode_high $&vsup ]
  delete all
  stop when time > $&stop_at
  resume

  let half    = vsup/2
  let t_tmode = -1
  meas tran t_tmode when v(tmode)=$&half rise=1
  echo "raw clock $&clock"
  echo "raw tmode $&t_tmode"

  let pd = v(pd_p) - v(pd_n)
  let code = 0
  while code lt 4
    let edge = code + 1
    let strobe_rise = -1
    let strobe_fall = -1
    meas tran strobe_rise when v(strobe)=$&half rise=$&edge
    meas tran strobe_fall when v(strobe)=$&half fall=$&edge

    if (strobe_rise gt 0) and (strobe_fall gt strobe_rise)
      * code at the core's inputs in mid-strobe, as fractions of the supply
      let strobe_mid = (strobe_rise + strobe_fall)/2
      let level0 = -1
      let level1 = -1
      meas tran level0 find v(xdut.code0) at=$&strobe_mid
      meas tran level1 find v(xdut.code1) at=$&strobe_mid
      let level0 = level0/vsup
      let level1 = level1/vsup
      echo "raw strobe $&code $&strobe_rise $&strobe_fall $&level0 $&level1"

      * two back-to-back windows up to the strobe's fall
      let ta = strobe_fall - 2*periods/fref
      set prefix = k{$&code}a
      .include lib/window.inc
      let ta = strobe_fall - periods/fref
      set prefix = k{$&code}b
      .include lib/window.inc

      * detector reading while the strobe is high
      let reading = 0
      meas tran reading avg pd from=$&strobe_rise to=$&strobe_fall
      echo "raw reading $&code $&reading"
    else
      echo "raw strobe $&code -1 -1 0 0"
    end
    let code = code + 1
  end
end
.endc

.end
