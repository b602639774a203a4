* ------------------------------------------------------------------------------
* coils.spice   Lumped tank and selector load coils, Q = 10
* ------------------------------------------------------------------------------
*
* Both coils lie outside the drawn core. Each half is an ideal inductor with the
* series resistance that gives Q = 10 at 2.44 GHz (R = 2 pi f L / 10).

* ------------------------------------------------------------------------------
* Tank coil, 5 nH differential, centre-tapped
* ------------------------------------------------------------------------------

.subckt gq_tank_coil p n ct
lp   p   ap  2.5n
rp   ap  ct  3.833
ln   n   an  2.5n
rn   an  ct  3.833
.ends gq_tank_coil

* ------------------------------------------------------------------------------
* Selector load coil, 5 nH differential, centre-tapped
* ------------------------------------------------------------------------------

.subckt gq_load_coil p n ct
lp   p   ap  2.5n
rp   ap  ct  3.833
ln   n   an  2.5n
rn   an  ct  3.833
.ends gq_load_coil
