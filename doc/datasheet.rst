..  ----------------------------------------------------------------------------
..  datasheet.rst   Geoquad LO phase shifter datasheet
..  ----------------------------------------------------------------------------

Geoquad LO phase shifter
========================

1. Description
--------------

Geoquad gives one element of a 2.44 GHz phased-array receiver 360 degrees of
LO phase across 2.40 to 2.48 GHz from a single supply of 1.62 to 1.98 V. An LC
VCO, injection-locked to the array's common reference, sets the fine phase
through its control voltage. A two-stage RC-CR polyphase filter and a
current-steering selector add the quadrant, 90 degrees a code, and a limiting
amplifier drives the mixer's LO port. In test mode a Gilbert-cell detector
mixes the LO with the reference, so the phase can be read as a DC voltage.

Every figure in this datasheet comes from a simulation of the schematic (no
block is drawn yet). The run that made each one is named beside it.

2. Operating conditions
-----------------------

The conditions over which every characteristic holds are listed below.

===========================  ==================================  =========
Condition                    Range                               Note
===========================  ==================================  =========
Supply vdd                   1.62 to 1.98 V
Temperature                  -40 to 85 C
Reference ref_in             2.40 to 2.48 GHz, -10 dBm           50 ohm source, terminated on chip
Control vctrl                0 to vdd                            DAC of at most 1 kohm
Bias iref                    50 uA into the pin
LO load                      100 fF per side
===========================  ==================================  =========

3. Ports
--------

The ports of the top level are listed in README.md, section 2. The quadrant
code quad1 quad0 = 00, 01, 10, 11 steps the LO by +90 degrees a code.

4. Characteristics
------------------

CHARACTERISTICS

5. Fine phase
-------------

The fine phase follows the control voltage through the injection-locked VCO.
The centre, where the free-running frequency of the assembled circuit equals
the reference, is found for each part and channel by a search on vctrl with
the reference held at zero; the benches do the same within 0.5 MHz. The
control slope is negative: raising vctrl lowers the free-running frequency.

6. Test mode and readback
-------------------------

With tmode high the detector is powered and its dummy is turned off, so the LO
load, and with it the LO phase, stays the same in both modes. The tester reads
pd_p - pd_n at each of the four codes, V_0 to V_3, once the detector has
settled (its output filter has a 5 ns time constant, and its bias settles
within an 80 ns dwell after tmode rises). The reading of code k is

    V_k = A cos(phi_k + theta_det)

where phi_k is the phase of lo_p - lo_n against the reference at code k and
theta_det is the detector's own path delay, a design constant:

    theta_det = -165 degrees

For each adjacent pair (k, k+1), with code 3 followed by code 0, the reading
angle is atan2(-V_k+1, V_k). The pair whose reading angle lies nearest to 90
degrees is used, the lower k on a tie, and the phase at code k is

    phi_k = atan2(-V_k+1, V_k) - theta_det

wrapped to (-180, 180]. The nearest-90 rule always gives a pair, where a fixed
window of 45 to 135 degrees can give none once the detector has an offset.
Readings taken this way agree with the normal-mode phase within the figure of
the readback row above, at the centre and at fine phases of -45 and +45
degrees.

7. Known limits of this release
-------------------------------

The items below are open. They are listed with their reasons in
signoff/pending.

- The test sequencer is not built. The benches drive the code and take the
  readings from their own sources.
- The real-number model is not built, so the model agreement row has no
  figure.
- The polyphase filter and the selector are not drawn, so no figure comes
  from an extracted layout yet.
- The detector's offset with mismatch is 1.4 % of its peak at tt, against the
  1 % that the readback budget allows. The readback row is simulated without
  mismatch.
