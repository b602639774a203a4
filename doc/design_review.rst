..  ----------------------------------------------------------------------------
..  design_review.rst   Geoquad design review findings and their cover
..  ----------------------------------------------------------------------------

Geoquad design review
=====================

1. Scope
--------

The plan was reviewed twice by reading it against the specification, before
any circuit existed. Each finding below gives the failing case that was worked
through the plan, its severity, the fix taken into the design, and the bench,
test or recorded run that covers it. Findings R1 to R14 come from the first
review and S1 to S5 from the second. Where a cover is a signoff row it is run
in CI on the schematic at the corners tt, ss_cold and ff_hot unless the row
says otherwise.

2. Findings
-----------

The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - A free-running range of 2.35 to 2.53 GHz with an 80 MHz lock range
       reaches only 39 to 49 degrees at the band edges.
     - serious
     - Strong-injection equations throughout, and 2.32 to 2.56 GHz at every
       corner inside vctrl 0.1 V to VDD - 0.1 V.
     - fine_range row; tuning-curve record at every corner (doc/records.rst).
   * - R2
     - Centring on the VCO alone leaves the loaded circuit 52 to 122 MHz low,
       at or past the lock edge.
     - serious
     - Every bench centres the assembled circuit, injection pair biased and
       the reference at zero behind 50 ohm, within 0.5 MHz, vctrl clamped to
       0 to VDD; a centre out of reach or a VCO that does not oscillate fails
       every figure of the run.
     - benches/lib/centre.inc in every phase bench; tests centre_known_curve,
       centre_out_of_reach, centre_dead_oscillator.
   * - R3
     - The injection tail starves the oscillator when both share a 2.0 mA
       source through the coil.
     - serious
     - PMOS source of 4.5 mA: 3.0 mA for the pair and 1.5 mA for the
       injection tail, biased whenever en is high.
     - startup and supply_current rows; VCO operating points (doc/records.rst).
   * - R4
     - Long varactor fingers have a Q of 3 to 4.5 and pull the effective tank
       Q to about 4.
     - serious
     - Minimum-length varactor fingers, effective Q budgeted at 4 to 6,
       lock range 60 to 100 MHz, pair current 3.0 mA.
     - Varactor C and Q record (doc/records.rst); fine_range row.
   * - R5
     - A 3 % detector offset and readings taken at a reading angle near 0
       sum to 7.3 to 7.7 degrees against 6.
     - serious
     - Detector offset at most 1 % of its peak; the reading pair is chosen
       by its reading angle (S2); theta_det is a datasheet constant.
     - readback row; detector_offset row (project row, sigma of 30
       samples at tt at most 1 % of the peak); tests readback_recovers_phase,
       readback_offset_and_step_either_side, post_readback_known,
       detector_offset_and_peak_known, post_detector_offset_known.
   * - R6
     - The detector's switching gates add 13 to 33 fF per side when biased,
       moving the LO by 2.4 to 6.1 degrees between modes.
     - serious
     - A switched dummy keeps the load on lo_p and lo_n equal in both modes;
       readback compares against the normal-mode phase.
     - mode_change row (project row, at most 1 degree); readback row.
   * - R7
     - The trapezoidal rule pulls the tank by (w h)^2/12, 4 to 7 degrees of
       locked phase at 10 ps steps when the step differs between runs.
     - serious
     - One maximum step of 2.5 ps in every phase run, centring included
       (the parameter tmax of benches/lib/stand.inc).
     - Linearity at 2.5 and 1.25 ps, recorded (doc/records.rst).
   * - R8
     - Timed to 90 % of its own swing, an oscillator that never starts reads
       about 0 ns; a dead tank that follows the reference looks locked.
     - serious
     - Start-up timed to an absolute 0.6 Vppd on the tank with every load and
       injection off, the run length printed when never reached; free
       oscillation required at every centre.
     - startup row; the fault weak_pair; test centre_dead_oscillator.
   * - R9
     - Raw atan2 differences read a 310 degree fine range, a -270 degree
       step or a 65 degree sigma from one wrapped sample.
     - minor
     - Differences wrapped to (-180, 180], code step taken as +90,
       magnitudes printed.
     - tests wrap_range, steps_wrap_and_sign, step_error_worst_either_order.
   * - R10
     - A free-running dwell counter can strobe 10 ns after the detector is
       enabled, and the code changed on the edge where strobe fell.
     - minor
     - Counters clear while tmode is low, first strobe a whole dwell later,
       strobe in clock 7 of the dwell (S3), rst_n through two flops.
     - Sequencer not built yet (signoff/pending); readback row reads after
       the detector has settled.
   * - R11
     - RC moves 0.77 to 1.25 times nominal over the corners and an ideal
       staggered filter then reaches 0.98 degrees.
     - minor
     - Quadrature budget of 1.0 degree for the ideal filter and 0.5 for its
       source and load.
     - quadrant_step row at both band edges.
   * - R12
     - The CPU count left out the fault entries and the drawn core.
     - minor
     - CI measured with every configuration and fault entry.
     - CI time in README.md.
   * - R13
     - The settling time constant was quoted as 4 ns; equation 37 gives 4.7
       ns at 40 degrees for a 50 MHz lock range.
     - minor
     - Quoted from equation 37 at the smallest lock range.
     - settling_control row.
   * - R14
     - A tuning range asked inside vctrl 0.1 to 1.7 V cannot exist at 1.62 V.
     - minor
     - Inside vctrl 0.1 V to VDD - 0.1 V at every corner.
     - Tuning-curve record at every corner.
   * - S1
     - No bench runs the locked rows on the extracted core, so a 5 fF
       layout imbalance on the Q outputs (2.2 degrees) would ship.
     - serious
     - Once a block is drawn it gets its layout key in signoff/geoquad.toml,
       and every bench then simulates its extracted netlist. Until then the
       affected rows are judged on the schematic only.
     - Not built yet: the layout rows in signoff/pending.
   * - S2
     - With a 1 % offset and a reading angle of 45.4 degrees at code 0, no
       adjacent pair lies between 45 and 135 degrees, so a good part gives no
       phase.
     - serious
     - The pair whose reading angle lies nearest 90 degrees is used, the
       lower k on a tie, in the bench and the datasheet.
     - measure::readback; tests readback_gap_case and
       readback_recovers_phase.
   * - S3
     - Strobe is put both in the last clock of the dwell and one clock
       before the code step, so a tester sampling 10 ns after strobe falls
       reads a detector already 86 % of the way to the next code.
     - minor
     - Strobe high in clock 7 of the 8-clock dwell, code stepping one clock
       after it falls.
     - Sequencer not built yet; the rule stands in signoff/pending.
   * - S4
     - Readback tested at one control voltage can miss its largest error,
       which depends on the fine phase, and the budget left out the 1 degree
       mode-change shift.
     - serious
     - The readback bench reads at the centre and at fine phases of -45 and
       +45 degrees and reports the worst; the mode-change shift is measured
       in the same run. The budget now carries it: 1.5 for quadrature, 0.8
       for offset, 0.5 for detector nonlinearity (0.33 to 0.48 on a detector
       test stand not kept in the project), 0.5 for filter ripple, 1.7 for
       the spread of theta_det over the corners (the same stand) and 1.0 for
       the mode change, 6.0 in all.
     - readback and mode_change rows.
   * - S5
     - With the load coil returned to VDD the selector outputs swing above
       the supply, and an off cascode sees more than 1.98 V gate to drain.
     - serious
     - The load coil's centre tap is fed through a 355 ohm res_high_po
       decoupled by a MIM, which drops 0.35 V, more than the peak single-side
       swing.
     - selector_stress row (project row, highest selector output at most
       1.98 V).
