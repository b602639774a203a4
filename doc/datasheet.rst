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

The polyphase filter and the selector are drawn, and every figure of the
characteristics comes from simulations in which those two blocks are their
extracted layouts and every other block its schematic. The run that made each
figure is named beside it.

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

The characteristics below are the rows of the specification and the
project's own rows (mode_change, selector_stress), each with its worst figure
at each corner. They come from the schematic, from `signoff run
signoff/geoquad.toml` in CI on commit ccfaa13; a dash is a corner at which the
row is not run. Units are those of the limit.

.. list-table::
   :header-rows: 1

   * - Row
     - Conditions
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - function_typical
     - tt, 2.40, 2.44 and 2.48 GHz, four codes
     - at least 12 states
     - 12
     - -
     - -
     - function_tt
   * - function_corners
     - test mode, 2.44 GHz, four codes
     - at least 4 codes
     - 4
     - 4
     - 4
     - function
   * - startup
     - 2.44 GHz reference at zero, en rising
     - at most 200 ns
     - 10.8
     - 10.3
     - 15
     - startup
   * - fine_range
     - 2.40 and 2.48 GHz, each side of centre
     - at least 50 deg
     - 70.7
     - 72
     - 53.4
     - finerange
   * - linearity
     - 2.44 GHz, seven settings over +-40 deg
     - at most 5 deg
     - 0.658
     - 0.747
     - 0.716
     - linearity
   * - quadrant_step
     - 2.40 and 2.48 GHz, centre
     - at most 4 deg
     - 0.0675
     - 3.38
     - 1.65
     - quadrant
   * - quadrant_sigma_01
     - 30 mismatch samples, tt
     - at most 1.5 deg
     - 0.19
     - -
     - -
     - quadmc
   * - quadrant_sigma_12
     - 30 mismatch samples, tt
     - at most 1.5 deg
     - 0.189
     - -
     - -
     - quadmc
   * - quadrant_sigma_23
     - 30 mismatch samples, tt
     - at most 1.5 deg
     - 0.19
     - -
     - -
     - quadmc
   * - quadrant_sigma_30
     - 30 mismatch samples, tt
     - at most 1.5 deg
     - 0.191
     - -
     - -
     - quadmc
   * - swing
     - 100 fF per side, four codes
     - at least 0.5 Vppd
     - 1.06
     - 0.826
     - 0.633
     - quadrant
   * - swing_flatness
     - four codes
     - at most 1 dB
     - 0.0307
     - 0.0582
     - 0.0391
     - quadrant
   * - settling_code
     - 50 ns after a code step
     - at most 2 deg
     - 0.00557
     - 0.00329
     - 0.00173
     - settling
   * - settling_control
     - 50 ns after vctrl from -40 to +40 deg
     - at most 2 deg
     - 0.00738
     - 0.0175
     - 0.0109
     - settling
   * - readback
     - centre and fine phases of +-45 deg
     - at most 6 deg
     - 3.68
     - 4.61
     - 3.12
     - readback
   * - supply_current
     - tt, locked, test mode off
     - at most 15 mA
     - 9.39
     - -
     - -
     - quadrant
   * - fine_range_stretch
     - as fine_range (stretch)
     - at least 55 deg
     - 70.7
     - 72
     - 53.4
     - finerange
   * - linearity_stretch
     - +-55 deg (stretch)
     - at most 7 deg
     - -
     - -
     - -
     - linearity
   * - mode_change
     - same code and vctrl, both modes
     - at most 1 deg
     - 0.684
     - 0.923
     - 0.99
     - readback
   * - selector_stress
     - highest out_p, out_n
     - at most 1.98 V
     - 1.75
     - 1.55
     - 1.87
     - quadrant
   * - detector_offset
     - sigma of 30 mismatch samples, tt, 2.44 GHz, over the peak
     - at most 1 %
     - -
     - -
     - -
     - detector_offset
   * - ppf_quadrature
     - drawn filter alone, extracted, 2.40 and 2.48 GHz
     - at most 2.0 deg
     - -
     - -
     - -
     - ppf_quadrature (gq_ppf.toml)
   * - selector_step
     - drawn selector alone, extracted, 2.40 and 2.48 GHz
     - at most 1.0 deg
     - -
     - -
     - -
     - selector_step (gq_selector.toml)

The rows of the real-number model (model_agreement) and of the test sequencer
have no figure yet, because neither is built.

5. Fine phase
-------------

The fine phase follows the control voltage through the injection-locked VCO.
The centre, where the free-running frequency of the assembled circuit equals
the reference, is found for each part and channel by a search on vctrl with
the reference held at zero; the benches do the same within 0.5 MHz. The
control slope is positive: raising vctrl raises the free-running frequency.
The varactors tune between about 0.3 and 0.9 V of vctrl, so the centring
vctrl of every corner and channel lies in that span, and the tuning curve is
flat outside it (doc/records.rst, section 1).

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

    theta_det = -162 degrees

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
- The stretch linearity over +-55 degrees is recorded by make records only
  (doc/records.rst), not run in CI.
