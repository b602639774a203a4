// -----------------------------------------------------------------------------
// logic_broken.sv   Testbench that does not compile
// -----------------------------------------------------------------------------

module logic_broken;
    initial begin
        $display("reset: cases 32 samples 50 unknown outputs 0")
        $finish;
    end
endmodule
