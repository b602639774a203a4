..  ----------------------------------------------------------------------------
..  notes.rst   Design failures met, with cause and fix
..  ----------------------------------------------------------------------------

Geoquad design notes
====================

Each note below is a failure met while the circuit was built, with its cause
and the fix taken. Figures are from the schematic at tt unless a
note says otherwise. Notes 1 to 6 quote block test stands that drove one or
a few leaves from ideal sources; those decks were working runs and are not
kept in the project, so their figures stand until a bench of the project
repeats them. Notes 7 onwards quote the project's own benches.

1. Varactor fingers counted twice
---------------------------------

The kit symbol of cap_var_lvt writes both VM and m on its SPICE line, and the
model already scales by VM, so 280 fingers simulated as 280 squared (about
170 pF). The two tank varactors in gq_vco override the symbol format and pass
m alone, as the symbol's own LVS line does. Any later varactor must do the
same.

2. Varactor step at the bottom of the control range
---------------------------------------------------

With the varactor gate on the tank, the C-V step fell near vctrl = 0.5 V and
the upper half of the control range did not tune. The well side now sits on
the tank and the gate on vctrl. The model carries only 0.15 fF from the well to
the substrate, so the real n-well junction load on the tank is not simulated
yet.

3. Lock range too narrow with the tank Q as drawn
-------------------------------------------------

Without damping the tank was about 630 ohm differential, the swing reached 2.0
to 2.4 Vppd and the lock range only 45 to 60 MHz, because the lock range
follows the injected current over the tank amplitude. A 1.45 kohm res_high_po
across the tank (RDAMP in gq_vco) brings the one-sided lock range to about 70
to 80 MHz at tt. At 1 kohm the ff_hot swing fell to 0.44 Vppd. Lowering the
core current instead would have departed from the 4.5 mA source of the plan.

4. Selector load coil
---------------------

A coil that resonates with the selector's 112 fF of output capacitance alone
needs 37.85 nH a side, which is no on-chip coil, and at Q = 10 it would have put
more than 1 V peak on each output. The load coil is 5 nH differential (Q = 10)
and two anti-parallel 0.39 pF MIMs between out_p and out_n in gq_selector tune
it to 2.44 GHz.

5. Detector tail in triode
--------------------------

The level-shift resistor above the detector's reference diode was first drawn
at L 2.3 um (0.8 kohm), which left the tail in triode. At L 27 um (6.5 kohm) the
tail has 0.26 V across it at tt.

6. Detector offset with mismatch
--------------------------------

Without mismatch the detector offset is 0.002 % of its peak. With the kit's
mismatch models, 20 seeds at tt gave a sigma of 5.2 mV, 1.4 % of the 0.38 V peak,
against the 1 % of the readback budget. The switching quad's threshold mismatch
dominates. The readback row is simulated without mismatch, so this is not
seen by any row yet; it is listed in signoff/pending.

7. Start-up noise analysis saved nothing
----------------------------------------

The start-up bench's .save card restricted the noise analysis too, which then
saved no data and ran nothing. The bench now names its saved nodes with a save
command after the noise analysis.

8. Centring stopped far from the band
-------------------------------------

At ff_hot the second search point (vctrl 1.39 V, 2.18 GHz) gave only 0.17 Vppd
on the LO, because the selector's load coil passes little that far below
2.44 GHz, and the search took it for a dead oscillator. The frequency is now
taken wherever the LO crosses zero with at least 0.05 Vppd, and the 0.3 Vppd
of free oscillation is required at the centre only.

9. Fine range read in coarse steps
----------------------------------

At ss_cold and 2.48 GHz the search ended after two passes, with the secant
slope taken over half the control range (-236 MHz/V) where the local slope is
about twice that. The staircase then stepped twice as far as meant and read
38 degrees. The centring now takes the local slope from one more run 20 mV off
the centre whenever its last secant spans more than 50 mV, and the staircase
steps shrink towards the lock edge (20, 38, 52, 62, 69, 75, 80 and 85 MHz). The
same corner then read 88 degrees.

