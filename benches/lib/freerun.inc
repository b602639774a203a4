* ------------------------------------------------------------------------------
* freerun.inc   Free-running frequency at one control voltage
* ------------------------------------------------------------------------------
*
* Control-section code. Runs 16 ns with vctl at the const v_next and the
* reference as it stands, and leaves in the const plot free_hz, the frequency
* of lo_p - lo_n over 20 periods from 6 ns, and free_vppd, its swing over the
* last 6 ns. A missing crossing or a swing under 0.05 Vppd leaves free_hz at 0.
* The swing is judged again at the centre, since far from the band the load
* coil passes little. Destroys the run's plot.

setplot const
let free_hz   = 0
let free_vppd = 0
setplot

alter @vctl[pwl] = [ 0 $&v_next ]
tran $&tstep 16n 0 $&tstep

let vd = v(lo_p) - v(lo_n)
let t_first = -1
let t_last  = -1
let swing   = 0
meas tran t_first when vd=0 rise=1 td=6n
meas tran t_last when vd=0 rise=21 td=6n
meas tran swing pp vd from=10n to=16n
let free_vppd = swing
if (t_first gt 0) and (t_last gt t_first) and (swing ge 0.05)
  let free_hz = 20/(t_last - t_first)
end
destroy all
