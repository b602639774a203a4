* stair_known.sp   Control staircase on a resistor

vctl ctl_src 0 pwl(0 0.9)
rctl ctl_src vctrl 1k
rload vctrl 0 1meg

.control
setplot const
let levels = vector(3)*0.1 + 0.5
let onset  = 1n
let dwell  = 1n
setplot
.include ../../benches/lib/stair.inc
tran 10p 4n
let index = 0
foreach at 0.5n 1.5n 2.5n 3.5n
  let sample = 0
  meas tran sample find v(vctrl) at=$at
  echo "raw level $&index $&sample"
  let index = index + 1
end
.endc
.end
