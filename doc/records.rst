..  ----------------------------------------------------------------------------
..  records.rst   Recorded runs outside CI
..  ----------------------------------------------------------------------------

Geoquad recorded runs
=====================

This file is written by scripts/records.tcl (make records) from the runs it
starts, through signoff/geoquad.toml, so the drawn filter and selector are
simulated from their extracted layouts and every other block from its
schematic. It is not edited by hand.

1. Tuning curve
---------------

The free-running frequency of the assembled circuit (injection pair biased,
reference at zero behind 50 ohm, filter and selector attached) was measured
by bench tuning at each corner. The varactor gates sit on the tank and their
n-wells on vctrl, with the kit's n-well junction of the drawn arrays on
vctrl. The specification's band needs 2.32 to 2.56 GHz inside vctrl 0.1 V
to VDD - 0.1 V.

The band edges of each corner are given in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - f0 at 0.1 V (GHz)
     - f0 at VDD - 0.1 V (GHz)
     - Least swing (Vppd)
     - Covers 2.32 to 2.56 GHz
   * - tt
     - 2.191
     - 2.679
     - 0.61
     - yes
   * - ss_cold
     - 2.236
     - 2.636
     - 0.52
     - yes
   * - ff_hot
     - 2.138
     - 2.711
     - 0.27
     - yes

The curves are plotted in plots/tuning.png.

2. Varactor
-----------

Bench varactor drives one tank varactor as drawn in gq_vco (280 fingers of
W 2 um, L 0.18 um, gate on the tank at 0.82 V, n-well on vctrl) with an AC
source at 2.44 GHz.
Its capacitance and Q against vctrl are given in the table below.

.. list-table::
   :header-rows: 1

   * - vctrl at tt (V)
     - tt
     - ss_cold
     - ff_hot
   * - 0.00
     - 1.153 pF, Q 27.5
     - 0.997 pF, Q 27.3
     - 1.316 pF, Q 32.8
   * - 0.20
     - 1.130 pF, Q 20.1
     - 0.959 pF, Q 20.4
     - 1.303 pF, Q 23.5
   * - 0.40
     - 1.024 pF, Q 14.2
     - 0.825 pF, Q 15.9
     - 1.227 pF, Q 15.3
   * - 0.60
     - 0.705 pF, Q 15.3
     - 0.557 pF, Q 24.3
     - 0.905 pF, Q 12.5
   * - 0.80
     - 0.505 pF, Q 102.4
     - 0.455 pF, Q 122.3
     - 0.565 pF, Q 89.7
   * - 1.00
     - 0.480 pF, Q 137.6
     - 0.440 pF, Q 141.0
     - 0.522 pF, Q 168.8
   * - 1.20
     - 0.476 pF, Q 139.1
     - 0.438 pF, Q 142.1
     - 0.518 pF, Q 171.2
   * - 1.40
     - 0.476 pF, Q 139.2
     - 0.438 pF, Q 142.2
     - 0.517 pF, Q 171.4
   * - 1.60
     - 0.476 pF, Q 139.3
     - 0.437 pF, Q 142.2
     - 0.517 pF, Q 171.5
   * - 1.80
     - 0.476 pF, Q 139.3
     - 0.437 pF, Q 142.3
     - 0.517 pF, Q 171.5

The control voltage of each column is scaled to its corner's supply.

3. Oscillator operating points
------------------------------

Bench vco_op takes the DC operating point with en high, vctrl at VDD/2 and
the reference at zero.

.. list-table::
   :header-rows: 1

   * - Corner
     - PMOS source (mA)
     - Each pair device (mA)
     - Injection tail (mA)
     - Supply (mA)
     - Tank DC (V)
     - Centre tap (V)
   * - tt
     - 4.35
     - 1.42
     - 1.52
     - 10.50
     - 0.906
     - 0.915
   * - ss_cold
     - 4.02
     - 1.29
     - 1.45
     - 9.56
     - 0.947
     - 0.955
   * - ff_hot
     - 4.64
     - 1.53
     - 1.57
     - 11.21
     - 0.866
     - 0.875

4. Step size
------------

Bench linearity was run at tt with the maximum step of every run at 10 ps,
as in CI, and at 5 ps. The two must agree within 0.5 degree.

.. list-table::
   :header-rows: 1

   * - Maximum step (ps)
     - Error over +-40 deg (deg)
     - Error over +-55 deg (deg)
   * - 10
     - 0.646732
     - 1.7592
   * - 5
     - 0.644242
     - 1.74384

The two step sizes differ by 0.002 degree over +-40 degrees and by 0.015
degree over +-55 degrees.

