* vco_range.sp   Free-running band of the drawn oscillator core, loaded

* ------------------------------------------------------------------------------
* DUT and sources
* ------------------------------------------------------------------------------

.param fref=2.44e9

* Free-running frequency, which the step pulls by (w h)^2/12: 5 ps.
.param tmax=5p
.csparam tstep={tmax}

.include ../netlist/coils.spice
.include ../build/xschem/gq_inject.spice
.include ../build/xschem/gq_ppf.spice
.include ../build/xschem/gq_selector.spice

vsup      vdd        0       {vdd}

* bias currents as gq_bias gives them: 50 uA out of ib_vco, 50 uA into ib_inj
ivco      ib_vco     0       50u
iinj      vdd        ib_inj  50u
isel      vdd        ib_sel  50u

* control DAC behind 1 kohm
vctl      ctl_src    0       pwl(0 {vdd/2})
rctl      ctl_src    vctrl   1k

* reference silent behind 50 ohm, injection pair biased
vref      ref_src    0       sin(0 0 {fref})
rref      ref_src    ref_in  50

xvco      vdd 0 tank_p tank_n ct vctrl ib_vco                        gq_vco
xcoil     tank_p tank_n ct                                           gq_tank_coil
xinject   vdd 0 ref_in tank_p tank_n ib_inj                          gq_inject

* filter with the selector behind it, held in code 0
vcode0    code0      0       0
vcode1    code1      0       0
xppf      0 tank_p tank_n i_p q_p i_n q_n                            gq_ppf
xselector vdd 0 i_p q_p i_n q_n code0 code1 ib_sel ct_sel out_p out_n  gq_selector
xload     out_p out_n ct_sel                                         gq_load_coil

* start-up kick
.ic v(tank_p)=1.0 v(tank_n)=0.6

.save v(tank_p) v(tank_n)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

* Each end of the control range runs 16 ns. The frequency of tank_p - tank_n
* is taken over 20 periods from 6 ns and its swing over the last 6 ns; a
* missing crossing or a swing under 0.05 Vppd prints 0 Hz.
.control
setplot const
let vsup   = @vsup[dc]
let ends   = vector(2)
let ends[0] = 0.1
let ends[1] = vsup - 0.1
let point  = 0
setplot
echo "raw supply $&vsup"

while point lt 2
  let v_next    = ends[point]
  let free_hz   = 0
  let free_vppd = 0

  alter @vctl[pwl] = [ 0 $&v_next ]
  tran $&tstep 16n 0 $&tstep

  let vd = v(tank_p) - v(tank_n)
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

  echo "raw freerun $&v_next $&free_hz $&free_vppd"
  let point = point + 1
end
.endc

.end
