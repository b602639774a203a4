* ------------------------------------------------------------------------------
* gq_sequencer.spice   Test sequencer co-simulated by Icarus
* ------------------------------------------------------------------------------

* Icarus runs once in an ngspice process, and a second transient run hangs,
* even after reset. A deck with this sequencer therefore makes one run.

.subckt gq_sequencer clk rst_n tmode quad0 quad1 drive0 drive1 drive_strobe

ain   [clk rst_n tmode quad0 quad1] [clk_d rst_n_d tmode_d quad0_d quad1_d]  gq_logic_in
aseq  [clk_d rst_n_d tmode_d quad0_d quad1_d] [code0_d code1_d strobe_d]      gq_sequencer_vvp
aout  [code0_d code1_d strobe_d] [drive0 drive1 drive_strobe]                 gq_logic_out

* bridges at half the supply, with a buffer's delay and edges
.model gq_logic_in   adc_bridge  in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model gq_logic_out  dac_bridge  out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* outputs 300 ps after their cause, about a flip-flop's clock to Q
.model gq_sequencer_vvp  d_cosim  simulation="ivlng" delay=300p
+ sim_args=["$ROOT/build/cosim/gq_sequencer_cosim.vvp"]

.ends gq_sequencer
