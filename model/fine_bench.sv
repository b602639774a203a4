// -----------------------------------------------------------------------------
// fine_bench.sv   Model's fine phase at a staircase of vctrl
// -----------------------------------------------------------------------------
//
// +fref=HZ, +levels=FILE (one vctrl a line, the first held from t = 0), and
// the model's own +model=FILE. The first level is held for 40 ns and each
// other for 30 ns, as in the transistor staircase, and the phase of lo_p -
// lo_n against ref_in is taken over the 12 reference periods that end 0.5 ns
// before each level ends. Prints 'raw model INDEX VCTRL PHASE_DEG LOCKED'.

`timescale 1ns/1fs

module fine_bench;

    localparam real STEP_NS  = 0.005;
    localparam real ONSET_NS = 40.0;
    localparam real DWELL_NS = 30.0;
    localparam int  PERIODS  = 12;
    localparam real PI       = 3.141592653589793;

    real vdd = 1.8, vss = 0.0, ref_in = 0.0, vctrl = 0.9, iref = 50.0e-6;
    real lo_p, lo_n, pd_p, pd_n;
    logic quad0 = 0, quad1 = 0, en = 1, tmode = 0, clk = 0, rst_n = 0;
    logic strobe;

    geoquad dut (.*);

    real fref_hz;
    real levels [$];

    // window sums of the LO and the reference against cos and sin
    real lo_cos, lo_sin, ref_cos, ref_sin;

    function automatic real phase_deg(input real cosine, input real sine);
        return 180.0 / PI * $atan2(-sine, cosine);
    endfunction

    initial begin : run
        string path;
        int    handle, index;
        real   value, start, stop, omega, t, lo_diff, phase;

        if (!$value$plusargs("fref=%f", fref_hz)) $fatal(1, "fine_bench: no +fref");
        if (!$value$plusargs("levels=%s", path)) $fatal(1, "fine_bench: no +levels");
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "fine_bench: cannot open %s", path);
        while ($fscanf(handle, "%f", value) == 1) levels.push_back(value);
        $fclose(handle);
        if (levels.size() < 2) $fatal(1, "fine_bench: fewer than two levels in %s", path);
        omega = 2.0 * PI * fref_hz * 1.0e-9;

        for (index = 0; index < levels.size(); index++) begin
            vctrl = levels[index];
            stop  = ONSET_NS + index * DWELL_NS - 0.5;
            start = stop - PERIODS * 1.0e9 / fref_hz;
            lo_cos = 0.0; lo_sin = 0.0; ref_cos = 0.0; ref_sin = 0.0;
            while ($realtime < stop) begin
                #(STEP_NS);
                t = $realtime;
                ref_in = 0.2 * $sin(omega * t);
                if (t > start && t <= stop) begin
                    lo_diff  = lo_p - lo_n;
                    lo_cos  += lo_diff * $cos(omega * t);
                    lo_sin  += lo_diff * $sin(omega * t);
                    ref_cos += ref_in * $cos(omega * t);
                    ref_sin += ref_in * $sin(omega * t);
                end
            end
            phase = phase_deg(lo_cos, lo_sin) - phase_deg(ref_cos, ref_sin);
            phase = phase - 360.0 * $ceil((phase - 180.0) / 360.0);
            $display("raw model %0d %.6f %.4f %0d", index, vctrl, phase, dut.core.locked);
            #(0.5);
        end
        $finish;
    end

endmodule
