* ------------------------------------------------------------------------------
* geoquad.spice   Geoquad top level
* ------------------------------------------------------------------------------

.include gq_analog.spice

* The stand gives gq_sequencer: the co-simulated gq_sequencer.spice in a deck
* of one transient run, the sequencer's normal-mode path in a deck of several.

.subckt geoquad vdd vss ref_in vctrl quad0 quad1 en iref tmode clk rst_n lo_p lo_n pd_p pd_n strobe

xana       vdd vss ref_in vctrl code0 code1 en tmode iref lo_p lo_n pd_p pd_n  gq_analog
xsequencer clk rst_n tmode quad0 quad1 drive0 drive1 drive_strobe            gq_sequencer

* Standard-cell outputs. In the tt library a sky130_fd_sc_hd__buf_2 slows by
* 2.2 to 3.4 ns/pF and a buf_8 by 0.56 to 1.1 ns/pF, which over ln 2 is about
* 4 kohm on the codes and 1.2 kohm on the strobe port.
rcode0     drive0        code0   4k
rcode1     drive1        code1   4k
rstrobe    drive_strobe  strobe  1.2k

.ends geoquad