10. Readback probe disturbed by its own code schedule
-----------------------------------------------------

The readback bench's code and tmode sources ran their schedule in every
transient, so during the span search the code stepped under the probe and the
phase moved by 90 degrees between probe steps. The schedule is now loaded into
those sources only for the measured run. The settling bench had the same
hazard and is loaded the same way.

11. Detector enable too slow for one dwell
------------------------------------------

The detector's lower-pair gates were biased through 19 kohm from the
enable-switched bias node, a 19 ns time constant with the 1 pF coupling
capacitor, so the readings of the first code after tmode rose had not settled.
The bias resistors are now 4.9 kohm (5 ns, a 32 MHz high-pass corner), and the
bench gives the first code a whole 80 ns dwell after tmode rises, as the test
sequence will.

12. LO swing at ff_hot
----------------------

At ff_hot and 2.40 GHz the LO swing was 0.46 Vppd against 0.5, with 0.92 Vppd
on the selector output: the output amplifier, loaded by 100 fF of mixer port,
75 fF of detector and dummy gates and its own drains on 310 ohm, had its pole
near the band. Its coupling capacitors went from 0.2 to 0.52 pF, its tail from
2.0 to 2.3 mA and its loads from 310 to 270 ohm, which keeps the LO common mode
at VDD - 0.31 V.

13. Readback schedule cut too short
-----------------------------------

To save simulation time the readback setting was once cut from 220 to 180 ns,
with 25 ns after each control step before the first normal-mode window and
50 ns for the first code after tmode rose. The mode-change row then read 1.35
degrees at tt and 2.40 GHz, against 0.67 with the longer schedule, because the
oscillator had not finished settling from the control step when the
normal-mode phase was taken. The 220 ns setting was kept.

14. Filter loss under the selector's gates
------------------------------------------

The first filter (4 kohm and 20 fF, then 2.5 kohm and 20 fF) drove about 60 fF
of selector gate at each output and lost 13.7 dB between the tank and the
gates (small-signal, schematic, tt), so the selector and the output amplifier
worked as linear amplifiers and the LO swing followed the corner. A sweep of
the filter's sizes under the selector's load at tt, ss_cold and ff_hot chose
884 ohm (res_high_po_2p85, L 6.5) and 88 fF, then 713 ohm (L 5) and 76 fF: 5.3
dB of loss and at most 1.3 degrees of quadrature error over the band and the
corners. The filter then presents about 800 ohm differential to the tank,
which takes the place of the 1.45 kohm damping resistor, now removed, and the
selector's input pairs went from W 40 to W 20 to halve their load.

15. Tank common-mode second harmonic through the switched selector
------------------------------------------------------------------

With the low-impedance filter the whole circuit read 5.5 degrees of quadrant
step at ss_cold and 2.40 GHz, although the filter's I and Q outputs were 89.8
degrees apart and the filter and selector alone, driven by pure sines, read
0.3 degree. The selector's I path lagged its Q path by 5.4 degrees. The tank
carries 30 mV of common-mode second harmonic (the lumped coil's halves are not
coupled, so its common-mode inductance is 1.25 nH), which the filter passes to
all four gates alike. With the gates at the tank's 0.9 V the tail had about
0.3 V at ss_cold, so the ripple moved the tail current at twice the carrier,
and its product with the switching gave a fundamental term of opposite sign
for I and Q. A decoupling capacitor on the coil's centre tap made it worse,
because it tuned the common-mode path near the second harmonic. The selector
gates are now AC-coupled through 0.25 pF and biased at 0.72 VDD, which keeps
the tail and the input device in saturation, and the same run reads 1.1
degrees.

16. Varactor wells on the tank
------------------------------

