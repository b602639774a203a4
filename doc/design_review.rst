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
review and S1 to S5 from the second. D1 to D7 come from the review of the
first whole circuit, and T1 to T6 from the review of the plan as changed by
D3 and D7 (varactor wells on vctrl, filter at a quarter of its impedance,
selector gates AC-coupled), which one reader made from the specification and
the changed plan alone, with hand calculations and small decks of its own.
E1 to E6 come from the review of the finished design, which met the
specification, and E7 from a later run of the whole circuit at the ends of
the fine range; where one is still open its row says so.
Where a cover is a signoff row it is run in CI at the corners tt, ss_cold and
ff_hot unless the row says otherwise, with the drawn filter and selector
extracted.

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
     - One maximum step in every run of a bench, centring included (the
       parameter tmax that each deck gives): 2.5 ps in the first circuit,
       5 ps since the drawn blocks are simulated extracted (note 25), and
       since CI passed its bound on 2 cores 10 ps (a 4.8 MHz pull common to
       every run) for the benches that compare phases, with tuning, finerange
       and startup kept at 5 ps (note 26).
     - Linearity at 10 and 5 ps and fine range at 10, 5 and 2.5 ps, recorded
       (doc/records.rst, section 4).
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
     - Counters clear while tmode is low, the first dwell starts at the
       first edge after tmode rises, strobe in clock 7 of the dwell (S3),
       rst_n through two flops.
     - Row sequencer_bench (tb/gq_sequencer_tb.sv checks code order, strobe
       timing and readback after every edge); fault late_strobe; bench
       function checks the strobe's timing in the whole circuit.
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
     - Layout keys of gq_ppf and gq_selector in signoff/geoquad.toml; every
       bench simulates their extracted netlists.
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
     - Row sequencer_bench; fault late_strobe (strobe one clock late, falling
       on the code step).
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
   * - D1
     - The filter's resistors (W 1 um), the selector's centre-tap resistor
       (W 4 um) and the output amplifier's resistors (W 1 and 3 um) are
       generic res_high_po at widths the kit does not draw.
     - serious
     - Every poly resistor is a fixed-width device: res_high_po_2p85 in the
       filter, for matching, res_high_po_5p73 for the centre tap and the
       amplifier's loads, res_high_po_0p69 for the bias resistors.
     - Every row, rerun; LVS of the drawn filter and selector
       (signoff/gq_ppf.toml, signoff/gq_selector.toml).
   * - D2
     - Every leaf is a grid of devices with a label on every pin and no
       wire.
     - serious
     - Redrawn as wired schematics, gq_ppf, gq_selector and gq_vco before
       any resizing, the other four later with their sizes unchanged.
     - Netlist comparison with Netgen of each redrawn leaf against the one it
       replaces (doc/records.rst, section 6).
   * - D3
     - Only 0.15 fF of varactor well junction is simulated. With the kit's
       n-well junction of the drawn arrays (each finger in its own well, 1230
       um2 and 2475 um a side) on the tank, the band at tt falls to 1.74 to
       1.95 GHz.
     - serious
     - Varactor gates on the tank and wells on vctrl, the junction simulated
       on vctrl in gq_analog, the fixed MIM reduced to 0.62 pF a side (notes
       16 and 17).
     - Tuning record at every corner (doc/records.rst, section 1); startup,
       fine_range and settling_control rows.
   * - D4
     - The detector's offset with mismatch is 1.4 % of its peak against the
       1 % of the readback budget, from a stand not kept.
     - serious
     - A project bench and row for the offset with mismatch, and the
       detector brought within it with its dummy matched again.
     - detector_offset row (project row, sigma of 30 samples at most 1 %);
       mode_change and readback rows.
   * - D5
     - quadrant_step reads 3.38 degrees at ss_cold against 4, systematic,
       before any layout asymmetry is added.
     - serious
     - The filter resized under its real load (note 14) and the selector
       gates biased so that the tank's common-mode second harmonic no longer
       turns into an I and Q error (note 15); at most 3.0 degrees on the
       schematic at every corner is the aim.
     - quadrant_step row; ppf_quadrature and selector_step rows of the drawn
       blocks.
   * - D6
     - mode_change reads 0.99 degree at ff_hot against 1, and the LO swing
       at ff_hot 0.63 Vppd against 0.5.
     - minor
     - The selector now switches fully, and the detector's bias is switched
       off fast in normal mode (notes 20 and 21), with its dummy resized
       with it (D4). The aim is 0.8 degree and 0.6 Vppd at every corner and
       crossing. The mode change now reads at most 0.3 degree. The swing is
       met at the three corners but reads 0.560 Vppd at ss, 1.62 V and 85 C
       and 2.48 GHz, short of the 0.6 Vppd aim, though inside the 0.5 Vppd of
       the specification.
     - mode_change and swing rows; corner crossings (doc/records.rst,
       section 7).
   * - D7
     - The filter loses about 14 dB between the tank and the selector's
       gates, so the selector and amplifier work linearly and the swing and
       quadrature follow the corner.
     - serious
     - Filter impedance lowered about four times, the tank damping resistor
       removed since the filter now damps the tank, selector input pairs
       halved (note 14); the changed plan was reviewed (T1 to T6).
     - ppf_quadrature row; quadrant, swing and swing_flatness rows.
   * - T1
     - With the load coil's centre tap at VDD, the selector outputs peak above
       1.98 V at ff_hot and an off cascode sees more than 1.98 V gate to
       drain.
     - serious
     - Already in the design (S5): the centre tap is fed through 355 ohm
       (res_high_po_5p73), which drops about 0.35 V. The changed plan had
       left this out.
     - selector_stress row.
   * - T2
     - A gate bias of 0.72 VDD leaves the ss_cold tail at 0.29 V, and at ff,
       1.62 V and 85 C the input device enters triode at the signal peak by
       about 0.1 V (with nfet_01v8 cascodes).
     - minor
     - Kept: the whole circuit reads at most 1.1 degrees of step at ss_cold
       with this bias. The crossing at ff, 1.62 V and 85 C is run; lvt
       cascodes or a replica bias are the fix if it misses.
     - quadrant_step row; corner crossings (doc/records.rst, section 7).
   * - T3
     - From the 0.8 Vppd tank floor the selector gates get about 0.21 V peak
       differential, so at ss_cold the selector is not fully switched, and the
       plan's level and offset entries do not agree with one another.
     - minor
     - Levels restated from simulation: 0.54 V peak differential at the
       gates at ss_cold and 2.40 GHz (tank 0.94 V peak), and 0.42 V at ff_hot.
       The mismatch sigma is taken from the quadmc runs, not from the offset
       estimate.
     - quadmc rows at tt; quadmc at ss_cold and ff_hot (doc/records.rst,
       section 8).
   * - T4
     - The filter puts about 0.16 pF a side on the tank, not 0.1 pF, which
       lowers the top of the band at ss.
     - minor
     - The fixed MIM was set from the tuning runs of the assembled circuit,
       not from the estimate.
     - Tuning record at every corner.
   * - T5
     - The filter's 810 ohm damps the tank more than the 1.45 kohm resistor
       and old filter did, so the effective Q is 3.9 to 4.2 and the lock range
       about 115 MHz, over the 100 MHz of the budget.
     - minor
     - Checked in the whole circuit once the 50 ohm termination was drawn as
       three separate legs (note 19): the fine range at 2.48 GHz reads 75
       degrees at ff_hot and 61 at ss_cold, and start-up about 11 ns.
     - fine_range and linearity rows; startup row.
   * - T6
     - The vctrl node carries about 4.1 pF (wells and varactors), 4.1 ns
       behind the 1 kohm DAC, not 3 ns, and the varactor model has no well
       junction.
     - minor
     - The junction is simulated in gq_analog (note 17); the settling row
       sees the vctrl time constant.
     - settling_control row.
   * - E1
     - The lock follows the reference level. With the reference 3 dB under
       -10 dBm the locked fine range fell to about 40 degrees (39.4 at tt
       and 41.0 at ff_hot, 2.48 GHz, below the reference), because the
       injection pair works as a linear transconductor on ref_in.
     - serious
     - Open. A limiting reference amplifier (gq_refamp) that drives the
       linear injection pair at a fixed 0.14 V met every row with the
       reference at -13 dBm in a trial, but doubled the simulation time of
       CI, past its bound on 2 cores (note 34), so it is not in the design
       yet.
     - To come: the fine_range_level row (-13 dBm, 2.48 GHz, every corner)
       with the amplifier; signoff/pending lists it.
   * - E2
     - At ff, 1.98 V and -40 C the selector's off cascode sees 1.971 V
       between gate and drain against its 1.98 V rating, a combination
       that neither the CI corners nor the crossings reached.
     - serious
     - The peak comes 0.3 ns after a code step, when the load coil briefly
       draws half its current and the centre tap rises. The centre tap is
       now fed through 401 ohm and held by 3.6 pF (two 30 um MIMs), which
       cuts that rise from 0.205 to 0.075 V: the worst output over the eight
       process, supply and temperature ends is 1.836 V. An off dump cascode
       still sees the whole supply, 1.98 V at its top, and the decoder's
       outputs overshoot VDD briefly at a code step (not read by any
       bench).
     - selector_stress row, now at most 1.90 V, at -40 and 85 C at every
       corner; the eight ends in the datasheet (section 7).
   * - E3
     - The fine-range staircase stopped at 85 MHz of detuning and printed
       the phase there as the range when the lock edge lay further out (51
       degrees at ff_hot, 2.48 GHz, -7 dBm).
     - minor
     - Each side walks out in its own run until one step past its lock
       edge, up to 140 MHz, and a side still locked at its last step is
       printed as such (note 29).
     - fine_range and fine_range_stretch rows; tests
       post_finerange_uneven_stairs, post_finerange_edge_not_reached and
       post_finerange_stair_line.
   * - E4
     - The datasheet gives no drift at a fixed vctrl (about -0.12 MHz/C and
       -16 MHz/V at tt, 0.08 deg/C and 11 deg/V of fine phase at the
       centre).
     - minor
     - Open: f0 and the fine phase against temperature and supply are not
       recorded yet.
     - To come: a records section (make records).
   * - E5
     - The test-mode dummy draws 1.1 mA in normal mode to keep the LO
       ports' gate load equal in both modes.
     - minor
     - Open. A dummy of MOS capacitors switched by their channel's bias
       would hold the load with no current; not yet tried.
     - To come: mode_change row with the change.
   * - E6
     - The match of ref_in is not given.
     - minor
     - Bench return_loss (an AC run of the whole circuit) reads the
       reflection of ref_in over 2.40 to 2.48 GHz: at worst -22.0 dB
       (ff_hot, test mode), against the aim of -10 dB.
     - Bench return_loss, outside CI (datasheet section 3).
   * - E7
     - At ss, 1.62 V, 85 C and 2.48 GHz the LO falls to 0.480 Vppd at +50
       degrees of fine phase.
     - minor
     - Output amplifier tail 3.45 mA, loads 228 ohm, gate bias 0.65 VDD
       (note 35).
     - fine_swing and fine_swing_flatness rows.
