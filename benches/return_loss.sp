* return_loss.sp   Match of ref_in across the band, normal and test mode

* ------------------------------------------------------------------------------
* DUT and sources
* ------------------------------------------------------------------------------

.param fref=2.44e9 tmode_level=0

* small-signal run only; the stand needs a step
.param tmax=10p
.include lib/stand.inc

ven       en_src     0  {vdd}
vtmode    tmode_src  0  {tmode_level*vdd}
vquad0    quad0_src  0  0
vquad1    quad1_src  0  0

* The reference source drives ref_in through its 50 ohm, so the reflection
* is 2 v(ref_in)/v(ref_src) - 1 at the reference plane of the pin.
.save v(ref_in) v(ref_src)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.control
setplot const
let fref = @vref[sin][2]
setplot
alter @vref[acmag] = 1
alter @vctl[pwl] = [ 0 0.6 ]
ac lin 5 2.40e9 2.48e9
let reflection = 2*v(ref_in)/v(ref_src) - 1
let point = 0
while point lt length(frequency)
  let hertz = real(frequency[point])
  let re_part = real(reflection[point])
  let im_part = imag(reflection[point])
  echo "raw reflection $&hertz $&re_part $&im_part"
  let point = point + 1
end
.endc

.end