The kit's generator draws each varactor finger in its own n-well, so each
array of 280 fingers has 1230 um2 of well and 2475 um of well edge. With the
kit's n-well junction model on each tank node, that is about 1.1 pF a side,
and the tuning curve at tt fell to 1.74 to 1.95 GHz. The varactor gates now sit
on the tank and the wells on vctrl, where the junction loads only the control
input (about 3 ns behind the 1 kohm DAC). The C-V step then falls between
vctrl 0.3 and 0.9 V, the frequency rises with vctrl, and the fixed MIM went
from 0.76 to 0.62 pF a side to put the band back in the middle.

17. Junction element rewritten by the sign-off command
------------------------------------------------------

A diode line with the kit's model sky130_fd_pr__model__parasitic__diode_ps2nw
inside the gq_vco leaf was simulated as a subcircuit call, which failed,
because signoff turns every instance of a listed cell whose model starts with
the kit's prefix into a subcircuit call, and this model card is a plain diode.
The junction is written in gq_analog, the hand-written level above, whose
lines reach ngspice as written.

18. Centring on an S-shaped tuning curve
----------------------------------------

With the wells on vctrl the tuning curve is flat below 0.4 V and above 1.2 V
and steep between (1.24 GHz/V at ff_hot). The secant search then overshot
from the flat ends, and at ff_hot and 2.48 GHz it had not come within 0.5 MHz
after its 10 runs. The search now keeps the last control voltages below and
above fref, replaces a step that leaves that bracket by the bracket's
midpoint, and may take 16 runs. The case converged in 6 runs on the curve of
tests/cases/centre_scurve.sp.

19. Multiplier ignored on the kit's resistors
---------------------------------------------

After the output amplifier's loads moved to res_high_po_5p73, the fine range
read 62 to 79 degrees and the lock range about 125 MHz, against about 90 MHz
before. The termination of ref_in was one res_high_po_5p73 instance with m=3,
meant as three 150 ohm legs, and the detector's loads were single instances
with m=2. A deck of kit resistors alone, run through signoff sim, showed m
ignored on res_high_po_5p73 and res_high_po_1p41 (m=3 read 152 ohm), while
m=280 on cap_var_lvt gave 280 fingers. The reference then saw 150 ohm, was
injected 1.5 times too strongly, and the detector's loads were 3.8 kohm in the
whole circuit's runs. Every parallel resistor is now a separate instance
(RTERM_a to RTERM_c, Rload_p_a and Rload_p_b, and so on), and with the 50 ohm
termination the lock range is about 70 MHz at ff_hot and 2.48 GHz. The
fine-range staircase and the span search, widened for the 125 MHz that was
seen, went back to their first steps.

20. Detector bias slow to switch off
------------------------------------

In normal mode ib_det had no path to ground but the detector's own diode, so
when tmode fell the tail gate and the lower-pair gates (2.8 pF in all) decayed
in weak inversion and the detector stayed partly on for more than 150 ns, with
the dummy already on. The readback bench takes its normal-mode windows 35 to
65 ns after the previous setting's test mode, so at ff_hot its second and third
settings read a mode change of 0.42 to 0.99 degree, against -0.06 to -0.15 in
the first setting, where the detector had never been on. gq_bias now pulls
ib_det low in normal mode and ib_dum low in test mode (MOFFDET and MOFFDUM).
With the changes of notes 15 and 17 as well, the same bench reads a mode
change of at most 0.22 degree at tt, 0.29 at ss_cold and 0.34 at ff_hot.

21. Detector too slow to switch on
----------------------------------

With ib_det pulled to ground, every enable started from zero. The 50 uA into
ib_det needed some 60 ns to charge the 2.8 pF, and ib_det then settled through
Rshift and the diode (8 kohm) with a 22 ns time constant, so the four readings
drifted with the tail current. The readback bench read offsets of -0.5 to
-1.4 % of the peak at ff_hot, and readback 3.44 degrees at 2.48 GHz. The
detector reference is now 200 uA (MDET W 32 in gq_bias, Mdiode W 32 and
Rshift L 6 in gq_detector), with the same 0.32 V above the diode. The same
bench then read offsets within 0.14 % of the peak at ff_hot.

