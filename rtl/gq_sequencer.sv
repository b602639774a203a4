// -----------------------------------------------------------------------------
// gq_sequencer.sv   Geoquad test-mode code sequencer
// -----------------------------------------------------------------------------

module gq_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tmode,
    input  logic [1:0] quad,
    output logic [1:0] code,
    output logic       strobe
);

    // reset release
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // dwell counter and test code
    // tmode is quasi-static from the tester and is not synchronised. Its first
    // edge can at worst be taken one clock late, since the cleared counter
    // leaves only tick[0] to move on that edge.
    logic [2:0] tick;
    logic [1:0] test_code;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            tick      <= 3'd0;
            test_code <= 2'd0;
            strobe    <= 1'b0;
        end else if (!tmode) begin
            tick      <= 3'd0;
            test_code <= 2'd0;
            strobe    <= 1'b0;
        end else begin
            tick   <= tick + 3'd1;
            strobe <= (tick == 3'd5);
            if (tick == 3'd7) test_code <= test_code + 2'd1;
        end
    end

    // code to the selector
    assign code = tmode ? test_code : quad;

endmodule
