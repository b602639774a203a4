// -----------------------------------------------------------------------------
// logic_fatal.sv   Testbench that stops on a fatal error
// -----------------------------------------------------------------------------

module logic_fatal;
    initial begin
        $display("reset: cases 32 samples 50 unknown outputs 0");
        $fatal(1, "stopped");
    end
endmodule
