* detector_offset.sp   Detector readings in four LO phases, offset and peak

* ------------------------------------------------------------------------------
* DUT and sources
* ------------------------------------------------------------------------------

.param fref=2.44e9

* The readings need their mean and peak, not the phase, so the step is 10 ps
* in place of the 5 ps of the phase benches. A 5 ps run gives the same offset
* within 0.0001 % of the peak and the same peak within 0.02 %.
.param tmax=10p
.csparam tstep={tmax}

vsup      vdd        0       {vdd}
.param iref_scale=1
iiref     vdd        iref    {50u*iref_scale}
ven       en         0       {vdd}
vdet_en   det_en     0       {vdd}

xbias     vdd 0 iref en det_en ib_vco ib_inj ib_sel ib_out ib_det ib_dum  gq_bias

* unused mirror outputs
rib_vco   vdd        ib_vco  1k
rib_sel   ib_sel     0       1k

* reference, -10 dBm from 50 ohm: 0.2 V peak open circuit
vref      ref_src    0       sin(0 0.2 {fref})
rref      ref_src    ref_in  50

* The injection pair stays on ref_in for its 50 ohm termination and its gate
* load. Its drains sit at the tank's DC level (0.91 V at tt).
vtank     tank       0       0.9
xinject   vdd 0 ref_in tank tank ib_inj                              gq_inject

* The output amplifier drives lo_p and lo_n, so that they carry its own drain
* capacitance, limiting and loaded swing rather than ideal sources behind
* 270 ohm. Its input is a selector output stand-in behind the load coil's
* resonant resistance (767 ohm differential). At 0.8 Vppd it gives lo_p - lo_n
* the 0.556 V fundamental that the whole circuit has at tt and 2.44 GHz in
* bench function. The LO phase is stepped by 90 degrees every dwell through
* vphase (radians).
.param sel_peak=0.2
.param two_pi=6.283185307179586
vphase    phase      0       pwl(0 0)
bsel_p    sel_src_p  0       v = {vdd} - 0.35 + {sel_peak}*sin({two_pi}*{fref}*time + v(phase))
bsel_n    sel_src_n  0       v = {vdd} - 0.35 - {sel_peak}*sin({two_pi}*{fref}*time + v(phase))
rsel_p    sel_src_p  sel_p   383
rsel_n    sel_src_n  sel_n   383
xoutamp   vdd 0 sel_p sel_n ib_out lo_p lo_n                       gq_outamp

xdetector vdd 0 ref_in lo_p lo_n ib_det ib_dum pd_p pd_n            gq_detector

* wire loads as in gq_analog, mixer LO port and tester
cw_ref_in ref_in     0       20f
cw_lo_p   lo_p       0       10f
cw_lo_n   lo_n       0       10f
clo_p     lo_p       0       100f
clo_n     lo_n       0       100f
cpd_p     pd_p       0       0.5p
cpd_n     pd_n       0       0.5p

.save v(pd_p) v(pd_n) v(lo_p) v(lo_n)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.control
set num_threads=1
* The run starts from the operating point with det_en high, so the first dwell
* settles only the coupling and output filter. Dwells of 50 ns give the offset
* of 100 ns dwells within 0.003 % of the peak.
setplot const
let fref    = @vref[sin][2]
let periods = 10
let first   = 80n
let dwell   = 50n
let ramp    = 100p
setplot

* phase schedule, code k from first + (k-1)*dwell
let schedule = vector(14)*0
let code = 1
while code lt 4
  let at = 2 + 4*(code - 1)
  let schedule[at] = first + (code - 1)*dwell
  let at = at + 1
  let schedule[at] = (code - 1)*pi/2
  let at = at + 1
  let schedule[at] = first + (code - 1)*dwell + ramp
  let at = at + 1
  let schedule[at] = code*pi/2
  let code = code + 1
end
alter @vphase[pwl] = schedule

let stop = first + 3*dwell
tran $&tstep $&stop 0 $&tstep

* reading at the end of each dwell, over whole periods
let pd = v(pd_p) - v(pd_n)
let vlo = v(lo_p) - v(lo_n)
let code = 0
while code lt 4
  let read_to   = first + code*dwell - 0.2n
  let read_from = read_to - periods/fref
  let reading   = 0
  let swing     = 0
  meas tran reading avg pd from=$&read_from to=$&read_to
  meas tran swing pp vlo from=$&read_from to=$&read_to
  echo "raw reading $&code $&reading"
  echo "raw swing $&code $&swing"
  let code = code + 1
end
.endc

.end
