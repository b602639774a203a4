* ------------------------------------------------------------------------------
* stair.sp   Fine phase at seven settings, then the four codes in test mode
* ------------------------------------------------------------------------------
*
* Read in after the corner's header, the cells and the core stand, with fref,
* tmax, v_centre, v_low and v_high given. vctrl sits at v_centre for 40 ns,
* takes the seven settings from v_low to v_high for 30 ns each, and returns to
* v_centre at 250 ns with the detector enabled: code 0 until 280 ns, then
* codes 1, 2 and 3 for 20 ns each.

.csparam v_centre={v_centre}
.csparam v_low={v_low}
.csparam v_high={v_high}

ven       en_src     0  {vdd}
vcode0    code0_src  0  pwl(0 0 279.95n 0 280.05n {vdd} 299.95n {vdd} 300.05n 0 319.95n 0 320.05n {vdd})
vcode1    code1_src  0  pwl(0 0 299.95n 0 300.05n {vdd})
vdet      det_src    0  pwl(0 0 249.95n 0 250.05n {vdd})

* start-up kick
.ic v(xdut.tank_p)=1.0 v(xdut.tank_n)=0.6

.save v(lo_p) v(lo_n) v(ref_src) v(pd_p) v(pd_n) i(vsup)

.control
set num_threads=1
setplot const
let fref    = @vref[sin][2]
let periods = 12
let levels  = vector(9)
let levels[0] = v_centre
let setting = 0
while setting lt 7
  let levels[setting + 1] = v_low + (v_high - v_low)*setting/6
  let setting = setting + 1
end
let levels[8] = v_centre
let onset = 10n
let dwell = 30n
setplot
.include ../lib/stair.inc
tran $&tstep 340n 0 $&tstep

* LO and reference for the records' plot of the codes
let lo_diff = v(lo_p) - v(lo_n)
wrdata lo_codes.dat lo_diff v(ref_src)

* centre and the seven settings
let setting = 0
while setting lt 8
  let level_now = levels[setting]
  echo "raw setting $&setting $&level_now"
  let ta = onset + (setting + 1)*dwell - 2*periods/fref - 0.5n
  set prefix = n{$&setting}a
  .include ../lib/window.inc
  let ta = onset + (setting + 1)*dwell - periods/fref - 0.5n
  set prefix = n{$&setting}b
  .include ../lib/window.inc
  let setting = setting + 1
end
let common = (v(lo_p) + v(lo_n))/2
let lo_dc = 0
meas tran lo_dc avg common from=30n to=39.5n
echo "raw lo_dc $&lo_dc"

* supply current locked at the centre, in normal and in test mode
let idd_normal = 0
let idd_test   = 0
meas tran idd_normal avg i(vsup) from=20n to=39.5n
meas tran idd_test avg i(vsup) from=320n to=339.5n
echo "raw idd $&idd_normal $&idd_test"

* test mode, LO phase and detector reading at the end of each code
let pd = v(pd_p) - v(pd_n)
let pd_common = (v(pd_p) + v(pd_n))/2
let code = 0
while code lt 4
  let code_end = 280n + 20n*code
  let ta = code_end - periods/fref - 0.5n
  set prefix = t{$&code}
  .include ../lib/window.inc
  let read_from = code_end - 3n
  let read_to   = code_end - 0.2n
  let reading   = 0
  let det_dc    = 0
  meas tran reading avg pd from=$&read_from to=$&read_to
  meas tran det_dc avg pd_common from=$&read_from to=$&read_to
  echo "raw reading $&code $&reading $&det_dc"
  let code = code + 1
end
.endc
