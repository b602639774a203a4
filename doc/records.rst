..  ----------------------------------------------------------------------------
..  records.rst   Recorded runs outside CI
..  ----------------------------------------------------------------------------

Geoquad recorded runs
=====================

This file is written by scripts/records.tcl (make records) from the runs it
starts, all on the schematic. It is not edited by hand.

1. Tuning curve
---------------

The free-running frequency of the assembled circuit (injection pair biased,
reference at zero behind 50 ohm, filter and selector attached) was measured
by bench tuning at each corner. The specification's band needs 2.32 to 2.56
GHz inside vctrl 0.1 V to VDD - 0.1 V.

The band edges of each corner are given in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - f0 at 0.1 V (GHz)
     - f0 at VDD - 0.1 V (GHz)
     - Least swing (Vppd)
     - Covers 2.32 to 2.56 GHz
   * - tt
     - 2.692
     - 2.203
     - 0.58
     - yes
   * - ss_cold
     - 2.635
     - 2.277
     - 0.55
     - yes
   * - ff_hot
     - 2.739
     - 2.158
     - 0.24
     - yes

The curves are plotted in plots/tuning.png.

2. Varactor
-----------

Bench varactor drives one tank varactor as drawn in gq_vco (280 fingers of
W 2 um, L 0.18 um, well on the tank at 0.82 V) with an AC source at 2.44 GHz.
Its capacitance and Q against vctrl are given in the table below.

.. list-table::
   :header-rows: 1

   * - vctrl at tt (V)
     - tt
     - ss_cold
     - ff_hot
   * - 0.00
     - 0.476 pF, Q 139.3
     - 0.437 pF, Q 142.3
     - 0.517 pF, Q 171.5
   * - 0.20
     - 0.476 pF, Q 139.3
     - 0.437 pF, Q 142.2
     - 0.517 pF, Q 171.4
   * - 0.40
     - 0.476 pF, Q 139.1
     - 0.437 pF, Q 142.2
     - 0.519 pF, Q 170.7
   * - 0.60
     - 0.478 pF, Q 138.3
     - 0.438 pF, Q 142.1
     - 0.533 pF, Q 153.6
   * - 0.80
     - 0.495 pF, Q 120.0
     - 0.440 pF, Q 141.2
     - 0.692 pF, Q 18.9
   * - 1.00
     - 0.636 pF, Q 18.8
     - 0.451 pF, Q 128.1
     - 1.126 pF, Q 12.9
   * - 1.20
     - 0.981 pF, Q 13.5
     - 0.535 pF, Q 30.0
     - 1.284 pF, Q 19.4
   * - 1.40
     - 1.120 pF, Q 18.7
     - 0.799 pF, Q 15.8
     - 1.313 pF, Q 28.6
   * - 1.60
     - 1.151 pF, Q 26.0
     - 0.951 pF, Q 19.7
     - 1.317 pF, Q 37.2
   * - 1.80
     - 1.156 pF, Q 32.8
     - 0.995 pF, Q 26.5
     - 1.318 pF, Q 43.1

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
     - 9.49
     - 0.906
     - 0.915
   * - ss_cold
     - 4.02
     - 1.29
     - 1.45
     - 8.70
     - 0.947
     - 0.955
   * - ff_hot
     - 4.64
     - 1.53
     - 1.57
     - 10.11
     - 0.866
     - 0.875

4. Step size
------------

Bench linearity was run at tt with the maximum step of every run at 2.5 ps
and at 1.25 ps. The two must agree within 0.5 degree.

.. list-table::
   :header-rows: 1

   * - Maximum step (ps)
     - Error over +-40 deg (deg)
     - Error over +-55 deg (deg)
   * - 2.5
     - 0.658146
     - 1.71717
   * - 1.25
     - 0.65576
     - 1.71396

The two step sizes differ by 0.002 degree over +-40 degrees and by 0.003
degree over +-55 degrees.

5. Reference too weak to lock
-----------------------------

Bench quadrant was run at tt and 2.44 GHz with the reference at 5 mV peak
open circuit (-42 dBm) in place of 0.2 V. Its figures as printed, and the
lines in which it says why, are below.

::

   code 1: not locked
   code 2: not locked
   code 3: not locked
   step_error_deg = nan
   swing_min_vppd = 1.02726
   swing_spread_db = 0.0245704
   idd_ma = 9.44854
   out_peak_v = 1.7235

