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
current-steering selector add the quadrant, 90 degrees a code, and a
differential amplifier drives the mixer's LO port. In test mode a Gilbert-cell
detector mixes the LO with the reference, and a small sequencer steps the four
codes and strobes the tester, so the phase can be read as a DC voltage.

Both selector pairs stay biased in every code, and the code only steers each
pair's current through cascodes (straight, crossed or dumped to VDD). Every
polyphase output therefore sees the same load in every code, and the
quadrature error does not depend on the code.

The polyphase filter, the selector, the oscillator and the output amplifier
are drawn, and every transistor figure below comes from simulations in which
those four blocks are their extracted layouts (capacitance only) and every
other block (bias, injection pair, detector) its schematic, with estimated
loads for the wires between blocks. A real-number SystemVerilog model of
the whole part takes its parameters from block simulations at each corner and
is held to the transistors within 3 degrees of fine phase. The run that made
each figure is named beside it.

2. Block diagram
----------------

The blocks and their signals are drawn below.

::

   ref_in --+--> inject --> vco + coil --> ppf --> selector + coil --> outamp --+--> lo_p, lo_n
    50 ohm  |                ^ vctrl       I, Q     ^ code[1:0]                 |    (100 fF each)
            +--------------------------------------> detector <----------------+--> pd_p, pd_n
   clk, rst_n, tmode, quad[1:0] --> sequencer --> code[1:0], strobe
   iref, en --> bias --> every tail

3. Ports
--------

The ports of the top level, geoquad, are listed below. Logic levels are 0 and
VDD.

=============  =========  =====================================================
Port           Direction  Description
=============  =========  =====================================================
vdd, vss       supply     1.62 to 1.98 V
ref_in         input      reference, 2.40 to 2.48 GHz, -10 dBm from 50 ohm,
                          terminated on chip
vctrl          input      fine-phase control, 0 to VDD, from a DAC of at most
                          1 kohm
quad0, quad1   input      quadrant code in normal mode
en             input      enable; low turns every tail off
iref           input      50 uA bias current into the pin
tmode          input      test mode: powers the detector and hands the code to
                          the sequencer
clk            input      sequencer clock, at most 100 MHz
rst_n          input      sequencer reset, asynchronous, low active
lo_p, lo_n     output     LO to the mixer, 100 fF per side
pd_p, pd_n     output     detector output, valid in test mode; readback
                          figures into 0.5 pF per side
strobe         output     high in the clock in which the tester reads pd
=============  =========  =====================================================

The quadrant code quad1 quad0 = 00, 01, 10, 11 steps the LO by +90 degrees a
code.

ref_in is terminated by three 150 ohm res_high_po legs, and the detector's
lower pair and the injection pair's gate also hang on it. Its reflection over
2.40 to 2.48 GHz, from an AC run of the whole circuit at its operating point
(bench return_loss, signoff sim at commit 74f6ccc, schematic of the
termination, injection pair and detector), is given at its worst point in the
table below.

=======  ====================  ==================
Corner   Normal mode (dB)      Test mode (dB)
=======  ====================  ==================
tt       -28.0                 -27.4
ss_cold  -23.2                 -22.8
ff_hot   -22.1                 -22.0
=======  ====================  ==================

4. Operating conditions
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
Detector load pd_p, pd_n     0.5 pF per side                     readback figures
Sequencer clock clk          at most 100 MHz
===========================  ==================================  =========

5. Characteristics
------------------