22. Detector bench driven harder than the whole circuit
-------------------------------------------------------

The first detector_offset bench drove the output amplifier from 1 Vppd, which
gave lo_p - lo_n a fundamental of 0.600 V peak against 0.556 V in bench
function (whole circuit, tt, 2.44 GHz), and the offset sigma read 0.83 %
instead of 1.12 %. The selector stand-in now drives 0.8 Vppd, which gives the
whole circuit's LO at tt.

23. Detector offset with mismatch
---------------------------------

Bench detector_offset confirmed note 6: 1.12 % of the 0.42 V peak at tt over
30 samples. The kit gives W 16 L 0.15 a threshold sigma of 3.1 mV, since its
mismatch grows as 1/L at short lengths, and the loads 0.17 % each, which alone
makes 0.44 % of the peak. The quad is now W 20 L 0.25 (1.85 mV) and each load
two res_high_po_5p73 of L 65.3 in parallel (0.08 %), and the bench reads
0.71 % over the same 30 samples. In a copy of the bench with one quad gate
moved by 1 mV, the offset moved by 0.95 mV, which with the loads gives 0.82 %
as the expected sigma. A larger quad loads the LO more than it gains, as
W 28 L 0.25 takes another 6 % off the LO for an expected 0.74 %.

The dummy devices now take the size of the quad, and the dummy tail runs
1.1 mA against the detector's 0.8 mA, so that the extra gate load in normal
mode also offsets the 0.2 degree lag that the biased lower pair puts on ref_in
in test mode. The larger loads slowed the output filter, and Rfilter went from
L 5.8 to L 4.8 to keep 5 ns.

24. Detector path delay moved with the larger quad
--------------------------------------------------

The larger quad puts more capacitance on the sources of the quad, where the
lower pair's current at the reference frequency turns a few degrees later, so
theta_det moved by +3.3 to +4.0 degrees over the corners. This was seen in a copy
of bench detector_offset that also took the phase of lo_p - lo_n, and it is
not kept. With the datasheet's -165 degrees the readback bench read 6.87
degrees at tt and 7.27 at ss_cold. Over tt, ss_cold and ff_hot at both band
edges its errors about -165 spread from -0.86 to +7.27 degrees, so theta_det is
now -162 degrees, near the centre of that spread, and the same runs read at
most 4.27 degrees.

25. CI time with the drawn blocks
---------------------------------

With the filter and selector simulated from their extracted layouts (86 MOS
devices in the selector against 58 in its schematic, and some 260 parasitic
capacitors), each time step of the whole circuit cost about 1.4 times as much
as before, and single runs at tt under a full machine took 6.4 CPU-minutes
for quadrant, 10 for finerange and 19 for readback, which put CI near 390
CPU-minutes. The selector's tails were redrawn as 8 fingers of 23 um in place
of 23 of 8 um, which took 30 devices out of the extracted netlist. The
maximum step of the phase benches went from 2.5 to 5 ps: at tt and 2.44 GHz
the quadrant step read 1.0883 and 1.0890 degrees, the swing 1.0671 and 1.0662
Vppd, and the linearity 0.64412 and 0.64424 degree, at half the CPU time. The
start-up bench now stops once the tank passes 0.7 Vppd, so a healthy
oscillator costs 19 s in place of 5 minutes, while one that never starts still
runs the whole 220 ns.


26. CI past its bound on 2 cores
--------------------------------

