// -----------------------------------------------------------------------------
// gq_sequencer_cosim.sv   Sequencer with scalar ports for d_cosim
// -----------------------------------------------------------------------------

// d_cosim takes the ports in their order, each bus most significant bit
// first, so every port is kept a single bit to match the bridges bit for bit.

`timescale 1ns / 1ps

module gq_sequencer_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic tmode,
    input  logic quad0,
    input  logic quad1,
    output logic code0,
    output logic code1,
    output logic strobe
);

    gq_sequencer sequencer (
        .clk    (clk),
        .rst_n  (rst_n),
        .tmode  (tmode),
        .quad   ({quad1, quad0}),
        .code   ({code1, code0}),
        .strobe (strobe)
    );

endmodule