The characteristics below are the rows of the specification, the project's own
rows (mode_change, detector_offset, selector_stress, fine_swing,
fine_swing_flatness) and the rows of the drawn blocks (ppf_quadrature,
selector_step, vco_range, outamp_swing), each with its worst figure at each
corner, from `signoff run` in CI on a clean clone of commit 7f59a78 (two
cores). The rows run at -40 and 85 C give, in each corner's column, the worst
of that corner's process and supply at both temperatures. In the transistor
benches the polyphase filter, the selector, the oscillator and the output
amplifier are simulated from their extracted layouts (capacitance only) and
every other block from its schematic; the rows of the drawn blocks come from
the extracted block alone (signoff/gq_ppf.toml, gq_selector.toml, gq_vco.toml
and gq_outamp.toml). model_agreement compares the real-number model with those
transistor runs. The sequencer's rows come from Icarus and from the stock
OpenROAD flow, whose figures are those of its own slow and fast corners,
printed in the tt column. A dash is a corner at which the row is not run.
Units are those of the limit.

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
     - test mode, 2.44 GHz, codes from the sequencer
     - at least 4 codes
     - 4
     - 4
     - 4
     - function
   * - startup
     - 2.44 GHz reference at zero, en rising
     - at most 200 ns
     - 11.1
     - 10.6
     - 12.0
     - startup
   * - fine_range
     - 2.40 and 2.48 GHz, each side of centre
     - at least 50 deg
     - 74.8
     - 75.7
     - 64.9
     - finerange
   * - linearity
     - 2.44 GHz, seven settings between the ends that the 15 MHz staircase
       finds for -40 and +40 deg
     - at most 5 deg
     - 0.740
     - 0.593
     - 0.613
     - linearity
   * - quadrant_step
     - 2.40 and 2.48 GHz, centre
     - at most 4 deg
     - 1.16
     - 1.44
     - 0.368
     - quadrant
   * - quadrant_sigma_01
     - 30 mismatch samples, tt
     - at most 1.5 deg
     - 0.200
     - -
     - -
     - quadmc
   * - quadrant_sigma_12
     - 30 mismatch samples, tt
     - at most 1.5 deg
     - 0.198
     - -
     - -
     - quadmc
   * - quadrant_sigma_23
     - 30 mismatch samples, tt
     - at most 1.5 deg
     - 0.198
     - -
     - -
     - quadmc
   * - quadrant_sigma_30
     - 30 mismatch samples, tt
     - at most 1.5 deg
     - 0.199
     - -
     - -
     - quadmc
   * - swing
     - 100 fF per side, four codes
     - at least 0.5 Vppd
     - 1.20
     - 0.955
     - 1.02
     - quadrant
   * - swing_flatness
     - four codes
     - at most 1 dB
     - 0.0762
     - 0.0739
     - 0.0632
     - quadrant
   * - settling_code
     - 50 ns after a code step
     - at most 2 deg
     - 0.015
     - 0.00823
     - 0.0183
     - settling
   * - settling_control
     - 50 ns after vctrl from -40 to +40 deg
     - at most 2 deg
     - 0.0273
     - 0.0102
     - 0.0117
     - settling
   * - readback
     - centre and fine phases of +-45 deg, core driven with 25 ns dwells,
       pd read 3 to 0.2 ns before each dwell ends, 0.5 pF a side
     - at most 6 deg
     - 4.01
     - 1.56
     - 2.07
     - readback
   * - supply_current
     - tt, locked, test mode off
     - at most 15 mA
     - 12.4
     - -
     - -
     - quadrant
   * - fine_range_stretch
     - as fine_range (stretch)
     - at least 55 deg
     - 74.8
     - 75.7
     - 64.9
     - finerange
   * - linearity_stretch
     - as linearity, ends found for -55 and +55 deg (stretch)
     - at most 7 deg
     - 1.69
     - 1.75
     - 2.01
     - linearity
   * - model_agreement
     - 2.44 GHz, seven settings over +-40 deg, model against transistors
     - at most 3 deg
     - 0.886
     - 0.281
     - 1.11
     - model
   * - sequencer_bench
     - Icarus, sequencer driving the model in test mode
     - no failure
     - 0
     - -
     - -
     - sequencer
   * - sequencer_reset
     - Icarus, 32 reset cases
     - no unknown output
     - 0
     - -
     - -
     - sequencer
   * - sequencer_setup_slack
     - stock flow, sky130hd slow and fast, 5 % derate, 100 MHz
     - at least 0 ns
     - 3.9
     - -
     - -
     - flow
   * - sequencer_hold_slack
     - stock flow, sky130hd slow and fast, 5 % derate
     - at least 0 ns
     - 0.157
     - -
     - -
     - flow
   * - sequencer_violations
     - routed, DRC, antenna and unrouted nets
     - none
     - 0
     - -
     - -
     - flow
   * - mode_change
     - same code and vctrl, both modes
     - at most 1 deg
     - 0.212
     - 0.300
     - 0.368
     - readback
   * - selector_stress
     - highest out_p, out_n, at -40 and 85 C, centre and fine phases of -50
       and +50 deg
     - at most 1.90 V
     - 1.58
     - 1.27
     - 1.86
     - quadrant
   * - fine_swing
     - four codes at fine phases of -50 and +50 deg from the 15 MHz
       staircase, 2.40 and 2.48 GHz, -40 and 85 C
     - at least 0.5 Vppd
     - 0.944
     - 0.550
     - 0.925
     - quadrant (fine=1)
   * - fine_swing_flatness
     - four codes at either fine phase, as fine_swing
     - at most 1 dB
     - 0.0866
     - 0.0978
     - 0.0746
     - quadrant (fine=1)
   * - detector_offset
     - sigma of 30 mismatch samples, tt, 2.44 GHz, over the peak
     - at most 1 %
     - 0.700
     - -
     - -
     - detector_offset
   * - ppf_quadrature
     - drawn filter alone, extracted, 2.40 and 2.48 GHz
     - at most 2.0 deg
     - 1.3
     - 1.25
     - 0.265
     - ppf_quadrature (gq_ppf.toml)
   * - selector_step
     - drawn selector alone, extracted, 2.40 and 2.48 GHz
     - at most 1.0 deg
     - 0.499
     - 0.431
     - 0.492
     - selector_step (gq_selector.toml)
   * - vco_range
     - drawn oscillator alone, extracted, with its coil and loads
     - at least 0 MHz
     - 106
     - 41
     - 155
     - vco_range (gq_vco.toml)
   * - outamp_swing
     - drawn amplifier alone, extracted, from the selector's weakest drive at
       the centre (0.389 Vppd)
     - at least 0.5 Vppd
     - 0.880
     - 1.02
     - 0.727
     - outamp_swing (gq_outamp.toml)

