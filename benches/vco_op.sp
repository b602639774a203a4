* vco_op.sp   Operating point of the oscillator group, vctrl at mid-range

.param fref=2.44e9

* operating point only; the stand needs a step
.param tmax=5p
.include lib/stand.inc

ven       en_src     0  {vdd}
vtmode    tmode_src  0  0
vquad0    quad0_src  0  0
vquad1    quad1_src  0  0

.control
op
let source_ma = 1e3*@m.xdut.xana.xvco.xmsrc.msky130_fd_pr__pfet_01v8_lvt[id]
let pair_ma   = 1e3*@m.xdut.xana.xvco.xmp.msky130_fd_pr__nfet_01v8[id]
let tail_ma   = 1e3*@m.xdut.xana.xinject.xmtail.msky130_fd_pr__nfet_01v8[id]
let idd_ma    = -1e3*i(vsup)
let tank_v    = v(xdut.xana.tank_p)
let ct_v      = v(xdut.xana.ct)
echo "raw op $&source_ma $&pair_ma $&tail_ma $&idd_ma $&tank_v $&ct_v"
.endc

.end