Bench finerange, whose last locked step sits at the lock edge, was run at
tt at 10 ps, at its CI step of 5 ps and at 2.5 ps.

.. list-table::
   :header-rows: 1

   * - Maximum step (ps)
     - Fine range at 2.40 GHz (deg)
     - Fine range at 2.48 GHz (deg)
   * - 10
     - 66.5
     - 71.8
   * - 5
     - 65.3
     - 70.7
   * - 2.5
     - 65.2
     - 70.1

Between 10 and 5 ps the fine range differs by 1.16 degree at 2.40 GHz
and by 1.16 degree at 2.48 GHz.
Between 5 and 2.5 ps the fine range differs by 0.12 degree at 2.40 GHz
and by 0.54 degree at 2.48 GHz.

5. Reference too weak to lock
-----------------------------

Bench quadrant was run at tt and 2.44 GHz with the reference at 5 mV peak
open circuit (-42 dBm) in place of 0.2 V. Its figures as printed, and the
lines in which it says why, are below.

::

   code 0: not locked
   code 1: not locked
   code 2: not locked
   step_error_deg = nan
   swing_min_vppd = 0.977985
   swing_spread_db = 0.0486403
   idd_ma = 10.799
   out_peak_v = 1.6852

6. Netlist comparisons
----------------------

The leaves gq_ppf, gq_selector and gq_vco were redrawn as wired schematics
at commit b01303d, before any device was resized. scripts/compare.tcl
netlists each schematic as it was at commit d37d0be and as redrawn, and
compares the two with Netgen and the kit's setup. It printed:

::

   gq_ppf       netlists match uniquely  devices  16 / 16   nets  11 / 11
   gq_selector  netlists match uniquely  devices  47 / 47   nets  30 / 30
   gq_vco       netlists match uniquely  devices   9 / 9    nets   7 / 7

The leaves gq_bias, gq_inject, gq_outamp and gq_detector were redrawn the
same way at commit 7ad2087, and compared against commit 8fb1a80:

::

   gq_bias      netlists match uniquely  devices  19 / 19   nets  16 / 16
   gq_inject    netlists match uniquely  devices  10 / 10   nets   9 / 9
   gq_outamp    netlists match uniquely  devices  13 / 13   nets  11 / 11
   gq_detector  netlists match uniquely  devices  26 / 26   nets  18 / 18

7. Corner crossings
-------------------

The shortest bench of each block was run once at the crossings of the
specification's ranges, through benches/crossings.toml: startup for the
oscillator, quadrant at 2.40 and 2.48 GHz for the filter, selector and
output amplifier, and function (test mode at 2.44 GHz) for the injection,
detector bias and whole circuit, and detector_offset for the detector.
The crossings are ss_cold (ss, 1.62 V, -40 C, R and C high, a CI corner),
ss_hot (ss, 1.62 V, 85 C, R and C high), ff_low_hot (ff, 1.62 V, 85 C, R
and C low), ss_rc_low (ss, 1.62 V, -40 C, R and C low), ff_rc_high (ff,
1.98 V, 85 C, R and C high), and tt with iref at 0.8 and 1.2 times 50 uA.
Each figure is the worst of the run's band edges.

The figures at each crossing are given in the table below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Start-up (ns)
     - Quadrant step (deg)
     - Swing (Vppd)
     - Flatness (dB)
     - Selector peak (V)
     - Locked codes
     - Detector peak (V)
   * - ss_cold
     - 10.5
     - 1.44
     - 0.807
     - 0.133
     - 1.48
     - 4
     - 0.504
   * - ss_hot
     - 13.3
     - 1.39
     - 0.56
     - 0.0682
     - 1.44
     - 4
     - 0.407
   * - ff_low_hot
     - 14.5
     - 0.704
     - 0.674
     - 0.0531
     - 1.55
     - 4
     - 0.303
   * - ss_rc_low
     - 9.81
     - 2.23
     - 0.899
     - 0.0469
     - 1.68
     - 4
     - 0.349
   * - ff_rc_high
     - 13
     - 1.96
     - 0.683
     - 0.0593
     - 1.72
     - 4
     - 0.447
   * - tt, iref 0.8
     - 13.6
     - 0.578
     - 0.774
     - 0.0638
     - 1.73
     - 4
     - 0.381
   * - tt, iref 1.2
     - 9.81
     - 1.75
     - 1.22
     - 0.0466
     - 1.69
     - 4
     - 0.458

The limits are those of the rows startup (200 ns), quadrant_step (4 deg),
swing (0.5 Vppd), swing_flatness (1 dB), selector_stress (1.98 V) and
function_corners (4 codes). The detector's peak comes from bench
detector_offset, the least of its two mismatch samples; the plan asks for
0.4 V at ss_cold.

