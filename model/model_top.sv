`timescale 1ps / 1fs

// the model's runs for tools/model.py and tools/bpsk.py, chosen by +mode=beat or +mode=bpsk
module model_top;

    localparam real PI = 3.14159265358979323846;

    logic       clk = 1'b0;
    real        rf_re = 0.0, rf_im = 0.0, lo_amp = 0.0;
    logic [6:0] ptrim = 7'd64, atrim = 7'd64;
    real        out_diff;

    sixport_i_model dut (.clk, .rf_re, .rf_im, .lo_amp, .ptrim, .atrim, .out_diff);

    string mode;
    real   step_s, rf_amp, rf_offset_hz, rf_phase_deg, lo_level, bit_rate, run_s, phase, sign;
    int    steps, code, bits, lead_bits, steps_per_bit, bit_index, delay_steps, decide_bit, step_count;
    real   sample_delay_s;
    logic  sent, trace;
    logic  history [0:63];
    logic [14:0] prbs;

    task automatic tick();
        #(step_s * 0.5e12) clk = 1'b1;
        #(step_s * 0.5e12) clk = 1'b0;
    endtask

    initial begin
        #1;
        step_s = dut.time_step_s;
        if (!$value$plusargs("mode=%s", mode)) mode = "beat";
        if (!$value$plusargs("rf_amp=%g", rf_amp)) rf_amp = 0.01;
        if (!$value$plusargs("rf_offset_hz=%g", rf_offset_hz)) rf_offset_hz = 10e6;
        if (!$value$plusargs("rf_phase_deg=%g", rf_phase_deg)) rf_phase_deg = 0.0;
        if (!$value$plusargs("lo_amp=%g", lo_level)) lo_level = 0.1;
        if ($value$plusargs("ptrim=%d", code)) ptrim = 7'(code);
        if ($value$plusargs("atrim=%d", code)) atrim = 7'(code);
        lo_amp = lo_level;

        if (mode == "beat") begin
            if (!$value$plusargs("run_s=%g", run_s)) run_s = 130e-9;
            steps = int'(run_s / step_s);
            for (int step = 0; step < steps; step++) begin
                phase = 2.0 * PI * rf_offset_hz * step * step_s + rf_phase_deg * PI / 180.0;
                rf_re = rf_amp * $cos(phase);
                rf_im = rf_amp * $sin(phase);
                tick();
                $display("sample %.6e %.9e", (step + 1) * step_s, out_diff);
            end
        end else if (mode == "bpsk") begin
            // PRBS15 bits, each decided at its centre as it reaches the output, after lead bits that let the
            // amplifier settle
            if (!$value$plusargs("bits=%d", bits)) bits = 10000;
            if (!$value$plusargs("sample_delay_s=%g", sample_delay_s)) sample_delay_s = 0.0;
            if (!$value$plusargs("lead_bits=%d", lead_bits)) lead_bits = 8;
            if (!$value$plusargs("bit_rate=%g", bit_rate)) bit_rate = 40e6;
            trace = $test$plusargs("trace");
            steps_per_bit = int'(1.0 / (bit_rate * step_s));
            if (steps_per_bit < 2 || steps_per_bit * step_s * bit_rate > 1.0 + 1e-6 || steps_per_bit * step_s * bit_rate < 1.0 - 1e-6)
                $fatal(1, "model_top: a bit must be a whole number of time steps");
            delay_steps = int'(sample_delay_s / step_s);
            if (delay_steps < 0 || delay_steps >= 60 * steps_per_bit)
                $fatal(1, "model_top: the sample delay must lie between 0 and 60 bits");
            prbs = 15'h7fff;
            step_count = 0;
            for (bit_index = 0; bit_index < lead_bits + bits + delay_steps / steps_per_bit + 1; bit_index++) begin
                sent = prbs[14];
                prbs = {prbs[13:0], prbs[14] ^ prbs[13]};
                history[bit_index % 64] = sent;
                sign = sent ? 1.0 : -1.0;
                rf_re = sign * rf_amp * $cos(rf_phase_deg * PI / 180.0);
                rf_im = sign * rf_amp * $sin(rf_phase_deg * PI / 180.0);
                for (int step = 0; step < steps_per_bit; step++) begin
                    tick();
                    step_count++;
                    if (trace) $display("sample %.6e %.9e", step_count * step_s, out_diff);
                    decide_bit = (step_count - steps_per_bit / 2 - delay_steps) / steps_per_bit;
                    if ((step_count - steps_per_bit / 2 - delay_steps) % steps_per_bit == 0 && decide_bit >= lead_bits
                        && decide_bit < lead_bits + bits && step_count >= steps_per_bit / 2 + delay_steps)
                        $display("bit %0d %0d %.9e", decide_bit - lead_bits, history[decide_bit % 64], out_diff);
                end
            end
        end else
            $fatal(1, "model_top: unknown +mode=%s", mode);
        $finish;
    end

endmodule
