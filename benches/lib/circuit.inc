* ------------------------------------------------------------------------------
* circuit.inc   Whole circuit with its clock, reset and logic inputs
* ------------------------------------------------------------------------------
*
* The deck, or stand.inc, gives gq_sequencer, and the deck the sources of en,
* quad0, quad1 and tmode (nodes en_src, quad0_src, quad1_src, tmode_src, each
* behind 1 kohm here).

.include ../../netlist/geoquad.spice
.include sources.inc

* sequencer clock, 100 MHz with 100 ps edges, and reset released at 2 ns
* The clock's first edge is at 1 s, past every run, so that it stays low where
* it is not needed. Running, it added 0.3 % to the time points and iterations
* of a 220 ns start-up run at tt. A deck starts it with alter @vclk[pulse].
vclk      clk_src    0       pulse(0 {vdd} 1 100p 100p 4.9n 10n)
vrst      rst_src    0       pwl(0 0 2n 0 2.1n {vdd})

* logic inputs
rquad0    quad0_src  quad0   1k
rquad1    quad1_src  quad1   1k
rtmode    tmode_src  tmode   1k
rclk      clk_src    clk     1k
rrst      rst_src    rst_n   1k

xdut      vdd 0 ref_in vctrl quad0 quad1 en iref tmode clk rst_n lo_p lo_n pd_p pd_n strobe  geoquad

* tester channel on strobe
rtester   strobe         strobe_tester  1k
ctester   strobe_tester  0              2p