6. Fine phase and calibration
-----------------------------

The fine phase follows vctrl through the injection-locked VCO. Raising vctrl
raises the free-running frequency f0, and while f0 lies within the lock range
of the reference the LO phase moves as

    sin(phase - phase_centre) = (f0(vctrl) - fref) / lock

where lock is the lock range on the side on which f0 lies (73 to 96 MHz).
The phase is near linear in vctrl within about +-45 degrees. The varactors
tune between about 0.3 and 0.9 V of vctrl, so the centring vctrl of every
corner and channel lies in that span (doc/records.rst, section 1, and
plots/tuning.png).

The centre of a part and channel is the vctrl at which the free-running
frequency equals the reference. It is found with the reference held at zero
(the injection pair biased but injecting nothing): vctrl is moved by a secant
search until the free-running frequency of lo_p - lo_n lies within 0.5 MHz of
the channel. A part whose centre lies outside 0 to VDD, or whose oscillator
does not run freely there, is rejected. The fine phase is then set about that
centre with the gain below, and the quadrant code adds 90 degrees a code.

The centring vctrl, the vctrl that sets -40 and +40 degrees and the gain at
the centre of each corner and channel are given in the table below. They come
from the real-number model with its parameters from bench model at that
corner and channel (make records at commit 408f6eb, schematic with the
extracted filter and selector; doc/records.rst, section 9), and the last
column is the model's largest difference from the transistors at seven
settings between -40 and +40 degrees.

=======  =======  ========  ==============  ========  ========  =========
Corner   Channel  Centre    vctrl for -40   Span      Gain      Agreement
         (GHz)    vctrl     to +40 deg (V)  (mV)      (deg/mV)  (deg)
                  (V)
