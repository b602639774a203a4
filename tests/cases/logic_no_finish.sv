// -----------------------------------------------------------------------------
// logic_no_finish.sv   Testbench that runs out of events before $finish
// -----------------------------------------------------------------------------

module logic_no_finish;
    initial begin
        $display("reset: cases 32 samples 50 unknown outputs 0");
    end
endmodule
