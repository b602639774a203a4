* tuning.sp   Free-running tuning curve of the assembled circuit

* ------------------------------------------------------------------------------
* DUT and sources
* ------------------------------------------------------------------------------

.param fref=2.44e9

* Free-running frequency, which the step pulls by (w h)^2/12: 5 ps.
.param tmax=5p
.include lib/stand.inc

ven       en_src     0  {vdd}
vtmode    tmode_src  0  0
vquad0    quad0_src  0  0
vquad1    quad1_src  0  0

* start-up kick for the free-running runs
.ic v(xdut.xana.tank_p)=1.0 v(xdut.xana.tank_n)=0.6

.save v(lo_p) v(lo_n)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.control
setplot const
let vsup  = @vsup[dc]
let fref  = @vref[sin][2]
let sweep = vector(11)*vsup/10
let sweep[0]  = 0.1
let sweep[10] = vsup - 0.1
let point = 0
setplot

* reference at zero, injection pair biased
alter @vref[sin] = [ 0 0 $&fref ]
while point lt 11
  let v_next = sweep[point]
  .include lib/freerun.inc
  echo "raw tuning $&v_next $&free_hz $&free_vppd"
  let point = point + 1
end
.endc

.end
