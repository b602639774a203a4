// -----------------------------------------------------------------------------
// geoquad.sv   Real-number model of Geoquad with its sequencer
// -----------------------------------------------------------------------------

`timescale 1ns/1fs

module geoquad (
    input  real  vdd,
    input  real  vss,
    input  real  ref_in,
    input  real  vctrl,
    input  logic quad0,
    input  logic quad1,
    input  logic en,
    input  real  iref,
    input  logic tmode,
    input  logic clk,
    input  logic rst_n,
    output real  lo_p,
    output real  lo_n,
    output real  pd_p,
    output real  pd_n,
    output logic strobe
);

    logic [1:0] code;

    gq_sequencer sequencer (
        .clk    (clk),
        .rst_n  (rst_n),
        .tmode  (tmode),
        .quad   ({quad1, quad0}),
        .code   (code),
        .strobe (strobe)
    );

    gq_analog core (
        .vdd    (vdd),
        .vss    (vss),
        .ref_in (ref_in),
        .vctrl  (vctrl),
        .code0  (code[0]),
        .code1  (code[1]),
        .en     (en),
        .det_en (tmode),
        .iref   (iref),
        .lo_p   (lo_p),
        .lo_n   (lo_n),
        .pd_p   (pd_p),
        .pd_n   (pd_n)
    );

endmodule
