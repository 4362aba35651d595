`timescale 1ns / 1ps

module trim_register_reset;

  localparam int WORD_BITS = 32;

  logic rstn = 1'b1;
  logic sck = 1'b0;
  logic csn = 1'b1;
  logic sdi = 1'b0;
  wire sdo;
  wire [6:0] ptrim, atrim;

  trim_register register (.rstn, .sck, .csn, .sdi, .sdo, .ptrim, .atrim);

  integer unknowns = 0;
  integer bits = 0;

  task automatic count_unknown(input logic [6:0] value, input integer width, input string what);
    for (int index = 0; index < width; index++) begin
      bits++;
      if (value[index] !== 1'b0 && value[index] !== 1'b1) begin
        unknowns++;
        $display("unknown bit %0d of %s: %b", index, what, value[index]);
      end
    end
  endtask

  initial begin
    // reset pulse
    #10;
    rstn = 1'b0;
    #10;
    rstn = 1'b1;
    #10;

    // outputs with csn high
    count_unknown(ptrim, 7, "ptrim");
    count_unknown(atrim, 7, "atrim");
    count_unknown({6'b0, sdo}, 1, "sdo with csn high");

    // every bit of the word on sdo, without a rising csn edge
    csn = 1'b0;
    for (int index = WORD_BITS - 1; index >= 0; index--) begin
      #10;
      count_unknown({6'b0, sdo}, 1, $sformatf("sdo with csn low, word bit %0d", index));
      sck = 1'b1;
      #10;
      sck = 1'b0;
    end
    #10;
    count_unknown(ptrim, 7, "ptrim with csn low");
    count_unknown(atrim, 7, "atrim with csn low");

    $display("unknowns = %0d bits = %0d", unknowns, bits);
    $finish;
  end

endmodule
