* ------------------------------------------------------------------------------
* phasor.inc   Fundamental of one signal over one window
* ------------------------------------------------------------------------------
*
* Control-section code. Takes the vector sig of the current transient plot, the
* const vectors fref, ta and tb (tb - ta a whole number of periods) and the
* variable tag, and prints 'raw phasor TAG TA TB C S', where C and S are the
* integrals of sig times cos and sin of 2 pi fref t over the window. Leaves
* the phase in degrees in phasor_deg for searches.

let sig_cos = sig*cos(2*pi*fref*time)
let sig_sin = sig*sin(2*pi*fref*time)
let int_cos = 0
let int_sin = 0
meas tran int_cos integ sig_cos from=$&ta to=$&tb
meas tran int_sin integ sig_sin from=$&ta to=$&tb
echo "raw phasor $tag $&ta $&tb $&int_cos $&int_sin"
let phasor_deg = 180/pi*ph(int_cos - j(int_sin))
