* ------------------------------------------------------------------------------
* centre.inc   Centre the free-running oscillator on fref
* ------------------------------------------------------------------------------
*
* Control-section code, read in by .include inside .control. The deck provides
* the sources vctl (PWL, behind the 1 kohm DAC resistor) and vref (sine, behind
* 50 ohm), the nodes lo_p and lo_n, and the const vectors fref, vsup and tstep
* (the maximum step). The
* reference is held at zero, so the injection pair is biased but injects
* nothing, and a secant search on vctl, held inside the bracket once fref is
* bracketed, runs until the free-running frequency lies within 0.5 MHz of fref
* or 16 runs have been made. The oscillator counts as free-running only with
* at least 0.3 Vppd on the LO at the centre. Where the last secant spans more
* than 50 mV, one more run 20 mV off the centre gives the local slope. Leaves
* vcentre, slope (Hz/V) and centred (1 or 0) in the const plot and prints one
* 'raw centre' line.

* search state
setplot const
let vcentre    = 0.5*vsup
let slope      = 0
let centred    = 0
let free_vppd  = 0
let free_hz    = 0
let v_prev     = 0
let f_prev     = 0
let v_next     = 0.3*vsup
let v_below    = -1
let v_above    = -1
let passes     = 0
let searching  = 1
setplot

alter @vref[sin] = [ 0 0 $&fref ]

while searching gt 0
  .include freerun.inc
  let passes = passes + 1

  if free_hz eq 0
    let searching = 0
  else
    if free_hz lt fref
      let v_below = v_next
    else
      let v_above = v_next
    end
    if passes gt 1
      let slope = (free_hz - f_prev)/(v_next - v_prev)
    end
    if (passes gt 1) and (abs(free_hz - fref) le 0.5e6)
      let vcentre   = v_next
      let centred   = free_vppd ge 0.3
      let searching = 0
    else
      if passes eq 1
        let v_prev = v_next
        let f_prev = free_hz
        let v_next = 0.45*vsup
      else
        let v_prev = v_next
        let f_prev = free_hz
        let v_next = v_prev + (fref - free_hz)/slope

        * The tuning curve is S-shaped, so a secant from its flat ends can
        * overshoot; once fref is bracketed, a step that leaves the bracket
        * is replaced by its midpoint.
        if (v_below ge 0) and (v_above ge 0)
          let bracket_low  = v_below
          let bracket_high = v_above
          if v_above lt v_below
            let bracket_low  = v_above
            let bracket_high = v_below
          end
          if (v_next le bracket_low) or (v_next ge bracket_high)
            let v_next = 0.5*(v_below + v_above)
          end
        end
        if v_next lt 0
          let v_next = 0
        end
        if v_next gt vsup
          let v_next = vsup
        end
        * out of reach once a clamped bound comes back
        if v_next eq v_prev
          let vcentre   = v_prev
          let searching = 0
        end
      end
    end
  end
  if passes ge 16
    let searching = 0
  end
end

* local slope
if (centred gt 0) and (abs(vcentre - v_prev) gt 0.05)
  let centre_hz   = free_hz
  let centre_vppd = free_vppd
  let v_next = vcentre + 0.02
  .include freerun.inc
  let passes = passes + 1
  if free_hz gt 0
    let slope = (free_hz - centre_hz)/0.02
  end
  let free_hz   = centre_hz
  let free_vppd = centre_vppd
end

echo "raw centre $&vcentre $&free_hz $&free_vppd $&slope $&centred $&passes"
