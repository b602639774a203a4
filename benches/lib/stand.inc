* ------------------------------------------------------------------------------
* stand.inc   Whole-circuit test stand around geoquad
* ------------------------------------------------------------------------------
*
* The deck gives fref, its maximum step tmax and the sources of en, quad0,
* quad1 and tmode (nodes en_src, quad0_src, quad1_src, tmode_src, each behind
* 1 kohm here).

.include circuit.inc

* Decks of several transient runs get the sequencer's normal-mode path (code
* follows quad, strobe low), since the co-simulated sequencer serves one run.
.subckt gq_sequencer clk rst_n tmode quad0 quad1 drive0 drive1 drive_strobe
ecode0    drive0        0  quad0  0  1
ecode1    drive1        0  quad1  0  1
vstrobe   drive_strobe  0  0
.ends gq_sequencer
