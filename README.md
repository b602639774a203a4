# Geoquad

Geoquad is the LO phase shifter of one element of a 2.44 GHz phased-array
receiver on SKY130. It gives the element's mixer 360 degrees of LO phase
across 2.40 to 2.48 GHz from a single 1.8 V supply. The fine phase comes from
an LC VCO injection-locked to the array's common reference and detuned by its
control voltage; a two-stage RC-CR polyphase filter and a current-steering
selector pick the quadrant. In test mode a Gilbert-cell detector mixes the
output with the reference, so a production tester can read each element's
phase as a DC voltage.

## 1. Design

```
 ref_in ──┬──> inject ──> vco + coil ──> ppf (2 stages) ──> selector + load coil ──> outamp ──┬──> lo_p, lo_n
  50 ohm  │                 ^ vctrl          I+ Q+ I- Q-        ^ quad[1:0]                    │    (100 fF each)
          └─────────────────────────────────────────────> detector <──────────────────────────┘──> pd_p, pd_n
 iref, en ──> bias ──> every tail                                ^ tmode
```

The selector is what sets the design apart. Both of its input pairs stay
biased in every code, and the code only steers each pair's current through
cascodes, straight, crossed or dumped to VDD. Every polyphase output therefore
sees the same gate and Miller load in every code, so the quadrature error does
not depend on the code.

The blocks are listed in the table below. Each leaf is an xschem schematic;
the levels above are hand-written SPICE.

| Block | File | Content |
|---|---|---|
| gq_bias | xschem/gq_bias.sch | mirrors from the 50 uA iref, en and det_en switches |
| gq_vco | xschem/gq_vco.sch | cross-coupled nfet_01v8 pair, 4.4 mA PMOS source into the coil centre tap, cap_var_lvt varactors on vctrl |
| gq_inject | xschem/gq_inject.sch | 50 ohm termination, MIM coupling, NMOS pair onto the tank at 1.5 mA |
| gq_ppf | xschem/gq_ppf.sch | two-stage RC-CR filter in res_high_po and cap_mim_m3_1, staggered poles |
| gq_selector | xschem/gq_selector.sch | two always-biased input pairs, twelve steering cascodes, decoder of quad[1:0] |
| gq_outamp | xschem/gq_outamp.sch | AC-coupled limiting NMOS pair, resistive loads |
| gq_detector | xschem/gq_detector.sch | Gilbert cell with a 5 ns output filter and a switched dummy on lo_p and lo_n |
| gq_analog | netlist/gq_analog.spice | every leaf, the two lumped coils and the estimated wire loads |
| geoquad | netlist/geoquad.spice | top level |
| coils | netlist/coils.spice | tank and selector load coils, 5 nH differential, Q = 10 |

The test sequencer is not built yet. Until it is, the quadrant code comes from
quad[1:0] in both modes and tmode powers the detector; the benches step the
codes and take the readings from their own sources.

## 2. Ports

The ports of `geoquad` are listed below. Logic levels are 0 and VDD.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ref_in | input | reference, 2.40 to 2.48 GHz, -10 dBm from 50 ohm, terminated on chip |
| vctrl | input | control voltage, 0 to VDD, from a DAC of at most 1 kohm |
| quad0, quad1 | input | quadrant code |
| en | input | enable; low turns every tail off |
| iref | input | 50 uA bias current into the pin |
| tmode | input | test mode: powers the detector |
| lo_p, lo_n | output | LO to the mixer, 100 fF per side |
| pd_p, pd_n | output | detector output, valid in test mode |

## 3. Results

RESULTS_INTRO

RESULTS_TABLE


## 4. Use

The project needs the SKY130 PDK under $PDK_ROOT, ngspice, xschem, Tcl and
make, and the sign-off command `signoff`. Only a run of `signoff` whose last
line is SIGNOFF PASS is signed off.

Two commands do all the set-up and run the project on a fresh machine:

```
make main     # netlists, then the whole circuit at typical with its table
make test     # tests of the measurement code, ending 'N passed, N failed'
```

Other targets are listed below.

| Target | What it does |
|---|---|
| make netlists | leaf netlists from the schematics into build/xschem |
| make sim BENCH=quadrant CORNER=ss_cold | one bench at one corner; an unknown name is refused |
| make signoff | `signoff run signoff/geoquad.toml`, every row at every corner |
| make records | the recorded runs of doc/records.rst (tuning curve, varactor, operating points, step size) |

CI (.ci/run) builds the netlists, runs `make test`, and runs `signoff run` on
every configuration in signoff/.

## 6. Verification

Every row of the specification has its bench, an ngspice deck under benches/
that instantiates `geoquad` (or, for quadmc, the filter, selector and output
amplifier alone), feeds the supply as {vdd} and the reference as {fref} at
-10 dBm from 50 ohm, and loads lo_p and lo_n with 100 fF each. The benches
share their control-section code in benches/lib:

| File | What it does |
|---|---|
| centre.inc | secant search on vctrl for the free-running centre of the assembled circuit, reference at zero, within 0.5 MHz; fails on a centre out of reach or a dead oscillator |
| freerun.inc | free-running frequency and swing at one control voltage |
| span.inc | control voltages of a given fine phase each side, from a staircase of 15 MHz steps |
| stair.inc, toggle.inc | control staircases and logic schedules as PWL sources |
| phasor.inc, window.inc | phase of the fundamental over whole periods of the reference |

Every phase run, centring included, has one maximum step of 2.5 ps (the
parameter tmax). Each deck prints raw lines, and scripts/post.tcl turns them
into figures: phases are wrapped to (-180, 180], the code step is taken as +90
degrees, errors are printed as magnitudes, and a run that did not centre or
lock prints nan, which fails its row. The measurement code has its own tests
(`make test`), with known-answer signals, both orders wherever a worst is
picked, and missing or garbled input.

Start-up is timed from en rising to 0.6 Vppd on the tank with injection off.
Since transient devices are silent, the tank gets a seeded noise current whose
density is taken from a .noise analysis of the biased circuit. The fault
weak_pair (tests/faults/weak_pair.patch) draws the cross-coupled pair at W 3
in place of W 30, and must fail the startup row.

CI_TIME

## 5. Files

| Folder | Content |
|---|---|
| xschem/ | leaf schematics and symbols, xschemrc |
| netlist/ | hand-written levels above the leaves, lumped coils |
| benches/ | ngspice decks; benches/lib holds the control-section code they share |
| scripts/ | Tcl for the make targets and the bench figures (measure.tcl, post.tcl) |
| signoff/ | geoquad.toml, the copy of the locked limits, pending |
| tests/ | run.tcl and its tests; cases/ holds the known-answer decks, faults/ the planted faults |
| doc/ | design_review.rst, notes.rst, records.rst, plots |