=======  =======  ========  ==============  ========  ========  =========
tt       2.40     0.568     0.509 to 0.626  118       0.635     0.45
tt       2.44     0.610     0.553 to 0.667  113       0.659     0.68
tt       2.48     0.653     0.597 to 0.711  114       0.658     0.79
ss_cold  2.40     0.474     0.393 to 0.553  161       0.469     0.81
ss_cold  2.44     0.525     0.449 to 0.604  155       0.485     0.46
ss_cold  2.48     0.578     0.503 to 0.662  159       0.475     1.08
ff_hot   2.40     0.698     0.655 to 0.741  86        0.870     0.31
ff_hot   2.44     0.729     0.688 to 0.772  84        0.890     0.81
ff_hot   2.48     0.762     0.722 to 0.806  85        0.878     0.96
=======  =======  ========  ==============  ========  ========  =========

The lock range below and above the reference, from the same runs, is 73 to
96 MHz, the least (73 MHz above) at ff_hot and 2.48 GHz.

The fine phase against vctrl at each corner and band edge is plotted in
plots/fine_phase.png, the model's curves as lines and the transistors' seven
settings as points.

.. image:: plots/fine_phase.png

7. Quadrant and LO
------------------

The LO in each code, at tt and 2.44 GHz, is plotted in plots/lo_codes.png
(make records at commit 408f6eb, schematic with the extracted filter and
selector). Each code's window has been moved by whole reference periods onto
that of code 0, so the four traces stand 90 degrees apart against the
reference drawn dashed.

.. image:: plots/lo_codes.png

The swing falls as the fine phase moves off the centre, because the tank's
amplitude falls with the detuning, and at ss, 1.62 V and 85 C neither the
selector nor the output amplifier limits. The amplifier's tail of 3.45 mA
and its gate bias of 0.65 VDD are set for that end, and its 228 ohm loads
keep the LO's common mode where the detector needs it (doc/notes.rst, note
35). The rows fine_swing and fine_swing_flatness run bench quadrant with
fine=1, which steps vctrl to the settings that the 15 MHz staircase gives for
-50 and +50 degrees and reads the four codes at each. In the CI run of commit
7f59a78 (filter, selector, oscillator and amplifier extracted, other blocks
schematic) those settings reached -45.9 to -48.7 degrees below the centre and
+49.6 to +53.3 degrees above it, since the staircase under-reads the steep
side. The smallest swing of the four codes at either setting, from that run,
is given in the table below; the flatness across the codes was at most
0.098 dB.

=======  ========  ==========  ======================  ======================
Process  VDD (V)   Temp (C)    Swing at 2.40 GHz       Swing at 2.48 GHz
                               (Vppd)                  (Vppd)
=======  ========  ==========  ======================  ======================
tt       1.80      -40         1.490                   1.364
tt       1.80      85          1.059                   0.944
ss       1.62      -40         1.044                   0.888
ss       1.62      85          0.628                   0.550
ff       1.98      -40         1.381                   1.469
ff       1.98      85          0.925                   1.151
=======  ========  ==========  ======================  ======================

The selector's off cascodes see the selector's output between gate and drain,
and their rating is 1.98 V. The output peaks about 0.3 ns after a code step,
when the load coil briefly draws half its current, so the centre tap is fed
through 401 ohm and held by 3.6 pF. The row selector_stress (at most 1.90 V)
runs the quadrant bench at -40 and 85 C at every corner, over the centre and
both fine settings, and read at most 1.863 V (ff, 1.98 V, -40 C, 2.48 GHz)
in the CI run of commit 7f59a78. The highest output
at the eight ends of process, supply and temperature, from bench quadrant at
commit e4d36a7 (signoff sim at 2.40 and 2.48 GHz, schematic with the
extracted filter and selector; R and C follow the process), is given in the
table below.

=======  ========  ==========  =====================  =====================
Process  VDD (V)   Temp (C)    Peak at 2.40 GHz (V)   Peak at 2.48 GHz (V)
=======  ========  ==========  =====================  =====================
ss       1.62      -40         1.277                  1.260
ss       1.62      85          1.224                  1.207
ss       1.98      -40         1.629                  1.609
ss       1.98      85          1.571                  1.561
ff       1.62      -40         1.457                  1.481
ff       1.62      85          1.377                  1.397
ff       1.98      -40         1.826                  1.836
ff       1.98      85          1.753                  1.771
=======  ========  ==========  =====================  =====================

