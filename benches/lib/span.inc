* ------------------------------------------------------------------------------
* span.inc   Control voltages of a given fine phase each side
* ------------------------------------------------------------------------------
*
* Control-section code, after centre.inc. Probes the locked phase at the
* centre and about 45 MHz each side of it, then scales each side's detuning
* by the arcsine law to reach span_deg. Leaves v_low and v_high in the const
* plot and prints one 'raw span' line. The staircase also sets vctl.

setplot const
let levels = vector(3)
let levels[0] = vcentre
let levels[1] = vcentre - 45e6/slope
let levels[2] = vcentre + 45e6/slope
let lead   = 30n
let dwell  = 35n
let probe  = vector(3)
let v_low  = vcentre
let v_high = vcentre
setplot

alter @vref[sin] = [ 0 $&ref_peak $&fref ]
.include stair.inc
tran $&tstep 135n 0 $&tstep

let probe_index = 0
while probe_index lt 3
  let ta = lead + (probe_index + 1)*dwell - periods/fref - 0.5n
  let tb = ta + periods/fref
  let sig = v(lo_p) - v(lo_n)
  set tag = span{$&probe_index}_lo
  .include phasor.inc
  let lo_deg = phasor_deg
  let sig = v(ref_src)
  set tag = span{$&probe_index}_ref
  .include phasor.inc
  let probe[probe_index] = lo_deg - phasor_deg
  let probe_index = probe_index + 1
end

* detuning for span_deg, from sin(phase) proportional to detuning
let shift_low  = probe[1] - probe[0]
let shift_low  = abs(shift_low - 360*ceil((shift_low - 180)/360))
let shift_high = probe[2] - probe[0]
let shift_high = abs(shift_high - 360*ceil((shift_high - 180)/360))
if shift_low lt 5
  let shift_low = 5
end
if shift_low gt 85
  let shift_low = 85
end
if shift_high lt 5
  let shift_high = 5
end
if shift_high gt 85
  let shift_high = 85
end
let v_low  = vcentre - 45e6/slope*sin(span_deg*pi/180)/sin(shift_low*pi/180)
let v_high = vcentre + 45e6/slope*sin(span_deg*pi/180)/sin(shift_high*pi/180)
if v_low lt 0
  let v_low = 0
end
if v_low gt vsup
  let v_low = vsup
end
if v_high lt 0
  let v_high = 0
end
if v_high gt vsup
  let v_high = vsup
end
echo "raw span $&span_deg $&v_low $&v_high $&shift_low $&shift_high"
destroy all
