* ------------------------------------------------------------------------------
* geoquad.spice   Geoquad top level
* ------------------------------------------------------------------------------
*
* Until the test sequencer is in, the quadrant code comes straight from
* quad[1:0] in both modes and tmode powers the detector.

.include gq_analog.spice

.subckt geoquad vdd vss ref_in vctrl quad0 quad1 en iref tmode lo_p lo_n pd_p pd_n
xana  vdd vss ref_in vctrl quad0 quad1 en tmode iref lo_p lo_n pd_p pd_n  gq_analog
.ends geoquad