An off dump cascode has the supply on its drain, so it sees up to 1.98 V. The
decoder's outputs, the gates of the steering cascodes, overshoot VDD briefly
at each code step. No bench of the project reads them, and selector_stress
reads out_p and out_n only.

8. Test mode and readback
-------------------------

With tmode high the detector is powered and its dummy is turned off, so the LO
load, and with it the LO phase, stays the same in both modes (row
mode_change). The sequencer then steps the four codes with a dwell of 80 ns at
100 MHz, and the tester reads pd_p - pd_n while strobe is high, once in each
code, V_0 to V_3. The detector's output filter has a 5 ns time constant. The
first clock edge after tmode rises counts as edge 1 of the first dwell, so
the first strobe rises 5 to 6 clocks after tmode (section 9). The readback
bench gives the first code a whole 80 ns after the detector is enabled, so
no run of the project shows the detector settled at the first strobe. The reading of code k is

    V_k = A cos(phi_k + theta_det) + offset

where phi_k is the phase of lo_p - lo_n at code k against the reference
source behind its 50 ohm, not against the ref_in pin, and
theta_det is the detector's own path delay, a design constant:

    theta_det = -162 degrees

For each adjacent pair (k, k+1), with code 3 followed by code 0, the reading
angle is atan2(-V_k+1, V_k). The pair whose reading angle lies nearest to 90
degrees is used, the lower k on a tie, and the phase at code k is

    phi_k = atan2(-V_k+1, V_k) - theta_det

wrapped to (-180, 180]. The nearest-90 rule always gives a pair, where a fixed
window of 45 to 135 degrees can give none once the detector has an offset.
Readings taken this way agree with the normal-mode phase within the figure of
the readback row, at the centre and at fine phases of -45 and +45 degrees. The
readback bench drives the core's code and det_en directly with 25 ns dwells
(the sequencer's 80 ns dwells serve one transient run only, section 13) and
reads pd_p - pd_n from 3 to 0.2 ns before each dwell ends, into 0.5 pF a
side.

The detector's figures at 2.44 GHz, from bench model at each corner (CI run
of commit 7f59a78, with the filter, selector, oscillator and amplifier
extracted), are given in the table below. theta_det spreads by 5.6 degrees
over the corners, about the design constant of -162 degrees. The offset in the table
is that of the design, without mismatch; its mismatch sigma is the row
detector_offset.

=======  ===============  ========  ===========
Corner   theta_det (deg)  A (V)     Offset (mV)
=======  ===============  ========  ===========
tt       -159.2           0.407     -17.4
ss_cold  -164.8           0.417     -12.8
ff_hot   -161.2           0.330     -8.1
=======  ===============  ========  ===========

The readings against the LO phase at tt and 2.44 GHz are plotted in
plots/detector.png: the model's curve and the transistors' four codes.

.. image:: plots/detector.png

9. Test sequencer
-----------------

The sequencer (rtl/gq_sequencer.sv) is synthesised in sky130_fd_sc_hd. In
normal mode (tmode low) quad[1:0] passes straight through to the selector,
and its counters are held clear. In test mode it steps the code 0, 1, 2, 3 and
round again, holding each for 8 clocks. Counting the clocks of a dwell from 1
after the code steps, strobe is high in clock 7 and the code steps at the end
of clock 8, one clock after strobe falls, so the tester reads a detector that
has had six clocks to settle and that is not yet moving. The first dwell
starts with the first clock edge after tmode rises. rst_n clears the counters
at once and is released through two flip-flops.

The sequencer's timing is given in the table below, in clocks of at most
100 MHz, counted from the clock edge at which the code steps.

===========================================  =====================
Event                                        Clock
===========================================  =====================
code takes its value                         edge 0
strobe rises                                 edge 6
strobe falls                                 edge 7
code steps to the next (3 to 0)              edge 8
first edge after tmode rises                 counts as edge 1
tmode falls                                  code follows quad at
                                             once, counters clear
