* startup.sp   Enable to 0.6 Vppd on the loaded tank, injection off

* ------------------------------------------------------------------------------
* DUT and sources
* ------------------------------------------------------------------------------

.param fref=2.44e9 en_held=0 noise_sigma=0

* Start-up growth of the tank from its noise: 5 ps, and the run is short.
.param tmax=5p
.include lib/stand.inc

ven       en_src     0  pwl(0 {en_held*vdd} 1n {en_held*vdd} 1.1n {vdd})
vtmode    tmode_src  0  0
vquad0    quad0_src  0  0
vquad1    quad1_src  0  0

* Transient devices are silent, so the tank gets a seeded noise current of the
* density that .noise finds at its terminals; trrandom repeats with the seed.
inoise    xdut.xana.tank_p  xdut.xana.tank_n  dc 0 ac 1 trrandom(2 20p 0 {noise_sigma})

* tank swing probe, so that the run can stop once the swing is there
bswing    swing      0  v = abs(v(xdut.xana.tank_p) - v(xdut.xana.tank_n))
rswing    swing      0  1meg

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.control
setplot const
let vsup     = @vsup[dc]
let fref     = @vref[sin][2]
let run_ns   = 220
setplot

* reference at zero: injection biased, nothing injected
alter @vref[sin] = [ 0 0 $&fref ]

* tank noise density with everything enabled
alterparam en_held = 1
reset
alter @vref[sin] = [ 0 0 $&fref ]
noise v(xdut.xana.tank_p,xdut.xana.tank_n) inoise lin 1 $&fref $&fref
setplot const
let density = noise1.inoise_spectrum
let sigma   = density*sqrt(0.5/20p)
setplot
echo "raw noise $&density $&sigma"

* start-up from en rising at 1 ns
alterparam en_held = 0
alterparam noise_sigma = $&sigma
reset
alter @vref[sin] = [ 0 0 $&fref ]
save v(xdut.xana.tank_p) v(xdut.xana.tank_n) v(swing)
* The run stops a little past the 0.6 Vppd threshold; an oscillator that never
* gets there runs the whole 220 ns, which is printed as its start-up time.
stop when v(swing) > 0.35
tran $&tstep 220n 0 $&tstep

let tank    = abs(v(xdut.xana.tank_p) - v(xdut.xana.tank_n))
let t_start = -1
meas tran t_start when tank=0.3 rise=1
if t_start gt 0
  let start_ns = (t_start - 1.05n)*1e9
else
  let start_ns = run_ns
  echo "startup: the tank never reached 0.6 Vppd in $&run_ns ns"
end
print start_ns
.endc

.end