8. Quadrant mismatch at the extreme corners
-------------------------------------------

Bench quadmc was run with 30 mismatch samples at ss_cold and ff_hot, as CI
runs it at tt. The sigma of each step is given in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 to 1 (deg)
     - 1 to 2 (deg)
     - 2 to 3 (deg)
     - 3 to 0 (deg)
   * - ss_cold
     - 0.204
     - 0.202
     - 0.203
     - 0.205
   * - ff_hot
     - 0.184
     - 0.183
     - 0.183
     - 0.184

The limit of each row is a sigma of 1.5 degrees.

9. Real-number model
--------------------

Bench model (benches/model.tcl) was run at every corner and channel, at
commit 408f6eb. At each it centres the assembled core, measures the
free-running frequency at four more control voltages 35 MHz apart and the
locked phase at the centre and 35 MHz each side, from which the model's
tuning curve and lock range each side are taken (Adler's relation). The
model then gives the control voltages of -40 and +40 degrees of fine
phase, the transistors are run at seven settings between them, and the
model's fine phase is compared with theirs. The four codes in test mode
give the quadrant errors, the swing and the detector's gain, theta_det and
offset. CI runs the same bench at 2.44 GHz only.

The centring control voltage (the calibration table), the control voltages
of -40 and +40 degrees, the fine-phase gain at the centre and the lock range
below and above the reference come from the model; the agreement compares
it with the transistors at the seven settings.

.. list-table::
   :header-rows: 1

   * - Corner
     - Channel (GHz)
     - Centre vctrl (V)
     - vctrl for -40 to +40 deg (V)
     - Span (mV)
     - Gain (deg/mV)
     - Lock range below, above (MHz)
     - Agreement (deg)
   * - tt
     - 2.40
     - 0.568
     - 0.509 to 0.626
     - 118
     - 0.635
     - 86.3, 86.3
     - 0.45
   * - tt
     - 2.44
     - 0.610
     - 0.553 to 0.667
     - 113
     - 0.659
     - 83.2, 80.5
     - 0.68
   * - tt
     - 2.48
     - 0.653
     - 0.597 to 0.711
     - 114
     - 0.658
     - 80.2, 75.4
     - 0.79
   * - ss_cold
     - 2.40
     - 0.474
     - 0.393 to 0.553
     - 161
     - 0.469
     - 93.8, 95.5
     - 0.81
   * - ss_cold
     - 2.44
     - 0.525
     - 0.449 to 0.604
     - 155
     - 0.485
     - 92.4, 90.2
     - 0.46
   * - ss_cold
     - 2.48
     - 0.578
     - 0.503 to 0.662
     - 159
     - 0.475
     - 89.8, 84.9
     - 1.08
   * - ff_hot
     - 2.40
     - 0.698
     - 0.655 to 0.741
     - 86
     - 0.870
     - 88.4, 85.9
     - 0.31
   * - ff_hot
     - 2.44
     - 0.729
     - 0.688 to 0.772
     - 84
     - 0.890
     - 83.3, 78.9
     - 0.81
   * - ff_hot
     - 2.48
     - 0.762
     - 0.722 to 0.806
     - 85
     - 0.878
     - 77.8, 73.1
     - 0.96

The parameters of the test-mode codes at 2.44 GHz are given in the table
below. A reading is gain cos(phase + theta_det) + offset, where phase is
that of lo_p - lo_n against the reference; the quadrant errors are the
phases of codes 1, 2 and 3 against 90, 180 and 270 degrees from code 0.

.. list-table::
   :header-rows: 1

   * - Corner
     - theta_det (deg)
     - Gain (V)
     - Offset (mV)
     - Quadrant errors (deg)
     - Swing (Vppd)
   * - tt
     - -160.2
     - 0.401
     - -15.3
     - 0.87, -0.23, 0.89
     - 1.079 to 1.085
   * - ss_cold
     - -164.0
     - 0.447
     - -16.2
     - -1.61, -0.27, -1.60
     - 0.887 to 0.895
   * - ff_hot
     - -161.8
     - 0.324
     - -6.8
     - -0.38, -0.26, -0.36
     - 0.950 to 0.955

The model's fine phase against vctrl (lines) and the transistors' at the
seven settings (points) are plotted in plots/fine_phase.png for each corner
and channel.

The detector's reading against the LO phase at tt and 2.44 GHz, the model's
curve and the transistors' four codes, is plotted in plots/detector.png.

The LO in each code at tt and 2.44 GHz, each window moved by whole
reference periods onto that of code 0, is plotted in plots/lo_codes.png.

