/* the module has a port the subcircuit lacks */
module sar_ctrl(clk, rst_n, cmp, cal_req, samp_top, samp_bot, \code[9] , \code[8] , \code[7] , \code[6] , \code[5] , \code[4] , \code[3] , \code[2] , \code[1] , \code[0] , \trim[7] , \trim[6] , \trim[5] , \trim[4] , \trim[3] , \trim[2] , \trim[1] , \trim[0] , cal, \dout[9] , \dout[8] , \dout[7] , \dout[6] , \dout[5] , \dout[4] , \dout[3] , \dout[2] , \dout[1] , \dout[0] , eoc, cal_done, cal_slot, busy, spare);
  input clk;
  wire _1_;
  sky130_fd_sc_hd__inv_1 _2_ (
    .A(cal_req),
    .Y(_1_)
  );
  sky130_fd_sc_hd__inv_1 _3_ (
    .A(_1_),
    .Y(busy)
  );
endmodule
