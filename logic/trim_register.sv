`timescale 1ns / 1ps

module trim_register (
    input  logic       rstn,
    input  logic       sck,
    input  logic       csn,
    input  logic       sdi,
    output logic       sdo,
    output logic [6:0] ptrim,
    output logic [6:0] atrim
);

  localparam int WORD_BITS = 32;
  localparam logic [6:0] MID_CODE = 7'd64;

  // word fields, shifted in msb first
  localparam int BAND_BIT = 31;
  localparam int PTRIM_HIGH_LSB = 21;
  localparam int ATRIM_HIGH_LSB = 14;
  localparam int PTRIM_LOW_LSB = 7;
  localparam int ATRIM_LOW_LSB = 0;

  logic band;
  logic [6:0] ptrim_low, atrim_low, ptrim_high, atrim_high;
  logic [WORD_BITS-1:0] shift;
  logic [5:0] count;
  logic frame, frame_seen;
  logic [5:0] index;
  logic [WORD_BITS-1:0] word;

  // shift side
  // the bit count is restarted by the first sck edge after a frame toggle, so csn never resets a register that the
  // csn edge itself samples
  always_ff @(posedge sck or negedge rstn) begin
    if (!rstn) begin
      shift <= '0;
      count <= '0;
      frame_seen <= 1'b0;
    end else if (!csn) begin
      shift <= {shift[WORD_BITS-2:0], sdi};
      if (frame_seen != frame) begin
        frame_seen <= frame;
        count <= 6'd1;
      end else if (count != 6'd63) begin
        count <= count + 6'd1;
      end
    end
  end

  // load side
  // a frame of any length but 32 bits leaves the codes as they were
  always_ff @(posedge csn or negedge rstn) begin
    if (!rstn) begin
      frame <= 1'b0;
      band <= 1'b0;
      ptrim_low <= MID_CODE;
      atrim_low <= MID_CODE;
      ptrim_high <= MID_CODE;
      atrim_high <= MID_CODE;
    end else begin
      // set apart from frame_seen rather than toggled, because a csn pulse without an sck edge would undo the last
      // toggle and let the bit count run on into the next frame
      frame <= ~frame_seen;
      if (frame_seen == frame && count == 6'(WORD_BITS)) begin
        band <= shift[BAND_BIT];
        ptrim_high <= shift[PTRIM_HIGH_LSB+:7];
        atrim_high <= shift[ATRIM_HIGH_LSB+:7];
        ptrim_low <= shift[PTRIM_LOW_LSB+:7];
        atrim_low <= shift[ATRIM_LOW_LSB+:7];
      end
    end
  end

  // read back
  // sdo moves after each rising sck edge, so the host samples it at the next rising edge
  always_comb begin
    word = '0;
    word[BAND_BIT] = band;
    word[PTRIM_HIGH_LSB+:7] = ptrim_high;
    word[ATRIM_HIGH_LSB+:7] = atrim_high;
    word[PTRIM_LOW_LSB+:7] = ptrim_low;
    word[ATRIM_LOW_LSB+:7] = atrim_low;
    index = (frame_seen != frame) ? 6'd0 : count;
    sdo = (!csn && index < 6'(WORD_BITS)) ? word[5'(WORD_BITS - 1 - 32'(index))] : 1'b0;
  end

  // band select
  assign ptrim = band ? ptrim_high : ptrim_low;
  assign atrim = band ? atrim_high : atrim_low;

endmodule
