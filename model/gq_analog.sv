// -----------------------------------------------------------------------------
// gq_analog.sv   Real-number model of the Geoquad analog core
// -----------------------------------------------------------------------------
//
// Left out: noise, amplitude dynamics (the LO is at full swing whenever en is
// high), harmonics, supply current, the bias's dependence on iref and vdd, the
// vctrl input's RC, the mode-change phase shift and the detector's
// nonlinearity. The parameters are those of one corner and one supply, read
// from the file named by +model=FILE (lines 'NAME VALUE' and 'tuning VCTRL
// HZ'); without it the defaults below stand.

`timescale 1ns/1fs

module gq_analog (
    input  real  vdd,
    input  real  vss,
    input  real  ref_in,
    input  real  vctrl,
    input  logic code0,
    input  logic code1,
    input  logic en,
    input  logic det_en,
    input  real  iref,
    output real  lo_p,
    output real  lo_n,
    output real  pd_p,
    output real  pd_n
);

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------

    // Defaults from benches/model.tcl at tt and 2.44 GHz in make records, on
    // the schematic with the extracted filter and selector (doc/records.rst,
    // section 9)
    real lock_up_hz     = 80.5e6;    // lock range, free-running above the reference
    real lock_down_hz   = 83.2e6;    // lock range, free-running below the reference
    real inject_deg     = 20.6;      // tank against the reference at zero detuning
    real path_deg       = 124.6;     // lo_p - lo_n against the tank, code 0
    real quad_error_deg [4] = '{0.0, 0.87, -0.23, 0.89};
    real swing_vppd     [4] = '{1.084, 1.085, 1.079, 1.085};
    real lo_dc          = 1.459;     // LO common mode
    real det_gain_v     = 0.401;     // detector peak, pd_p - pd_n
    real theta_det_deg  = -160.2;    // reading = gain cos(phase + theta_det) + offset
    real det_offset_v   = -0.0153;
    real det_dc         = 1.129;     // detector common mode
    real det_tau_ns     = 5.0;       // detector output filter, a design value

    // tuning curve, vctrl ascending
    localparam int MAX_POINTS = 64;
    real tune_v  [MAX_POINTS];
    real tune_hz [MAX_POINTS];
    int  tune_count = 0;

    localparam real STEP_NS = 0.005;
    localparam real PI      = 3.141592653589793;
    localparam real DEGREE  = 180.0 / PI;

    // -------------------------------------------------------------------------
    // Parameter file
    // -------------------------------------------------------------------------

    task automatic set_parameter(input string name, input real value, input real value2);
        if      (name == "lock_up_hz")   lock_up_hz = value;
        else if (name == "lock_down_hz") lock_down_hz = value;
        else if (name == "inject_deg")   inject_deg = value;
        else if (name == "path_deg")     path_deg = value;
        else if (name == "quad_error1")  quad_error_deg[1] = value;
        else if (name == "quad_error2")  quad_error_deg[2] = value;
        else if (name == "quad_error3")  quad_error_deg[3] = value;
        else if (name == "swing0")       swing_vppd[0] = value;
        else if (name == "swing1")       swing_vppd[1] = value;
        else if (name == "swing2")       swing_vppd[2] = value;
        else if (name == "swing3")       swing_vppd[3] = value;
        else if (name == "lo_dc")        lo_dc = value;
        else if (name == "det_gain")     det_gain_v = value;
        else if (name == "theta_det")    theta_det_deg = value;
        else if (name == "det_offset")   det_offset_v = value;
        else if (name == "det_dc")       det_dc = value;
        else if (name == "det_tau_ns")   det_tau_ns = value;
        else if (name == "tuning") begin
            if (tune_count >= MAX_POINTS) $fatal(1, "gq_analog: more than %0d tuning points", MAX_POINTS);
            if (tune_count > 0 && value <= tune_v[tune_count - 1])
                $fatal(1, "gq_analog: tuning points must rise in vctrl");
            tune_v[tune_count]  = value;
            tune_hz[tune_count] = value2;
            tune_count++;
        end
        else $fatal(1, "gq_analog: unknown parameter '%s'", name);
    endtask

    initial begin : load
        string path, name, line;
        int    handle, fields;
        real   value, value2;
        if ($value$plusargs("model=%s", path)) begin
            handle = $fopen(path, "r");
            if (handle == 0) $fatal(1, "gq_analog: cannot open %s", path);
            while ($fgets(line, handle)) begin
                if (line.len() < 2 || line[0] == "#") continue;
                value2 = 0.0;
                fields = $sscanf(line, "%s %f %f", name, value, value2);
                if (fields < 2) $fatal(1, "gq_analog: garbled line '%s'", line);
                set_parameter(name, value, value2);
            end
            $fclose(handle);
        end
        if (tune_count == 0) begin
            set_parameter("tuning", 0.5355, 2.3694e9);
            set_parameter("tuning", 0.5725, 2.4047e9);
            set_parameter("tuning", 0.6095, 2.4400e9);
            set_parameter("tuning", 0.6465, 2.4743e9);
            set_parameter("tuning", 0.6836, 2.5064e9);
        end
        if (tune_count < 2) $fatal(1, "gq_analog: a tuning curve needs two points");
    end

    // free-running frequency, linear between points, flat beyond the ends
    function automatic real free_running_hz(input real control);
        int index;
        if (control <= tune_v[0]) return tune_hz[0];
        if (control >= tune_v[tune_count - 1]) return tune_hz[tune_count - 1];
        for (index = 1; index < tune_count; index++)
            if (control <= tune_v[index]) break;
        return tune_hz[index - 1] + (tune_hz[index] - tune_hz[index - 1])
               * (control - tune_v[index - 1]) / (tune_v[index] - tune_v[index - 1]);
    endfunction

    function automatic real wrap(input real angle);
        return angle - 360.0 * $ceil((angle - 180.0) / 360.0);
    endfunction

    // -------------------------------------------------------------------------
    // Reference
    // -------------------------------------------------------------------------

    // Rising zero crossings of ref_in give its period and phase. Without a
    // crossing for three periods the reference counts as absent.
    real ref_last     = 0.0;
    real ref_crossing = -1.0;
    real ref_period   = 0.0;
    real ref_phase    = 0.0;     // deg, phase of the reference's sine
    bit  ref_present  = 0;

    // -------------------------------------------------------------------------
    // Oscillator, quadrant and detector
    // -------------------------------------------------------------------------

    real tank_phase = 0.0;       // deg
    real lo_phase   = 0.0;       // deg, lo_p - lo_n against the reference
    real fine_deg   = 0.0;       // tank against the injection, Adler's phase
    real reading    = 0.0;       // pd_p - pd_n
    bit  locked     = 0;

    always #(STEP_NS) begin : evaluate
        real now, crossing, free_hz, lock_hz, pull, output_phase, lo_diff, target;
        int  code;
        now  = $realtime;
        code = {code1, code0};

        // reference
        if (ref_last < 0.0 && ref_in >= 0.0) begin
            crossing = now - STEP_NS * ref_in / (ref_in - ref_last);
            if (ref_crossing >= 0.0) ref_period = crossing - ref_crossing;
            ref_crossing = crossing;
        end
        ref_last    = ref_in;
        ref_present = ref_period > 0.0 && now - ref_crossing < 3.0 * ref_period;
        if (ref_present) ref_phase = 360.0 * (now - ref_crossing) / ref_period;

        // Adler: dphi/dt = 2 pi (f0 - fref) - 2 pi lock sin(phi), written on
        // the tank phase, with the lock range of the side the phase is on
        free_hz  = free_running_hz(vctrl);
        fine_deg = wrap(tank_phase - ref_phase - inject_deg);
        lock_hz  = fine_deg >= 0.0 ? lock_up_hz : lock_down_hz;
        pull     = ref_present ? lock_hz * $sin(fine_deg / DEGREE) : 0.0;
        tank_phase = wrap(tank_phase + 360.0 * (free_hz - pull) * STEP_NS * 1.0e-9);
        locked   = ref_present && $abs(free_hz - (1.0e9 / ref_period)) < lock_hz;

        // quadrant and LO
        output_phase = tank_phase + path_deg + 90.0 * code + quad_error_deg[code];
        lo_phase = wrap(output_phase - ref_phase);
        lo_diff  = 0.5 * swing_vppd[code] * $sin(output_phase / DEGREE);
        if (en) begin
            lo_p = lo_dc + 0.5 * lo_diff;
            lo_n = lo_dc - 0.5 * lo_diff;
        end else begin
            lo_p = vdd;
            lo_n = vdd;
        end

        // detector, powered in test mode
        target  = (en && det_en && ref_present)
                  ? det_gain_v * $cos((lo_phase + theta_det_deg) / DEGREE) + det_offset_v : 0.0;
        reading = reading + (target - reading) * STEP_NS / det_tau_ns;
        if (en && det_en) begin
            pd_p = det_dc + 0.5 * reading;
            pd_n = det_dc - 0.5 * reading;
        end else begin
            pd_p = vdd;
            pd_n = vdd;
        end
    end

endmodule