rst_n falls                                  counters clear, test
                                             code 0, strobe low at
                                             once
rst_n rises                                  counting from the
                                             third edge
===========================================  =====================

The sequencer synthesises to 25 cells, 8 of them flip-flops, and is placed
and routed by the stock flow in a 60 by 60 um die. In the CI run of commit
7f59a78 (bench flow, scripts/flow.tcl) the worst setup slack at 100 MHz with a
5 % derate was 3.90 ns, at the slow corner (ss, 1.60 V, 100 C), on the path
from tmode through the code's multiplexer to the code output, and the worst
hold slack 0.157 ns, at the fast corner (ff, 1.95 V, -40 C), between the two
reset flip-flops. The routed block had no DRC, antenna or unrouted net. The
inputs were given 2 ns of input delay and the outputs 2 ns of output delay;
rst_n has a bound of half a period to its first flip-flop and no removal
check, since it is released through its own two flip-flops.

10. Start-up and supply current
-------------------------------

The oscillator starts with injection off. From en rising, the loaded tank
reaches 0.6 Vppd in 11.1 ns at tt, 10.6 ns at ss_cold and 12.0 ns at ff_hot
(row startup, CI run of commit 7f59a78), with a seeded noise current sized
from .noise standing in for the devices' noise, which a transient omits.

The supply current with the part locked at the centre of 2.44 GHz is given
below, from bench model in the same CI run. In test mode the detector's tail
of 0.8 mA is on and its dummy's tail of 1.1 mA off, so the part draws 0.12 to
0.16 mA less than in normal mode.

=======  ==================  ================
Corner   Normal mode (mA)    Test mode (mA)
=======  ==================  ================
tt       12.41               12.27
ss_cold  11.58               11.46
ff_hot   12.99               12.84
=======  ==================  ================

With en low every tail is off and the outputs rest at their DC levels.

11. Real-number model
---------------------

model/gq_analog.sv is a real-number model of the analog core and
model/geoquad.sv puts it together with the sequencer's RTL, with the ports of
geoquad (real for the analog ones). It finds the reference's frequency and
phase from the rising zero crossings of ref_in, takes the free-running
frequency from a tuning curve, and integrates Adler's equation

    d(phase)/dt = 2 pi (f0(vctrl) - fref) - 2 pi lock sin(phase)

with the lock range of the side the phase is on, which gives both the locked
phase and its first-order settling. The quadrant adds 90 degrees a code plus
that code's quadrant error, the LO has each code's swing, and in test mode the
detector's output is A cos(phase + theta_det) + offset behind a 5 ns filter.
The model leaves out noise, amplitude dynamics (the LO is at full swing
whenever en is high), harmonics, the supply current, the bias's dependence on
iref and vdd, the vctrl input's RC, the mode-change shift and the detector's
nonlinearity.