A clean-clone CI run at commit a34f138 spent 198 CPU-minutes in the benches
of signoff/geoquad.toml alone (readback 59, settling 32, finerange 29), which
on a 2-core machine comes to about 100 minutes before the fault and the two
drawn blocks, past the bound of 100. Since the benches compare phases taken
in the same run, the step's pull of the tank (4.8 MHz at 10 ps) is common to
what they compare, so those benches went to a 10 ps maximum step. In runs at tt of that
commit with the step set from the command line, the quadrant step read 1.0472 and 1.0476 degrees at 10 and 5 ps, the readback
error 2.94 and 2.91, the quadrant sigma 0.1943 at both, the linearity 0.6467
and 0.6442, at about half the CPU time. The fine range did not follow: its
last locked step sits at the lock edge, where the phase moves fastest with
the tank's frequency, and it read 66.5 degrees at 10 ps against 65.3 at 5 ps
(tt, 2.40 GHz). So finerange keeps 5 ps, as do tuning, whose figure is the
frequency itself, and startup, which is short. Each deck now gives its own
tmax beside the reason, and the records compare the steps (doc/records.rst,
section 4). With the time won back, the linearity bench runs its +-55 degree
staircase in CI too, so the stretch linearity row is measured at every corner
(2.18 degrees at ss_cold in a single run before CI, against 7).

27. Model's lock range from a moved reference
---------------------------------------------

The first model bench took the lock range each side from the tank's phase
with vctrl at the centre and the reference moved 40 MHz down and up, and
read 71 and 66 MHz at tt. With those the model put its +-40 degree settings
where the transistors read only -30 and +35 degrees, and the agreement was
9.8 degrees against 3 (signoff sim of the model bench at tt). Through the
free-running tuning curve, the transistors' seven settings all fit Adler's
relation with one lock range of 80 to 83 MHz, so the locked phase follows the
detuning set by vctrl more slowly than the detuning set by the reference. The
bench now detunes with vctrl, at the tuning points 35 MHz each side of the
centre, and reads 82 and 84 MHz; the agreement is 1.0 degree at tt, 0.95 at
ss_cold and 1.8 at ff_hot in single runs.

28. Co-simulated sequencer in decks of several runs
---------------------------------------------------

The sequencer is co-simulated by Icarus through d_cosim, and Icarus serves one
transient run in an ngspice process: a second run hangs. Bench function now
centres and runs its test sequence in one transient, stopping and resuming
it. Decks of several runs get the sequencer's normal-mode path, in which the
code follows quad, as a controlled source in stand.inc, and the readback bench
drives the analog core's code and det_en directly with 25 ns dwells, shorter
than the sequencer's 80 ns.

29. Fine range read short of the lock edge
------------------------------------------

Bench finerange stepped vctrl up to 85 MHz each side of the centre, by the
centre's slope, and printed the phase of the last locked step. On the side
below the centre the lock often held past that step, so the figure was the
phase at 85 MHz and not at the lock edge, and nothing said so. A single
longer staircase cost a dwell for every step past the edge of the side that
unlocks first, and with larger first steps (25 and 45 MHz) the settling of a
step left more than the lock test's 2 degrees between its two windows, so a
locked step read as a slip (23.6 degrees printed at tt and 2.48 GHz in a
trial run). Each side now walks out from the centre in its own run, in steps
of 20 MHz shrinking to 5 MHz up to 140 MHz, and stops one step after the
lock is lost, and post.tcl prints plainly when a side is still locked at its
last step.

30. Drawn oscillator too slow to simulate, and its band moved
-------------------------------------------------------------

Magic extracts one device per finger, and the oscillator has 280 varactor
fingers a side and a 90-finger PMOS source. With the 560 varactors as
separate instances the quadrant bench ran more than six times slower at tt.
scripts/extract_merged.tcl has Magic flatten and extract the drawn cell and
merges identical parallel devices, so each varactor array is one instance
with m = 280; the configurations simulate that netlist through their
extracted key, and the quadrant bench then took 5 % more CPU time than with
the schematic. The drawn tank wiring adds about 0.28 pF a side (75 fF to vss
and 196 fF to vctrl), which moved the band at tt to 2.065 to 2.459 GHz, so
the fixed MIM went from 17.5 um to 13 um a side (0.62 to 0.35 pF). Magic
gives the varactor wells only a fixed 0.24 pF a side to vss, so the kit's
n-well junction stays in gq_analog, now with the drawn well area.

