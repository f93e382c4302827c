`timescale 1ns / 1ps

// vlnggen names its library after the first .v file; the ports keep their names, and
// the benches read their order from the Verilated header
module sar_ctrl_cosim (
  input  wire       clk,
  input  wire       rst_n,
  input  wire       cmp,
  input  wire       cal_req,
  output wire       samp_top,
  output wire       samp_bot,
  output wire [9:0] code,
  output wire [7:0] trim,
  output wire       cal,
  output wire [9:0] dout,
  output wire       eoc,
  output wire       cal_done,
  output wire       cal_slot,
  output wire       busy
);

  sar_ctrl ctrl (.*);

endmodule
