# Geoquad

Geoquad is the LO phase shifter of one element of a 2.44 GHz phased-array
receiver on SKY130. It gives the element's mixer 360 degrees of LO phase
across 2.40 to 2.48 GHz from a single 1.8 V supply. The fine phase comes from
an LC VCO injection-locked to the array's common reference and detuned by its
control voltage; a two-stage RC-CR polyphase filter and a current-steering
selector pick the quadrant. In test mode a Gilbert-cell detector mixes the
output with the reference and a small sequencer steps the four codes, so a
production tester can read each element's phase as a DC voltage. The
datasheet is doc/datasheet.rst.

## 1. Design

```
 ref_in ──┬──> inject ──> vco + coil ──> ppf (2 stages) ──> selector + load coil ──> outamp ──┬──> lo_p, lo_n
  50 ohm  │                 ^ vctrl          I+ Q+ I- Q-        ^ quad[1:0]                    │    (100 fF each)
          └─────────────────────────────────────────────> detector <──────────────────────────┘──> pd_p, pd_n
 clk, rst_n, tmode, quad[1:0] ──> sequencer ──> code[1:0], strobe
 iref, en ──> bias ──> every tail
```

The selector is what sets the design apart. Both of its input pairs stay
biased in every code, and the code only steers each pair's current through
cascodes, straight, crossed or dumped to VDD. Every polyphase output therefore
sees the same gate and Miller load in every code, so the quadrature error does
not depend on the code. The filter works at a low impedance (about 800 ohm
differential at its input), which also damps the tank, so the selector pairs
are switched hard at every corner. Their gates are AC-coupled and biased at
0.70 VDD, where the tank's common-mode second harmonic no longer turns into
an I and Q phase error.

The polyphase filter and the selector, where quadrature is won or lost, the
oscillator and the output amplifier are drawn in Magic, each by one script
under layout/ that places the kit's device cells and draws the wires between
them with the primitives of layout/draw.tcl. Every bench simulates their
extracted netlists. The injection pair, the detector and the bias are still
simulated from their schematics.

The blocks are listed in the table below. Each leaf is an xschem schematic;
the levels above are hand-written SPICE.

| Block | File | Content |
|---|---|---|
| gq_bias | xschem/gq_bias.sch | mirrors from the 50 uA iref, en and det_en switches |
| gq_vco | xschem/gq_vco.sch, layout/gq_vco.tcl | cross-coupled nfet_01v8 pair, 4.4 mA PMOS source into the coil centre tap, cap_var_lvt varactors with their gates on the tank and n-wells on vctrl, 0.35 pF fixed MIM a side |
| gq_inject | xschem/gq_inject.sch | 50 ohm termination (three 150 ohm legs), MIM coupling, NMOS pair onto the tank at 1.5 mA |
| gq_ppf | xschem/gq_ppf.sch, layout/gq_ppf.tcl | two-stage RC-CR filter in res_high_po_2p85 and cap_mim_m3_1, 884 ohm and 88 fF, then 713 ohm and 76 fF |
| gq_selector | xschem/gq_selector.sch, layout/gq_selector.tcl | two always-biased input pairs with AC-coupled gates, twelve steering cascodes, decoder of the code, load coil's centre tap fed through 401 ohm and held by 3.6 pF |
| gq_outamp | xschem/gq_outamp.sch, layout/gq_outamp.tcl | AC-coupled NMOS pair on a 3.45 mA tail, 228 ohm loads |
| gq_detector | xschem/gq_detector.sch | Gilbert cell on a 0.8 mA tail, 5 ns output filter, a switched dummy of the same gate load on lo_p and lo_n |
| gq_analog | netlist/gq_analog.spice | every leaf, the two lumped coils, the estimated loads of the undrawn wires and the varactor wells' junction |
| gq_sequencer | rtl/gq_sequencer.sv | test sequencer in SystemVerilog, synthesised in sky130_fd_sc_hd by flow/ |
| geoquad | netlist/geoquad.spice | top level: the analog core and the sequencer, whose co-simulated netlist (Icarus through d_cosim) is netlist/gq_sequencer.spice |
| model | model/gq_analog.sv, model/geoquad.sv | real-number SystemVerilog model of the core, and of geoquad with the sequencer's RTL |
| coils | netlist/coils.spice | tank and selector load coils, 5 nH differential, Q = 10 |