31. Planted oscillator fault no longer reached the simulated circuit
--------------------------------------------------------------------

The fault weak_pair drew the cross-coupled pair at W 3 in the schematic. With
the oscillator drawn, every bench simulates its extracted layout, so the
slip no longer reached the simulated circuit. The same slip in the layout
script breaks its wiring (the pair's contacts and strips are placed for
fingers of 5 um), so the oscillator fault now sits in a block still simulated
from its schematic: weak_vco_bias enters the oscillator's bias mirror MVCO in
gq_bias at W 0.6 in place of W 6, and the tank does not start at any corner
(220 ns printed, the run length). tank_cap now draws the fixed capacitors at
twice their area in both the schematic and the layout script.

32. Output amplifier fingers
----------------------------

The output amplifier is drawn with fewer, wider fingers than its schematic
had (pair in 8 fingers of 8.75 um, tail in 12 of 17 um), to keep the
extracted netlist short. The kit's models do not treat one W 204 nf 51
device like 51 fingers of 4 um: the wide fingers give 4.5 % more tail current
at tt and 8.6 % more at ss_cold. The schematic now has the drawn finger
counts, so that both views carry the same current.

33. Magic's tap rule on the kit varactor
----------------------------------------

Magic's full sky130 rules report licon.16 (all taps must be contacted) once
on the gate of every cap_var_lvt finger, 560 in the oscillator. The kit's own
cap_var_lvt cell, generated alone by magic::gencell with its default
parameters, gives the same error, while the kit's KLayout deck passes the
drawn oscillator. The item stands in signoff/pending as a tool row, so
signoff/gq_vco.toml ends SIGNOFF OPEN on it alone. A second Magic rule,
varac.5, failed on the kit cell too (its well ended 0.015 um past the gate
pads), and was cleared by joining each column of 14 finger wells into one
n-well strip.

34. Reference amplifier trials
------------------------------

A limiting reference amplifier was tried for finding E1: the 50 ohm
termination, an AC-coupled input (8 um MIM, 10 kohm bias) and three
resistively loaded NMOS stages (W 8 lvt pairs at 0.4, 0.4 and 0.6 mA from a
50 uA mirror). Its first cut had two stages with 1.41 um loads of L 20 (4.5
kohm, not the 1.5 kohm meant), which starved the second stage at ss_cold, and
with shorter loads two stages still did not limit at ff_hot, so it has three.

It first drove a fully switched injection pair (W 20 on 0.8 mA, the PMOS
source cut to 3.7 mA to keep the pair's current), whose injected fundamental
stayed within 0.5 dB from -13 to -7 dBm at every corner in a block stand. In
the whole circuit the lock went asymmetric: bench model read 59 and 72 MHz
each side at tt and 66 and 86 MHz at ff_hot, against 83 and 81 MHz before,
model_agreement read 2.4 degrees at tt and 3.4 at ff_hot, over its limit of
3, and the linearity rose from 0.65 to 2.3 degrees at tt. With the drawn
oscillator the fine range at ff_hot and 2.48 GHz read 32 degrees, because the
steps above the centre settled too slowly for the lock test, and bench
function did not centre at ss_cold (no convergence in its first pass). The
likely cause is that the switched pair's conducting device sits in triode at
the tank's trough and joins the tank to the tail node; this was not proven.
A smaller drive (0.2 V peak a side) or a lower gate bias did not restore the
symmetry (67 and 94, 57 and 81 MHz at ff_hot). A drawing of this version
also showed that a replica filter on the amplifier's outputs (for the
tracking mode) pulls its last stage out of limiting at ff_hot, so a replica
will need its own output stage.

