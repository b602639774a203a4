* ------------------------------------------------------------------------------
* well_junction.spice   Scale factors of the n-well junction model
* ------------------------------------------------------------------------------
*
* The kit's model card of sky130_fd_pr__model__parasitic__diode_ps2nw reads
* these two factors, which the kit sets per corner in its ngspice corner files
* only. Its typical values are used at every corner, because the junction sits
* on vctrl, a DC node, where the corner's 15 % moves no figure.

.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = 0.98286
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = 0.98954
