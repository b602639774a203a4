* ------------------------------------------------------------------------------
* span.inc   Control voltages of a given fine phase each side
* ------------------------------------------------------------------------------
*
* Control-section code, after centre.inc. Steps vctl from the centre in 15 MHz
* steps of detuning, four up and four down, measures the locked phase at each
* step, and interpolates the control voltage where the phase has moved by
* span_deg from the centre. A side that unlocks first stops at its last locked
* step; a side that never reaches span_deg is extended by the arcsine law from
* its last step. Leaves v_low and v_high in the const plot (the down and up
* sides in frequency) and prints one 'raw span' line. Sets vctl.

setplot const
let levels = vector(10)
let probe_index = 0
while probe_index lt 10
  let offset = probe_index - 5*(probe_index gt 4)
  let sign_of = 1 - 2*(probe_index gt 4)
  let levels[probe_index] = vcentre + sign_of*offset*15e6/slope
  let probe_index = probe_index + 1
end
let onset  = 30n
let dwell  = 16n
let probe  = vector(10)
let steady = vector(10)
let v_low  = vcentre
let v_high = vcentre
setplot

alter @vref[sin] = [ 0 $&ref_peak $&fref ]
.include stair.inc
tran $&tstep 190n 0 $&tstep

* phase of each step, and whether its two half windows agree
let probe_index = 0
while probe_index lt 10
  let tb = onset + (probe_index + 1)*dwell - 0.5n
  let ta = tb - 8/fref
  let sig = v(lo_p) - v(lo_n)
  set tag = span{$&span_deg}p{$&probe_index}_lo
  .include phasor.inc
  let lo_deg = phasor_deg
  let sig = v(ref_src)
  set tag = span{$&span_deg}p{$&probe_index}_ref
  .include phasor.inc
  let probe[probe_index] = lo_deg - phasor_deg
  let tb = ta + 4/fref
  let sig = v(lo_p) - v(lo_n)
  set tag = span{$&span_deg}p{$&probe_index}_half
  .include phasor.inc
  let drift = lo_deg - phasor_deg
  let drift = 2*(drift - 360*ceil((drift - 180)/360))
  let steady[probe_index] = abs(drift) le 3
  let probe_index = probe_index + 1
end

* walk each side out from its centre step
foreach side 0 5
  let first = $side
  let found = 0
  let last_shift = 0
  let last_level = levels[first]
  let step_index = first + 1
  while step_index lt first + 5
    let shift = probe[step_index] - probe[first]
    let shift = abs(shift - 360*ceil((shift - 180)/360))
    if found eq 0
      if (steady[step_index] eq 0) or (steady[first] eq 0)
        let found = 1
      else
        if shift ge span_deg
          let last_level = last_level + (levels[step_index] - last_level)*(span_deg - last_shift)/(shift - last_shift)
          let last_shift = span_deg
          let found = 1
        else
          let last_shift = shift
          let last_level = levels[step_index]
        end
      end
    end
    let step_index = step_index + 1
  end
  if (found eq 0) and (last_shift gt 5)
    let last_level = vcentre + (last_level - vcentre)*sin(span_deg*pi/180)/sin(last_shift*pi/180)
  end
  if last_level lt 0
    let last_level = 0
  end
  if last_level gt vsup
    let last_level = vsup
  end
  if first eq 0
    let v_high = last_level
    let shift_high = last_shift
  else
    let v_low = last_level
    let shift_low = last_shift
  end
end

echo "raw span $&span_deg $&v_low $&v_high $&shift_low $&shift_high"
destroy all