Its parameters come from bench model (benches/model.tcl), which CI runs at
every corner on the core with the drawn blocks extracted. The bench centres
the core, measures the free-running frequency at four more control voltages
35 MHz apart (the tuning curve), locks the core at the centre and 35 MHz each
side (the lock range each side, through Adler's relation), and reads the four
codes in test mode (quadrant errors, swing, A, theta_det and the offset). The
model then gives the control voltages of -40 and +40 degrees, the transistors
are run at seven settings between them, and model.agree_deg is the largest
difference between the two fine phases. A parameter file written by the bench
is read with +model=FILE; without it the model takes its tt defaults.

In the CI run of commit 7f59a78 the model agreed with the transistors within
0.886 degree at tt, 0.281 at ss_cold and 1.11 at ff_hot, at 2.44 GHz. The
records, made at commit 408f6eb with the oscillator and amplifier still
simulated from their schematics, gave at most 1.08 degrees over every corner
at 2.40, 2.44 and 2.48 GHz (section 6). The model is compiled with the sequencer's RTL, for example

    iverilog -g2012 rtl/gq_sequencer.sv model/gq_analog.sv model/geoquad.sv bench.sv

and tb/gq_sequencer_tb.sv is a bench that drives it.

12. Layout
----------

Four blocks are drawn in Magic, each by one script under layout/ that places
the kit's devices through its device generators and draws the wires between
them with the primitives of layout/draw.tcl. The filter's legs are placed
with four-fold rotational symmetry and dummies at the ends, and the
selector's input pairs are common-centroid with dummies, with routes of equal
length from the filter's outputs. In the oscillator the cross-coupled pair is
common-centroid between dummies, and the varactor arrays (14 rows of 20
fingers a side) and fixed capacitors are mirrored about the tank's axis, on
4 um metal4 trunks, so that tank_p and tank_n each see 75 fF to vss and 196
fF to vctrl of wiring. The output amplifier's pair is common-centroid and
mirrored with its loads, and lo_p and lo_n each carry 19 fF of wiring. Every
drawn block passes LVS and the kit's KLayout DRC deck in CI. Magic's full
rules pass on the filter, selector and amplifier; on the oscillator they
report licon.16 on every varactor gate, as on the kit's own cap_var_lvt cell
drawn alone, and that item stands open as a tool item.

The block areas are given in the table below.

===========  ==============  =================================================
Block        Area (um2)      Configuration and row
===========  ==============  =================================================
gq_ppf       5257            gq_ppf.toml, ppf_quadrature
gq_selector  14016           gq_selector.toml, selector_step
gq_vco       11450           gq_vco.toml, vco_range
gq_outamp    3377            gq_outamp.toml, outamp_swing
===========  ==============  =================================================

.. image:: plots/gq_ppf_layout.png

.. image:: plots/gq_selector_layout.png

.. image:: plots/gq_vco_layout.png

.. image:: plots/gq_outamp_layout.png

13. Known limits of this release
--------------------------------

The items below are known limits of this release. None of them misses a
row.

- The injected current follows the reference level: with the reference 3
  dB under -10 dBm the locked fine range falls to about 40 degrees at 2.48
  GHz. A limiting reference amplifier is the fix; its trials are in
  doc/notes.rst, note 34. The rows hold at -10 dBm.
- The injection pair, the bias and the detector are simulated from their
  schematics, with estimated loads for the wires between blocks.
- The free-running drift at a fixed vctrl over temperature and supply is
  not recorded yet (about -0.12 MHz/C and -16 MHz/V at tt and 0.61 V, from
  the review of the finished design).
- The test-mode dummy draws 1.1 mA in normal mode to keep the LO ports'
  gate load equal in both modes.
- The recorded runs (doc/records.rst, make records) were made at commit
  408f6eb and before, with the oscillator and the output amplifier still
  simulated from their schematics and the selector's former centre tap, and
  have not been rerun for this design. The figures above that cite them are
  from those runs.
- The sequencer acts during the run in bench function only, co-simulated by
  Icarus. Icarus serves one transient run in an ngspice process, so the
  benches of several runs take the sequencer's normal-mode path (the code
  follows quad) as a controlled source, and the readback bench drives the
  analog core's code with 25 ns dwells, shorter than the sequencer's 80 ns
  (doc/notes.rst, note 28).
- The sequencer's timing is judged by the flow script's own timing runs on
  the flow's slow and fast corners, not by a sign-off configuration of kind
  block.
- At ss, 1.62 V and 85 C the LO swing reads 0.601 Vppd at the centre and
  0.550 Vppd at +50.8 degrees of fine phase, at 2.48 GHz (rows swing and
  fine_swing, CI run of commit 7f59a78): inside the 0.5 Vppd of the
  specification, short of the design's own 0.6 Vppd aim away from the
  centre. There the output amplifier does not limit, and the swing follows
  the tank's amplitude.
- The low side of the fine_swing rows reaches only -45.9 to -48.7 degrees,
  since the 15 MHz staircase under-reads the steep side (section 7). The
  swing on that side is the larger at 11 of the 12 points run; at ff, 1.98
  V, 85 C and 2.48 GHz the two sides are within 0.001 Vppd.
- Even at its 5 ps step the fine range reads 0.54 degree more than at 2.5 ps
  at tt and 2.48 GHz (doc/records.rst, section 4).
