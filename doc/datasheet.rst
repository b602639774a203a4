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

The characteristics below are the rows of the specification, the project's
own rows (mode_change, detector_offset, selector_stress) and the rows of the
drawn blocks (ppf_quadrature, selector_step), each with its worst figure at
each corner, from `signoff run` in CI on a clean clone of commit 19a262e. In
the whole-circuit benches the polyphase filter and the selector are simulated
from their extracted layouts (capacitance only) and every other block from its
schematic; ppf_quadrature and selector_step come from the extracted block
alone (signoff/gq_ppf.toml, signoff/gq_selector.toml). A dash is a corner at
which the row is not run. Units are those of the limit.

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
     - 11.1
     - 10.5
     - 12.3
     - startup
   * - fine_range
     - 2.40 and 2.48 GHz, each side of centre
     - at least 50 deg
     - 65.3
     - 57.8
     - 62
     - finerange
   * - linearity
     - 2.44 GHz, seven settings over +-40 deg
     - at most 5 deg
     - 0.647
     - 0.743
     - 0.622
     - linearity
   * - quadrant_step
     - 2.40 and 2.48 GHz, centre
     - at most 4 deg
     - 1.11
     - 1.44
     - 0.498
     - quadrant
   * - quadrant_sigma_01
     - 30 mismatch samples, tt
     - at most 1.5 deg
     - 0.194
     - -
     - -
     - quadmc
   * - quadrant_sigma_12
     - 30 mismatch samples, tt
     - at most 1.5 deg
     - 0.194
     - -
     - -
     - quadmc
   * - quadrant_sigma_23
     - 30 mismatch samples, tt
     - at most 1.5 deg
     - 0.194
     - -
     - -
     - quadmc
   * - quadrant_sigma_30
     - 30 mismatch samples, tt
     - at most 1.5 deg
     - 0.195
     - -
     - -
     - quadmc
   * - swing
     - 100 fF per side, four codes
     - at least 0.5 Vppd
     - 1.01
     - 0.807
     - 0.855
     - quadrant
   * - swing_flatness
     - four codes
     - at most 1 dB
     - 0.0547
     - 0.133
     - 0.0495
     - quadrant
   * - settling_code
     - 50 ns after a code step
     - at most 2 deg
     - 0.0105
     - 0.00672
     - 0.0227
     - settling
   * - settling_control
     - 50 ns after vctrl from -40 to +40 deg
     - at most 2 deg
     - 0.0261
     - 0.00816
     - 0.00945
     - settling
   * - readback
     - centre and fine phases of +-45 deg
     - at most 6 deg
     - 2.94
     - 3.2
     - 2.83
     - readback
   * - supply_current
     - tt, locked, test mode off
     - at most 15 mA
     - 10.8
     - -
     - -
     - quadrant
   * - fine_range_stretch
     - as fine_range (stretch)
     - at least 55 deg
     - 65.3
     - 57.8
     - 62
     - finerange
   * - linearity_stretch
     - +-55 deg (stretch)
     - at most 7 deg
     - 1.76
     - 2.18
     - 1.96
     - linearity
   * - mode_change
     - same code and vctrl, both modes
     - at most 1 deg
     - 0.179
     - 0.212
     - 0.251
     - readback
   * - selector_stress
     - highest out_p, out_n
     - at most 1.98 V
     - 1.71
     - 1.48
     - 1.93
     - quadrant
   * - detector_offset
     - sigma of 30 mismatch samples, tt, 2.44 GHz, over the peak
     - at most 1 %
     - 0.678
     - -
     - -
     - detector_offset
   * - ppf_quadrature
     - drawn filter alone, extracted, 2.40 and 2.48 GHz
     - at most 2.0 deg
     - 1.29
     - 1.26
     - 0.251
     - ppf_quadrature (gq_ppf.toml)
   * - selector_step
     - drawn selector alone, extracted, 2.40 and 2.48 GHz
     - at most 1.0 deg
     - 0.496
     - 0.419
     - 0.528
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
- Only the polyphase filter and the selector are drawn. The bias, VCO,
  injection, output amplifier and detector are simulated from their
  schematics, with estimated loads for their wires.
- At the crossing ss, 1.62 V and 85 C the LO swing reads 0.560 Vppd at 2.48
  GHz (doc/records.rst, section 7, schematic with the extracted filter and
  selector): inside the 0.5 Vppd of the specification, short of the design's
  own 0.6 Vppd aim.