## 2. Ports

The ports of `geoquad` are listed below. Logic levels are 0 and VDD.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ref_in | input | reference, 2.40 to 2.48 GHz, -10 dBm from 50 ohm, terminated on chip |
| vctrl | input | control voltage, 0 to VDD, from a DAC of at most 1 kohm |
| quad0, quad1 | input | quadrant code in normal mode |
| en | input | enable; low turns every tail off |
| iref | input | 50 uA bias current into the pin |
| tmode | input | test mode: powers the detector and hands the code to the sequencer |
| clk, rst_n | input | sequencer clock (at most 100 MHz) and asynchronous reset |
| lo_p, lo_n | output | LO to the mixer, 100 fF per side |
| pd_p, pd_n | output | detector output, valid in test mode; readback figures into 0.5 pF per side |
| strobe | output | high in the clock in which the tester reads pd_p - pd_n |

## 3. Results

The table below gives each row's worst figure at each corner, from `signoff
run` in CI (.ci/run on a clean clone of commit 7f59a78 with an empty HOME,
held to two of this machine's cores by taskset): the rows of
signoff/geoquad.toml, and the rows of the drawn blocks from gq_ppf.toml,
gq_selector.toml, gq_vco.toml and gq_outamp.toml. In the transistor benches of geoquad.toml the polyphase
filter, the selector, the oscillator and the output amplifier are simulated
from their extracted layouts (capacitance only), and the bias, injection
pair and detector from their schematics; signoff calls these figures 'on the
schematic', since not every block is drawn. The rows of the drawn blocks are
simulated on the extracted block alone. model_agreement compares the
real-number model with transistor runs of the same kind, and the sequencer's
rows come from Icarus and from the stock OpenROAD flow on its own slow and
fast corners (printed in the tt column). The corners are tt (1.8 V, 27 C),
ss_cold (ss, 1.62 V, -40 C, R and C high) and ff_hot (ff, 1.98 V, 85 C, R
and C low). Rows with a band-edge condition ran at 2.40 and 2.48 GHz,
selector_stress, fine_swing and fine_swing_flatness also at -40 and 85 C at
each corner (their columns hold the corner's process and supply at both
temperatures), linearity and the model at 2.44 GHz, and the quadrant sigma
rows and detector_offset from 30 mismatch samples at tt. The table was printed by `tclsh scripts/table.tcl` from each
run's folder.

The run ended SIGNOFF PASS on geoquad.toml, gq_ppf.toml, gq_selector.toml
and gq_outamp.toml, and SIGNOFF OPEN on gq_vco.toml, whose one open item is
Magic's tap rule on the kit's varactor cell (a tool row in signoff/pending,
note 33). Every row is met at every corner, both stretch rows included, and
the three planted faults of geoquad.toml and the layout fault of gq_ppf.toml
were caught. signoff/pending also lists the limiting reference amplifier of
finding E1, whose row fine_range_level is not in the configuration yet (note
34), and the drawing of the injection pair. The rows nearest their limits
are readback (4.01 degrees at tt against 6, with the core driven with 25 ns
dwells), selector_stress (1.86 V at ff_hot and -40 C against 1.90),
fine_swing (0.550 Vppd at ss, 1.62 V, 85 C and 2.48 GHz against 0.5) and the
sequencer's hold slack (0.157 ns at the fast corner). The output amplifier
now runs 3.45 mA into 228 ohm, so that the LO holds its swing at the ends of
the fine range (note 35); the supply current at tt rose from 11 mA in the CI
run of faf7876 to 12.4 mA. The fine range reads the phase at the lock edge
of each side (note 29), 64.9 degrees at worst. The recorded runs of
doc/records.rst (crossings, extreme-corner mismatch, model at every channel)
were made at commit 408f6eb and before, on the design before the oscillator
and amplifier were drawn, and have not been rerun.

| Row | Bench | Limit | Unit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| function_typical | function_tt | at least 12 | states | 12 | - | - | met on the schematic |
| function_corners | function | at least 4 | codes | 4 | 4 | 4 | met on the schematic |
| startup | startup | at most 200 | ns | 11.1 | 10.6 | 12 | met on the schematic |
| fine_range | finerange | at least 50 | deg | 74.8 | 75.7 | 64.9 | met on the schematic |
| linearity | linearity | at most 5 | deg | 0.74 | 0.593 | 0.613 | met on the schematic |
| quadrant_step | quadrant | at most 4 | deg | 1.16 | 1.44 | 0.368 | met on the schematic |
| quadrant_sigma_01 | quadmc | at most 1.5 | deg | 0.2 | - | - | met |
| quadrant_sigma_12 | quadmc | at most 1.5 | deg | 0.198 | - | - | met |
| quadrant_sigma_23 | quadmc | at most 1.5 | deg | 0.198 | - | - | met |
| quadrant_sigma_30 | quadmc | at most 1.5 | deg | 0.199 | - | - | met |
| swing | quadrant | at least 0.5 | Vppd | 1.2 | 0.955 | 1.02 | met on the schematic |
| swing_flatness | quadrant | at most 1 | dB | 0.0762 | 0.0739 | 0.0632 | met on the schematic |
| settling_code | settling | at most 2 | deg | 0.015 | 0.00823 | 0.0183 | met on the schematic |
| settling_control | settling | at most 2 | deg | 0.0273 | 0.0102 | 0.0117 | met on the schematic |
| readback | readback | at most 6 | deg | 4.01 | 1.56 | 2.07 | met on the schematic |
| supply_current | quadrant | at most 15 | mA | 12.4 | - | - | met on the schematic |
| fine_range_stretch | finerange | at least 55 | deg | 74.8 | 75.7 | 64.9 | met on the schematic (stretch) |
| linearity_stretch | linearity | at most 7 | deg | 1.69 | 1.75 | 2.01 | met on the schematic (stretch) |
| model_agreement | model | at most 3 | deg | 0.886 | 0.281 | 1.11 | met on the schematic |
| sequencer_bench | sequencer | at most 0 | failures | 0 | - | - | met |
| sequencer_reset | sequencer | at most 0 | outputs | 0 | - | - | met |
| sequencer_setup_slack | flow | at least 0 | ns | 3.9 | - | - | met |
| sequencer_hold_slack | flow | at least 0 | ns | 0.157 | - | - | met |
| sequencer_violations | flow | at most 0 | violations | 0 | - | - | met |
| mode_change | readback | at most 1 | deg | 0.212 | 0.3 | 0.368 | met on the schematic |
| detector_offset | detector_offset | at most 1 | % | 0.7 | - | - | met on the schematic |
| selector_stress | quadrant | at most 1.90 | V | 1.58 | 1.27 | 1.86 | met on the schematic |
| fine_swing | quadrant | at least 0.5 | Vppd | 0.944 | 0.55 | 0.925 | met on the schematic |
| fine_swing_flatness | quadrant | at most 1 | dB | 0.0866 | 0.0978 | 0.0746 | met on the schematic |
| ppf_quadrature | ppf_quadrature | at most 2.0 | deg | 1.3 | 1.25 | 0.265 | met on the extracted layout |
| selector_step | selector_step | at most 1.0 | deg | 0.499 | 0.431 | 0.492 | met on the extracted layout |
| vco_range | vco_range | at least 0 | MHz | 106 | 41 | 155 | met on the extracted layout |
| outamp_swing | outamp_swing | at least 0.5 | Vppd | 0.88 | 1.02 | 0.727 | met on the extracted layout |

## 4. Use

The project needs the SKY130 PDK under $PDK_ROOT, ngspice (with its d_cosim
library for Icarus), xschem, Magic, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts under $FLOW_HOME, KLayout, Tcl and make, and the
sign-off command `signoff`. Only a run of `signoff` whose last
line is SIGNOFF PASS is signed off.

Two commands do all the set-up and run the project on a fresh machine:

```
make main     # netlists, then the whole circuit at typical with its table
make test     # tests of the measurement code, ending 'N passed, N failed'
```

Other targets are listed below.

| Target | What it does |
|---|---|
| make netlists | leaf netlists from the schematics into build/xschem, and the co-simulated sequencer into build/cosim |
| make layout | the drawn filter, selector, oscillator and output amplifier from their Magic scripts into build/layout, and the oscillator's extracted netlist with its parallel devices merged (scripts/extract_merged.tcl) |
| make layout_plots | the layout views doc/plots/CELL_layout.png of the drawn cells; needs KLayout's Python module |
| make sim BENCH=quadrant CORNER=ss_cold | one bench at one corner; an unknown name is refused |
| make signoff | `signoff run signoff/geoquad.toml`, every row at every corner |
| make logic | the sequencer's self-checking bench around the model and its reset test, in Icarus |
| make flow | the stock OpenROAD flow (sky130hd) on the sequencer into build/flow, with its slack and violations |
| make records | the recorded runs of doc/records.rst (tuning curve, varactor, operating points, step size, a too-weak reference, netlist comparisons, corner crossings, quadrant mismatch at ss_cold and ff_hot, the model at every corner and channel); needs gnuplot (Debian's gnuplot-nox) for the plots in doc/plots |

CI (.ci/run) builds the netlists and the layouts, runs `make test`, and runs
`signoff run` on every configuration in signoff/: geoquad.toml (kind models,
every row of the specification and the project's own rows), and gq_ppf.toml,
gq_selector.toml, gq_vco.toml and gq_outamp.toml (kind analog, the drawn
blocks).

## 5. Verification

Every transistor row of the specification has its bench, an ngspice deck
under benches/ that instantiates `geoquad` (or the analog core gq_analog for
readback and the model, and for quadmc the filter, selector and output
amplifier alone), feeds the supply as {vdd} and the reference as {fref} at
-10 dBm from 50 ohm, and loads lo_p and lo_n with 100 fF each. The drawn
filter, selector and output amplifier enter every bench as the netlists that
signoff extracts from their layouts (capacitance only), and the oscillator
as the same extraction with its parallel devices merged, since one instance
per finger (560 varactors) made the benches several times slower (note 30).
The estimated loads of the nets drawn inside a block have left gq_analog;
those of the wires between blocks stay. The benches
share their control-section code in benches/lib:

| File | What it does |
|---|---|
| sources.inc, circuit.inc, stand.inc, core.inc | supply, reference, DAC and loads of every stand; the whole circuit with its clock, reset and logic inputs; the stand of decks of several runs; the stand of the analog core |
| centre.inc | secant search on vctrl, held inside its bracket, for the free-running centre of the assembled circuit, reference at zero, within 0.5 MHz; fails on a centre out of reach or a dead oscillator |
| centre_run.inc | the same search inside one transient run, stopped and resumed, for the co-simulated sequencer |
| freerun.inc | free-running frequency and swing at one control voltage |
| span.inc | control voltages of a given fine phase each side, from a staircase of 15 MHz steps |
| stair.inc, toggle.inc | control staircases and logic schedules as PWL sources |
| phasor.inc, window.inc | phase of the fundamental over whole periods of the reference |

Every run of a bench, centring included, has the one maximum step that its
deck gives as the parameter tmax: 10 ps for the benches that compare phases
(function, function_tt, linearity, quadrant, quadmc, settling, readback,
detector_offset), 5 ps for those whose figure follows the tank's absolute
frequency, which the step pulls (tuning, finerange), and for startup. The
records compare the two steps (doc/records.rst, section 4). Each deck prints raw lines, and scripts/post.tcl turns them
into figures: phases are wrapped to (-180, 180], the code step is taken as +90
degrees, errors are printed as magnitudes, and a run that did not centre or
lock prints nan, which fails its row. The measurement code has its own tests
(`make test`), with known-answer signals, both orders wherever a worst is
picked, and missing or garbled input.

Bench finerange walks each side out from the centre in its own run, in
detuning steps by the centre's slope that shrink from 20 to 5 MHz, up to 140
MHz, and stops one step after the lock is lost (more than 2 degrees between
the last two windows of 8 periods, or an LO under 0.1 V peak). The fine range
is the phase of the last locked step; a side still locked at its last step
is printed as such, and its phase is then only a lower bound.

Bench quadrant with fine=1 also reads the swing away from the centre. It
finds the control voltages of -50 and +50 degrees with span.inc, and after
the four codes at the centre it steps vctrl to each side in turn and runs
the four codes again, reading each code 50 ns after the control step or 30
ns after its code step. The post script prints the fine phase reached
against the centre's codes; a side not locked prints nan.

Each drawn block has a configuration of kind analog, which requires zero DRC
errors (the kit's KLayout deck and Magic's full rules), an LVS match with
Netgen and one row on the block alone, simulated extracted:

| Configuration | Row | Bench | Limit |
|---|---|---|---|
| signoff/gq_ppf.toml | ppf_quadrature: Q against I off 90 degrees, driven at the tank's level, loaded by the selector | ppf_quadrature | at most 2.0 deg |
| signoff/gq_selector.toml | selector_step: worst code step off 90 degrees, exact quadrature drive with the tank's common-mode second harmonic | selector_step | at most 1.0 deg |
| signoff/gq_vco.toml | vco_range: the smaller margin, in MHz, by which the free-running frequency at vctrl 0.1 V and VDD - 0.1 V passes 2.32 and 2.56 GHz, with the lumped coil, the filter and selector and the injection pair as loads | vco_range | at least 0 MHz |
| signoff/gq_outamp.toml | outamp_swing: swing into 100 fF a side, driven at the selector's weakest output at the centre of the three corners (0.389 Vppd, ss_cold, 2.48 GHz) through a stand-in of the selector's output impedance | outamp_swing | at least 0.5 Vppd |

Magic's full rules report licon.16 on the gate of every cap_var_lvt finger
of the oscillator, as they do on the kit's own varactor cell drawn alone, so
that item stands in signoff/pending as a tool row and gq_vco.toml ends
SIGNOFF OPEN on it alone (note 33).

The project's own rows in signoff/geoquad.toml are mode_change,
detector_offset (the sigma over 30 mismatch samples at tt of the
detector's offset, the mean of its four quadrant readings, over its peak, at
most 1 %, from bench detector_offset), and three rows that run bench
quadrant with fine=1 at 2.40 and 2.48 GHz and at -40 and 85 C of every
corner: selector_stress (at most 1.90 V over the centre and both fine
settings), fine_swing (at least 0.5 Vppd over the four codes at -50 and
+50 degrees) and fine_swing_flatness (at most 1 dB across the four codes at
either setting).

The whole circuit in test mode takes its codes from the sequencer in bench
function: the RTL runs in Icarus through ngspice's d_cosim, with one input
and one output vector, bridges with 100 ps edges at half the supply and a
300 ps clock-to-output delay, and the codes leave through 4 kohm, about a
sky130_fd_sc_hd buffer's output. Icarus serves one transient run in an
ngspice process, so the bench centres and runs its test sequence in one
run, and the decks of several runs take the sequencer's normal-mode path, in
which the code follows quad (doc/notes.rst, note 28). The bench counts a code
only when its strobe is one clock wide, comes 8 clocks after the last one,
finds the right code at the core and falls after the code has locked.

The real-number model (model/) is judged by the command bench model
(benches/model.tcl), which CI runs at every corner. It simulates the analog
core through the corner's header and netlist (so the drawn blocks are
extracted), takes the model's tuning curve, lock range each side, quadrant
errors, swing and detector parameters from those runs, finds the control
voltages of -40 and +40 degrees from the model, runs the transistors at seven
settings between them, runs the model in Icarus at the same settings, and
prints model.agree_deg, the largest difference in fine phase. The sequencer
has two command benches with no corners: sequencer (scripts/logic.tcl) runs
tb/gq_sequencer_tb.sv, which drives the model through the sequencer and
checks the code after every clock edge, the strobe's timing and the phase
recovered from the readings at the strobes, and tb/gq_sequencer_reset.sv,
which counts unknown outputs after reset over 32 cases with tmode and quad
unknown during reset; flow (scripts/flow.tcl) runs the stock
OpenROAD-flow-scripts on the sequencer in sky130hd with CORNERS = slow fast
and a 5 % derate, and reads the worst setup and hold slack of each corner,
the router's DRC, the antenna check and the unrouted nets from the final
database.

Start-up is timed from en rising to 0.6 Vppd on the tank with injection off.
Since transient devices are silent, the tank gets a seeded noise current whose
density is taken from a .noise analysis of the biased circuit. The fault
weak_vco_bias (tests/faults/weak_vco_bias.patch) enters the oscillator's bias
mirror in gq_bias at W 0.6 in place of W 6, and must fail the startup row. The layout fault
ppf_long_route (tests/faults/ppf_long_route.patch) drops the parentheses of
the formula that pads one filter output's route, so i_p runs 135 um in place
of 59 um; it passes DRC and LVS and must fail the ppf_quadrature row. The fault
tank_cap (tests/faults/tank_cap.patch) draws the tank's fixed capacitors at
twice their area in the schematic and the layout script, which moves the
model's tuning curve below the band, and
must fail the model_agreement row. The logic fault late_strobe
(tests/faults/late_strobe.patch) raises strobe a clock late, so that it falls
on the edge where the code steps, and must fail the sequencer_bench row.

The CI time was measured on this machine with .ci/run on a clean clone of
commit 7f59a78 with an empty HOME, held to two cores by `taskset -c 0,1`: 55
minutes 38 seconds from start to end, with 107 CPU-minutes of user time,
inside the 100 minutes allowed on 2 cores. signoff takes its core count from
the process's affinity, so it ran two jobs at a time, and the flow runs on
two threads in any case. It was not timed on 8 cores at this commit; the run
of faf7876 took 30 minutes there, with 193 CPU-minutes of user time for less
work, which suggests that eight runs at once slow each other. The three
fault entries reran their rows in another 219 seconds. The time of each
bench of geoquad.toml in that run is listed below (from each run's deck or
command line to its log's last write, printed by `tclsh
scripts/cputime.tcl`). Bench quadrant holds the 12 runs with fine=1.

| Bench | Runs | Minutes |
|---|---|---|
| detector_offset | 30 | 6.8 |
| finerange | 6 | 17.5 |
| flow | 1 | 1.9 |
| function | 3 | 3.7 |
| function_tt | 1 | 2.2 |
| linearity | 3 | 7.2 |
| model | 3 | 5.2 |
| quadmc | 60 | 3.9 |
| quadrant | 18 | 30.2 |
| readback | 6 | 13.7 |
| sequencer | 1 | 0.1 |
| settling | 6 | 6.8 |
| startup | 3 | 0.3 |
| all | | 99.5 |

## 6. Files

| Folder | Content |
|---|---|
| xschem/ | leaf schematics and symbols, xschemrc |
| netlist/ | hand-written levels above the leaves, lumped coils, the scale factors of the kit's n-well junction model |
| layout/ | draw.tcl, the drawing primitives, and the Magic scripts of the drawn filter, selector, oscillator and output amplifier |
| benches/ | ngspice decks; benches/lib holds the stands and the control-section code they share; benches/model.tcl and benches/model hold the model's command bench and its decks; crossings.toml adds the corner crossings of the records |
| rtl/, tb/ | the sequencer's RTL, its self-checking bench and its reset test |
| model/ | the real-number model, and fine_bench.sv, the model's own stand for the model bench |
| flow/ | OpenROAD-flow-scripts configuration and constraints of the sequencer |
| scripts/ | Tcl for the make targets and the bench figures (measure.tcl, post.tcl, logic.tcl, flow.tcl), compare.tcl for Netgen comparisons of schematics, extract_merged.tcl for the oscillator's merged extraction, layout_plot.py for the layout views (KLayout) |
| signoff/ | geoquad.toml, gq_ppf.toml, gq_selector.toml, the copy of the locked limits, pending |
| tests/ | run.tcl and its tests; cases/ holds the known-answer decks, faults/ the planted faults |
| doc/ | datasheet.rst, design_review.rst, notes.rst, records.rst (written by make records), plots |
