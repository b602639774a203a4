// -----------------------------------------------------------------------------
// gq_sequencer_reset.sv   Sequencer outputs known after reset
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module gq_sequencer_reset;

    // Case bits: 0 tmode, 2:1 quad, 3 tmode unknown in reset, 4 quad unknown
    // in reset. Every case has its own instance, so each one starts from the
    // unknown state of power-up.
    localparam int Cases  = 32;
    localparam int Clocks = 48;

    logic               clk   = 1'b0;
    logic               rst_n = 1'b0;
    logic [Cases-1:0]   tmode;
    logic [2*Cases-1:0] quad;
    logic [2*Cases-1:0] code;
    logic [Cases-1:0]   strobe;

    always #5 clk = ~clk;

    for (genvar index = 0; index < Cases; index++) begin : dut
        gq_sequencer sequencer (
            .clk    (clk),
            .rst_n  (rst_n),
            .tmode  (tmode[index]),
            .quad   (quad[2*index +: 2]),
            .code   (code[2*index +: 2]),
            .strobe (strobe[index])
        );
    end

    // unknown output bits, sticky for each case
    logic [3*Cases-1:0] unknown = '0;
    int                 samples = 0;

    task automatic sample;
        for (int index = 0; index < Cases; index++) begin
            logic [2:0] outputs;
            outputs = {strobe[index], code[2*index +: 2]};
            for (int bit_index = 0; bit_index < 3; bit_index++) begin
                if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                    unknown[3*index + bit_index] = 1'b1;
                end
            end
        end
        samples++;
    endtask

    initial begin
        int count;

        // reset with the clock running, inputs unknown where the case says
        for (int index = 0; index < Cases; index++) begin
            tmode[index]       = index[3] ? 1'bx  : index[0];
            quad[2*index +: 2] = index[4] ? 2'bxx : index[2:1];
        end
        repeat (4) @(negedge clk);

        // known inputs, reset still low
        for (int index = 0; index < Cases; index++) begin
            tmode[index]       = index[0];
            quad[2*index +: 2] = index[2:1];
        end
        repeat (2) begin
            @(negedge clk);
            sample();
        end

        // release, then more than one pass through the four codes
        rst_n = 1'b1;
        repeat (Clocks) begin
            @(negedge clk);
            sample();
        end

        count = 0;
        for (int index = 0; index < 3*Cases; index++) begin
            count += unknown[index];
        end
        $display("reset: cases %0d samples %0d unknown outputs %0d", Cases, samples, count);
        $finish;
    end

endmodule
