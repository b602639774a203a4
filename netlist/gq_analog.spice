* ------------------------------------------------------------------------------
* gq_analog.spice   Geoquad analog core with coils and wire loads
* ------------------------------------------------------------------------------

.include coils.spice

.subckt gq_analog vdd vss ref_in vctrl code0 code1 en det_en iref lo_p lo_n pd_p pd_n

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

xbias     vdd vss iref en det_en ib_vco ib_inj ib_sel ib_out ib_det ib_dum  gq_bias

* ------------------------------------------------------------------------------
* Injection-locked oscillator
* ------------------------------------------------------------------------------

xinject   vdd vss ref_in tank_p tank_n ib_inj                  gq_inject
xvco      vdd vss tank_p tank_n ct vctrl ib_vco                gq_vco
xcoil     tank_p tank_n ct                                     gq_tank_coil

* ------------------------------------------------------------------------------
* Quadrant path
* ------------------------------------------------------------------------------

xppf      vss tank_p tank_n i_p q_p i_n q_n                    gq_ppf
xselector vdd vss i_p q_p i_n q_n code0 code1 ib_sel ct_sel out_p out_n  gq_selector
xload     out_p out_n ct_sel                                   gq_load_coil
xoutamp   vdd vss out_p out_n ib_out lo_p lo_n                 gq_outamp

* ------------------------------------------------------------------------------
* Test-mode detector
* ------------------------------------------------------------------------------

xdetector vdd vss ref_in lo_p lo_n ib_det ib_dum pd_p pd_n     gq_detector

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* Tank and coil feeds run about 150 um and the other signal wires about
* 100 um, at some 0.1 fF/um to substrate. The filter's outputs are drawn to
* the selector's edge inside gq_ppf, so their loads come from its extraction.
cw_tank_p   tank_p  vss  15f
cw_tank_n   tank_n  vss  15f
cw_out_p    out_p   vss  10f
cw_out_n    out_n   vss  10f
cw_lo_p     lo_p    vss  10f
cw_lo_n     lo_n    vss  10f
cw_ref_in   ref_in  vss  20f
cw_vctrl    vctrl   vss  10f

* ------------------------------------------------------------------------------
* Varactor wells
* ------------------------------------------------------------------------------

* Each drawn varactor array has 1744 um2 of n-well and 2370 um of well edge
* on vctrl, whose junction to the substrate is about 1.5 pF a side at 0 V.
* Magic extracts only a fixed 0.24 pF a side of it, so the kit's junction is
* added here and the extracted part is counted twice, on the slow side for
* the vctrl node. The kit's model card is included by the sign-off
* configuration.
dwell_p     vss     vctrl  sky130_fd_pr__model__parasitic__diode_ps2nw  area=1744 pj=2370
dwell_n     vss     vctrl  sky130_fd_pr__model__parasitic__diode_ps2nw  area=1744 pj=2370

.ends gq_analog
