// -----------------------------------------------------------------------------
// gq_sequencer_tb.sv   Self-checking bench of the sequencer around the model
// -----------------------------------------------------------------------------

`timescale 1ns/1fs

module gq_sequencer_tb;

    localparam real CLOCK_NS = 10.0;
    localparam real FREF_HZ  = 2.44e9;
    localparam real PI       = 3.141592653589793;
    localparam real DEGREE   = 180.0 / PI;
    localparam real READBACK_DEG = 6.0;

    real  vdd = 1.8, vss = 0.0, ref_in = 0.0, vctrl = 0.61, iref = 50.0e-6;
    real  lo_p, lo_n, pd_p, pd_n;
    logic quad0 = 0, quad1 = 0, en = 1, tmode = 0, clk = 0, rst_n = 0;
    logic strobe;

    geoquad dut (.*);

    int checks   = 0;
    int failures = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0.2f ns: %s", $realtime, what);
        end
    endtask

    function automatic real wrap(input real angle);
        return angle - 360.0 * $ceil((angle - 180.0) / 360.0);
    endfunction

    // -------------------------------------------------------------------------
    // Clock and reference
    // -------------------------------------------------------------------------

    always #(CLOCK_NS / 2.0) clk = ~clk;

    always #0.005 ref_in = 0.2 * $sin(2.0 * PI * FREF_HZ * $realtime * 1.0e-9);

    // -------------------------------------------------------------------------
    // Test mode: code order, strobe timing and readback
    // -------------------------------------------------------------------------

    // After the n-th rising edge with tmode high, code is n / 8 mod 4 and
    // strobe is high exactly when n mod 8 is 6 (clock 7 of the dwell).
    task automatic test_mode(input real control, input int dwells);
        real readings [4];
        real phases   [4];
        real angle, distance, best_distance, recovered, theta;
        int  edge_count, code, best;

        vctrl = control;
        #(3.3);
        tmode = 1;
        #(0.1);
        check(dut.code == 2'd0, "code 0 as soon as tmode rises");
        check(strobe == 1'b0, "no strobe as tmode rises");

        for (edge_count = 1; edge_count <= 8 * dwells; edge_count++) begin
            @(posedge clk);
            #(1.0);
            code = (edge_count / 8) % 4;
            check(dut.code == code[1:0],
                  $sformatf("code %0d after edge %0d, read %0d", code, edge_count, dut.code));
            check(strobe == (edge_count % 8 == 6),
                  $sformatf("strobe %0d after edge %0d", strobe, edge_count));

            // the tester reads in the middle of the strobe
            if (edge_count % 8 == 6) begin
                #(CLOCK_NS / 2.0 - 1.0);
                readings[code] = pd_p - pd_n;
                phases[code]   = dut.core.lo_phase;
            end
        end

        // readback rule: the adjacent pair whose angle lies nearest 90 deg
        theta = dut.core.theta_det_deg;
        best = -1;
        best_distance = 0.0;
        for (code = 0; code < 4; code++) begin
            angle = DEGREE * $atan2(-readings[(code + 1) % 4], readings[code]);
            distance = $abs(wrap(angle - 90.0));
            if (best < 0 || distance < best_distance) begin
                best = code;
                best_distance = distance;
                recovered = wrap(angle - theta);
            end
        end
        check($abs(wrap(recovered - phases[best])) <= READBACK_DEG,
              $sformatf("readback at %.3f V: pair %0d, recovered %.2f deg, model %.2f deg",
                        control, best, recovered, phases[best]));
        $display("readback at %.3f V: pair %0d-%0d, recovered %.2f deg, model %.2f deg",
                 control, best, (best + 1) % 4, recovered, phases[best]);

        tmode = 0;
        #(0.1);
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin : run
        int code;

        // reset through the two-flop synchroniser
        repeat (3) @(posedge clk);
        #(2.0);
        rst_n = 1;
        repeat (3) @(posedge clk);

        // normal mode passes quad straight through
        for (code = 0; code < 4; code++) begin
            {quad1, quad0} = code[1:0];
            #(0.5);
            check(dut.code == code[1:0], $sformatf("normal mode passes quad %0d", code));
            check(strobe == 1'b0, "no strobe in normal mode");
            @(posedge clk);
            #(1.0);
            check(dut.code == code[1:0], $sformatf("normal mode holds quad %0d over an edge", code));
        end
        {quad1, quad0} = 2'd2;

        // test mode at the centre and near each end of the fine range, with
        // a wrap from code 3 back to code 0 in the first
        test_mode(0.610, 5);
        check(dut.code == 2'd2, "quad back once tmode falls");
        repeat (2) @(posedge clk);
        test_mode(0.580, 4);
        repeat (5) @(posedge clk);
        test_mode(0.640, 4);

        // reset in test mode clears the count
        tmode = 1;
        repeat (12) @(posedge clk);
        #(1.0);
        rst_n = 0;
        #(0.1);
        check(dut.code == 2'd0 && strobe == 1'b0, "reset clears code and strobe at once");
        @(posedge clk);
        #(2.0);
        rst_n = 1;
        repeat (2) @(posedge clk);
        #(1.0);
        check(dut.code == 2'd0 && strobe == 1'b0, "held clear while the synchroniser releases");
        tmode = 0;

        $display("sequencer: checks %0d failures %0d", checks, failures);
        $finish;
    end

endmodule
