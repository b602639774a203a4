* varactor.sp   Tank varactor capacitance and Q against vctrl

* ------------------------------------------------------------------------------
* Varactor as drawn in gq_vco, gate on the tank and n-well on vctrl
* ------------------------------------------------------------------------------

.param fref=2.44e9 tank_dc=0.82
vsup      vdd     0       {vdd}
vtank     tank    0       dc {tank_dc} ac 1
vctl      vctrl   0       dc 0
xvar      tank    vctrl   0  sky130_fd_pr__cap_var_lvt W=2 L=0.18 m=280

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.control
setplot const
let vsup  = @vsup[dc]
let fref  = 2.44e9
let point = 0
setplot
while point le 9
  let bias = point*vsup/9
  alter @vctl[dc] = bias
  ac lin 1 $&fref $&fref
  let admittance = -i(vtank)
  let farads = imag(admittance)/(2*pi*fref)
  let quality = imag(admittance)/real(admittance)
  echo "raw varactor $&bias $&farads $&quality"
  destroy all
  let point = point + 1
end
.endc

.end