The second version keeps the former injection pair (W 80 on 1.5 mA, 4.4 mA
source) working linearly, driven through 12 um MIMs from both amplifier
outputs, and gives the amplifier's middle stages 2.8 kohm loads (1.41 um, L
11) and its last stage 200 ohm loads (5.73 um, L 1.8), a limited 0.14 V
peak differential from a low impedance. In a block stand the injected
fundamental is 1.05, 1.33 and 0.77 mA at tt, ss_cold and ff_hot, within 0.7
dB from -13 to -7 dBm; with 140 ohm loads the fine range at ff_hot and 2.48
GHz read only 36 degrees. With 200 ohm, and the model bench's tuning curve
taken at three points each side (the lock range at ss_cold passes 110 MHz),
a clean-clone run of .ci/run met all 26 rows of signoff/geoquad.toml,
fine_range_level among them: fine range 74 to 107 degrees, the model within
0.97 to 1.35 degrees, the lock 76 and 83 MHz at ff_hot. But the rows alone
took 39 minutes on 8 cores (the run was stopped in its faults), and their
benches 291 minutes of run time against about 150 before: the amplifier's fast edges slow every transient (the
detector_offset bench, which has no lock, took 17.4 minutes against 7.7) and
the larger lock ranges lengthen the fine-range walks (96 minutes). On 2 cores
that passes the bound of CI, so the amplifier is not in the design until its
simulation cost is brought down. These runs were made on commits that did
not land.

35. LO swing at the ends of the fine range
------------------------------------------

The swing rows read the LO at the centre only. With the control moved to the
fine phases of -50 and +50 degrees (bench quadrant with fine=1, signoff sim at
commit b67428b), the LO at ss, 1.62 V, 85 C and 2.48 GHz read 0.480 Vppd at
+50.8 degrees and 0.506 at -48.6, against 0.522 at the centre and the
specification's 0.5. In copies of that run with vctrl held, the tank fell
from 1.52 to 1.33 Vppd between the centre and +50 degrees, the selector's
output from 0.266 to 0.242 and the LO from 0.508 to 0.467 Vppd: neither the
selector nor the output amplifier limits there. The amplifier's gain was only
1.9, from 2.3 mA into 284 ohm and about 300 fF a side, and its tail sat in
triode at 0.22 V, since the gate bias of 0.58 VDD left it too little
headroom at 1.62 V.

The first fix took the tail to W 306 (3.45 mA) and the gate bias to 0.65 VDD
(Rbias_top L 10.5) with the loads unchanged. The fine-phase swing read 0.590
Vppd at the same point, but the LO's common mode fell by 0.17 V at ss_cold,
and the readback row read 7.25 degrees there against 6 (2.91 before), 4.40
at tt and 2.46 at ff_hot (signoff sim, readback). In copies of the ss_cold
readback run with the amplifier's schematic at the sizes tried, the error
followed the common mode: 1.88 degrees with loads of L 2.48 (the former
drop), 3.33 with L 3.0 and 7.46 with L 3.72. At tt it followed the swing
instead, 3.13 degrees with the former sizes, 4.08 with L 2.48, 4.52 with
L 2.75 and 4.84 with L 3.0.

The loads are now L 2.75 (228 ohm), which drops 0.39 V at 1.73 mA a side.
The swing at ss, 1.62 V and 85 C reads 0.550 Vppd at +50.8 degrees and 2.48
GHz and 0.628 at 2.40 GHz, and readback 4.01 degrees at tt, 1.56 at ss_cold
and 2.07 at ff_hot, detector_offset 0.700 % at tt and outamp_swing 0.727 Vppd
at worst (ff_hot), in signoff sim runs with the drawn amplifier extracted;
the CI run of commit 7f59a78 read the same figures. The fine range with the
reference 3 dB low (ref_open 0.1416, finding E1) did not move: bench
finerange at tt and 2.48 GHz read 39.86 degrees, against 39.92 with the
former amplifier (signoff sim at commits 160a8a7 and 8ed7166). At ff_hot and
that level both read 0, since the first 20 MHz step's two windows stood 2.0
degrees apart, just past the lock test, and the walk stopped there.
The selector_stress row now shares its runs with the two fine-phase swing
rows, so it also reads the selector's peak at both fine settings.
