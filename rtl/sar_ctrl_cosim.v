`timescale 1ns / 1ps

// d_cosim wraps the model's ports as one input and one output vector,
// because vlnggen does not keep the port order of the controller
module sar_ctrl_cosim (
  input  wire [2:0]  in_bits,
  output wire [32:0] out_bits
);

  wire       samp_top, samp_bot, cal, eoc, cal_done;
  wire [9:0] code, dout;
  wire [7:0] trim;

  sar_ctrl ctrl (
    .clk      (in_bits[2]),
    .rst_n    (in_bits[1]),
    .cmp      (in_bits[0]),
    .samp_top (samp_top),
    .samp_bot (samp_bot),
    .code     (code),
    .trim     (trim),
    .cal      (cal),
    .dout     (dout),
    .eoc      (eoc),
    .cal_done (cal_done)
  );

  assign out_bits = {samp_top, samp_bot, code, trim, cal, dout, eoc, cal_done};

endmodule
