`timescale 1ns / 1ps

module trim_register_tb;

  localparam logic [6:0] MID_CODE = 7'd64;
  localparam int MAX_FRAME_BITS = 128;
  localparam int MAX_PARAMETER_LINES = 10000;
  localparam int MAX_MODEL_STEPS = 10_000_000;
  localparam real HALF_PERIOD_NS = 10.0;
  localparam real LO_AMPLITUDE_V = 0.1;
  localparam real SETTLE_S = 200e-9;
  localparam real AVERAGE_S = 20e-9;
  localparam logic [6:0] OFFSET_CODES[12] = '{7'd0, 7'd1, 7'd31, 7'd32, 7'd63, 7'd64, 7'd65, 7'd80, 7'd95, 7'd96,
                                               7'd126, 7'd127};

  typedef struct packed {
    logic band;
    logic [2:0] unused;
    logic [6:0] ptrim_high;
    logic [6:0] atrim_high;
    logic [6:0] ptrim_low;
    logic [6:0] atrim_low;
  } word_t;

  localparam word_t RESET_WORD = '{1'b0, 3'b000, MID_CODE, MID_CODE, MID_CODE, MID_CODE};

  logic rstn = 1'b1;
  logic sck = 1'b0;
  logic csn = 1'b1;
  logic sdi = 1'b0;
  logic sdo;
  logic [6:0] ptrim, atrim;

  logic clk = 1'b0;
  real rf_re = 0.0;
  real rf_im = 0.0;
  real lo_amp = 0.0;
  real out_diff;

  trim_register register (.rstn, .sck, .csn, .sdi, .sdo, .ptrim, .atrim);

  sixport_i_model model (.clk, .rf_re, .rf_im, .lo_amp, .ptrim, .atrim, .out_diff);

  int checks = 0;
  int failures = 0;
  word_t held;

  function automatic void check(input bit pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL at %.0f ns: %s", $realtime, what);
    end
  endfunction

  function automatic word_t stored(input word_t written);
    stored = written;
    stored.unused = 3'b000;
  endfunction

  // pins and sdo against the word that the register should hold
  function automatic void check_pins(input string what);
    logic [6:0] want_ptrim, want_atrim;
    want_ptrim = held.band ? held.ptrim_high : held.ptrim_low;
    want_atrim = held.band ? held.atrim_high : held.atrim_low;
    check(ptrim === want_ptrim, $sformatf("%s: ptrim %b, expected %0d", what, ptrim, want_ptrim));
    check(atrim === want_atrim, $sformatf("%s: atrim %b, expected %0d", what, atrim, want_atrim));
    check(sdo === 1'b0, $sformatf("%s: sdo %b with csn high", what, sdo));
  endfunction

  // one frame, msb first, with sdo sampled just before each rising sck edge as the host does
  task automatic frame(input int bits, input logic [MAX_FRAME_BITS-1:0] data,
                       output logic [MAX_FRAME_BITS-1:0] readback);
    if (bits > MAX_FRAME_BITS) $fatal(1, "a frame of %0d bits is longer than the testbench holds", bits);
    readback = '0;
    csn = 1'b0;
    #(HALF_PERIOD_NS);
    for (int index = bits - 1; index >= 0; index--) begin
      sdi = data[index];
      #(HALF_PERIOD_NS);
      readback[index] = sdo;
      sck = 1'b1;
      #(HALF_PERIOD_NS);
      sck = 1'b0;
    end
    sdi = 1'b0;
    #(HALF_PERIOD_NS);
    csn = 1'b1;
    #(HALF_PERIOD_NS);
  endtask

  // bits first down to last of an alternating pattern, with csn left as it is
  task automatic clock_bits(input int first, input int last);
    for (int index = first; index >= last; index--) begin
      sdi = index[0];
      #(HALF_PERIOD_NS);
      sck = 1'b1;
      #(HALF_PERIOD_NS);
      sck = 1'b0;
    end
  endtask

  task automatic write_word(input word_t value, input string what);
    logic [MAX_FRAME_BITS-1:0] readback;
    frame(32, MAX_FRAME_BITS'(value), readback);
    check(readback[31:0] === held, $sformatf("%s: read back %h, expected %h", what, readback[31:0], held));
    held = stored(value);
    check_pins(what);
  endtask

  // a frame of another length must read the held word and leave it
  task automatic write_other_length(input int bits, input logic [MAX_FRAME_BITS-1:0] data, input string what);
    logic [MAX_FRAME_BITS-1:0] readback;
    logic [MAX_FRAME_BITS-1:0] expected;
    expected = '0;
    for (int index = 0; index < 32 && index < bits; index++) expected[bits-1-index] = held[31-index];
    frame(bits, data, readback);
    check(readback === expected, $sformatf("%s: read back %h, expected %h", what, readback, expected));
    check_pins(what);
  endtask

  task automatic pulse_reset();
    rstn = 1'b0;
    #(HALF_PERIOD_NS);
    rstn = 1'b1;
    #(HALF_PERIOD_NS);
    held = RESET_WORD;
  endtask

  // model parameters
  real time_step_s, flo_hz, atrim_step_v, offset_v;

  task automatic read_parameters();
    string path, line, name;
    real value;
    int file, fields;
    bit [3:0] found;
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "+model_params=PATH is not given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "%s can't be opened", path);
    found = '0;
    for (int count = 0; count < MAX_PARAMETER_LINES && !$feof(file); count++) begin
      if ($fgets(line, file) == 0) break;
      fields = $sscanf(line, "%s %f", name, value);
      if (fields < 1 || name.len() == 0 || name.getc(0) == "#") continue;
      if (fields != 2) $fatal(1, "%s: no value in '%s'", path, line);
      case (name)
        "time_step_s": begin time_step_s = value; found[0] = 1'b1; end
        "flo_hz": begin flo_hz = value; found[1] = 1'b1; end
        "atrim_step_v": begin atrim_step_v = value; found[2] = 1'b1; end
        "offset_v": begin offset_v = value; found[3] = 1'b1; end
        default: ;
      endcase
    end
    $fclose(file);
    if (found != 4'b1111) $fatal(1, "%s lacks time_step_s, flo_hz, atrim_step_v or offset_v", path);
    if (!(time_step_s > 0.0 && flo_hz > 0.0 && atrim_step_v != 0.0))
      $fatal(1, "%s: time_step_s and flo_hz must be positive and atrim_step_v nonzero", path);
    if ((SETTLE_S + AVERAGE_S) / time_step_s > real'(MAX_MODEL_STEPS))
      $fatal(1, "%s: time step %g s needs too many steps", path, time_step_s);
  endtask

  // a wrong code misses by a whole step, so a quarter step catches it and leaves room for settling and rounding
  function automatic bit near(input real value, input real expected);
    real tolerance;
    tolerance = (atrim_step_v < 0.0 ? -atrim_step_v : atrim_step_v) / 4.0;
    near = value - expected < tolerance && expected - value < tolerance;
  endfunction

  // the model's output after settling, averaged over whole lo periods
  task automatic settled_output(output real mean);
    int settle_steps, average_steps;
    real sum;
    settle_steps = int'(SETTLE_S / time_step_s);
    average_steps = int'($floor(AVERAGE_S * flo_hz) / flo_hz / time_step_s);
    if (average_steps < 1) average_steps = 1;
    repeat (settle_steps) begin
      clk = 1'b1;
      #1;
      clk = 1'b0;
      #1;
    end
    sum = 0.0;
    repeat (average_steps) begin
      clk = 1'b1;
      #1;
      sum += out_diff;
      clk = 1'b0;
      #1;
    end
    mean = sum / average_steps;
  endtask

  // one atrim code in the selected band and its mirror (127 - code) in the other, ptrim at mid-code
  task automatic check_offset(input logic band, input logic [6:0] code);
    word_t value;
    real mean, expected;
    value = '{band, 3'b000, MID_CODE, 7'd127 - code, MID_CODE, 7'd127 - code};
    if (band) value.atrim_high = code;
    else value.atrim_low = code;
    write_word(value, $sformatf("offset word, band %0d, atrim %0d", band, code));
    settled_output(mean);
    expected = offset_v + atrim_step_v * (real'(code) - real'(MID_CODE));
    $display("band %0d, atrim %0d: offset %.4f mV, expected %.4f mV", band, code, mean * 1e3, expected * 1e3);
    check(near(mean, expected), "offset off by more than a quarter step");
  endtask

  initial begin
    real mean;

    // reset
    pulse_reset();
    check_pins("after reset");

    // patterns, each read back by the next frame
    write_word('{1'b0, 3'b111, 7'd85, 7'd42, 7'd15, 7'd112}, "pattern 1");
    write_word('{1'b1, 3'b000, 7'd42, 7'd85, 7'd112, 7'd15}, "pattern 2");
    write_word('{1'b1, 3'b101, 7'd3, 7'd12, 7'd48, 7'd96}, "pattern 3");
    write_word('{1'b0, 3'b010, 7'd124, 7'd115, 7'd79, 7'd31}, "pattern 4");
    write_word('{1'b0, 3'b000, 7'd0, 7'd127, 7'd1, 7'd126}, "pattern 5");
    write_word('{1'b1, 3'b111, 7'd127, 7'd0, 7'd126, 7'd1}, "pattern 6");
    write_word('{1'b1, 3'b000, 7'd40, 7'd80, 7'd90, 7'd20}, "pattern 7");

    // band changes with both pairs kept
    write_word('{1'b0, 3'b000, 7'd100, 7'd30, 7'd10, 7'd110}, "0.9 GHz pair selected");
    write_word('{1'b1, 3'b000, 7'd100, 7'd30, 7'd10, 7'd110}, "changed to 2.4 GHz");
    write_word('{1'b0, 3'b000, 7'd100, 7'd30, 7'd10, 7'd110}, "back to 0.9 GHz");
    write_word('{1'b1, 3'b000, 7'd100, 7'd30, 7'd10, 7'd110}, "2.4 GHz again");
    write_word('{1'b1, 3'b000, 7'd100, 7'd30, 7'd10, 7'd110}, "2.4 GHz held");

    // frames of other lengths, whose data a counter that drops or wraps bits would load
    write_other_length(31, {97'b0, 31'h2b3c4d5e}, "31 bits");
    write_other_length(33, {95'b0, 33'h1_5a5a5a5a}, "33 bits");
    write_other_length(96, {32'b0, 32'h5a5a5a5a, 32'h0, 32'hcafe1234}, "96 bits");
    write_word('{1'b0, 3'b000, 7'd20, 7'd90, 7'd80, 7'd40}, "full word after the odd lengths");

    // csn pulses without sck edges, whose bit count must not carry into the next frame
    write_other_length(1, {127'b0, 1'b1}, "1 bit");
    write_other_length(0, '0, "empty frame after 1 bit");
    write_other_length(31, {97'b0, 31'h2b3c4d5e}, "31 bits after an empty frame");
    write_other_length(0, '0, "empty frame");
    write_word('{1'b1, 3'b000, 7'd70, 7'd5, 7'd55, 7'd120}, "32 bits after an empty frame");

    // reset in the middle of a word, after which the rest of the frame is too short to load
    csn = 1'b0;
    #(HALF_PERIOD_NS);
    clock_bits(31, 16);
    rstn = 1'b0;
    #1;
    check(ptrim === MID_CODE && atrim === MID_CODE, $sformatf("reset asserted mid-word: ptrim %b atrim %b", ptrim, atrim));
    #(HALF_PERIOD_NS);
    rstn = 1'b1;
    held = RESET_WORD;
    clock_bits(15, 0);
    #(HALF_PERIOD_NS);
    csn = 1'b1;
    #(HALF_PERIOD_NS);
    check_pins("frame cut by reset");
    write_word('{1'b1, 3'b000, 7'd33, 7'd66, 7'd99, 7'd11}, "first word after reset");
    write_word('{1'b0, 3'b000, 7'd33, 7'd66, 7'd99, 7'd11}, "second word after reset");

    // reset between frames
    pulse_reset();
    check_pins("reset between frames");
    write_word(RESET_WORD, "reset word read back");

    // model offset at each atrim code, lo on, rf and noise off
    read_parameters();
    lo_amp = LO_AMPLITUDE_V;
    pulse_reset();
    settled_output(mean);
    $display("after reset: offset %.4f mV, expected %.4f mV", mean * 1e3, offset_v * 1e3);
    check(near(mean, offset_v), "offset off by more than a quarter step");
    foreach (OFFSET_CODES[index]) check_offset(index[0], OFFSET_CODES[index]);

    $display("failures = %0d checks = %0d", failures, checks);
    $finish;
  end

endmodule
