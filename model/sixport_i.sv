// complex envelopes are about the LO frequency, phasor x means Re{x exp(j 2 pi flo t)}

`timescale 1ps / 1fs

module sixport_i_model (
    input  logic       clk,
    input  real        rf_re,
    input  real        rf_im,
    input  real        lo_amp,
    input  logic [6:0] ptrim,
    input  logic [6:0] atrim,
    output real        out_diff
);

    localparam int MAX_LINES = 1000;
    localparam int MID_CODE = 64;
    localparam real PI = 3.14159265358979323846;

    // run
    real time_step_s, flo_hz, lo_ref_v, rf_ref_v;

    // balun, LO pin to lobp and lobn
    real balun_p_re, balun_p_im, balun_n_re, balun_n_im;

    // lobuf, lobp - lobn to lop - lon, at code 0, at code 127, and the bow between them
    real lobuf_direct_re, lobuf_direct_im, lobuf_lagged_re, lobuf_lagged_im, lobuf_bow_re, lobuf_bow_im;

    // combiner under the LO, lop - lon and the RF pin to S1 and S2
    real combiner_lo_s1_re, combiner_lo_s1_im, combiner_lo_s2_re, combiner_lo_s2_im;
    real combiner_rf_s1_re, combiner_rf_s1_im, combiner_rf_s2_re, combiner_rf_s2_im;
    real combiner_rf_s1_mirror_re, combiner_rf_s1_mirror_im, combiner_rf_s2_mirror_re, combiner_rf_s2_mirror_im;
    real combiner_rf_compression_per_v2, combiner_rf_compression_per_v4, combiner_lo_desense_per_v2;

    // detectors, S to gate, and the rectified current against the gate envelope
    real detector_coupling_re, detector_coupling_im;
    real detector_k2, detector_k3, detector_k4, detector_law_limit_v;
    real detector_offset_a, detector_gain_mismatch;

    // difference amplifier and trim
    real amp_transimpedance_ohm, amp_pole_hz, amp_q, amp_real_pole_hz, amp_offset_v;
    real atrim_step_v, offset_v;
    real noise_current_a_rthz;

    // signal path, one time step
    real lobp_re, lobp_im, lobn_re, lobn_im;
    real lobuf_re, lobuf_im, gate_re, gate_im;
    real rf_gain, lo_gain, rf_power;
    real s1_re, s1_im, s2_re, s2_im, lo_part_re, lo_part_im;
    real det_a_re, det_a_im, det_b_re, det_b_im;
    real current_a, current_b, current_trim, current_noise, amp_drive;
    real lagged, bow;

    string names[MAX_LINES];
    real values[MAX_LINES];
    bit taken[MAX_LINES];
    int entries;
    string path;
    int seed;
    bit noise_on;
    longint unsigned noise_state;

    // amplifier state: the real pole's output, then the output and its slope
    real amp_lag, amp_v, amp_dv;
    bit settled;

    task automatic read_parameters();
        string line, name, rest;
        int file, count, cut;
        real value;

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "sixport_i_model: no +model_params=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "sixport_i_model: can't open %s", path);

        entries = 0;
        for (int number = 1; number <= MAX_LINES; number++) begin
            if ($fgets(line, file) == 0)
                break;
            cut = line.len();
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    cut = i;
                    break;
                end
            line = line.substr(0, cut - 1);
            name = "";
            count = $sscanf(line, "%s %g", name, value);
            if (name == "")
                continue;
            // a third word is looked for apart, because Verilator counts a conversion that meets the end of the line as -1
            if (count != 2 || $sscanf(line, "%s %s %s", name, rest, rest) == 3 || value != value)
                $fatal(1, "sixport_i_model: %s line %0d is not a name and one number: %s", path, number, line);
            for (int i = 0; i < entries; i++)
                if (names[i] == name)
                    $fatal(1, "sixport_i_model: %s line %0d sets %s again", path, number, name);
            names[entries] = name;
            values[entries] = value;
            taken[entries] = 1'b0;
            entries++;
        end
        $fclose(file);
    endtask

    function automatic real take(string name);
        for (int i = 0; i < entries; i++)
            if (names[i] == name) begin
                taken[i] = 1'b1;
                return values[i];
            end
        $fatal(1, "sixport_i_model: %s has no parameter %s", path, name);
        return 0.0;
    endfunction

    task automatic take_parameters();
        time_step_s = take("time_step_s");
        flo_hz = take("flo_hz");
        lo_ref_v = take("lo_ref_v");
        rf_ref_v = take("rf_ref_v");
        balun_p_re = take("balun_p_re");
        balun_p_im = take("balun_p_im");
        balun_n_re = take("balun_n_re");
        balun_n_im = take("balun_n_im");
        lobuf_direct_re = take("lobuf_direct_re");
        lobuf_direct_im = take("lobuf_direct_im");
        lobuf_lagged_re = take("lobuf_lagged_re");
        lobuf_lagged_im = take("lobuf_lagged_im");
        lobuf_bow_re = take("lobuf_bow_re");
        lobuf_bow_im = take("lobuf_bow_im");
        combiner_lo_s1_re = take("combiner_lo_s1_re");
        combiner_lo_s1_im = take("combiner_lo_s1_im");
        combiner_lo_s2_re = take("combiner_lo_s2_re");
        combiner_lo_s2_im = take("combiner_lo_s2_im");
        combiner_rf_s1_re = take("combiner_rf_s1_re");
        combiner_rf_s1_im = take("combiner_rf_s1_im");
        combiner_rf_s2_re = take("combiner_rf_s2_re");
        combiner_rf_s2_im = take("combiner_rf_s2_im");
        combiner_rf_s1_mirror_re = take("combiner_rf_s1_mirror_re");
        combiner_rf_s1_mirror_im = take("combiner_rf_s1_mirror_im");
        combiner_rf_s2_mirror_re = take("combiner_rf_s2_mirror_re");
        combiner_rf_s2_mirror_im = take("combiner_rf_s2_mirror_im");
        combiner_rf_compression_per_v2 = take("combiner_rf_compression_per_v2");
        combiner_rf_compression_per_v4 = take("combiner_rf_compression_per_v4");
        combiner_lo_desense_per_v2 = take("combiner_lo_desense_per_v2");
        detector_coupling_re = take("detector_coupling_re");
        detector_coupling_im = take("detector_coupling_im");
        detector_k2 = take("detector_k2");
        detector_k3 = take("detector_k3");
        detector_k4 = take("detector_k4");
        detector_law_limit_v = take("detector_law_limit_v");
        detector_offset_a = take("detector_offset_a");
        detector_gain_mismatch = take("detector_gain_mismatch");
        amp_transimpedance_ohm = take("amp_transimpedance_ohm");
        amp_pole_hz = take("amp_pole_hz");
        amp_q = take("amp_q");
        amp_real_pole_hz = take("amp_real_pole_hz");
        amp_offset_v = take("amp_offset_v");
        atrim_step_v = take("atrim_step_v");
        offset_v = take("offset_v");
        noise_current_a_rthz = take("noise_current_a_rthz");

        for (int i = 0; i < entries; i++)
            if (!taken[i])
                $fatal(1, "sixport_i_model: %s names an unknown parameter %s", path, names[i]);
        if (!(time_step_s > 0.0) || !(amp_pole_hz > 0.0) || !(amp_q > 0.0) || !(amp_real_pole_hz > 0.0)
            || !(detector_law_limit_v > 0.0))
            $fatal(1, "sixport_i_model: time_step_s, amp_pole_hz, amp_q, amp_real_pole_hz and detector_law_limit_v must be positive");
    endtask

    // tasks rather than functions with outputs, which Icarus refuses
    task automatic multiply(input real a_re, a_im, b_re, b_im, output real re, im);
        re = a_re * b_re - a_im * b_im;
        im = a_re * b_im + a_im * b_re;
    endtask

    // gaussian noise, xorshift and Box-Muller, so that every simulator gives the same sequence
    function automatic real uniform();
        noise_state ^= noise_state << 13;
        noise_state ^= noise_state >> 7;
        noise_state ^= noise_state << 17;
        return (real'(noise_state >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        real radius;
        radius = $sqrt(-2.0 * $ln(uniform()));
        return radius * $cos(2.0 * PI * uniform());
    endfunction

    // one drain: the LO, and the RF through its direct gain and its gain mirrored about the LO phase
    task automatic combine(input real lo_re, lo_im, direct_re, direct_im, mirror_re, mirror_im, output real re, im);
        real direct_part_re, direct_part_im, turn_re, turn_im, mirror_part_re, mirror_part_im, magnitude;
        multiply(direct_re, direct_im, rf_re, rf_im, direct_part_re, direct_part_im);
        magnitude = lo_re * lo_re + lo_im * lo_im;
        if (magnitude > 0.0) begin
            turn_re = (lo_re * lo_re - lo_im * lo_im) / magnitude;
            turn_im = 2.0 * lo_re * lo_im / magnitude;
        end else begin
            turn_re = 0.0;
            turn_im = 0.0;
        end
        multiply(mirror_re, mirror_im, turn_re, turn_im, mirror_part_re, mirror_part_im);
        multiply(mirror_part_re, mirror_part_im, rf_re, -rf_im, mirror_part_re, mirror_part_im);
        re = lo_gain * lo_re + rf_gain * (direct_part_re + mirror_part_re);
        im = lo_gain * lo_im + rf_gain * (direct_part_im + mirror_part_im);
    endtask

    // rectified current of one detector, the class-AB law in the gate envelope
    function automatic real law(real envelope);
        return envelope * envelope * (detector_k2 + envelope * (detector_k3 + envelope * detector_k4));
    endfunction

    // above the envelopes of its fit the law goes on as a square law with the same current and slope, because the
    // quartic term would bend it down there
    function automatic real rectified(real envelope);
        real limit, slope;
        limit = detector_law_limit_v;
        if (envelope <= limit)
            return law(envelope);
        slope = limit * (2.0 * detector_k2 + limit * (3.0 * detector_k3 + limit * 4.0 * detector_k4));
        return law(limit) + slope * (envelope * envelope - limit * limit) / (2.0 * limit);
    endfunction

    // amplifier as a real pole and a second-order section, one RK4 step with the input held
    task automatic amp_slope(input real lag, v, dv, drive, output real slope_lag, slope_v, slope_dv);
        real w0;
        w0 = 2.0 * PI * amp_pole_hz;
        slope_lag = 2.0 * PI * amp_real_pole_hz * (drive - lag);
        slope_v = dv;
        slope_dv = w0 * w0 * (lag - v) - w0 / amp_q * dv;
    endtask

    task automatic amp_step(real drive);
        real k1l, k1v, k1d, k2l, k2v, k2d, k3l, k3v, k3d, k4l, k4v, k4d, h;
        h = time_step_s;
        amp_slope(amp_lag, amp_v, amp_dv, drive, k1l, k1v, k1d);
        amp_slope(amp_lag + h / 2 * k1l, amp_v + h / 2 * k1v, amp_dv + h / 2 * k1d, drive, k2l, k2v, k2d);
        amp_slope(amp_lag + h / 2 * k2l, amp_v + h / 2 * k2v, amp_dv + h / 2 * k2d, drive, k3l, k3v, k3d);
        amp_slope(amp_lag + h * k3l, amp_v + h * k3v, amp_dv + h * k3d, drive, k4l, k4v, k4d);
        amp_lag += h / 6 * (k1l + 2 * k2l + 2 * k3l + k4l);
        amp_v += h / 6 * (k1v + 2 * k2v + 2 * k3v + k4v);
        amp_dv += h / 6 * (k1d + 2 * k2d + 2 * k3d + k4d);
    endtask

    initial begin
        read_parameters();
        take_parameters();
        if (!$value$plusargs("model_seed=%d", seed))
            seed = 1;
        if (!$value$plusargs("model_noise=%d", noise_on))
            noise_on = 1'b1;
        noise_state = 64'h9e3779b97f4a7c15 ^ longint'(seed);
        for (int i = 0; i < 4; i++)
            void'(uniform());
        amp_lag = 0.0;
        amp_v = 0.0;
        amp_dv = 0.0;
        settled = 1'b0;
        out_diff = 0.0;
    end

    always @(posedge clk) begin
        // balun
        lobp_re = balun_p_re * lo_amp;
        lobp_im = balun_p_im * lo_amp;
        lobn_re = balun_n_re * lo_amp;
        lobn_im = balun_n_im * lo_amp;

        // lobuf, direct and lagged gm linear in the code
        lagged = real'(ptrim) / 127.0;
        bow = lagged * (1.0 - lagged);
        lobuf_re = lobuf_direct_re * (1.0 - lagged) + lobuf_lagged_re * lagged + lobuf_bow_re * bow;
        lobuf_im = lobuf_direct_im * (1.0 - lagged) + lobuf_lagged_im * lagged + lobuf_bow_im * bow;
        multiply(lobuf_re, lobuf_im, lobp_re - lobn_re, lobp_im - lobn_im, gate_re, gate_im);

        // combiner, S1 = LO + RF and S2 = -LO + RF
        rf_power = rf_re * rf_re + rf_im * rf_im;
        rf_gain = 1.0 - rf_power * (combiner_rf_compression_per_v2 + combiner_rf_compression_per_v4 * rf_power);
        lo_gain = 1.0 - combiner_lo_desense_per_v2 * rf_power;
        multiply(combiner_lo_s1_re, combiner_lo_s1_im, gate_re, gate_im, lo_part_re, lo_part_im);
        combine(lo_part_re, lo_part_im, combiner_rf_s1_re, combiner_rf_s1_im, combiner_rf_s1_mirror_re,
                combiner_rf_s1_mirror_im, s1_re, s1_im);
        multiply(combiner_lo_s2_re, combiner_lo_s2_im, gate_re, gate_im, lo_part_re, lo_part_im);
        combine(lo_part_re, lo_part_im, combiner_rf_s2_re, combiner_rf_s2_im, combiner_rf_s2_mirror_re,
                combiner_rf_s2_mirror_im, s2_re, s2_im);

        // detectors, current drawn from each virtual ground above its quiescent level
        multiply(detector_coupling_re, detector_coupling_im, s1_re, s1_im, det_a_re, det_a_im);
        multiply(detector_coupling_re, detector_coupling_im, s2_re, s2_im, det_b_re, det_b_im);
        current_a = (1.0 + detector_gain_mismatch / 2) * rectified($sqrt(det_a_re * det_a_re + det_a_im * det_a_im));
        current_b = (1.0 - detector_gain_mismatch / 2) * rectified($sqrt(det_b_re * det_b_re + det_b_im * det_b_im));

        // atrim and noise, both as currents at the virtual grounds
        current_trim = atrim_step_v / amp_transimpedance_ohm * (real'(atrim) - MID_CODE);
        current_noise = noise_on ? noise_current_a_rthz * $sqrt(1.0 / (2.0 * time_step_s)) * gaussian() : 0.0;

        // difference amplifier, started from its operating point
        amp_drive = amp_transimpedance_ohm * (current_a - current_b + detector_offset_a + current_trim + current_noise);
        if (!settled) begin
            amp_lag = amp_drive;
            amp_v = amp_drive;
            amp_dv = 0.0;
            settled = 1'b1;
        end else
            amp_step(amp_drive);
        out_diff <= amp_v + amp_offset_v;
    end

endmodule
