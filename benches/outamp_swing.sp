* outamp_swing.sp   Swing of the output amplifier alone from the selector's weakest drive

* ------------------------------------------------------------------------------
* DUT and sources
* ------------------------------------------------------------------------------

.param fref=2.44e9
.include ../netlist/coils.spice
.include ../build/xschem/gq_bias.spice
.include ../build/xschem/gq_detector.spice

.param tmax=2.5p
.csparam tstep={tmax}

* Weakest selector output at the centre of the three corners: 0.389 Vppd
* fundamental on out_p - out_n at ss_cold, 2.48 GHz, codes 0 and 2, from a
* copy of bench quadrant that also printed it (filter and selector
* extracted, other blocks schematic). Every run is brought to it, whatever
* the corner. At ss, 85 C and +50 deg of fine phase the selector's output is
* smaller (0.24 V peak to peak, doc/notes.rst, note 35), a case that the
* fine_swing row of the whole circuit covers.
.param drive_vppd=0.389
.csparam target={drive_vppd}

vsup      vdd        0       {vdd}
iiref     vdd        iref    50u
ven       en_src     0       {vdd}
ren       en_src     en      1k
rdet_en   det_en     0       1k

* reference, -10 dBm from 50 ohm, into the detector
vref      ref_src    0       sin(0 0.2 {fref})
rref      ref_src    ref_in  50

xbias     vdd 0 iref en det_en ib_vco ib_inj ib_sel ib_out ib_det ib_dum  gq_bias

* Selector stand-in: its steered current into the load coil, with the
* selector's own output load in kit passives. The tuning pair is the
* selector's, and the drain MIMs and resistors take the rest of its output
* admittance (846 fF and 29 uS differential in all, from an AC run of the
* extracted selector in code 2 with the coil at tt).
isel      out_n      out_p   sin(0 0.5m {fref})
xload     out_p out_n vdd                                 gq_load_coil
xtune_a   out_p out_n     sky130_fd_pr__cap_mim_m3_1      w=13.8 l=13.8
xtune_b   out_n out_p     sky130_fd_pr__cap_mim_m3_1      w=13.8 l=13.8
xdrain_p  out_p 0         sky130_fd_pr__cap_mim_m3_1      w=8.1 l=8.1
xdrain_n  out_n 0         sky130_fd_pr__cap_mim_m3_1      w=8.1 l=8.1
xrout_p   out_p vdd 0     sky130_fd_pr__res_high_po_0p35  l=17.7
xrout_n   out_n vdd 0     sky130_fd_pr__res_high_po_0p35  l=17.7

* amplifier, detector in normal mode, mixer port and the wire loads of gq_analog
xdut      vdd 0 out_p out_n ib_out lo_p lo_n              gq_outamp
xdetector vdd 0 ref_in lo_p lo_n ib_det ib_dum pd_p pd_n  gq_detector
cw_out_p  out_p      0       10f
cw_out_n  out_n      0       10f
cw_lo_p   lo_p       0       10f
cw_lo_n   lo_n       0       10f
clo_p     lo_p       0       100f
clo_n     lo_n       0       100f
cpd_p     pd_p       0       0.5p
cpd_n     pd_n       0       0.5p

.save v(out_p) v(out_n) v(lo_p) v(lo_n)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.control
set num_threads=1
setplot const
let fref    = @isel[sin][2]
let drive   = @isel[sin][1]
let periods = 10
let found   = 0
let passes  = 0
setplot

* The coupling capacitors settle through the gate resistors in some 5 ns.
* Each pass scales the stand-in's current by the drive it gave, until the
* drive is within 0.5 % of the target.
while passes lt 4
  if passes gt 0
    destroy all
  end
  alter @isel[sin] = [ 0 $&drive $&fref ]
  tran $&tstep 30n 0 $&tstep
  let ta = 30n - 2*periods/fref - 0.2n
  let tb = ta + 2*periods/fref
  let sig = v(out_p) - v(out_n)
  set tag = pass{$&passes}
  .include lib/phasor.inc
  let reached = 4*sqrt(int_cos^2 + int_sin^2)/(tb - ta)
  let passes = passes + 1
  if abs(reached/target - 1) le 0.005
    let found = 1
    break
  end
  let drive = drive*target/reached
end
echo "raw target $&target $&found"

* two back-to-back windows of whole periods
let windows = 0
while windows lt 2
  let ta = 30n - (2 - windows)*periods/fref - 0.2n
  let tb = ta + periods/fref
  let lo = v(lo_p) - v(lo_n)
  let swing = 0
  meas tran swing pp lo from=$&ta to=$&tb
  let sig = v(out_p) - v(out_n)
  set tag = drive{$&windows}
  .include lib/phasor.inc
  echo "raw swing $&windows $&swing"
  let windows = windows + 1
end
.endc

.end
