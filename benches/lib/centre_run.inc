* ------------------------------------------------------------------------------
* centre_run.inc   Centring search inside one transient run
* ------------------------------------------------------------------------------
*
* Control-section code, the search of centre.inc for a deck that may make only
* one transient run (a co-simulated sequencer). The deck provides what
* centre.inc needs and the const run_stop, the end of its run. Each pass holds
* vctl for 22 ns, stopping and resuming the one run, and reads the frequency
* over 20 periods from 12 ns into the pass and the swing over its last 6 ns,
* after about four time constants of the DAC resistor and the varactor wells.
* Leaves the run stopped at pass_end, with vcentre, slope (from the last
* secant), centred and passes, and prints the same 'raw centre' line as
* centre.inc. The run's plot stays the current one, so the search's vectors
* are read from it.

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
let pass_time  = 22n
let pass_end   = pass_time
setplot

alter @vref[sin] = [ 0 0 $&fref ]
alter @vctl[pwl] = [ 0 $&v_next ]
stop when time > $&pass_end
tran $&tstep $&run_stop 0 $&tstep

while searching gt 0
  * frequency and swing of this pass
  let free_hz    = 0
  let read_from  = pass_end - pass_time + 12n
  let swing_from = pass_end - 6n
  let vd      = v(lo_p) - v(lo_n)
  let t_first = -1
  let t_last  = -1
  let swing   = 0
  meas tran t_first when vd=0 rise=1 td=$&read_from
  meas tran t_last when vd=0 rise=21 td=$&read_from
  meas tran swing pp vd from=$&swing_from to=$&pass_end
  let free_vppd = swing
  if (t_first gt 0) and (t_last gt t_first) and (swing ge 0.05)
    let free_hz = 20/(t_last - t_first)
  end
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

        * once fref is bracketed, a step that leaves the bracket is replaced
        * by its midpoint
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

  * next pass, vctl moved in 100 ps
  if searching gt 0
    let ramp_from = pass_end
    let ramp_to   = pass_end + 100p
    let pass_end  = pass_end + pass_time
    alter @vctl[pwl] = [ 0 $&v_prev $&ramp_from $&v_prev $&ramp_to $&v_next ]
    delete all
    stop when time > $&pass_end
    resume
  end
end

echo "raw centre $&vcentre $&free_hz $&free_vppd $&slope $&centred $&passes"
